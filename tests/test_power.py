import numpy as np
import pytest

from liras import power
from liras.measure import MeasureError
from liras.raw import Waveform

from .synthetic import VDD, ideal_run, square


def test_transistor_power_of_a_constant_supply():
    wave, _ = ideal_run([1.2, 1.2, 1.2, 1.2], supply_ma=0.05)
    figures, begin, stop = power.transistor_figures(wave)
    assert figures["total_uw"] == pytest.approx(60, rel=1e-3)
    assert figures["vdd_uw"] == pytest.approx(60, rel=1e-3)
    assert figures["rail_uw"] == pytest.approx(0, abs=1e-9)
    assert figures["slot_energy_pj"] == pytest.approx(30, rel=1e-3)
    assert stop - begin == pytest.approx(1.5e-6)


def test_transistor_power_needs_four_conversions():
    wave, _ = ideal_run([1.2, 1.2, 1.2], supply_ma=0.05)
    with pytest.raises(MeasureError, match="3 conversions"):
        power.transistor_figures(wave)


def inputs(time, clock_ns=50.0):
    vectors = {"time": time}
    vectors["clock"] = square(time, np.arange(25e-9, time[-1], clock_ns * 1e-9), clock_ns * 0.5e-9)
    vectors["reset_n"] = square(time, [30e-9], 1.0)
    vectors["enable"] = square(time, [40e-9], 1.0)
    vectors["won"] = square(time, [300e-9, 302e-9], 1e-9)
    vectors["done"] = square(time, [310e-9], 100e-9)
    return vectors


def test_stimulus_holds_every_edge_in_time_order():
    time = np.arange(0, 500e-9, 5e-12)
    events = power.stimulus(Waveform(inputs(time)), VDD)
    moments = [moment for moment, _, _ in events]
    assert moments == sorted(moments)

    def of(port):
        return [(moment, level) for moment, name, level in events if name == port]

    def near(found, expected):
        return [level for _, level in found] == [level for _, level in expected] and all(
            abs(a - b) <= 5 for (a, _), (b, _) in zip(found, expected))

    assert len(of("clk")) == 19
    assert near(of("clk")[:2], [(25000, 1), (50000, 0)])
    assert near(of("won"), [(300000, 1), (301000, 0), (302000, 1), (303000, 0)])
    assert near(of("done"), [(310000, 1), (410000, 0)])
    assert near(of("rst_n"), [(30000, 1)]) and near(of("enable"), [(40000, 1)])


def test_stimulus_refuses_an_input_that_starts_high_or_a_dead_clock():
    time = np.arange(0, 500e-9, 5e-12)
    vectors = inputs(time)
    vectors["enable"] = np.full_like(time, VDD)
    with pytest.raises(MeasureError, match="starts high"):
        power.stimulus(Waveform(vectors), VDD)
    vectors = inputs(time)
    vectors["clock"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="never toggled"):
        power.stimulus(Waveform(vectors), VDD)
    vectors = inputs(time)
    del vectors["done"]
    with pytest.raises(Exception, match="no vector done"):
        power.stimulus(Waveform(vectors), VDD)


def test_stimulus_file(tmp_path):
    path = tmp_path / "stimulus.txt"
    power.write_stimulus(path, [(25000, "clk", 1), (30000, "rst_n", 1)])
    assert path.read_text() == "25000 clk 1\n30000 rst_n 1\n"


OUT = "out {} {} {} 1 {} {} {}"


def test_outputs_read_bit_by_bit():
    lines = ["VCD info: dumpfile", OUT.format(0, "x", "x", "xxxxxxxx", "x", "x"),
             OUT.format(1000, 0, 0, "00000000", 0, 0), OUT.format(5000, 1, 0, "01000101", 1, 0)]
    times, bits = power.read_outputs(lines)
    assert list(times) == pytest.approx([0, 1e-9, 5e-9])
    assert bits["sample"] == ["x", "0", "1"]
    assert bits["code0"][-1] == "1" and bits["code1"][-1] == "0" and bits["code2"][-1] == "1"
    assert bits["code6"][-1] == "1" and bits["code7"][-1] == "0"


@pytest.mark.parametrize("lines", [[], ["out 10 1 0"], ["out 10 1 0 1 0101 1 0"], ["nothing here"]])
def test_outputs_missing_or_garbled(lines):
    with pytest.raises(MeasureError):
        power.read_outputs(lines)


def test_level_edges_both_ways():
    times = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    levels = ["x", "0", "1", "1", "0", "1"]
    assert list(power.level_edges(times, levels, "rise", after=1e-9)) == pytest.approx([2e-9, 5e-9])
    assert list(power.level_edges(times, levels, "fall", after=1e-9)) == pytest.approx([4e-9])
    with pytest.raises(MeasureError, match="unknown"):
        power.level_edges(times, ["0", "1", "x", "1", "0", "1"], "rise", after=1e-9)


def compared_run(time, sample_rises, start_rises):
    vectors = {"time": time, "sample": square(time, sample_rises, 50e-9), "start": square(time, start_rises, 300e-9)}
    for name in ("valid", "invalid", *(f"code{bit}" for bit in range(8))):
        vectors[name] = np.zeros_like(time)
    return Waveform(vectors)


def gate_outputs(sample_rises, start_rises):
    changes = {0.0: (0, 0)}
    for rise in sample_rises:
        changes[rise] = (1, changes.get(rise, (0, 0))[1])
        changes[rise + 50e-9] = (0, 0)
    for rise in start_rises:
        changes[rise] = (0, 1)
        changes[rise + 300e-9] = (0, 0)
    lines = [OUT.format(round(moment * 1e12), sample, start, "00000000", 0, 0)
             for moment, (sample, start) in sorted(changes.items())]
    return power.read_outputs(lines)


def test_outputs_agree_within_a_fraction_of_a_nanosecond():
    time = np.arange(0, 1000e-9, 20e-12)
    wave = compared_run(time, [100.3e-9, 600.3e-9], [200.3e-9])
    times, bits = gate_outputs([100e-9, 600e-9], [200e-9])
    power.compare_outputs(times, bits, wave, VDD, stop=time[-1])


@pytest.mark.parametrize("sample_rises, start_rises", [
    ([150e-9, 600e-9], [200e-9]),
    ([100e-9, 600e-9], [250e-9]),
    ([100e-9], [200e-9]),
])
def test_outputs_that_slip_a_clock_or_miss_an_edge_fail(sample_rises, start_rises):
    time = np.arange(0, 1000e-9, 20e-12)
    wave = compared_run(time, [100.3e-9, 600.3e-9], [200.3e-9])
    times, bits = gate_outputs(sample_rises, start_rises)
    with pytest.raises(MeasureError):
        power.compare_outputs(times, bits, wave, VDD, stop=time[-1])


def test_report_value():
    text = "Annotated 525 pin activities.\npower_uw = 34.2500\n"
    assert power.report_value(text, "power_uw") == pytest.approx(34.25)
    with pytest.raises(MeasureError):
        power.report_value(text, "stock_power_uw")
    with pytest.raises(MeasureError):
        power.report_value(text + "power_uw = 1.0\n", "power_uw")
    with pytest.raises(MeasureError):
        power.report_value("power_uw = 3.x\n", "power_uw")


def test_deck_takes_signoff_cells_and_the_harness(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt front a b\n.ends\n.subckt inv a y vdd vss\n.ends\n")
    text = power.deck_text("/x/header.sp", str(netlist), tmp_path)
    assert text.startswith("LIRAS power")
    assert ".include /x/header.sp" in text and f".include {netlist}" in text
    assert "benches/harness.sp" not in text
    assert "spice/front.sp" not in text and "spice/liras_core.sp" in text
    assert "$ROOT" not in text and f"{tmp_path}/build/cosim/liras_logic.so" in text
    assert "xcore vdd 0 vrail vlow_int sample start won done liras_core" in text


def test_deck_without_the_harness_fails(tmp_path, monkeypatch):
    deck = tmp_path / "power.sp"
    deck.write_text("LIRAS power\n.tran 5p 10n\n.end\n")
    monkeypatch.setattr(power, "DECK", deck)
    with pytest.raises(MeasureError, match="does not include"):
        power.deck_text("/x/header.sp", str(tmp_path / "cells.sp"), tmp_path)
