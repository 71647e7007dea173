from pathlib import Path

import pytest

from liras import datasheet
from liras.datasheet import DatasheetError

LIMITS = """
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 110
res = "bcs"

[[spec]]
name = "tconv"
figure = "conv.tconv_ns"
max = 300
unit = "ns"
at = {vin = 1.32}
about = "Start to done"

[[spec]]
name = "crossing_mismatch"
figure = "crossing.vcross_error_mv"
min = -20
max = 20
samples = 30
statistic = "3sigma"
unit = "mV"
about = "Crossing minus Vlow"

[[spec]]
name = "tconv_slow_stretch"
figure = "conv.tconv_ns"
max = 200
unit = "ns"
at = {vin = 1.32}
corners = ["slow"]
stretch = true
about = "Start to done, slow"
"""

CONFIG = """
[[spec]]
name = "power_with_logic"
figure = "power.total_with_logic_uw"
max = 60
unit = "uW"
corners = ["typ"]
about = "Whole IP"
"""

VALUES = """row,where,value,unit,netlist
tconv,typ vin=1.32,145.5,ns,schematic
tconv,slow vin=1.32,248.6,ns,schematic
tconv,fast vin=1.32,92.87,ns,schematic
crossing_mismatch,"typ, 3sigma of 30 samples",15.74,mV,schematic
crossing_mismatch,"typ, 3sigma of 30 samples",-13.28,mV,schematic
tconv_slow_stretch,slow vin=1.32,248.6,ns,schematic
power_with_logic,typ,99.7058,uW,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start to done | at most 300 | 248.6 | ns | slow | 92.87 | 248.6 | met on the schematic |
| Crossing minus Vlow | -20 to 20 | 15.74 | mV | typ | -13.28 | 15.74 | met on the schematic |
| Start to done, slow | at most 200 | 248.6 | ns | slow | 248.6 | 248.6 | missed on the schematic |
| Whole IP | at most 60 | 99.706 | uW | typ | 99.706 | 99.706 | missed on the schematic |
"""

POWER = """total_uw = 49.8168
slot_energy_pj = 24.9084
vdd_uw = 32.7716
rail_uw = 16.3874
vlow_uw = 0.657786
rounds_per_slot = 69
logic_uw = 49.889
logic_slot_energy_pj = 24.9445
logic_port_nets_uw = 4.15164
total_with_logic_uw = 99.7058
"""

README = """| File | Generator | Commit | What it holds |
|---|---|---|---|
| mc_crossing.csv, mc_crossing_samples.csv | `make mc` | 10185bb | crossing |
| sweep_CORNER.csv | `make sweep` | 12c2efd | model curve |
| powerup.csv | `make powerup` | b27085c | power-up |
"""

TEMPLATE = """# Sheet

tconv {{tconv_typ}} {{tconv_slow}} {{tconv_fast}}, crossing {{crossing_mismatch_typ}}, code {{code_1320mv_slow}}
power {{vdd_uw}} {{total_with_logic_uw}} {{power_with_logic_verdict}}
powerup {{rail_idle_na_fast}} {{rail_peak_ua_slow}} {{vdd_at_peak_v_typ}} on {{powerup_commit}}
mc {{mc_count}} {{mc_mean}} {{mc_sigma}} on {{mc_commit}}, sweep on {{sweep_commit}}, run {{commit}}

{{corner_table}}

{{specification_rows}}

{{stretch_rows}}

{{project_rows}}
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def project(tmp_path):
    limits = write(tmp_path / "signoff" / "limits.toml", LIMITS)
    write(tmp_path / "signoff" / "top.toml", f'include = "{limits}"\n' + CONFIG)
    write(tmp_path / "signoff" / "pending", "top:spec:power_with_logic  99.7 uW against 60 uW\n"
                                            "liras:spec:tconv_slow_stretch  listed for another configuration\n")
    spec = tmp_path / "spec"
    write(spec / "values.csv", VALUES)
    write(spec / "table.md", TABLE)
    write(spec / "power" / "typ" / "command.log", POWER)
    for corner, first in (("typ", 26), ("slow", 30), ("fast", 22)):
        write(spec / "codes" / corner / "post.log",
              "".join(f"{name} = {first + 10 * index}\n" for index, name in enumerate(datasheet.CODE_FIGURES)))
        write(tmp_path / "runs" / f"sweep_{corner}.csv",
              "# model code curve\nrail_v,code,step_mv\n0.850,25,\n0.851,25,7.5\n1.320,81,\n")
    write(tmp_path / "runs" / "powerup.csv", "corner,rail_idle_ua,rail_peak_ua,vdd_at_peak_v\n"
                                             "typ,1.160649e-03,2.230155e+02,5.888016e-01\n"
                                             "slow,1.460569e-04,1.146080e+02,6.066494e-01\n"
                                             "fast,1.299436e-01,4.299197e+02,5.585333e-01\n")
    write(tmp_path / "runs" / "mc_crossing_samples.csv",
          "sample,vcross_error_mv\n" + "".join(f"{index},{value}\n" for index, value in enumerate([-2, 0, 2, 4], 1)))
    write(tmp_path / "runs" / "README.md", README)
    write(tmp_path / "template.md", TEMPLATE)
    return tmp_path


def build(project, *extra):
    return datasheet.main(["--values", str(project / "spec" / "values.csv"), "--commit", "43fea16",
                           "--config", str(project / "signoff" / "top.toml"), "--template",
                           str(project / "template.md"), "--runs", str(project / "runs"),
                           "--out", str(project / "doc"), *extra])


def test_a_known_run(project):
    assert build(project) == 0
    lines = (project / "doc" / "datasheet.md").read_text().splitlines()
    assert lines[0].startswith("<!-- generated by `make datasheet` from spec/values.csv of the sign-off run of "
                               "commit 43fea16")
    assert "must not be edited by hand" in lines[0]
    assert "tconv 145.5 248.6 92.87, crossing -13.28 to 15.74, code 80" in lines
    assert "power 32.77 99.71 missed" in lines
    assert "powerup 129.9 114.6 0.5888 on b27085c" in lines
    assert "mc 4 1.00 2.58 on 10185bb, sweep on 12c2efd, run 43fea16" in lines
    assert "| slow | ss | 1.08 V | 0 C | wcs |" in lines
    assert ("| Start to done | ns | at most 300 | 145.5 | 248.6 | 92.87 | met | conv (vin 1.32), row tconv | "
            "extracted front |") in lines
    assert ("| Crossing minus Vlow | mV | -20 to 20 | -13.28 to 15.74 |  |  | met | crossing (30 samples), "
            "row crossing_mismatch | extracted front |") in lines
    assert ("| Start to done, slow | ns | at most 200 |  | 248.6 |  | missed | conv (vin 1.32), "
            "row tconv_slow_stretch | extracted front |") in lines
    assert ("| Whole IP | uW | at most 60 | 99.71 |  |  | missed, pending | power, row power_with_logic | "
            "extracted front and routed logic |") in lines
    for picture in ("datasheet_codes.png", "datasheet_crossing.png"):
        assert 5_000 < (project / "doc" / picture).stat().st_size < 150_000


def test_a_3sigma_row_in_either_order(tmp_path):
    row = {"name": "crossing_mismatch", "unit": "mV", "samples": 30, "statistic": "3sigma"}
    for first, second in ((15.74, -13.28), (-13.28, 15.74)):
        path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n" + "".join(
            f'crossing_mismatch,"typ, 3sigma of 30 samples",{value},mV,schematic\n' for value in (first, second)))
        assert datasheet.row_figures(datasheet.read_values(path), row) == {"typ": (-13.28, 15.74)}


def assert_writes_nothing(project, capsys, message):
    assert build(project) == 1
    assert message in capsys.readouterr().err
    assert not (project / "doc").exists()


def test_a_missing_row_fails(project, capsys):
    values = project / "spec" / "values.csv"
    values.write_text(values.read_text().replace("power_with_logic,typ,99.7058,uW,schematic\n", ""))
    assert_writes_nothing(project, capsys, "row power_with_logic has no figure")


def test_a_missing_corner_fails(project, capsys):
    values = project / "spec" / "values.csv"
    values.write_text(values.read_text().replace("tconv,slow vin=1.32,248.6,ns,schematic\n", ""))
    assert_writes_nothing(project, capsys, "row tconv: 0 figures at slow, 1 expected")


@pytest.mark.parametrize("garbled", ["14,55", "fast", "", "nan", "inf"])
def test_a_garbled_value_fails(project, capsys, garbled):
    values = project / "spec" / "values.csv"
    values.write_text(values.read_text().replace("tconv,typ vin=1.32,145.5,", f'tconv,typ vin=1.32,"{garbled}",'))
    assert_writes_nothing(project, capsys, "is not")


@pytest.mark.parametrize("path, old, new", [
    ("spec/power/typ/command.log", "vdd_uw = 32.7716", "vdd_uw = -nan"),
    ("spec/power/typ/command.log", "logic_uw = 49.889\n", ""),
    ("spec/codes/fast/post.log", "code_1320mv = 72", "code_1320mv = failed"),
    ("runs/powerup.csv", "fast,1.299436e-01", "fast,"),
    ("runs/mc_crossing_samples.csv", "3,2", "3,two"),
])
def test_a_garbled_or_missing_figure_outside_the_values_fails(project, capsys, path, old, new):
    target = project / path
    assert old in target.read_text()
    target.write_text(target.read_text().replace(old, new))
    assert_writes_nothing(project, capsys, str(target))


def test_a_missing_placeholder_figure_fails(project, capsys):
    template = project / "template.md"
    template.write_text(template.read_text() + "leakage {{leak_ua_fast}} and {{rail_idle_ua_warm}}\n")
    assert_writes_nothing(project, capsys, "no figure for leak_ua_fast, rail_idle_ua_warm")


def test_a_unit_or_setting_other_than_the_rows_fails(project, capsys):
    values = project / "spec" / "values.csv"
    values.write_text(values.read_text().replace("fast vin=1.32,92.87,ns", "fast vin=1.325,92.87,ns"))
    assert_writes_nothing(project, capsys, "is not in ns at vin=1.32")
    values.write_text(VALUES.replace("99.7058,uW", "99.7058,mW"))
    assert_writes_nothing(project, capsys, "is not in uW")


def test_a_status_other_than_met_or_missed_fails(project, capsys):
    table = project / "spec" / "table.md"
    table.write_text(table.read_text().replace("| missed on the schematic |\n| Whole", "| waived |\n| Whole"))
    assert_writes_nothing(project, capsys, "row tconv_slow_stretch has the status 'waived'")


def test_a_record_without_its_commit_fails(project, capsys):
    readme = project / "runs" / "README.md"
    readme.write_text(readme.read_text().replace("| powerup.csv | `make powerup` | b27085c | power-up |\n", ""))
    assert_writes_nothing(project, capsys, "no commit for powerup.csv")


def test_the_repository_template_has_every_figure():
    text = Path("doc/datasheet.in.md").read_text()
    fields = {name: "1" for name in datasheet.re.findall(r"\{\{(\w+)\}\}", text)}
    assert "{{" not in datasheet.fill(text, fields)
    for name in ("commit", "specification_rows", "project_rows", "total_with_logic_uw", "logic_port_nets_uw",
                 "rail_peak_ua_fast", "vdd_at_peak_v_slow", "power_with_logic_verdict"):
        assert name in fields


def add_power_row(project, total):
    limits = project / "signoff" / "limits.toml"
    limits.write_text(limits.read_text() + '\n[[spec]]\nname = "power"\nfigure = "power.total_uw"\nmax = 60\n'
                      'unit = "uW"\ncorners = ["typ"]\nabout = "Power"\n')
    values = project / "spec" / "values.csv"
    values.write_text(values.read_text() + f"power,typ,{total},uW,schematic\n")
    table = project / "spec" / "table.md"
    table.write_text(table.read_text() + f"| Power | at most 60 | {total} | uW | typ | {total} | {total} | "
                                          f"{'met' if total <= 60 else 'missed'} on the schematic |\n")


@pytest.mark.parametrize("total, verdict", [(49.8168, "met"), (61.5, "missed")])
def test_the_power_row_gives_the_whole_ip_beside_it(project, total, verdict):
    add_power_row(project, total)
    assert build(project) == 0
    lines = (project / "doc" / "datasheet.md").read_text().splitlines()
    assert (f"| Power | uW | at most 60 | {datasheet.fmt(total)} |  |  | {verdict} by the transistors alone; "
            "99.71 uW with the routed logic, missed (power_with_logic) | power, row power | extracted front |") in lines


def test_the_power_row_without_the_whole_ip_row_fails(project, capsys):
    add_power_row(project, 49.8168)
    top = project / "signoff" / "top.toml"
    top.write_text(top.read_text().split("[[spec]]")[0])
    values = project / "spec" / "values.csv"
    values.write_text(values.read_text().replace("power_with_logic,typ,99.7058,uW,schematic\n", ""))
    assert_writes_nothing(project, capsys, "row power is given without its whole row power_with_logic")


def test_a_pending_power_row_keeps_its_mark(project):
    add_power_row(project, 61.5)
    pending = project / "signoff" / "pending"
    pending.write_text(pending.read_text() + "top:spec:power  61.5 uW against 60 uW\n")
    assert build(project) == 0
    lines = (project / "doc" / "datasheet.md").read_text().splitlines()
    assert ("| Power | uW | at most 60 | 61.5 |  |  | missed by the transistors alone; 99.71 uW with the routed logic, "
            "missed (power_with_logic), pending | power, row power | extracted front |") in lines
