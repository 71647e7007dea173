from pathlib import Path

import numpy as np
import pytest

from liras import datasheet
from liras.datasheet import DatasheetError

HEADER = "row,where,value,unit,netlist\n"

STEP = {"name": "step", "figure": "codes.step_max_mv", "max": 15, "unit": "mV"}
TCONV = {"name": "tconv", "figure": "conv.tconv_ns", "max": 300, "unit": "ns", "at": {"vin": 1.32}}
GRANT_SLOW = {"name": "mutex_grant_slow", "figure": "mutex.grant_delay_ps", "max": 500, "unit": "ps",
              "corners": ["slow"]}
CROSSING = {"name": "crossing_mismatch", "figure": "crossing.vcross_error_mv", "min": -20, "max": 20,
            "samples": 30, "statistic": "3sigma", "unit": "mV"}


def write_values(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


def test_values_of_a_known_file(tmp_path):
    path = write_values(tmp_path, "step,typ,9.4,mV,schematic\n"
                                  "step,slow,8.545,mV,schematic\n"
                                  "step,fast,11.75,mV,schematic\n"
                                  "tconv,typ vin=1.32,145.5,ns,schematic\n"
                                  "tconv,slow vin=1.32,248.6,ns,schematic\n"
                                  "tconv,fast vin=1.32,92.87,ns,schematic\n"
                                  "mutex_grant_slow,slow,552.421,ps,schematic\n"
                                  'crossing_mismatch,"typ, 3sigma of 30 samples",15.74,mV,schematic\n'
                                  'crossing_mismatch,"typ, 3sigma of 30 samples",-13.28,mV,schematic\n')
    values = datasheet.read_values(path)
    assert datasheet.row_values(values, STEP) == {"typ": 9.4, "slow": 8.545, "fast": 11.75}
    assert datasheet.row_values(values, TCONV) == {"typ": 145.5, "slow": 248.6, "fast": 92.87}
    assert datasheet.row_values(values, GRANT_SLOW) == {"slow": 552.421}
    assert datasheet.row_values(values, CROSSING) == {"typ": (-13.28, 15.74)}
    assert datasheet.sample_count(values, "crossing_mismatch") == 30


def test_a_missing_row_fails(tmp_path):
    values = datasheet.read_values(write_values(tmp_path, "step,typ,9.4,mV,schematic\n"))
    with pytest.raises(DatasheetError, match="tconv"):
        datasheet.row_values(values, TCONV)


def test_a_missing_corner_fails(tmp_path):
    values = datasheet.read_values(write_values(tmp_path, "step,typ,9.4,mV,schematic\n"
                                                          "step,fast,11.75,mV,schematic\n"))
    with pytest.raises(DatasheetError, match="slow"):
        datasheet.row_values(values, STEP)


@pytest.mark.parametrize("value", ["9,4", "nine", "", "nan", "inf"])
def test_a_garbled_value_fails(tmp_path, value):
    path = write_values(tmp_path, f"step,typ,{value},mV,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_a_wrong_header_unit_or_setting_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nstep,9.4\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)
    values = datasheet.read_values(write_values(tmp_path, "step,typ,9.4,V,schematic\n"))
    with pytest.raises(DatasheetError, match="unit"):
        datasheet.row_values(values, dict(STEP, corners=["typ"]))
    values = datasheet.read_values(write_values(tmp_path, "tconv,typ vin=1.15,105.8,ns,schematic\n"))
    with pytest.raises(DatasheetError, match="vin=1.32"):
        datasheet.row_values(values, dict(TCONV, corners=["typ"]))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")


def test_worst_over_corners_in_both_orders():
    assert datasheet.worst({"typ": 145.5, "slow": 248.6, "fast": 92.87}) == ("slow", 248.6)
    assert datasheet.worst({"fast": 248.6, "slow": 145.5, "typ": 92.87}) == ("fast", 248.6)
    assert datasheet.worst({"typ": 1.0, "slow": 2.0}, largest=False) == ("typ", 1.0)
    assert datasheet.worst({"typ": 2.0, "slow": 1.0}, largest=False) == ("slow", 1.0)
    with pytest.raises(DatasheetError):
        datasheet.worst({})


def test_status_from_the_table(tmp_path):
    rows = [dict(STEP, about="Largest mean step"), dict(GRANT_SLOW, about="Grant at slow"),
            {"name": "logic_bench", "about": "Failed checks"}]
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                    "|---|---|---|---|---|---|---|---|\n"
                    "| Largest mean step | at most 15 | 11.75 | mV | fast | 8.5 | 11.75 | met on the schematic |\n"
                    "| Grant at slow | at most 500 | 552 | ps | slow | 552 | 552 | missed on the schematic |\n"
                    "| Failed checks | at most 0 |  | checks |  |  |  | not measured |\n")
    assert datasheet.read_status(path, rows) == {"step": "met", "mutex_grant_slow": "unmet",
                                                 "logic_bench": "not measured"}
    with pytest.raises(DatasheetError, match="no line"):
        datasheet.read_status(path, rows + [{"name": "power", "about": "Power"}])
    path.write_text(path.read_text().replace("met on the schematic", "waived"))
    with pytest.raises(DatasheetError, match="not understood"):
        datasheet.read_status(path, rows)


def test_printed_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("total_uw = 58.21\nvdd_uw = 33.59\nlogic share: not estimated\n")
    assert datasheet.read_figures(path) == {"total_uw": 58.21, "vdd_uw": 33.59}
    with pytest.raises(DatasheetError, match="rail_uw"):
        datasheet.need(datasheet.read_figures(path), ["vdd_uw", "rail_uw"], path)
    path.write_text("total_uw = 58,2\n")
    with pytest.raises(DatasheetError):
        datasheet.read_figures(path)


def test_sweep_codes_at_the_rails():
    rails = 0.850 + 0.001 * np.arange(471)
    codes = 5 + np.arange(471) // 10
    assert list(datasheet.rail_codes(rails, codes, (0.85, 1.0, 1.32))) == [5, 20, 52]
    with pytest.raises(DatasheetError):
        datasheet.rail_codes(rails, codes, (1.4,))


def test_a_missing_run_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    assert datasheet.main(["--values", str(tmp_path / "none" / "values.csv"), "--out", str(out)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not out.exists()


def test_an_unmet_row_is_printed_with_its_value():
    data = {"figures": {"mutex_grant_slow": {"slow": 552.421}}, "status": {"mutex_grant_slow": "unmet"},
            "absent": [], "samples_run": {}}
    line = datasheet.characteristics_table(data, [GRANT_SLOW]).splitlines()[-1]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[1:7] == ["ps", "at most 500", "", "552.4", "", "unmet"]


def test_a_row_missing_from_the_run_fails(tmp_path):
    _, rows = datasheet.read_config(datasheet.CONFIG_DEFAULT)
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "table.md").write_text("".join(f"| {row['about']} | | | | | | | met on the schematic |\n"
                                           for row in rows))
    (spec / "values.csv").write_text(HEADER + "k_flat,typ,4.2,%,schematic\n")
    with pytest.raises(DatasheetError, match="is not in"):
        datasheet.collect(spec / "values.csv", datasheet.CONFIG_DEFAULT, Path("runs"))
