import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .conversion import find_conversions, sample_offset, won_widths
from .measure import MeasureError, fit_k, local_k, mean_steps, relation_codes
from .raw import RawError, read_raw

VLOW_NOMINAL = 0.70
CODE_RAILS = (0.85, 0.944, 1.038, 1.132, 1.226, 1.32)
CONSTRAINT = Path(__file__).resolve().parent.parent / "flow" / "constraint.sdc"
NUMBER = r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def won_clock(path=CONSTRAINT):
    """Period and high time in ns of the won clock that the logic's constraint defines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the constraint {path}: {error}") from error
    lines = [line for line in text.splitlines()
             if re.match(r"\s*create_clock\b", line) and re.search(r"-name\s+won\b", line)]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} definitions of the won clock in {path}, one expected")
    period = re.search(r"-period\s+" + NUMBER + r"(\s|$)", lines[0])
    waveform = re.search(r"-waveform\s+\{\s*" + NUMBER + r"\s+" + NUMBER + r"\s*\}", lines[0])
    if not period or not waveform:
        raise MeasureError(f"no period or waveform in the won clock of {path}: {lines[0].strip()}")
    period = float(period.group(1))
    rise, fall = float(waveform.group(1)), float(waveform.group(2))
    if not 0 <= rise < fall <= rise + period:
        raise MeasureError(f"the won clock's waveform {{{rise} {fall}}} does not fit its period {period}")
    return period, fall - rise


def conv(wave, constraint=CONSTRAINT):
    conversions = find_conversions(wave)
    if len(conversions) != 1:
        raise MeasureError(f"{len(conversions)} conversions in a one-conversion run")
    result = conversions[0]
    if not result.valid or result.invalid:
        raise MeasureError("the logic flagged the conversion invalid")
    show("code", result.code)
    show("tconv_ns", result.tconv * 1e9)
    if result.energy is None:
        raise MeasureError("the run does not cover the whole slot, so no energy")
    show("energy_pj", result.energy * 1e12)
    show("code_error", result.code - result.rounds)
    show("rounds", result.rounds)
    show("counter_error", result.code - result.won_pulses)
    show("vhigh_v", result.vhigh)
    show("sample_offset_mv", sample_offset(wave, result) * 1e3)
    show("vsense_deciding_v", result.vsense_deciding)
    show("vlow_deciding_v", result.vlow_deciding)
    show("vlow_sag_mv", (VLOW_NOMINAL - result.vlow_deciding) * 1e3)
    if len(result.k_rounds):
        show("k_mean", float(np.mean(result.k_rounds)))
    if len(result.round_times) == 0:
        raise MeasureError("a conversion of one round has no round to time")
    shortest = float(np.min(result.round_times)) * 1e9
    show("round_mean_ns", float(np.mean(result.round_times)) * 1e9)
    show("round_max_ns", float(np.max(result.round_times)) * 1e9)
    show("round_min_ns", shortest)

    # the logic's won clock against the ring's shortest round and narrowest pulse
    widths = won_widths(wave, result)
    if len(widths) == 0:
        raise MeasureError("no won pulse in the conversion")
    narrowest = float(np.min(widths)) * 1e9
    period, high = won_clock(constraint)
    round_margin = shortest - period
    high_margin = narrowest - high
    show("won_high_min_ns", narrowest)
    show("won_period_margin_ns", round_margin)
    show("won_high_margin_ns", high_margin)
    show("won_clock_margin_ns", min(round_margin, high_margin))


def codes(wave):
    conversions = find_conversions(wave)
    if len(conversions) != len(CODE_RAILS):
        raise MeasureError(f"{len(conversions)} conversions, {len(CODE_RAILS)} expected")
    for conversion in conversions:
        if not conversion.valid or conversion.invalid:
            raise MeasureError(f"the conversion at {conversion.start * 1e9:.0f} ns was flagged invalid")
    code = np.array([conversion.code for conversion in conversions])
    vhigh = np.array([conversion.vhigh for conversion in conversions])
    vlow = np.array([conversion.vlow_deciding for conversion in conversions])

    steps = mean_steps(CODE_RAILS, code)
    k, error = fit_k(code, vhigh, vlow)
    k_nominal, error_nominal = fit_k(code, vhigh, np.full(len(code), VLOW_NOMINAL))
    top = conversions[-1]
    first_rounds = min(4, top.won_pulses, len(top.vsense) - 1)
    if first_rounds < 1:
        raise MeasureError("the 1.32 V conversion won no round")
    step_top = (top.vsense[0] - top.vsense[first_rounds]) / first_rounds

    for rail, value in zip(CODE_RAILS, code):
        show(f"code_{rail * 1000:.0f}mv", int(value))
    show("min_code_step", int(np.min(np.diff(code))))
    show("step_max_mv", float(np.max(steps)) * 1e3)
    show("relation_error_codes", error)
    show("k_fit", k)
    show("relation_error_0v70_codes", error_nominal)
    show("k_fit_0v70", k_nominal)
    show("step_at_1v32_mv", float(step_top) * 1e3)
    for index, value in enumerate(local_k(CODE_RAILS, code)):
        show(f"k_interval{index + 1}", float(value))
    show("relation_worst_index", int(np.argmax(np.abs(code - relation_codes(vhigh, vlow, k)))))
    show("counter_errors", int(sum(c.code != c.won_pulses for c in conversions)))

    offsets = np.array([sample_offset(wave, conversion) for conversion in conversions])
    worst = int(np.argmax(np.abs(offsets)))
    show("sample_offset_mv", float(offsets[worst]) * 1e3)
    show("sample_offset_worst_index", worst)


BENCHES = {"conv": conv, "codes": codes}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a LIRAS transistor run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("raw", nargs="?", help="raw file (default: BENCH.raw in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    path = arguments.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{arguments.bench}.raw"
    try:
        BENCHES[arguments.bench](read_raw(path))
    except (MeasureError, RawError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
