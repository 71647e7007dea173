import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import crossing
from .measure import MeasureError, edges, integral
from .raw import RawError, read_raw

CORE = Path("spice/liras_core.sp")
RING_FILES = ("spice/front.sp", "spice/handshake.sp")
MODEL_SOURCES = ("benches/model_tb.sv", "rtl/liras_model.sv")

RAIL = 1.2
VLOW_NOMINAL = 0.70
LEVELS = (1.20, 1.10, 1.00, 0.90, 0.80, 0.72, 0.71, 0.705)
TIE_BELOW = 0.7201
SUPPLY_LEVELS = (0.30, 0.40, 0.50, 0.60)
RAMP_MV = 10.0
START_NS = 10.0
WINDOW_NS = 20.0
SETTLE_NS = 5.0
STEP_PS = 5
MIN_ROUNDS = 3
CONVERSION_STOP_NS = 450

# nodes of liras_core that the ring deck also has, and their names there
DECK_NODES = {"vsense": "vsense", "vlow": "vlow_int", "vss": "0", "ga": "ga", "gb": "gb", "won": "won",
              "done": "done"}

RING_DECK = """* model block run: {title}
.include {header}
.include {netlist}
{includes}

* supplies ramp from 0 with start low
vdd vdd 0 pwl(0 0 1n {vdd})
vrail rail_src 0 pwl(0 0 1n {rail})
rrail rail_src vrail 10
vsense sense_src 0 pwl({sense})
rsense sense_src vsense 10
vlow low_src 0 pwl({low})
rlow low_src vlow_int 10

* Csense, Cdec and the wire loads, as liras_core holds them
{loads}

vstart start_src 0 pwl(0 0 {start}n 0 {start_end}n {vdd})
rstart start_src start_in 100
xbuf1 start_in start_b vdd 0 inv
xbuf2 start_b start vdd 0 inv

xfront vdd 0 vrail vsense vlow_int start go ga gb front
xring ga gb start go won done vdd 0 handshake
xwon_load won won_in vdd 0 inv
xdone_load done done_in vdd 0 inv

.tran {step}p {stop}n 0 {step}p
.save {saved}
.control
run
write {raw} {saved}
.endc
.end
"""

PROBES = {"clk": "xfront.clk", "sense_request": "xfront.r1", "reference_request": "xfront.r2"}
SAVED = ("vdd", "vsense", "vlow_int", "start", "won", "done", "i(vsense)", "i(vlow)", *PROBES.values())


def core_loads(path=CORE):
    """Capacitors of liras_core between nets that the ring deck also has, renamed to its nodes."""
    text = Path(path).read_text()
    body = re.search(r"^\s*\.subckt\s+liras_core\b.*?^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise MeasureError(f"{path} holds no liras_core subckt")
    loads = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        capacitor = name.startswith("c") or (name.startswith("x") and "cap_cmim" in (f.lower() for f in fields))
        if not capacitor or len(fields) < 4:
            continue
        nodes = [node.lower() for node in fields[1:3]]
        if all(node in DECK_NODES for node in nodes):
            loads.append(" ".join([fields[0], *(DECK_NODES[node] for node in nodes), *fields[3:]]))
    for node in ("vsense", "vlow_int"):
        if not any(node in line.split()[1:3] and "cap_cmim" in line.lower() for line in loads):
            raise MeasureError(f"{path}: no cap_cmim on {node}")
    return loads


def pwl(points):
    return " ".join(f"{time:.4f}n {value:.6f}" for time, value in points)


def stepped(levels, first_at, ramp_from=None):
    """A source that ramps onto levels[0] before the start and then steps through the windows."""
    points = [(0, 0), (1, ramp_from if ramp_from is not None else levels[0])]
    if ramp_from is not None:
        points += [(2, ramp_from), (7, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        edge = first_at + index * WINDOW_NS
        points += [(edge, levels[index - 1]), (edge + 0.5, level)]
    return pwl(points)


def ring_deck(title, sense, low, header, netlist, vdd, stop_ns, raw, loads):
    included = "\n".join(f".include {path}" for path in crossing.includes(netlist, RING_FILES))
    saved = " ".join(name if name.startswith("i(") else f"v({name})" for name in SAVED)
    return RING_DECK.format(title=title, header=header, netlist=netlist, includes=included, vdd=vdd,
                            rail=RAIL, sense=sense, low=low, loads="\n".join(loads), start=START_NS,
                            start_end=START_NS + 0.05, step=STEP_PS, stop=stop_ns, saved=saved, raw=raw)


def run_deck(directory, name, text):
    deck = directory / f"{name}.sp"
    raw = directory / f"{name}.raw"
    deck.write_text(text)
    raw.unlink(missing_ok=True)
    with open(directory / f"{name}.log", "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800).returncode
    if status != 0:
        raise MeasureError(f"ngspice failed on {deck}")
    return read_raw(raw)


def static_capacitance(wave, source, node, ramp_start, ramp_stop, step):
    """Charge that a source delivers over a slow ramp of its node, per volt, less the leakage."""
    time = wave.time
    current = -wave[f"i({source})"]
    baseline = integral(time, current, ramp_start - 0.5e-9, ramp_start) / 0.5e-9
    end = ramp_stop + 1.5e-9
    charge = integral(time, current, ramp_start, end) - baseline * (end - ramp_start)
    rise = float(np.interp(end, time, wave[node]) - np.interp(ramp_start, time, wave[node]))
    if abs(rise - step) > 0.1 * step:
        raise MeasureError(f"{node} rose {rise * 1e3:.2f} mV over its {step * 1e3:.1f} mV ramp")
    return charge / rise


def windows(wave, levels, first_at, what):
    """Figures of each window of a stepped run, from its launches after the source has settled."""
    time = wave.time
    vdd = float(wave["vdd"][-1])
    launches = edges(time, wave[PROBES["clk"]], vdd, "rise")
    won_rises = edges(time, wave["won"], vdd, "rise")
    won_falls = edges(time, wave["won"], vdd, "fall")
    sense = edges(time, wave[PROBES["sense_request"]], vdd, "rise")
    reference = edges(time, wave[PROBES["reference_request"]], vdd, "rise")
    dones = edges(time, wave["done"], vdd, "rise")
    found = []
    for index, level in enumerate(levels):
        begin = first_at + index * WINDOW_NS + (SETTLE_NS if index else 0.0)
        end = first_at + (index + 1) * WINDOW_NS
        inside = launches[(launches > begin * 1e-9) & (launches < end * 1e-9)]
        if what == "rounds" and np.any((dones > begin * 1e-9) & (dones < end * 1e-9)):
            raise MeasureError(f"the reference chain won at vsense {level} V")
        found.append({"level": level, "launches": inside})
        if what != "rounds" or len(inside) < MIN_ROUNDS + 1:
            if what == "rounds":
                raise MeasureError(f"{len(inside)} launches in the window at vsense {level} V")
            continue
        first, last = inside[0], inside[-1]
        rounds = len(inside) - 1
        rise, fall, skew = [], [], []
        for launch, following in zip(inside[:-1], inside[1:]):
            # won is the buffered grant, so it falls after the next launch
            up = won_rises[(won_rises > launch) & (won_rises < following)]
            down = won_falls[won_falls > up[0]] if len(up) == 1 else []
            if len(up) != 1 or len(down) == 0 or down[0] > following + (up[0] - launch):
                raise MeasureError(f"no single won pulse after the launch at {launch * 1e9:.3f} ns")
            rise.append(up[0] - launch)
            fall.append(down[0] - launch)
            first_sense = sense[(sense > launch) & (sense < following)]
            first_reference = reference[(reference > launch) & (reference < following)]
            if len(first_sense) == 1 and len(first_reference) == 1:
                skew.append(first_reference[0] - first_sense[0])
        found[-1].update(
            rounds=rounds,
            round_s=(last - first) / rounds,
            q_sense=-integral(time, wave["i(vsense)"], first, last) / rounds,
            q_reference=-integral(time, wave["i(vlow)"], first, last) / rounds,
            vsense=float(np.mean(np.interp(inside, time, wave["vsense"]))),
            vlow_int=float(np.mean(np.interp(inside, time, wave["vlow_int"]))),
            won_rise_s=float(np.mean(rise)),
            won_fall_s=float(np.mean(fall)),
            skew_s=float(np.mean(skew)) if skew else np.nan,
        )
    return found


def tie_offset(levels):
    """vsense minus vlow_int at which the two requests reach the MUTEX together."""
    points = [(w["vsense"] - w["vlow_int"], w["skew_s"]) for w in levels
              if w["level"] < TIE_BELOW and np.isfinite(w["skew_s"])]
    if len(points) < 2:
        raise MeasureError(f"{len(points)} windows near the tie with both requests")
    difference, skew = np.array(points).T
    slope, intercept = np.polyfit(difference, skew, 1)
    if slope <= 0:
        raise MeasureError("the sense request does not arrive earlier as vsense rises")
    return -intercept / slope


def chain_minimum(levels):
    """Lowest reference supply tried at which the ring ran rounds."""
    running = [w["level"] for w in levels if len(w["launches"]) >= MIN_ROUNDS + 1]
    if not running:
        raise MeasureError(f"no rounds ran with the reference chain at {max(SUPPLY_LEVELS)} V or below")
    return min(running)


def fit(levels, csense, cdec, first_launch, chain_min):
    """The model's parameters from the block runs."""
    vsense = np.array([w["vsense"] for w in levels])
    if len(vsense) < 3:
        raise MeasureError("a fit needs three levels at least")
    cp = np.array([w["q_sense"] for w in levels]) / vsense
    if np.any(cp <= 0):
        raise MeasureError("a level drew no charge from vsense")
    cp2, cp1, cp0 = np.polyfit(vsense, cp, 2)
    round2, round1, round0 = np.polyfit(vsense, [w["round_s"] for w in levels], 2)
    qref = float(np.mean([w["q_reference"] for w in levels]))
    if qref <= 0:
        raise MeasureError("the reference chain drew no charge")
    return {
        "csense_f": csense,
        "cdec_f": cdec,
        "cp0_f": cp0,
        "cp1_f_per_v": cp1,
        "cp2_f_per_v2": cp2,
        "qref_c": qref,
        "offset_v": tie_offset(levels),
        "round0_s": round0,
        "round1_s_per_v": round1,
        "round2_s_per_v2": round2,
        "won_rise_s": float(np.mean([w["won_rise_s"] for w in levels])),
        "won_fall_s": float(np.mean([w["won_fall_s"] for w in levels])),
        "first_launch_s": first_launch,
        "chain_min_v": chain_min,
    }


def k_at(parameters, v):
    cp = parameters["cp0_f"] + parameters["cp1_f_per_v"] * v + parameters["cp2_f_per_v2"] * v * v
    return cp / (parameters["csense_f"] + cp)


def round_at(parameters, v):
    return parameters["round0_s"] + parameters["round1_s_per_v"] * v + parameters["round2_s_per_v2"] * v * v


def write_fit(path, parameters, corner):
    lines = [f"# liras_model parameters fitted by liras/model.py at the {corner} corner (generated)"]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_fit(path):
    parameters = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the fit {path}: {error}") from error
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] == "#":
            continue
        try:
            name, value = fields
            parameters[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}: garbled line {line!r}") from error
    return parameters


def parse_model_output(text):
    """Conversions printed by the model testbench: rail, code, vhigh, vsense and vlow_int at the
    deciding launch, tconv (None for a time-out)."""
    results = []
    expected = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "conversion" and len(fields) == 7:
                results.append((float(fields[1]), int(fields[2]), float(fields[3]), float(fields[4]),
                                float(fields[5]), float(fields[6])))
            elif fields[0] == "timeout" and len(fields) == 3:
                results.append((float(fields[1]), int(fields[2]), None, None, None, None))
            elif fields[0] == "model_tb:" and len(fields) == 3 and fields[2] == "rails":
                expected = int(fields[1])
            elif fields[0] in ("conversion", "timeout"):
                raise ValueError
        except ValueError as error:
            raise MeasureError(f"garbled model line {line!r}") from error
    if expected is None:
        raise MeasureError("the model testbench did not finish")
    if len(results) != expected:
        raise MeasureError(f"{len(results)} conversions for {expected} rails")
    return results


def run_model(fit_path, first, last, step, directory, vlow=VLOW_NOMINAL):
    """Conversions of the real-number model in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    binary = Path(directory) / "model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+liras_fit={fit_path}", f"+rail_first={first}",
                          f"+rail_last={last}", f"+rail_step={step}", f"+vlow={vlow}"],
                         capture_output=True, text=True, timeout=1800)
    (Path(directory) / "model_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise MeasureError(f"the model run failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return parse_model_output(ran.stdout)


def block_runs(directory, header, netlist, vdd):
    loads = core_loads()

    rounds = run_deck(directory, "model_rounds", ring_deck(
        "charge, round time and tie at stepped vsense", stepped(LEVELS, START_NS, LEVELS[0] - RAMP_MV / 1e3),
        stepped((VLOW_NOMINAL,), START_NS, VLOW_NOMINAL - RAMP_MV / 1e3), header, netlist, vdd,
        START_NS + len(LEVELS) * WINDOW_NS, "model_rounds.raw", loads))
    csense = static_capacitance(rounds, "vsense", "vsense", 2e-9, 7e-9, RAMP_MV / 1e3)
    cdec = static_capacitance(rounds, "vlow", "vlow_int", 2e-9, 7e-9, RAMP_MV / 1e3)
    levels = windows(rounds, LEVELS, START_NS, "rounds")
    starts = edges(rounds.time, rounds["start"], vdd, "rise")
    if len(starts) != 1:
        raise MeasureError(f"start rose {len(starts)} times")
    first_launch = float(levels[0]["launches"][0] - starts[0]) if len(levels[0]["launches"]) else np.nan

    supply = run_deck(directory, "model_supply", ring_deck(
        "reference chain at stepped low supplies", stepped((1.0,), START_NS), stepped(SUPPLY_LEVELS, START_NS),
        header, netlist, vdd, START_NS + len(SUPPLY_LEVELS) * WINDOW_NS, "model_supply.raw", loads))
    chain_min = chain_minimum(windows(supply, SUPPLY_LEVELS, START_NS, "launches"))
    return fit(levels, csense, cdec, first_launch, chain_min), levels


def main():
    try:
        directory, header, netlist, vdd, corner, _ = crossing.command_run()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        parameters, levels = block_runs(directory, header, netlist, vdd)
        fit_path = directory / "model_fit.txt"
        write_fit(fit_path, parameters, corner)
        model = run_model(fit_path.resolve(), RAIL, RAIL, 0.001, directory)[0]
        if model[5] is None:
            raise MeasureError(f"the model timed out at a {RAIL} V rail")
        transistor = crossing.simulate(RAIL, directory, header, netlist, vdd, stop_ns=CONVERSION_STOP_NS)
    except (MeasureError, RawError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(directory / "model_levels.csv", "w") as handle:
        handle.write("vsense_v,rounds,round_ns,cp_ff,q_reference_fc,skew_ps\n")
        for w in levels:
            handle.write(f"{w['vsense']:.5f},{w['rounds']},{w['round_s'] * 1e9:.4f},"
                         f"{w['q_sense'] / w['vsense'] * 1e15:.4f},{w['q_reference'] * 1e15:.4f},"
                         f"{w['skew_s'] * 1e12:.3f}\n")

    figures = {
        "code_diff": model[1] - transistor.won_pulses,
        "model_code": model[1],
        "transistor_code": transistor.won_pulses,
        "model_tconv_ns": model[5],
        "transistor_tconv_ns": transistor.tconv * 1e9,
        "k_0v70": k_at(parameters, 0.70),
        "k_1v20": k_at(parameters, 1.20),
        "k_1v27": k_at(parameters, 1.27),
        "csense_pf": parameters["csense_f"] * 1e12,
        "cdec_pf": parameters["cdec_f"] * 1e12,
        "qref_fc": parameters["qref_c"] * 1e15,
        "offset_mv": parameters["offset_v"] * 1e3,
        "round_1v20_ns": round_at(parameters, 1.20) * 1e9,
        "won_rise_ns": parameters["won_rise_s"] * 1e9,
        "won_fall_ns": parameters["won_fall_s"] * 1e9,
        "first_launch_ns": parameters["first_launch_s"] * 1e9,
        "chain_min_v": parameters["chain_min_v"],
        "model_vlow_deciding_v": model[4],
        "transistor_vlow_deciding_v": transistor.vlow_deciding,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
