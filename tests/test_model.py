import shutil

import numpy as np
import pytest

from liras import model
from liras.measure import MeasureError
from liras.raw import Waveform

VDD = 1.2
STEP = 2e-12
CSENSE = 1.24e-12


def stepped_rounds(levels, cp, round_ns=2.0, qref=6e-15, skew_ps_per_mv=30.0, tie_mv=1.0, vlow=0.70):
    """A ring that draws cp(v) v from vsense and qref from vlow_int at each launch.

    Each window of model.WINDOW_NS holds vsense at one level. The reference
    request follows the sense request by skew_ps_per_mv a millivolt above the tie.
    """
    stop = (model.START_NS + len(levels) * model.WINDOW_NS) * 1e-9
    time = np.arange(0.0, stop, STEP)
    vectors = {name: np.zeros_like(time) for name in
               ("xfront.clk", "won", "done", "xfront.r1", "xfront.r2", "i(vsense)", "i(vlow)")}
    vectors["vsense"] = np.zeros_like(time)
    vectors["vlow_int"] = np.full_like(time, vlow)
    vectors["start"] = np.where(time >= model.START_NS * 1e-9, VDD, 0.0)
    launch = model.START_NS * 1e-9 + 0.3e-9
    for index, level in enumerate(levels):
        begin = (model.START_NS + index * model.WINDOW_NS) * 1e-9
        vectors["vsense"][time >= begin] = level
    period = round_ns * 1e-9
    while launch + period < stop:
        level = float(np.interp(launch, time, vectors["vsense"]))
        high = (time >= launch) & (time < launch + period / 2)
        vectors["xfront.clk"][high] = VDD
        won = (time >= launch + 0.4e-9) & (time < launch + 0.4e-9 + period * 0.45)
        vectors["won"][won] = VDD
        sense_at = launch + 0.2e-9
        vectors["xfront.r1"][(time >= sense_at) & (time < launch + period / 2)] = VDD
        reference_at = sense_at + skew_ps_per_mv * 1e-12 * ((level - vlow) * 1e3 - tie_mv)
        vectors["xfront.r2"][(time >= reference_at) & (time < launch + period / 2)] = VDD
        pulse = (time >= launch) & (time < launch + 0.1e-9)
        vectors["i(vsense)"][pulse] -= cp(level) * level / 0.1e-9
        vectors["i(vlow)"][pulse] -= qref / 0.1e-9
        launch += period
    vectors["time"] = time
    vectors["vdd"] = np.full_like(time, VDD)
    return Waveform(vectors)


def constant(value):
    return lambda level: value


def test_windows_give_the_charge_and_round_of_each_level():
    levels = (1.2, 1.0, 0.8)
    found = model.windows(stepped_rounds(levels, constant(9.5e-15)), levels, model.START_NS, "rounds")
    for window, level in zip(found, levels):
        assert window["round_s"] == pytest.approx(2e-9, rel=1e-3)
        assert window["q_sense"] == pytest.approx(9.5e-15 * level, rel=0.02)
        assert window["q_reference"] == pytest.approx(6e-15, rel=0.02)
        assert window["won_rise_s"] == pytest.approx(0.4e-9, abs=5e-12)
        assert window["won_fall_s"] == pytest.approx(0.4e-9 + 0.9e-9, abs=5e-12)


def test_fit_recovers_a_known_k():
    levels = (1.2, 1.1, 1.0, 0.9, 0.8, 0.72, 0.71, 0.705)

    def cp(level):
        return 9.0e-15 + 1.0e-15 * (level - 0.7)

    wave = stepped_rounds(levels, cp)
    found = model.windows(wave, levels, model.START_NS, "rounds")
    parameters = model.fit(found, CSENSE, CSENSE, 0.3e-9, 0.5)
    for level in (0.7, 1.2):
        assert model.k_at(parameters, level) == pytest.approx(cp(level) / (CSENSE + cp(level)), rel=0.02)
    assert parameters["offset_v"] == pytest.approx(1e-3, abs=0.05e-3)
    assert parameters["qref_c"] == pytest.approx(6e-15, rel=0.02)


def test_a_sense_request_that_lags_as_vsense_rises_fails():
    levels = (0.72, 0.71, 0.705)
    wave = stepped_rounds(levels, constant(9e-15), skew_ps_per_mv=-3.0)
    found = model.windows(wave, levels, model.START_NS, "rounds")
    with pytest.raises(MeasureError):
        model.tie_offset(found)


def test_a_window_where_the_reference_wins_fails():
    levels = (1.0, 0.9)
    wave = stepped_rounds(levels, constant(9e-15))
    wave.vectors["done"][wave.time > (model.START_NS + model.WINDOW_NS + 8) * 1e-9] = VDD
    with pytest.raises(MeasureError):
        model.windows(wave, levels, model.START_NS, "rounds")


def test_a_run_without_launches_fails():
    levels = (1.0,)
    wave = stepped_rounds(levels, constant(9e-15))
    wave.vectors["xfront.clk"][:] = 0.0
    with pytest.raises(MeasureError):
        model.windows(wave, levels, model.START_NS, "rounds")


def test_charge_drawn_into_vsense_fails_the_fit():
    levels = (1.2, 1.0, 0.8)
    wave = stepped_rounds(levels, constant(-9e-15))
    found = model.windows(wave, levels, model.START_NS, "rounds")
    with pytest.raises(MeasureError):
        model.fit(found, CSENSE, CSENSE, 0.3e-9, 0.5)


def test_static_capacitance_of_a_ramp():
    time = np.arange(0, 10e-9, 1e-12)
    capacitance = 1.25e-12
    slope = 0.01 / 5e-9
    ramping = (time >= 2e-9) & (time < 7e-9)
    node = 1.19 + np.clip(time - 2e-9, 0, 5e-9) * slope
    current = np.where(ramping, -capacitance * slope, 0.0) - 1e-9
    wave = Waveform({"time": time, "vsense": node, "i(vsense)": current})
    assert model.static_capacitance(wave, "vsense", "vsense", 2e-9, 7e-9, 0.01) == pytest.approx(
        capacitance, rel=1e-3)
    flat = Waveform({"time": time, "vsense": np.full_like(time, 1.2), "i(vsense)": current})
    with pytest.raises(MeasureError):
        model.static_capacitance(flat, "vsense", "vsense", 2e-9, 7e-9, 0.01)


@pytest.mark.parametrize("order", [(0.3, 0.4, 0.5, 0.6), (0.6, 0.5, 0.4, 0.3)])
def test_chain_minimum_is_the_lowest_running_level(order):
    running = {0.3: 0, 0.4: 1, 0.5: 8, 0.6: 12}
    found = [{"level": level, "launches": np.zeros(running[level])} for level in order]
    assert model.chain_minimum(found) == 0.5
    with pytest.raises(MeasureError):
        model.chain_minimum([{"level": 0.3, "launches": np.zeros(1)}])


def test_core_loads_rename_the_capacitors(tmp_path):
    loads = model.core_loads()
    assert any(line.split()[1:3] == ["vsense", "0"] and "cap_cmim" in line for line in loads)
    assert any(line.split()[1:3] == ["vlow_int", "0"] and "cap_cmim" in line for line in loads)
    netlist = tmp_path / "core.sp"
    netlist.write_text(".subckt liras_core vdd vss vrail vlow sample start won done\n"
                       "cwire vsense vss 4f\n.ends liras_core\n")
    with pytest.raises(MeasureError):
        model.core_loads(netlist)
    netlist.write_text("* nothing\n")
    with pytest.raises(MeasureError):
        model.core_loads(netlist)


def test_fit_file_round_trip_and_garbled(tmp_path):
    parameters = {"csense_f": 1.2e-12, "offset_v": -1e-3}
    path = tmp_path / "fit.txt"
    model.write_fit(path, parameters, "typ")
    assert model.read_fit(path) == pytest.approx(parameters)
    path.write_text("csense_f 1.2e-12 extra\n")
    with pytest.raises(MeasureError):
        model.read_fit(path)
    with pytest.raises(MeasureError):
        model.read_fit(tmp_path / "missing.txt")


def test_model_output_parser():
    text = "conversion 1.2000 68 1.200000 0.699 0.6986 122.9\ntimeout 0.5000 1\nmodel_tb: 2 rails\n"
    results = model.parse_model_output(text)
    assert results[0][:2] == (1.2, 68) and results[1][5] is None
    for bad in (text.replace("model_tb: 2 rails", "model_tb: 3 rails"), text.replace("68", "6x8"),
                "conversion 1.2 68\nmodel_tb: 1 rails\n", "conversion 1.2000 68 1.2 0.699 0.6986 122.9\n"):
        with pytest.raises(MeasureError):
            model.parse_model_output(bad)


def test_model_counts_the_discharge_law(tmp_path):
    """The real-number model at a fit with flat Cp gives the rounds of the discharge law."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH"
    cp = 9.5e-15
    parameters = {"csense_f": CSENSE, "cdec_f": CSENSE, "cp0_f": cp, "cp1_f_per_v": 0.0, "cp2_f_per_v2": 0.0,
                  "qref_c": 1e-18, "offset_v": 0.0, "round0_s": 2e-9, "round1_s_per_v": 0.0,
                  "round2_s_per_v2": 0.0, "won_rise_s": 0.5e-9, "won_fall_s": 1.5e-9,
                  "first_launch_s": 0.3e-9, "chain_min_v": 0.4}
    fit = tmp_path / "fit.txt"
    model.write_fit(fit, parameters, "test")
    k = cp / (CSENSE + cp)
    for rail, code, *_ in model.run_model(fit, 0.85, 1.25, 0.2, tmp_path):
        assert code == int(np.ceil(np.log(rail / 0.70) / -np.log(1 - k)))
    del parameters["offset_v"]
    model.write_fit(fit, parameters, "test")
    with pytest.raises(MeasureError):
        model.run_model(fit, 1.2, 1.2, 0.1, tmp_path)


def test_a_missing_or_garbled_run_fails(tmp_path):
    from liras.raw import RawError, read_raw
    with pytest.raises(RawError):
        read_raw(tmp_path / "model_rounds.raw")
    (tmp_path / "model_rounds.raw").write_text("Title: model\nNo. Variables: 2\nNo. Points: 3\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "model_rounds.raw")
    levels = (1.0,)
    wave = stepped_rounds(levels, constant(9e-15))
    del wave.vectors["i(vsense)"]
    with pytest.raises(RawError):
        model.windows(wave, levels, model.START_NS, "rounds")
