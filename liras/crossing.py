import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .conversion import Conversion
from .measure import MeasureError, edges
from .raw import RawError, read_raw

# levels above the cells in include order, each left out when the cells from
# signoff already hold it, as they hold a drawn and extracted front
SPICE_FILES = ("spice/front.sp", "spice/handshake.sp", "spice/liras_core.sp")
PROBES = {"clk": "xcore.xfront.clk", "vsense": "xcore.vsense", "sense_request": "xcore.xfront.r1",
          "reference_request": "xcore.xfront.r2"}

VLOW_NOMINAL = 0.70
RAIL_CONVERT = 0.85
K_NOMINAL = 0.0076
START_CODES = 8
RESOLUTION = 0.2e-3
MAX_RUNS = 12
MAX_CLIMBS = 3
HISTORY_MARGIN = 1e-3
STOP_NS = 300
STEP_PS = 50

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

STIMULUS = """* crossing run at vin = {vin}
.include {header}
.include {netlist}
{includes}
.param vin={vin}

* supplies ramp from 0 with start low
vdd vdd 0 pwl(0 0 1n {{vdd}})
vdd_logic vdd_logic 0 pwl(0 0 1n {{vdd}})
vlow vlow_src 0 pwl(0 0 1n 0.70)
rlow vlow_src vlow_int 1k

* the rail is sampled at vin and then stands at the bottom of its range, so
* that the launch and the round time are those of a conversion at that rail.
* It moves only after the 50 ns that the controller gives the switch to open.
vrail rail_src 0 pwl(0 0 1n {vin} 84n {vin} 84.5n {rail})
rrail rail_src vrail 10

* short sampling phase, then start one bench clock later, from the bench
* through the logic's buffers
vsample sample_src 0 pwl(0 0 1.5n 0 1.55n {{vdd}} 35n {{vdd}} 35.05n 0)
vstart start_src 0 pwl(0 0 85n 0 85.05n {{vdd}})
rsample sample_src sample_in 100
rstart start_src start_in 100
xbuf1 sample_in sample_b vdd_logic 0 inv
xbuf2 sample_b sample vdd_logic 0 inv
xbuf3 start_in start_b vdd_logic 0 inv
xbuf4 start_b start vdd_logic 0 inv

xcore vdd 0 vrail vlow_int sample start won done liras_core
cwon won 0 2f
cdone done 0 2f

.tran {step}p {stop}n 0 {step}p
.save {saved}
.control
* run on past done until clk falls, so that the losing request of the
* deciding round has arrived as well
stop when v(done) > {high}
run
delete all
stop when v({clk}) < {low}
resume
write crossing.raw {saved}
.endc
.end
"""


def read_conversion(wave, vdd):
    """The one conversion of a crossing run, with the request skew of each launch."""
    time = wave.time
    starts = edges(time, wave["start"], vdd, "rise")
    if len(starts) != 1:
        raise MeasureError(f"start rose {len(starts)} times")
    dones = edges(time, wave["done"], vdd, "rise")
    if len(dones) == 0:
        raise MeasureError("the run did not reach done")
    launches = edges(time, wave[PROBES["clk"]], vdd, "rise")
    launches = launches[(launches > starts[0]) & (launches < dones[0])]
    if len(launches) == 0:
        raise MeasureError("no clk launch before done")
    wins = edges(time, wave["won"], vdd, "rise")
    conversion = Conversion(
        start=starts[0],
        done=dones[0],
        launches=launches,
        vsense=np.interp(launches, time, wave[PROBES["vsense"]]),
        vlow=np.interp(launches, time, wave["vlow_int"]),
        won_pulses=int(np.count_nonzero((wins > starts[0]) & (wins < dones[0]))),
    )
    if conversion.won_pulses != len(launches) - 1:
        raise MeasureError(f"{conversion.won_pulses} won pulses for {len(launches)} launches")
    conversion.extras["skew"] = request_skews(wave, launches, vdd)
    return conversion


def request_skews(wave, launches, swing):
    """Arrival of the sense request minus the reference request at the MUTEX after each launch.

    A loser that arrives after the winner's grant has masked it never rises, so
    far from the crossing a launch can have no skew (nan).
    """
    sense = edges(wave.time, wave[PROBES["sense_request"]], swing, "rise")
    reference = edges(wave.time, wave[PROBES["reference_request"]], swing, "rise")
    ends = np.append(launches[1:], np.inf)
    skews = []
    for launch, end in zip(launches, ends):
        first = sense[(sense > launch) & (sense < end)]
        second = reference[(reference > launch) & (reference < end)]
        if len(first) > 1 or len(second) > 1:
            raise MeasureError(f"{len(first)} sense and {len(second)} reference requests after the launch"
                               f" at {launch * 1e9:.3f} ns")
        skews.append(first[0] - second[0] if len(first) and len(second) else np.nan)
    return np.array(skews)


def subckt_names(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def includes(netlist, files=None):
    """Files (SPICE_FILES unless given) whose subckts the cells do not already hold, as a drawn and
    extracted front does."""
    held = subckt_names(Path(netlist).read_text())
    chosen = []
    for path in SPICE_FILES if files is None else files:
        names = subckt_names(Path(path).read_text())
        if not names:
            raise MeasureError(f"{path} holds no subckt")
        if not names & held:
            chosen.append(Path(path).resolve())
    return chosen


def simulate(vin, directory, header, netlist, vdd, stop_ns=STOP_NS):
    name = f"vin_{vin * 1e6:.0f}uv"
    deck = directory / f"{name}.sp"
    included = "\n".join(f".include {path}" for path in includes(netlist))
    saved = " ".join(f"v({node})" for node in ("vdd", "vlow_int", "sample", "start", "won", "done",
                                                *PROBES.values()))
    deck.write_text(STIMULUS.format(vin=f"{vin:.7f}", header=header, netlist=netlist,
                                    rail=f"{max(vin, RAIL_CONVERT):.7f}",
                                    includes=included, stop=stop_ns, step=STEP_PS, saved=saved,
                                    high=f"{0.9 * vdd:.4f}", low=f"{0.1 * vdd:.4f}",
                                    clk=PROBES["clk"]))
    log = directory / f"{name}.log"
    raw = directory / "crossing.raw"
    raw.unlink(missing_ok=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800).returncode
    if status != 0:
        raise MeasureError(f"ngspice failed at vin {vin} V, see {log}")
    return read_conversion(read_raw(raw), vdd)


def crossing_estimate(runs):
    """Vsense at which the requests tie, from the two launches nearest to a tie."""
    points = {}
    for conversion in runs:
        for level, skew in zip(conversion.vsense, conversion.extras["skew"]):
            if np.isfinite(skew):
                points[round(float(level), 7)] = float(skew)
    nearest = sorted(points.items(), key=lambda item: abs(item[1]))
    apart = [item for item in nearest[1:] if abs(item[0] - nearest[0][0]) > 1e-5] if nearest else []
    if not apart:
        raise MeasureError("fewer than two launches with both requests")
    (v1, s1), (v2, s2) = nearest[0], apart[0]
    if s1 == s2:
        raise MeasureError("the request skew does not change with vsense")
    return v1 - s1 * (v2 - v1) / (s2 - s1)


def search(run):
    """Find the rail at which the code steps from START_CODES to one more.

    A first run places the edge: its request skews give the vsense at which the
    two requests tie, and launch voltages scale with the rail. Each later run
    puts launch START_CODES at a chosen vsense, and the outcome of that launch
    narrows the crossing down to RESOLUTION.
    """
    edge = START_CODES
    rail = VLOW_NOMINAL / (1 - K_NOMINAL) ** (edge + 1)
    count = 0
    while True:
        scout = run(rail)
        count += 1
        if scout.won_pulses >= edge:
            break
        k = K_NOMINAL
        if scout.won_pulses > 0:
            k = 1 - (scout.vsense[scout.won_pulses] / scout.vsense[0]) ** (1 / scout.won_pulses)
        if count == MAX_CLIMBS:
            raise MeasureError(f"{scout.won_pulses} codes at a {rail:.4f} V rail, fewer than {edge}")
        rail /= (1 - k) ** (edge + 1 - scout.won_pulses)
    runs = [(rail, scout)]

    # lo lost launch `edge` and hi won it; until both are run, the scout's
    # other launches bound the crossing, with room for their other history
    lo = runs[-1] if scout.won_pulses == edge else None
    hi = runs[-1] if scout.won_pulses > edge else None
    lower = scout.vsense_deciding - HISTORY_MARGIN
    upper = float(scout.vsense[scout.won_pulses - 1]) + HISTORY_MARGIN
    step = 0.9 * RESOLUTION
    target = min(max(crossing_estimate([scout]), lower + step), upper - step)
    streak = 0
    last = None
    turned = False

    while True:
        if lo is not None:
            lower = float(lo[1].vsense[edge])
        if hi is not None:
            upper = float(hi[1].vsense[edge])
        if lo is not None and hi is not None and upper - lower <= RESOLUTION:
            return lo[0], lo[1], count
        if count >= MAX_RUNS:
            raise MeasureError(f"no code edge within {RESOLUTION * 1e3:.1f} mV after {count} runs")
        if not lower < target < upper:
            target = 0.5 * (lower + upper)

        reference = min(runs, key=lambda item: abs(item[1].vsense[edge] - target))
        rail = reference[0] * target / reference[1].vsense[edge]
        result = run(rail)
        count += 1
        runs.append((rail, result))
        if result.won_pulses not in (edge, edge + 1):
            raise MeasureError(f"code {result.won_pulses} between {edge} and {edge + 1}")
        level = float(result.vsense[edge])
        if result.won_pulses == edge:
            won = False
            if hi is not None and level >= upper:
                raise MeasureError(f"the code fell from {edge + 1} to {edge} as vsense rose to {level:.5f} V")
            lo = runs[-1]
        elif result.won_pulses == edge + 1:
            won = True
            if lo is not None and level <= lower:
                raise MeasureError(f"the code rose from {edge} to {edge + 1} as vsense fell to {level:.5f} V")
            hi = runs[-1]

        # walk on from the estimate in steps that double while the outcome
        # repeats, and bisect once it has turned
        turned = turned or (last is not None and won != last)
        streak = streak + 1 if won == last else 0
        last = won
        if turned:
            target = 0.5 * (float(lo[1].vsense[edge]) + float(hi[1].vsense[edge]))
        else:
            target = level + (-1 if won else 1) * step * 2**streak


def figures(rail, result, runs):
    """Figures of the run just below the code edge."""
    return {
        "vcross_error_mv": (result.vsense_deciding - VLOW_NOMINAL) * 1e3,
        "vcross_v": result.vsense_deciding,
        "vlow_deciding_v": result.vlow_deciding,
        "vlow_sag_mv": (VLOW_NOMINAL - result.vlow_deciding) * 1e3,
        "offset_from_vlow_int_mv": (result.vsense_deciding - result.vlow_deciding) * 1e3,
        "round_deciding_ns": float(result.launches[-1] - result.launches[-2]) * 1e9,
        "rail_edge_v": rail,
        "code_below_edge": result.won_pulses,
        "runs": runs,
    }


class Run(NamedTuple):
    directory: Path
    header: str
    netlist: str
    vdd: float
    corner: str
    pdk: Path


def command_run():
    """What signoff gives a command bench, with the run folder's .spiceinit written."""
    try:
        run = Run(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"],
                  Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2")
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from None
    (run.directory / ".spiceinit").write_text(SPICEINIT.format(pdk=run.pdk))
    return run


def main():
    try:
        directory, header, netlist, vdd, _, _ = command_run()
    except MeasureError as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1

    record = directory / "crossing_runs.csv"
    record.write_text("rail_v,code,vsense_edge_v,skew_edge_ps,vsense_deciding_v,skew_deciding_ps\n")

    def run(vin):
        result = simulate(vin, directory, header, netlist, vdd)
        edge = min(START_CODES, len(result.vsense) - 1)
        with open(record, "a") as handle:
            handle.write(f"{vin:.7f},{result.won_pulses},{result.vsense[edge]:.7f},"
                         f"{result.extras['skew'][edge] * 1e12:.3f},{result.vsense_deciding:.7f},"
                         f"{result.extras['skew'][-1] * 1e12:.3f}\n")
        return result

    try:
        rail, result, runs = search(run)
    except (MeasureError, RawError, OSError, subprocess.TimeoutExpired) as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1
    for name, value in figures(rail, result, runs).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
