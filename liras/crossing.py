import os
import subprocess
import sys
from pathlib import Path

from .conversion import find_conversions
from .measure import MeasureError
from .raw import RawError, read_raw

VLOW_NOMINAL = 0.70
RAIL_START = 0.85
RESOLUTION = 0.2e-3
MAX_RUNS = 16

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
.include {root}/spice/handshake.sp
.include {root}/spice/liras_core.sp
.param vin={vin}

* supplies ramp from 0 with start low
vdd vdd 0 pwl(0 0 10n {{vdd}})
vdd_logic vdd_logic 0 pwl(0 0 10n {{vdd}})
vrail rail_src 0 pwl(0 0 10n {{vin}})
rrail rail_src vrail 10
vlow vlow_src 0 pwl(0 0 10n 0.70)
rlow vlow_src vlow_int 1k

* sample and start from the bench, through the logic's buffers
vsample sample_src 0 pwl(0 0 15n 0 15.05n {{vdd}} 55n {{vdd}} 55.05n 0)
vstart start_src 0 pwl(0 0 80n 0 80.05n {{vdd}})
rsample sample_src sample_in 100
rstart start_src start_in 100
xbuf1 sample_in sample_b vdd_logic 0 inv
xbuf2 sample_b sample vdd_logic 0 inv
xbuf3 start_in start_b vdd_logic 0 inv
xbuf4 start_b start vdd_logic 0 inv

xcore vdd 0 vrail vlow_int sample start won done liras_core
cwon won 0 2f
cdone done 0 2f

.tran 5p {stop}n 0 20p
.save v(vdd) v(vlow_int) v(sample) v(start) v(won) v(done) v(xcore.clk) v(xcore.vsense)
.control
stop when v(done) > {{0.9*vdd}}
run
write crossing.raw v(vdd) v(vlow_int) v(sample) v(start) v(won) v(done) v(xcore.clk) v(xcore.vsense)
.endc
.end
"""


def simulate(vin, directory, root, header, netlist, stop_ns):
    name = f"vin_{vin * 1e6:.0f}uv"
    deck = directory / f"{name}.sp"
    deck.write_text(STIMULUS.format(vin=f"{vin:.7f}", header=header, netlist=netlist,
                                    root=root, stop=stop_ns))
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800).returncode
    if status != 0:
        raise MeasureError(f"ngspice failed at vin {vin} V, see {log}")
    (conversion,) = find_conversions(read_raw(directory / "crossing.raw"), with_logic=False)
    return conversion


def search(run):
    """Bisect the rail on the code edge above RAIL_START.

    Rails scale every launch voltage alike, so the edge lies below the rail at
    which the deciding launch of the first run would have stood at the last
    won launch's voltage.
    """
    low = RAIL_START
    at_low = run(low)
    runs = 1
    if at_low.won_pulses < 1:
        raise MeasureError("the sense chain won no round at the bottom of the range")
    ratio = at_low.vsense[at_low.won_pulses - 1] / at_low.vsense_deciding
    high = low * ratio * 1.002
    at_high = run(high)
    runs += 1
    while at_high.won_pulses != at_low.won_pulses + 1:
        if runs >= MAX_RUNS:
            raise MeasureError("no single code edge found")
        if at_high.won_pulses == at_low.won_pulses:
            low, at_low = high, at_high
            high = low * ratio * 1.002
        else:
            high = 0.5 * (low + high)
        at_high = run(high)
        runs += 1

    while (high - low) * VLOW_NOMINAL / low > RESOLUTION:
        if runs >= MAX_RUNS:
            raise MeasureError("the bisection did not converge")
        middle = 0.5 * (low + high)
        at_middle = run(middle)
        runs += 1
        if at_middle.won_pulses == at_low.won_pulses:
            low, at_low = middle, at_middle
        elif at_middle.won_pulses == at_high.won_pulses:
            high, at_high = middle, at_middle
        else:
            raise MeasureError(f"code {at_middle.won_pulses} between {at_low.won_pulses} and {at_high.won_pulses}")
    return low, at_low, runs


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"crossing: {error.args[0]} is not set", file=sys.stderr)
        return 1
    root = Path.cwd()
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (directory / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))

    def run(vin):
        return simulate(vin, directory, root, header, netlist, stop_ns=400)

    try:
        rail, result, runs = search(run)
    except (MeasureError, RawError, subprocess.TimeoutExpired) as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1
    print(f"vcross_error_mv = {(result.vsense_deciding - VLOW_NOMINAL) * 1e3:.4g}")
    print(f"vcross_v = {result.vsense_deciding:.6g}")
    print(f"vlow_deciding_v = {result.vlow_deciding:.6g}")
    print(f"offset_from_vlow_int_mv = {(result.vsense_deciding - result.vlow_deciding) * 1e3:.4g}")
    print(f"rail_edge_v = {rail:.6g}")
    print(f"code_below_edge = {result.won_pulses}")
    print(f"runs = {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
