import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import crossing
from .conversion import BENCH_CLOCK_NS, SLOT_CLOCKS, find_conversions, total_power
from .logic import LogicError, call, tool
from .measure import MeasureError, energy, edges
from .raw import RawError, read_raw

DECK = Path("benches/power.sp")
TESTBENCH = Path("benches/power_tb.sv")
CELLS = Path("libs.ref/sg13g2_stdcell/verilog")
SLOTS = 3

# inputs of liras_digital and the harness nodes that drive them
INPUTS = {"clk": "clock", "rst_n": "reset_n", "enable": "enable", "won": "won", "done": "done"}

# outputs of liras_digital as the testbench prints them, and the harness nodes that
# carry them in the transistor run (clear_n stays inside the co-simulation)
OUTPUTS = ("sample", "start", "clear_n", "code", "valid", "invalid")
COMPARED = {"sample": "sample", "start": "start", "valid": "valid", "invalid": "invalid",
            **{f"code{bit}": f"code{bit}" for bit in range(8)}}
EDGE_TOLERANCE = 2e-9

FLOW_SECONDS = 1800
SIMULATION_SECONDS = 300
REPORT_SECONDS = 300


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def deck_text(header, netlist, root):
    """The power deck with the harness written in, on signoff's cells and models."""
    lines = []
    for line in DECK.read_text().splitlines():
        if re.match(r"\s*\.include\s+benches/harness\.sp\s*$", line, re.IGNORECASE):
            lines += [f".include {header}", f".include {netlist}"]
            lines += [f".include {path}" for path in crossing.includes(netlist)]
            lines += [text for text in Path("benches/harness.sp").read_text().splitlines()
                      if not re.match(r"\s*\.include\s", text, re.IGNORECASE)]
        else:
            lines.append(line)
    text = "\n".join(lines) + "\n"
    if f".include {header}" not in text:
        raise MeasureError(f"{DECK} does not include benches/harness.sp")
    return text.replace("$ROOT", str(root))


def transistor_figures(wave):
    """Power of the transistors over three whole slots, from the second conversion on."""
    conversions = find_conversions(wave)
    if len(conversions) != SLOTS + 1:
        raise MeasureError(f"{len(conversions)} conversions, {SLOTS + 1} expected")
    for conversion in conversions:
        if not conversion.valid or conversion.invalid:
            raise MeasureError(f"the conversion at {conversion.start * 1e9:.0f} ns was flagged invalid")
    slot = SLOT_CLOCKS * BENCH_CLOCK_NS * 1e-9
    begin = conversions[1].slot_start
    if begin is None:
        raise MeasureError("no sample edge opens the second slot")
    stop = begin + SLOTS * slot
    if stop > wave.time[-1]:
        raise MeasureError(f"the run ends before {SLOTS} whole slots")

    time = wave.time
    total = energy(time, total_power(wave), begin, stop) / (SLOTS * slot)
    parts = {
        "vdd_uw": -(wave["vdd"] * wave["i(vdd)"]),
        "rail_uw": -(wave["rail_src"] * wave["i(vrail)"]),
        "vlow_uw": -(wave["vlow_src"] * wave["i(vlow)"]),
    }
    figures = {"total_uw": total * 1e6, "slot_energy_pj": total * slot * 1e12}
    for name, trace in parts.items():
        figures[name] = energy(time, trace, begin, stop) / (SLOTS * slot) * 1e6
    figures["slot_ns"] = float(conversions[2].start - conversions[1].start) * 1e9
    figures["rounds_per_slot"] = float(np.mean([c.won_pulses + 1 for c in conversions[1:]]))
    return figures, begin, stop


def stimulus(wave, swing):
    """Every edge of the logic's inputs in a run, in time order, as (ps, input, level)."""
    events = []
    for port, node in INPUTS.items():
        signal = wave[node]
        if signal[0] > 0.5 * swing:
            raise MeasureError(f"{node} starts high, the testbench starts every input low")
        for edge, level in (("rise", 1), ("fall", 0)):
            events += [(int(round(moment * 1e12)), port, level) for moment in edges(wave.time, signal, swing, edge)]
    if not any(port == "clk" for _, port, _ in events):
        raise MeasureError("the bench clock never toggled")
    return sorted(events)


def write_stimulus(path, events):
    with open(path, "w") as handle:
        for moment, port, level in events:
            handle.write(f"{moment} {port} {level}\n")


def read_outputs(lines):
    """The routed netlist's outputs from the testbench's out lines: (times, bits by name)."""
    times = []
    bits = {name: [] for name in COMPARED}
    for line in lines:
        if not line.startswith("out "):
            continue
        fields = line.split()
        if len(fields) != 2 + len(OUTPUTS):
            raise MeasureError(f"garbled testbench line {line.strip()!r}")
        values = dict(zip(OUTPUTS, fields[2:]))
        if len(values["code"]) != 8:
            raise MeasureError(f"code of {len(values['code'])} bits in {line.strip()!r}")
        times.append(int(fields[1]) * 1e-12)
        for name in ("sample", "start", "valid", "invalid"):
            bits[name].append(values[name])
        for bit in range(8):
            bits[f"code{bit}"].append(values["code"][7 - bit])
    if not times:
        raise MeasureError("the testbench printed no outputs")
    return np.array(times), bits


def level_edges(times, levels, edge, after):
    """Times at which a sampled 0/1 output rose or fell; an unknown level after a moment is an error."""
    wanted = ("0", "1") if edge == "rise" else ("1", "0")
    found = []
    previous = None
    for moment, level in zip(times, levels):
        if level not in ("0", "1"):
            if moment >= after:
                raise MeasureError(f"output unknown ({level}) at {moment * 1e9:.3f} ns")
            previous = None
            continue
        if (previous, level) == wanted:
            found.append(moment)
        previous = level
    return np.array(found)


def compare_outputs(times, bits, wave, swing, stop):
    """The routed netlist's output edges against the co-simulated RTL's in the transistor run.

    The transistor run's edges come after the co-simulation's bridges and, for sample and
    start, two inverters, so each pair may differ by a fraction of a nanosecond; a slip of
    one bench clock is far outside the tolerance.
    """
    for name, node in COMPARED.items():
        for edge in ("rise", "fall"):
            gate = level_edges(times, bits[name], edge, after=1e-9)
            gate = gate[gate < stop - EDGE_TOLERANCE]
            rtl = edges(wave.time, wave[node], swing, edge)
            rtl = rtl[rtl < stop - EDGE_TOLERANCE]
            if len(gate) != len(rtl):
                raise MeasureError(f"{name} {edge}s {len(gate)} times in the routed netlist and {len(rtl)}"
                                   f" times in the transistor run")
            if len(gate) and np.max(np.abs(gate - rtl)) > EDGE_TOLERANCE:
                worst = int(np.argmax(np.abs(gate - rtl)))
                raise MeasureError(f"{name} {edge}s at {gate[worst] * 1e9:.3f} ns in the routed netlist and"
                                   f" {rtl[worst] * 1e9:.3f} ns in the transistor run")


def cell_models(directory, pdk):
    """A copy of the kit's cell models for Icarus, which cannot compile ifnone edge paths.

    Icarus runs the copy without delays, so the specify blocks serve nothing.
    """
    source = pdk / CELLS / "sg13g2_stdcell.v"
    primitives = pdk / CELLS / "sg13g2_udp.v"
    for path in (source, primitives):
        if not path.is_file():
            raise MeasureError(f"missing cell models {path}")
    lines = source.read_text().splitlines()
    kept = []
    skip = False
    for line in lines:
        if skip:
            skip = False
            continue
        if line.strip() == "ifnone":
            skip = True
            continue
        kept.append(line)
    copy = directory / "sg13g2_stdcell_icarus.v"
    copy.write_text("\n".join(kept) + "\n")
    return [copy, primitives]


def report_value(text, name):
    found = re.findall(rf"^{re.escape(name)} = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines of {name} in the power report")
    return float(found[0])


def port_capacitances(text):
    """Capacitance of each input port's net, in farads, from the power session's lines."""
    found = {}
    for name, value in re.findall(r"^port_net_ff (\S+) = ([0-9.]+)$", text, re.MULTILINE):
        if name in found:
            raise MeasureError(f"port {name} appears twice in the power report")
        found[name] = float(value) * 1e-15
    missing = set(INPUTS) - set(found)
    if missing:
        raise MeasureError(f"no net capacitance for {', '.join(sorted(missing))} in the power report")
    return found


def port_power(capacitances, events, swing, begin, stop):
    """Power that the input ports' nets draw: C V^2 for each rise inside the window."""
    total = 0.0
    for port, capacitance in capacitances.items():
        rises = sum(1 for moment, name, level in events
                    if name == port and level == 1 and begin * 1e12 <= moment < stop * 1e12)
        total += capacitance * swing**2 * rises
    return total / (stop - begin)


def logic_power(directory, wave, swing, begin, stop, corner, pdk):
    """Power of the routed logic at the activity of its own simulation over the window."""
    directory = directory.resolve()
    flow = directory / "flow"
    environment = dict(os.environ, SIGNOFF_DIR=str(flow))
    routed = subprocess.run(["bash", "flow/run.sh", "route"], env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=FLOW_SECONDS)
    (directory / "flow.log").write_text(routed.stdout + routed.stderr)
    if routed.returncode != 0:
        raise MeasureError(f"the flow stopped, see {directory / 'flow.log'}")
    results = flow / "orfs/results/ihp-sg13g2/liras/base"
    netlist = results / "6_final.v"
    if not netlist.is_file():
        raise MeasureError(f"no routed netlist {netlist}")

    simulation = directory / "gates"
    simulation.mkdir(exist_ok=True)
    events = stimulus(wave, swing)
    write_stimulus(simulation / "stimulus.txt", events)
    image = simulation / "power_tb.vvp"
    image.unlink(missing_ok=True)
    (simulation / "power.vcd").unlink(missing_ok=True)
    sources = [TESTBENCH.resolve(), netlist.resolve(), *cell_models(simulation, pdk)]
    call([tool("iverilog"), "-g2012", "-o", str(image), "-s", "power_tb", *map(str, sources)],
         simulation, simulation / "compile.log", SIMULATION_SECONDS)
    output = call([tool("vvp"), "-n", str(image), f"+begin={round(begin * 1e12)}", f"+stop={round(stop * 1e12)}"],
                  simulation, simulation / "power_tb.log", SIMULATION_SECONDS)
    times, bits = read_outputs(output.splitlines())
    compare_outputs(times, bits, wave, swing, stop)

    figures = {}
    for mode in ("power", "stock_power"):
        environment = dict(os.environ, LIRAS_RESULTS=str(results), LIRAS_SDC="flow/constraint.sdc",
                           LIRAS_COPY_DIR=str(directory / "copies"), LIRAS_CORNER=corner, LIRAS_MODE=mode,
                           LIRAS_VCD=str(simulation / "power.vcd"), LIRAS_SCOPE="power_tb/dut")
        log = directory / f"report_{mode}.log"
        session = subprocess.run([tool("openroad"), "-no_splash", "-threads", "1", "-exit", "flow/report.tcl"],
                                 env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                 timeout=REPORT_SECONDS)
        log.write_text(session.stdout + session.stderr)
        if session.returncode != 0:
            raise MeasureError(f"the {mode} session stopped, see {log}")
        figures[mode] = report_value(session.stdout, f"{mode}_uw")
    ports = port_power(port_capacitances(session.stdout), events, swing, begin, stop) * 1e6
    return figures["power"] + ports, figures["stock_power"] + ports, ports


def main():
    try:
        directory, header, netlist, vdd, corner, pdk = crossing.command_run()
    except MeasureError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    try:
        deck = directory / "power.sp"
        deck.write_text(deck_text(header, netlist, Path.cwd()))
        raw = directory / "power.raw"
        raw.unlink(missing_ok=True)
        call(["ngspice", "-b", deck.name], directory, directory / "power.log", FLOW_SECONDS)
        wave = read_raw(raw)
        figures, begin, stop = transistor_figures(wave)
        logic, stock, ports = logic_power(directory, wave, vdd, begin, stop, corner, pdk)
    except (MeasureError, RawError, LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    slot = SLOT_CLOCKS * BENCH_CLOCK_NS * 1e-9
    figures["logic_uw"] = logic
    figures["logic_slot_energy_pj"] = logic * slot * 1e6
    figures["logic_port_nets_uw"] = ports
    figures["logic_stock_liberty_uw"] = stock
    figures["total_with_logic_uw"] = figures["total_uw"] + logic
    for name, value in figures.items():
        show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
