import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .conversion import BENCH_CLOCK_NS, SLOT_CLOCKS, find_conversions, sample_offset, total_power
from .measure import MeasureError, energy, fit_k, local_k, mean_steps, relation_codes
from .raw import RawError, read_raw

VLOW_NOMINAL = 0.70
FLOW_RECORD = Path("runs/flow.csv")
CODE_RAILS = (0.85, 0.944, 1.038, 1.132, 1.226, 1.32)


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def conv(wave):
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
    if len(result.round_times):
        show("round_mean_ns", float(np.mean(result.round_times)) * 1e9)
        show("round_max_ns", float(np.max(result.round_times)) * 1e9)
        show("round_min_ns", float(np.min(result.round_times)) * 1e9)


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


def power(wave):
    conversions = find_conversions(wave)
    if len(conversions) != 4:
        raise MeasureError(f"{len(conversions)} conversions, 4 expected")
    for conversion in conversions:
        if not conversion.valid or conversion.invalid:
            raise MeasureError(f"the conversion at {conversion.start * 1e9:.0f} ns was flagged invalid")
    slot = SLOT_CLOCKS * BENCH_CLOCK_NS * 1e-9
    time = wave.time
    begin = conversions[1].slot_start
    if begin is None:
        raise MeasureError("no sample edge opens the second slot")
    stop = begin + 3 * slot
    if stop > time[-1]:
        raise MeasureError("the run ends before three whole slots")
    total = energy(time, total_power(wave), begin, stop) / (3 * slot)
    parts = {
        "vdd_uw": -(wave["vdd"] * wave["i(vdd)"]),
        "rail_uw": -(wave["rail_src"] * wave["i(vrail)"]),
        "vlow_uw": -(wave["vlow_src"] * wave["i(vlow)"]),
    }
    show("total_uw", total * 1e6)
    show("slot_energy_pj", total * slot * 1e12)
    for name, trace in parts.items():
        show(name, energy(time, trace, begin, stop) / (3 * slot) * 1e6)
    show("slot_ns", float(conversions[2].start - conversions[1].start) * 1e9)
    logic = logic_power(FLOW_RECORD)
    show("logic_uw", logic)
    show("total_with_logic_uw", total * 1e6 + logic)


def logic_power(path):
    """The routed logic's power at the simulated activity, from the flow's record."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"no flow record: {error}") from error
    found = []
    for line in lines:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) == 2 and fields[0] == "logic_power_uw":
            try:
                found.append(float(fields[1]))
            except ValueError as error:
                raise MeasureError(f"{path}: garbled logic power {fields[1]!r}") from error
    if len(found) != 1:
        raise MeasureError(f"{path} gives the logic power {len(found)} times")
    if not 0 <= found[0] < 1e3:
        raise MeasureError(f"{path}: logic power {found[0]} uW is out of range")
    return found[0]


BENCHES = {"conv": conv, "codes": codes, "power": power}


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
