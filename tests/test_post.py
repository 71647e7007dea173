import numpy as np
import pytest

from liras import post
from liras.conversion import find_conversions, sample_offset
from liras.measure import MeasureError, edges
from liras.raw import RawError, Waveform, read_raw

from .synthetic import ideal_run, raw_header_only, square, write_binary_raw

NAMES = ["sample", "start", "done", "won", "xcore.xfront.clk", "xcore.vsense", "vlow_int", "vdd", "vrail",
         "valid", "invalid", "rail_src", "vlow_src"] + [f"code{bit}" for bit in range(8)]


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return printed


def test_conversion_of_an_ideal_converter():
    wave, expected = ideal_run([1.15])
    (result,) = find_conversions(wave)
    assert result.rounds == expected[0]["rounds"] == round(np.log(1.15 / 0.7) / -np.log(1 - 0.0072) + 0.5)
    assert result.code == expected[0]["code"]
    assert result.won_pulses == expected[0]["rounds"]
    assert result.tconv == pytest.approx(expected[0]["done"] - expected[0]["start"], abs=10e-12)
    assert result.energy == pytest.approx(1.2e-3 * 500e-9, rel=1e-3)
    assert np.mean(result.k_rounds) == pytest.approx(0.0072, rel=1e-6)
    assert result.round_times == pytest.approx(np.full(len(result.round_times), 2e-9), abs=10e-12)


def test_conv_figures(capsys):
    wave, expected = ideal_run([1.15])
    post.conv(wave)
    printed = figures(capsys)
    assert printed["code_error"] == 0
    assert printed["code"] == expected[0]["rounds"]
    assert printed["tconv_ns"] == pytest.approx((expected[0]["done"] - expected[0]["start"]) * 1e9, abs=0.01)
    assert printed["energy_pj"] == pytest.approx(600, rel=1e-3)


def test_code_is_read_after_the_capture_edge():
    wave, expected = ideal_run([1.0, 1.15, 1.0])
    found = find_conversions(wave)
    assert [result.code for result in found] == [item["code"] for item in expected]
    assert all(result.valid and not result.invalid for result in found)


def test_a_capture_one_clock_late_reads_the_previous_code():
    wave, expected = ideal_run([1.0, 1.15, 1.0], capture_edge=10)
    found = find_conversions(wave)
    assert [result.code for result in found] == [0, expected[0]["code"], expected[1]["code"]]


def test_a_run_that_ends_before_the_capture_fails():
    wave, expected = ideal_run([1.15])
    stop = expected[0]["start"] + 300e-9 + 50e-9
    vectors = {name: values[wave.time < stop] for name, values in wave.vectors.items()}
    with pytest.raises(MeasureError, match="ends before the code is captured"):
        find_conversions(Waveform(vectors))


def test_conv_catches_a_counter_off_by_one(capsys):
    wave, _ = ideal_run([1.15], drop_code=-1)
    post.conv(wave)
    printed = figures(capsys)
    assert printed["code_error"] == -1
    assert printed["counter_error"] == -1


def test_conv_samples_at_the_rising_launch():
    wave, expected = ideal_run([1.0])
    vectors = dict(wave.vectors)
    vectors["xcore.xfront.clk"] = wave.vectors["xcore.xfront.clk"].max() - wave.vectors["xcore.xfront.clk"]
    vectors["xcore.xfront.clk"][: int(105e-9 / 5e-12)] = 0
    (swapped,) = find_conversions(Waveform(vectors))
    assert swapped.rounds != expected[0]["rounds"]


def test_conv_without_done_fails():
    wave, _ = ideal_run([1.0])
    vectors = dict(wave.vectors)
    vectors["done"] = np.zeros_like(wave.time)
    with pytest.raises(MeasureError, match="done never rose"):
        find_conversions(Waveform(vectors))


@pytest.mark.parametrize("round_ns", [2.0, 3.0])
def test_a_timed_out_conversion_reports_its_rounds(round_ns):
    wave, expected = ideal_run([1.0], round_ns=round_ns)
    vectors = dict(wave.vectors)
    vectors["done"] = np.zeros_like(wave.time)
    launches = expected[0]["rounds"] + 1
    with pytest.raises(MeasureError, match=rf"{launches} clk launches .* mean round {round_ns:.3f} ns,"
                                           r" vsense 1.0000 V at the first and 0\.6968 V"):
        find_conversions(Waveform(vectors))


def test_codes_figures(capsys):
    wave, expected = ideal_run(post.CODE_RAILS, k=0.0072, vlow=0.695)
    post.codes(wave)
    printed = figures(capsys)
    codes = [item["code"] for item in expected]
    assert printed["min_code_step"] == min(np.diff(codes))
    assert printed["step_max_mv"] == pytest.approx(94 / min(np.diff(codes)), rel=1e-3)
    assert printed["relation_error_codes"] <= 1
    assert printed["k_fit"] == pytest.approx(0.0072, rel=0.02)
    assert printed["step_at_1v32_mv"] == pytest.approx(1320 * 0.0072 * (1 - 1.5 * 0.0072), rel=1e-3)


def test_codes_needs_six_conversions():
    wave, _ = ideal_run([0.85, 1.32])
    with pytest.raises(MeasureError, match="2 conversions"):
        post.codes(wave)


@pytest.mark.parametrize("offset_mv", [1.3, -0.7])
def test_conv_sample_offset(capsys, offset_mv):
    wave, _ = ideal_run([1.0], offsets=[offset_mv * 1e-3])
    post.conv(wave)
    assert figures(capsys)["sample_offset_mv"] == pytest.approx(offset_mv, abs=1e-6)


def test_sample_offset_reads_the_rail_as_sample_falls():
    wave, _ = ideal_run([1.0], offsets=[0.4e-3])
    time = wave.time
    vectors = dict(wave.vectors)
    # the rail ramps up 2 mV while sampling and steps 5 mV up 2 ns after
    # sample falls at 60 ns, so the rise, the fall and the launch read apart
    ramp = 1.0 - 2e-3 + 2e-3 * (time - 10e-9) / 50e-9
    vectors["vrail"] = np.where(time < 60e-9, ramp, np.where(time < 62e-9, 1.0, 1.005))
    vectors["xcore.vsense"] = np.where(time < 60e-9, ramp, wave["xcore.vsense"])
    moved = Waveform(vectors)
    (conversion,) = find_conversions(moved)
    assert sample_offset(moved, conversion) == pytest.approx(0.4e-3, abs=2e-7)


@pytest.mark.parametrize("offsets_mv, worst", [
    ([0.3, -1.1, 0.9, 0.2, -0.4, 0.6], 1),
    ([-0.5, 0.4, -0.8, 1.4, 0.1, -1.2], 3),
])
def test_codes_sample_offset_is_the_worst_by_magnitude(capsys, offsets_mv, worst):
    wave, _ = ideal_run(post.CODE_RAILS, offsets=np.array(offsets_mv) * 1e-3)
    post.codes(wave)
    printed = figures(capsys)
    assert printed["sample_offset_mv"] == pytest.approx(offsets_mv[worst], abs=1e-6)
    assert printed["sample_offset_worst_index"] == worst


def test_sample_offset_without_the_rail_fails(tmp_path):
    wave, _ = ideal_run([1.0])
    vectors = dict(wave.vectors)
    del vectors["vrail"]
    with pytest.raises(RawError, match="no vector vrail"):
        post.conv(Waveform(vectors))
    write_binary_raw(tmp_path / "conv.raw", wave, [name for name in NAMES if name != "vrail"]
                     + ["i(vdd)", "i(vrail)", "i(vlow)"])
    assert post.main(["conv", str(tmp_path / "conv.raw")]) == 1


@pytest.mark.parametrize("rail", [np.nan, 0.0, 5.0])
def test_sample_offset_of_a_garbled_rail_fails(rail):
    wave, _ = ideal_run([1.0])
    (conversion,) = find_conversions(wave)
    vectors = dict(wave.vectors)
    vectors["vrail"] = np.full_like(wave.time, rail)
    with pytest.raises(MeasureError, match="the rail reads"):
        sample_offset(Waveform(vectors), conversion)


def test_sample_offset_without_a_sample_fall_fails():
    wave, _ = ideal_run([1.0])
    (conversion,) = find_conversions(wave)
    vectors = dict(wave.vectors)
    vectors["sample"] = np.where(wave.time > 5e-9, wave["vdd"], 0.0)
    with pytest.raises(MeasureError, match="sample never fell"):
        sample_offset(Waveform(vectors), conversion)


def test_raw_round_trip(tmp_path):
    wave, _ = ideal_run([1.0])
    path = tmp_path / "conv.raw"
    write_binary_raw(path, wave, NAMES)
    again = read_raw(path)
    assert np.array_equal(again["xcore.vsense"], wave["xcore.vsense"])
    assert np.array_equal(again.time, wave.time)


def test_raw_missing_and_garbled(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")
    short = tmp_path / "short.raw"
    raw_header_only(short)
    with pytest.raises(RawError, match="bytes of data"):
        read_raw(short)
    text = tmp_path / "text.raw"
    text.write_text("this is no raw file\n")
    with pytest.raises(RawError):
        read_raw(text)


def test_main_fails_on_a_missing_file(tmp_path):
    assert post.main(["conv", str(tmp_path / "none.raw")]) == 1


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    wave, _ = ideal_run([1.15])
    write_binary_raw(tmp_path / "conv.raw", wave, NAMES + ["i(vdd)", "i(vrail)", "i(vlow)"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["conv"]) == 0
    assert figures(capsys)["code_error"] == 0


def won_of_width(wave, width):
    """The run with each won pulse rising where it did and lasting width seconds."""
    rises = edges(wave.time, wave["won"], 1.2, "rise")
    vectors = dict(wave.vectors)
    vectors["won"] = square(wave.time, rises, width)
    return Waveform(vectors)


def constraint(tmp_path, line):
    path = tmp_path / "constraint.sdc"
    path.write_text("# create_clock -name won -period 9 -waveform {0 4}\n"
                    "create_clock -name clk -period 50 [get_ports clk]\n" + line + "\n")
    return path


def test_won_clock_of_the_logic_constraint():
    period, high = post.won_clock()
    assert 0 < high < period < 5


@pytest.mark.parametrize("line, period, high", [
    ("create_clock -name won -period 1.9 -waveform {0 0.8} [get_ports won]", 1.9, 0.8),
    ("create_clock -name won -period 2.25 -waveform {0.25 0.75} [get_ports won]", 2.25, 0.5),
])
def test_won_clock_reads_period_and_high_time(tmp_path, line, period, high):
    assert post.won_clock(constraint(tmp_path, line)) == pytest.approx((period, high))


@pytest.mark.parametrize("line", [
    "",
    "create_clock -name won -period 1.2 [get_ports won]",
    "create_clock -name won -period x1.2 -waveform {0 0.6} [get_ports won]",
    "create_clock -name won -period 1.2 -waveform {0.7 0.6} [get_ports won]",
    "create_clock -name won -period 1.2 -waveform {0 1.3} [get_ports won]",
    "create_clock -name won -period 1.2 -waveform {0 0.6} [get_ports won]\n"
    "create_clock -name won -period 1.3 -waveform {0 0.6} [get_ports won]",
])
def test_won_clock_of_a_garbled_constraint_fails(tmp_path, line):
    with pytest.raises(MeasureError, match="won clock"):
        post.won_clock(constraint(tmp_path, line))


def test_won_clock_without_the_constraint_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        post.won_clock(tmp_path / "none.sdc")


@pytest.mark.parametrize("line, round_margin, high_margin", [
    ("create_clock -name won -period 1.9 -waveform {0 0.5} [get_ports won]", 0.1, 0.2),
    ("create_clock -name won -period 1.8 -waveform {0 0.6} [get_ports won]", 0.2, 0.1),
    ("create_clock -name won -period 2.2 -waveform {0 0.4} [get_ports won]", -0.2, 0.3),
])
def test_conv_won_clock_margins(tmp_path, capsys, line, round_margin, high_margin):
    wave, _ = ideal_run([1.15], round_ns=2.0)
    post.conv(won_of_width(wave, 0.7e-9), constraint(tmp_path, line))
    printed = figures(capsys)
    assert printed["round_min_ns"] == pytest.approx(2.0, abs=0.01)
    assert printed["won_high_min_ns"] == pytest.approx(0.7, abs=0.01)
    assert printed["won_period_margin_ns"] == pytest.approx(round_margin, abs=0.01)
    assert printed["won_high_margin_ns"] == pytest.approx(high_margin, abs=0.01)
    assert printed["won_clock_margin_ns"] == pytest.approx(min(round_margin, high_margin), abs=0.01)


def test_conv_takes_the_narrowest_won_pulse(capsys):
    wave, _ = ideal_run([1.15])
    rises = edges(wave.time, wave["won"], 1.2, "rise")
    vectors = dict(wave.vectors)
    vectors["won"] = square(wave.time, rises, 0.9e-9) - square(wave.time, [rises[5] + 0.45e-9], 0.45e-9)
    post.conv(Waveform(vectors))
    assert figures(capsys)["won_high_min_ns"] == pytest.approx(0.45, abs=0.01)


def test_conv_with_a_won_pulse_that_never_falls_fails():
    wave, expected = ideal_run([1.15])
    vectors = dict(wave.vectors)
    vectors["won"] = np.where(wave.time > expected[0]["done"] - 3e-9, 1.2, wave.vectors["won"])
    with pytest.raises(MeasureError, match="never fell"):
        post.conv(Waveform(vectors))
