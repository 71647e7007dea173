import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import model
from .conversion import BENCH_CLOCK_NS, SLOT_CLOCKS
from .measure import MeasureError, mean_steps
from .post import CODE_RAILS

CORNERS = ("typ", "slow", "fast")
VALUES_DEFAULT = Path("build/signoff/liras/spec/values.csv")
CONFIG_DEFAULT = Path("signoff/liras.toml")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CROSSING_LIMIT_MV = 20.0
DPI = 100

TRANSISTORS = "transistors, extracted front end"
SCHEMATIC = "schematic"

# quantity, what the figure comes from, and whether the row waits on the logic's flow
ROWS = {
    "codes_monotonic": ("Smallest rise of the code between adjacent rails of the six", TRANSISTORS, False),
    "step": ("Largest mean step over the five 94 mV intervals", TRANSISTORS, False),
    "code_relation": ("Largest distance of the six codes from the discharge law", TRANSISTORS, False),
    "tconv": ("Start to done at a 1.32 V rail", TRANSISTORS, False),
    "function_typ": ("Code minus the rounds counted on the waveform, 1.15 V rail", TRANSISTORS, False),
    "mutex_grant": ("MUTEX grant after the later request, requests 1 ps apart", SCHEMATIC, False),
    "mutex_glitch": ("Largest MUTEX grant glitch, requests 1 ps apart", SCHEMATIC, False),
    "crossing_mismatch": ("Crossing voltage minus Vlow, mean minus and plus 3 sigma", TRANSISTORS, False),
    "power": ("Power at 2 MS/s with a 1.2 V rail, transistors", TRANSISTORS, False),
    "model_agreement": ("Model code minus transistor code at a 1.2 V rail", "model against " + TRANSISTORS,
                        False),
    "tconv_slow_stretch": ("Start to done at a 1.32 V rail", TRANSISTORS, False),
    "step_1v32_stretch": ("Step at a 1.32 V rail", TRANSISTORS, False),
    "round_time": ("Mean round at a 1.32 V rail", TRANSISTORS, False),
    "k_typical": ("k fitted to the six codes", TRANSISTORS, False),
    "k_top": ("Local k of the top interval, 1.226 to 1.32 V", TRANSISTORS, False),
    "sampled_rail": ("vsense at the first launch minus the rail as sample falls, largest of the six",
                     TRANSISTORS, False),
    "mutex_grant_slow": ("MUTEX grant after the later request, requests 1 ps apart", SCHEMATIC, False),
    "mutex_request_skew": ("MUTEX request skew minus its 1 ps target, worse order", SCHEMATIC, False),
    "slot_energy": ("Energy of one 500 ns slot at a 1.2 V rail", TRANSISTORS, False),
    "k_flat": ("Change of k over chain supplies of 0.70 to 1.32 V", SCHEMATIC, False),
    "reference_charge": ("Charge drawn from vlow_int a round", SCHEMATIC, False),
    "launch_polarity": ("Delay difference of the arbitrated edge falls with vsense (1 is yes)", SCHEMATIC,
                        False),
    "ring_ties": ("Near ties giving other than one full won or done a round", TRANSISTORS, False),
    "sampling_settle": ("Time constant of the sampling switch into 2.2 pF", SCHEMATIC, False),
    "rail_droop": ("Shift of vsense with the rail 100 mV down after start", TRANSISTORS, False),
    "k_model_top": ("k at a 1.27 V sense supply from the model's fit", "model, fitted to " + TRANSISTORS,
                    False),
    "power_with_logic": ("Power at 2 MS/s with a 1.2 V rail, transistors and logic",
                         TRANSISTORS + ", logic from the flow's estimate", True),
    "logic_bench": ("Failed checks of the self-checking bench around the model", "RTL around the model", True),
    "logic_reset": ("Outputs unknown after reset", "RTL in Icarus", True),
    "flow_setup_slack": ("Worst setup slack at the slow and fast corners", "routed logic", True),
    "flow_hold_slack": ("Worst hold slack at the slow and fast corners", "routed logic", True),
    "flow_violations": ("Routing violations", "routed logic", True),
}

CORE_PINS = [
    ("vdd", "supply", "", "core supply, 1.08 to 1.32 V"),
    ("vss", "supply", "", "ground"),
    ("vrail", "input", "analog", "sensed rail, 0.85 to 1.32 V, which may stand 0.24 V above vdd"),
    ("vlow", "input", "analog", "reference, 0.70 V from outside through 1 kOhm"),
    ("sample", "input", "vdd", "high while Csense tracks vrail"),
    ("start", "input", "vdd", "high to convert, low to reset the won and done latches and hold clk low"),
    ("won", "output", "vdd", "one rising edge for each round won by the sense chain"),
    ("done", "output", "vdd", "high once the reference chain has won, held until start falls"),
]

LOGIC_PINS = [
    ("clk", "input", f"bench clock, {1e3 / BENCH_CLOCK_NS:.0f} MHz"),
    ("rst_n", "input", "asynchronous reset, active low, released through two flip-flops on clk"),
    ("enable", "input", "high to convert slot after slot, synchronised by two flip-flops"),
    ("won", "input", "round pulse from liras_core, which clocks the counter"),
    ("done", "input", "end of conversion from liras_core, read through a two-stage synchroniser"),
    ("sample", "output", "to liras_core, high for the sampling clocks of each slot"),
    ("start", "output", "to liras_core, high from the start clock until done is seen or the conversion times out"),
    ("clear_n", "output", "clears the counter while low, released one clock before start rises"),
    ("code[7:0]", "output", "count of the last conversion, held until the next one ends"),
    ("valid", "output", "high when the last conversion ended on done with a code of 127 or less"),
    ("invalid", "output", "high when the last conversion timed out or its code exceeded 127"),
]

SLOT = [
    ("Sampling", 4, "high", "low", "Csense tracks vrail"),
    ("Open", 1, "low", "low", "the switch is open and clear_n is released"),
    ("Converting", 12, "low", "high", "rounds until done, at most 12 clocks"),
    ("Synchroniser", 2, "low", "high", "done crosses into the clock domain"),
    ("Capture", 1, "low", "falls", "code, valid and invalid are registered"),
]


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def read_values(path):
    """Rows of a sign-off values.csv, as {row: [(where, value, unit)]}."""
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header} is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, unit, _ = fields
        if not row or not where:
            raise DatasheetError(f"{path}:{line_number}: empty row name or place")
        values.setdefault(row, []).append((where, number(text, f"{path}:{line_number}"), unit))
    if not values:
        raise DatasheetError(f"{path}: no rows")
    return values


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def read_config(path):
    """Corners and [[spec]] rows of a sign-off configuration and its include, each row marked with
    whether the locked limits file holds it."""
    try:
        top = tomllib.loads(read_text(path))
        include = top.get("include")
        locked = tomllib.loads(read_text(include)) if include else {}
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows = [dict(row, specification=True) for row in locked.get("spec", [])]
    rows += [dict(row, specification=False) for row in top.get("spec", [])]
    corners = {corner["name"]: corner for corner in locked.get("corner", []) + top.get("corner", [])}
    if set(corners) != set(CORNERS):
        raise DatasheetError(f"{path}: corners {sorted(corners)}, expected {', '.join(CORNERS)}")
    for row in rows:
        if row["name"] not in ROWS:
            raise DatasheetError(f"{path}: row {row['name']} has no entry in the datasheet")
    return corners, rows


def row_corners(row):
    # mismatch rows run at the typical corner alone
    held = row.get("corners", ["typ"] if row.get("samples") else CORNERS)
    return tuple(corner for corner in CORNERS if corner in held)


def row_values(values, row):
    """{corner: value} of a row, or {corner: (low, high)} for a 3-sigma row, at each corner that the
    row holds."""
    name = row["name"]
    if name not in values:
        raise DatasheetError(f"row {name} is not in the values")
    found = {}
    for where, value, unit in values[name]:
        if unit != row.get("unit", ""):
            raise DatasheetError(f"row {name} at {where}: unit {unit!r}, expected {row.get('unit', '')!r}")
        for key, setting in row.get("at", {}).items():
            if f"{key}={setting}" not in where:
                raise DatasheetError(f"row {name} at {where}: not at {key}={setting}")
        found.setdefault(corner_of(where), []).append(value)
    result = {}
    for corner in row_corners(row):
        if corner not in found:
            raise DatasheetError(f"row {name} has no value at {corner}")
        entries = found[corner]
        if row.get("statistic") == "3sigma":
            if len(entries) != 2:
                raise DatasheetError(f"row {name} at {corner}: {len(entries)} values, a 3-sigma row has 2")
            result[corner] = (min(entries), max(entries))
        elif len(entries) != 1:
            raise DatasheetError(f"row {name} at {corner}: {len(entries)} values, 1 expected")
        else:
            result[corner] = entries[0]
    return result


def read_status(path, rows):
    """The sign-off verdict of each row from its table.md, keyed by the row's about text:
    met, unmet or not measured."""
    by_about = {}
    for line in read_text(path).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] in ("Row", "") or set(cells[0]) <= set("-"):
            continue
        by_about[cells[0]] = cells[7]
    status = {}
    for row in rows:
        text = by_about.get(row["about"])
        if text is None:
            raise DatasheetError(f"{path}: no line for row {row['name']}")
        if text.startswith("met"):
            status[row["name"]] = "met"
        elif text.startswith("missed"):
            status[row["name"]] = "unmet"
        elif text.startswith("not measured"):
            status[row["name"]] = "not measured"
        else:
            raise DatasheetError(f"{path}: status {text!r} of row {row['name']} is not understood")
    return status


def read_figures(path):
    """Figures that a bench printed as name = number."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*) = (\S+)\s*", line)
        if match:
            figures[match[1]] = number(match[2], f"{path}: {match[1]}")
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{where}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def worst(by_corner, largest=True):
    """(corner, value) of the largest value over the corners, or of the smallest."""
    if not by_corner:
        raise DatasheetError("no values to pick a worst from")
    pick = max if largest else min
    corner = pick(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


def read_table(path, columns):
    """Named numeric columns of a CSV record whose comment lines start with #."""
    lines = [line for line in read_text(path).splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header = lines[0].split(",")
    missing = [column for column in columns if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    data = {column: [] for column in columns}
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {index} has {len(fields)} fields, {len(header)} expected")
        for column in columns:
            data[column].append(number(fields[header.index(column)], f"{path}: line {index}"))
    return {column: np.array(values) for column, values in data.items()}


def read_fit(path):
    try:
        parameters = model.read_fit(path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name}: {value!r} is not a finite number")
    return parameters


def rail_codes(rails, codes, levels):
    """Codes of a 1 mV sweep at the given rail levels."""
    result = []
    for level in levels:
        index = int(np.argmin(np.abs(rails - level)))
        if abs(rails[index] - level) > 0.25e-3:
            raise DatasheetError(f"the sweep holds no rail at {level} V")
        result.append(codes[index])
    return np.array(result)


def rtl_check(path):
    text = read_text(path)
    module = re.search(r"module\s+liras_digital\s*\((.*?)\);", text, re.S)
    if not module:
        raise DatasheetError(f"{path}: no module liras_digital")
    ports = []
    for declaration in module[1].split(","):
        match = re.search(r"(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)\s*$", declaration.strip())
        if not match:
            raise DatasheetError(f"{path}: port {declaration.strip()!r} not understood")
        ports.append((match[3] + (match[2] or ""), match[1]))
    listed = [(name, direction) for name, direction, _ in LOGIC_PINS]
    if ports != listed:
        raise DatasheetError(f"{path}: ports {ports} differ from the pin table {listed}")


def controller_check(path):
    text = read_text(path)
    found = {name: int(value) for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    expected = {"SlotClocks": SLOT_CLOCKS, "SampleClocks": SLOT[0][1]}
    for name, value in expected.items():
        if found.get(name) != value:
            raise DatasheetError(f"{path}: {name} is {found.get(name)}, the slot table has {value}")
    if sum(clocks for _, clocks, *_ in SLOT) != SLOT_CLOCKS:
        raise DatasheetError("the slot table does not add up to a slot")


def collect(values_path, config_path, runs):
    corners, rows = read_config(config_path)
    values = read_values(values_path)
    status = read_status(values_path.parent / "table.md", rows)

    figures, absent, samples_run = {}, [], {}
    for row in rows:
        optional = ROWS[row["name"]][2]
        if row["name"] not in values:
            if not optional:
                raise DatasheetError(f"row {row['name']} is not in {values_path}")
            if status[row["name"]] != "not measured":
                raise DatasheetError(f"row {row['name']} is not in {values_path} but its table says "
                                     f"{status[row['name']]}")
            absent.append(row["name"])
            continue
        if status[row["name"]] == "not measured":
            raise DatasheetError(f"row {row['name']} has values but its table says not measured")
        figures[row["name"]] = row_values(values, row)
        if row.get("samples"):
            samples_run[row["name"]] = sample_count(values, row["name"])

    codes = {}
    for corner in CORNERS:
        log = values_path.parent / "codes" / corner / "post.log"
        printed = read_figures(log)
        codes[corner] = np.array(need(printed, [f"code_{rail * 1000:.0f}mv" for rail in CODE_RAILS], log))
        if "codes_monotonic" in figures and printed.get("min_code_step") != figures["codes_monotonic"][corner]:
            raise DatasheetError(f"{log}: min_code_step differs from the values at {corner}")

    power_log = values_path.parent / "power" / "typ" / "post.log"
    power = read_figures(power_log)
    need(power, ["total_uw", "vdd_uw", "rail_uw", "vlow_uw"], power_log)
    if abs(power["total_uw"] - figures["power"]["typ"]) > 0.01 * abs(figures["power"]["typ"]):
        raise DatasheetError(f"{power_log}: total_uw {power['total_uw']} differs from the power row")

    sweeps, fits = {}, {}
    for corner in CORNERS:
        sweep = read_table(runs / f"sweep_{corner}.csv", ["rail_v", "code"])
        if np.any(np.diff(sweep["rail_v"]) <= 0):
            raise DatasheetError(f"{runs / f'sweep_{corner}.csv'}: the rails do not rise")
        sweeps[corner] = sweep
        fits[corner] = read_fit(runs / f"model_fit_{corner}.txt")
        need(fits[corner], ["csense_f", "cdec_f", "cp0_f", "cp1_f_per_v", "cp2_f_per_v2", "qref_c",
                            "round0_s", "round1_s_per_v", "round2_s_per_v2"], runs / f"model_fit_{corner}.txt")

    samples = read_table(runs / "mc_crossing_samples.csv", ["vcross_error_mv"])["vcross_error_mv"]
    if len(samples) < 30:
        raise DatasheetError(f"{runs / 'mc_crossing_samples.csv'}: {len(samples)} samples")
    mc_values = read_values(runs / "mc_crossing.csv")
    mc_row = next(row for row in rows if row["name"] == "crossing_mismatch")
    mc = row_values(mc_values, dict(mc_row, corners=["typ"]))["typ"]
    sigma = np.std(samples, ddof=1)
    spread = (np.mean(samples) - 3 * sigma, np.mean(samples) + 3 * sigma)
    if not np.allclose(spread, mc, atol=0.01):
        raise DatasheetError(f"{runs / 'mc_crossing_samples.csv'}: mean and 3 sigma {spread} differ from "
                             f"{runs / 'mc_crossing.csv'} {mc}")

    rtl_check(Path("rtl/liras_digital.sv"))
    controller_check(Path("rtl/liras_ctrl.sv"))
    layout = Path("doc/front_layout.png")
    if not layout.is_file():
        raise DatasheetError(f"{layout} is missing")

    return {"corners": corners, "rows": rows, "figures": figures, "status": status, "absent": absent,
            "samples_run": samples_run, "codes": codes, "power": power, "sweeps": sweeps, "fits": fits,
            "samples": samples, "mc": mc, "values_path": values_path, "runs": runs}


def fmt(value):
    if isinstance(value, tuple):
        return f"{fmt(value[0])} to {fmt(value[1])}"
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{fmt(low)} to {fmt(high)}"
    if high is not None:
        return f"at most {fmt(high)}"
    return f"at least {fmt(low)}"


def sample_count(values, name):
    """Samples of a mismatch row, from its place in the values (typ, 3sigma of 30 samples)."""
    counts = {re.search(r"(\d+) samples", where)[1] if re.search(r"(\d+) samples", where) else None
              for where, _, _ in values.get(name, [])}
    if len(counts) != 1 or None in counts:
        raise DatasheetError(f"row {name}: the values do not say how many samples they hold")
    return int(counts.pop())


def run_text(row, samples=None):
    bench = row["figure"].split(".")[0]
    settings = ", ".join(f"{key} {setting} V" if key == "vin" else f"{key} {setting}"
                         for key, setting in row.get("at", {}).items())
    if samples:
        settings = f"{samples} samples"
    return f"{bench} bench{f' ({settings})' if settings else ''}, row {row['name']}"


def display_path(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def characteristics_table(data, rows):
    lines = ["| Quantity | Unit | Limit | typ | slow | fast | Status | Run | From |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        text, source, _ = ROWS[row["name"]]
        if row["name"] in data["absent"]:
            cells = ["", "", ""]
            status = "not measured in this run"
        else:
            by_corner = data["figures"][row["name"]]
            cells = [fmt(by_corner[corner]) if corner in by_corner else "" for corner in CORNERS]
            status = data["status"][row["name"]]
            if row.get("stretch"):
                status = "met" if status == "met" else "missed"
        lines.append(f"| {text} | {row.get('unit', '')} | {limit_text(row)} | {' | '.join(cells)} | {status} | "
                     f"{run_text(row, data['samples_run'].get(row['name']))} | {source} |")
    return "\n".join(lines)


def model_parameters(fit):
    k = model.k_at(fit, 1.2)
    return {"csense": fit["csense_f"] * 1e12, "cdec": fit["cdec_f"] * 1e12,
            "cp": fit["csense_f"] * k / (1 - k) * 1e15, "k": k, "qref": fit["qref_c"] * 1e15,
            "round": model.round_at(fit, 1.2) * 1e9}


def draw_block_diagram(path):
    import matplotlib.pyplot as plt
    from matplotlib.patches import FancyBboxPatch, Rectangle

    figure, axes = plt.subplots(figsize=(14, 4.4))
    axes.set_xlim(-0.3, 19.6)
    axes.set_ylim(0.0, 4.9)
    axes.axis("off")

    def box(x, y, width, height, label, colour="#e8eef7"):
        axes.add_patch(FancyBboxPatch((x - width / 2, y - height / 2), width, height,
                                      boxstyle="round,pad=0.02", facecolor=colour, edgecolor="black", lw=1))
        axes.text(x, y, label, ha="center", va="center", fontsize=8.5)

    def region(x0, y0, x1, y1, label):
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, ls="--", lw=0.8, edgecolor="0.4"))
        axes.text(x1 - 0.08, y1 - 0.08, label, ha="right", va="top", fontsize=8, color="0.3", style="italic")

    def wire(points, label=None, at=0, offset=(0, 0.06), arrow=True):
        xs, ys = zip(*points)
        axes.plot(xs[:-1] if arrow else xs, ys[:-1] if arrow else ys, color="black", lw=1)
        if arrow:
            axes.annotate("", xy=points[-1], xytext=points[-2],
                          arrowprops=dict(arrowstyle="-|>", color="black", lw=1, shrinkA=0, shrinkB=0))
        if label:
            (x0, y0), (x1, y1) = points[at], points[at + 1]
            axes.text((x0 + x1) / 2 + offset[0], (y0 + y1) / 2 + offset[1], label, ha="center", va="bottom",
                      fontsize=7.5)

    region(1.75, 0.3, 14.35, 4.75, "liras_core")
    region(4.6, 0.45, 12.05, 4.3, "front (drawn cell)")
    region(14.8, 0.3, 17.4, 4.75, "liras_digital")

    box(1.0, 2.1, 0.95, 0.45, "1 kOhm", "#f4f4f4")
    box(2.8, 3.85, 1.5, 0.55, "sample_switch")
    box(3.95, 3.05, 0.8, 0.4, "Csense", "#f7efe2")
    box(3.95, 1.45, 0.8, 0.4, "Cdec", "#f7efe2")
    box(6.1, 2.65, 1.75, 1.9, "chain_pair\n\nsense chain\n(vsense)\n\nreference chain\n(vlow_int)")
    box(6.1, 0.95, 1.0, 0.45, "launch")
    box(8.25, 2.65, 1.3, 0.9, "shifter_pair")
    box(9.85, 0.95, 1.3, 0.55, "clk_gate")
    box(9.85, 2.65, 0.7, 0.7, "mask")
    box(11.25, 2.65, 0.8, 0.7, "mutex")
    box(13.3, 2.65, 1.4, 0.9, "handshake")
    box(16.1, 3.75, 1.9, 0.6, "liras_counter")
    box(16.1, 1.5, 1.9, 0.9, "liras_ctrl")

    axes.text(-0.25, 3.85, "vrail", ha="left", va="center", fontsize=9)
    wire([(0.35, 3.85), (2.05, 3.85)])
    wire([(3.55, 3.85), (4.95, 3.85), (4.95, 3.25), (5.22, 3.25)], "vsense", at=0)
    wire([(3.95, 3.85), (3.95, 3.25)], arrow=False)
    axes.text(-0.25, 2.1, "vlow", ha="left", va="center", fontsize=9)
    wire([(0.3, 2.1), (0.52, 2.1)])
    wire([(1.48, 2.1), (5.22, 2.1)], "vlow_int", offset=(-0.9, 0.06))
    wire([(3.95, 2.1), (3.95, 1.65)], arrow=False)
    wire([(6.1, 1.18), (6.1, 1.7)], "ln", offset=(0.15, -0.1))
    wire([(6.98, 2.65), (7.6, 2.65)], "so, ro")
    wire([(8.9, 2.65), (9.5, 2.65)], "xa, xb")
    wire([(8.25, 2.2), (8.25, 1.05), (9.2, 1.05)], "xa, xb", offset=(-0.3, 0))
    wire([(10.2, 2.65), (10.85, 2.65)], "r1, r2")
    wire([(11.65, 2.65), (12.6, 2.65)], "ga, gb")
    wire([(11.25, 2.3), (11.25, 1.05), (10.5, 1.05)], "grants, n1, n2", offset=(0.55, 0))
    wire([(9.2, 0.85), (6.6, 0.85)], "clk", offset=(0, 0.02))
    wire([(13.3, 2.2), (13.3, 0.55), (10.2, 0.55), (10.2, 0.675)], "go", at=1, offset=(0, 0.02))
    wire([(9.5, 0.08), (9.5, 0.675)], "start", offset=(-0.3, -0.2))
    wire([(14.0, 2.85), (14.55, 2.85), (14.55, 3.75), (15.15, 3.75)], "won", at=1, offset=(-0.22, 0))
    wire([(14.0, 2.45), (14.55, 2.45), (14.55, 1.5), (15.15, 1.5)], "done", at=1, offset=(-0.25, 0))
    wire([(15.8, 3.45), (15.8, 1.95)], "count", offset=(-0.35, 0))
    wire([(16.4, 1.95), (16.4, 3.45)], "clear_n", offset=(0.42, 0))
    wire([(2.8, 4.55), (2.8, 4.13)], "sample", offset=(0.4, -0.12))
    wire([(13.3, 4.55), (13.3, 3.1)], "start", offset=(0.3, 0.35))
    wire([(19.4, 1.75), (17.05, 1.75)], "clk, rst_n, enable")
    wire([(17.05, 1.25), (19.4, 1.25)], "sample, start")
    axes.text(18.2, 1.18, "code[7:0], valid, invalid", ha="center", va="top", fontsize=8)

    figure.tight_layout(pad=0.2)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_code_curve(path, sweeps, codes):
    import matplotlib.pyplot as plt

    colours = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for corner in CORNERS:
        axes.step(sweeps[corner]["rail_v"], sweeps[corner]["code"], where="post", color=colours[corner], lw=1,
                  label=f"{corner}, model sweep")
        axes.plot(CODE_RAILS, codes[corner], "o", color=colours[corner], mfc="none", ms=6,
                  label=f"{corner}, transistors")
    axes.set_xlabel("sensed rail (V)")
    axes.set_ylabel("code")
    axes.grid(True, lw=0.4, alpha=0.6)
    axes.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_crossing(path, samples):
    import matplotlib.pyplot as plt

    mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
    figure, axes = plt.subplots(figsize=(7, 3.6))
    axes.hist(samples, bins=30, color="#8fb0d8", edgecolor="black", lw=0.4)
    axes.axvline(mean, color="black", lw=1.2, label=f"mean {mean:.2f} mV")
    for side in (-1, 1):
        axes.axvline(mean + 3 * side * sigma, color="black", ls="--", lw=1,
                     label=f"mean \u00b1 3 sigma, {mean - 3 * sigma:.2f} and {mean + 3 * sigma:.2f} mV"
                     if side > 0 else None)
        axes.axvline(side * CROSSING_LIMIT_MV, color="tab:red", ls=":", lw=1.5,
                     label=f"limit, {CROSSING_LIMIT_MV:.0f} mV" if side > 0 else None)
    axes.set_xlim(-1.2 * CROSSING_LIMIT_MV, 1.2 * CROSSING_LIMIT_MV)
    axes.set_xlabel("crossing voltage minus Vlow (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in body]
    return "\n".join(lines)


def render(data):
    figures, rows, corners = data["figures"], data["rows"], data["corners"]
    values_name = display_path(data["values_path"])
    runs = display_path(data["runs"])
    slow_corner, slow_tconv = worst(figures["tconv"])
    step_corner, step_worst = worst(figures["step"])
    unmet = [row for row in rows if not row.get("stretch") and data["status"].get(row["name"]) == "unmet"]

    out = ["<!-- generated by `make datasheet` (python3 -m liras.datasheet) from the sign-off run's "
           "spec/values.csv and the records in runs/. It must not be edited by hand. -->", ""]
    out += ["# LIRAS supply sensor", ""]
    out += ["LIRAS converts a supply rail into an 8-bit code for a processor's DVFS loop, in IHP SG13G2. "
            "The rail is sampled onto a sense capacitor (Csense), which then supplies the sense chain. "
            "A matched reference chain runs from vlow_int, a node fed with 0.70 V through 1 kOhm and "
            "decoupled by Cdec. Every rising edge of the launch clock races down both chains, and a MUTEX "
            "with a metastability filter decides which edge arrives first. While the sense chain wins, the "
            "round is counted and the chain's switched capacitance (Cp) takes one step of charge from Csense, "
            "so that after n rounds", "",
            "    V_sense = V_high (1 - k)^n,   k = Cp / (Csense + Cp).", "",
            "The first round that the reference chain wins ends the conversion, and the count is the code. "
            "Only rising edges are arbitrated, and the loser's request is masked as soon as a grant is "
            "latched, so a near tie stays inside the MUTEX and the counter sees only full round pulses.", ""]
    out += [f"A conversion at a 1.32 V rail takes {fmt(slow_tconv)} ns at the {slow_corner} corner, the "
            f"longest of the three (conv bench), and the largest mean step over the rail range is "
            f"{fmt(step_worst)} mV ({step_corner} corner, codes bench). The transistors take "
            f"{fmt(figures['power']['typ'])} uW at 2 MS/s at the typical corner (power bench). These figures "
            "come from the whole circuit on transistors with the extracted front end.", ""]

    out += ["## Operating conditions", ""]
    out += [table(["Quantity", "Range"], [
        ("Core supply (vdd)", "1.08 to 1.32 V"),
        ("Sensed rail (vrail)", "0.85 to 1.32 V"),
        ("Reference (vlow)", "0.70 V through 1 kOhm"),
        ("Temperature", "0 to 110 C"),
        ("Bench clock", f"{1e3 / BENCH_CLOCK_NS:.0f} MHz"),
        ("Conversion rate", f"{1e3 / (SLOT_CLOCKS * BENCH_CLOCK_NS):.0f} MS/s"),
    ]), ""]
    out += ["Every figure is given at three corners of process, supply and temperature. No trim is applied.", ""]
    corner_rows = []
    for name in CORNERS:
        corner = corners[name]
        passives = f"passives {corner['res']}" if "res" in corner else "typical passives"
        corner_rows.append((name, corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C", passives))
    out += [table(["Corner", "Process", "vdd", "Temperature", "Resistors and capacitors"], corner_rows), ""]

    out += ["## Block diagram", ""]
    out += ["![LIRAS block diagram](datasheet_block.png)", "",
            "*Blocks of liras_core and liras_digital (drawn by python3 -m liras.datasheet).*", ""]
    out += ["The front end is one drawn cell that contains the launch, both chains, both level shifters, the "
            "request mask, the MUTEX and the clk gate. The handshake outside it holds the done latch, the "
            "launch enable and the won buffer. The sampling switch keeps its PMOS gate at the higher of "
            "vrail and vsense while open, so a rail drooping below the held vsense cannot turn it on. ln "
            "resets both chains and both shifters at once, and clk rises again only after both requests and "
            "both grants are low.", ""]

    out += ["## Pins", "", "liras_core:", ""]
    out += [table(["Pin", "Direction", "Domain", "Description"], CORE_PINS), ""]
    out += ["liras_digital (rtl/liras_digital.sv), the conversion controller and the 8-bit counter:", ""]
    out += [table(["Pin", "Direction", "Description"], LOGIC_PINS), ""]

    out += ["## Conversion slot", ""]
    out += [f"A slot lasts {SLOT_CLOCKS} bench clocks of {BENCH_CLOCK_NS:.0f} ns "
            f"({SLOT_CLOCKS * BENCH_CLOCK_NS:.0f} ns), whatever the code.", ""]
    out += [table(["Interval", "Clocks", "Time", "sample", "start", "Activity"],
                  [(name, f"up to {clocks}" if name == "Converting" else clocks,
                    f"{'up to ' if name == 'Converting' else ''}{clocks * BENCH_CLOCK_NS:.0f} ns",
                    sample, start, activity) for name, clocks, sample, start, activity in SLOT]), ""]
    out += ["start falls on the first clock that sees done through the synchroniser, and the code is "
            "captured on the same clock. A conversion without done after 12 clocks is ended and flagged "
            "invalid. The counter is cleared while clear_n is low and counts rising edges of won. Its "
            "2-bit prescaler is clocked by every won, and the upper six bits by every fourth through a "
            "clock gate. The bench clock is gated off while the controller is idle.", ""]

    out += ["## Characteristics", ""]
    out += [f"The figures come from the sign-off run on commit {data['commit']}, whose values are in "
            f"{values_name}. Each names its bench "
            "and row. \"Transistors, extracted front end\" means the whole circuit on transistors in ngspice "
            "45, with the drawn front end extracted (capacitance only) and the other blocks as schematic "
            "with estimated wire loads. \"Schematic\" marks benches that use schematic blocks only. A row "
            "held at fewer corners leaves the others blank. Status is the sign-off run's verdict.", ""]
    spec_rows = [row for row in rows if row["specification"] and not row.get("stretch")]
    stretch_rows = [row for row in rows if row.get("stretch")]
    logic_names = {"logic_bench", "logic_reset", "flow_setup_slack", "flow_hold_slack", "flow_violations"}
    own_rows = [row for row in rows if not row["specification"] and not row.get("stretch")]
    spec_rows, logic_rows = ([row for row in spec_rows if row["name"] not in logic_names],
                             [row for row in spec_rows if row["name"] in logic_names])
    out += ["### Rows of the specification", "", characteristics_table(data, spec_rows), ""]
    out += ["### Stretch rows", "", "These rows are printed and gate nothing.", "",
            characteristics_table(data, stretch_rows), ""]
    out += ["### Design budgets", "", characteristics_table(data, own_rows), ""]
    out += ["### Logic", "", characteristics_table(data, logic_rows), ""]
    if unmet:
        out += ["Rows not met in this run: " + ", ".join(row["name"] for row in unmet) +
                ". signoff/pending gives the reason for each.", ""]
    if data["absent"]:
        out += ["Rows not measured in this run: " + ", ".join(data["absent"]) + ".", ""]

    out += ["## Code curve", ""]
    out += ["![code against sensed rail](datasheet_codes.png)", "",
            f"*Code against the sensed rail. Lines are the model sweep in 1 mV steps ({runs}/sweep_CORNER.csv, "
            "model). Circles are the six conversions of the codes bench in the sign-off run (transistors, "
            "extracted front end). Drawn by python3 -m liras.datasheet.*", ""]
    sweep_codes = {corner: rail_codes(data["sweeps"][corner]["rail_v"], data["sweeps"][corner]["code"],
                                      CODE_RAILS) for corner in CORNERS}
    code_rows = []
    for index, rail in enumerate(CODE_RAILS):
        cells = [f"{rail:.3f}"]
        for corner in CORNERS:
            cells += [f"{int(data['codes'][corner][index])}", f"{int(sweep_codes[corner][index])}"]
        code_rows.append(cells)
    header = ["Rail (V)"] + [f"{corner} {source}" for corner in CORNERS for source in ("transistors", "model")]
    out += ["Codes at the six rails of the codes bench (transistors) and of the model sweep at the same rails:",
            "", table(header, code_rows), ""]
    steps = {}
    for corner in CORNERS:
        try:
            steps[corner] = (mean_steps(CODE_RAILS, data["codes"][corner]) * 1e3,
                             mean_steps(CODE_RAILS, sweep_codes[corner]) * 1e3)
        except MeasureError as error:
            raise DatasheetError(f"steps at {corner}: {error}") from None
    step_rows = []
    for index in range(len(CODE_RAILS) - 1):
        cells = [f"{CODE_RAILS[index]:.3f} to {CODE_RAILS[index + 1]:.3f}"]
        for corner in CORNERS:
            cells += [f"{value[index]:.2f}" for value in steps[corner]]
        step_rows.append(cells)
    header = ["Interval (V)"] + [f"{corner} {source}" for corner in CORNERS for source in ("transistors", "model")]
    out += ["Mean step of each 94 mV interval in mV, the interval's width over its rise in code:", "",
            table(header, step_rows), ""]
    if any(not np.all(np.isfinite(value)) for pair in steps.values() for value in pair):
        out += ["An interval whose code does not rise has an infinite step (inf).", ""]

    out += ["The model is the real-number model of liras_core (rtl/liras_model.sv). Its parameters are fitted "
            "at each corner to block runs on transistors with the extracted front end "
            f"({runs}/model_fit_CORNER.txt, make model). Values at a 1.2 V sense supply:", ""]
    parameters = {corner: model_parameters(data["fits"][corner]) for corner in CORNERS}
    out += [table(["Parameter", "typ", "slow", "fast"], [
        ("Csense (pF)", *[f"{parameters[c]['csense']:.3f}" for c in CORNERS]),
        ("Cdec (pF)", *[f"{parameters[c]['cdec']:.3f}" for c in CORNERS]),
        ("Cp (fF)", *[f"{parameters[c]['cp']:.2f}" for c in CORNERS]),
        ("k", *[f"{parameters[c]['k']:.5f}" for c in CORNERS]),
        ("Charge from vlow_int a round (fC)", *[f"{parameters[c]['qref']:.2f}" for c in CORNERS]),
        ("Round (ns)", *[f"{parameters[c]['round']:.3f}" for c in CORNERS]),
    ]), ""]

    samples = data["samples"]
    mc_row = next(row for row in rows if row["name"] == "crossing_mismatch")
    mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
    out += ["## Crossing over mismatch", ""]
    out += ["The crossing voltage is the vsense at which the reference chain starts to win, and sets the "
            f"code's offset. The sign-off row uses a fixed-seed run of {data['samples_run'][mc_row['name']]} "
            f"samples at the typical corner. The run of make mc holds {len(samples)} samples "
            f"({runs}/mc_crossing_samples.csv, transistors, extracted front end), with a mean of {mean:.2f} mV "
            f"and a sigma of {sigma:.2f} mV, so mean and 3 sigma span {fmt(data['mc'][0])} to "
            f"{fmt(data['mc'][1])} mV against the specification's {CROSSING_LIMIT_MV:.0f} mV.", ""]
    out += ["![crossing histogram](datasheet_crossing.png)", "",
            f"*Crossing minus 0.70 V over {len(samples)} mismatch samples at the typical corner "
            f"({runs}/mc_crossing_samples.csv, transistors, extracted front end). Drawn by "
            "python3 -m liras.datasheet.*", ""]

    power = data["power"]
    out += ["## Power", ""]
    out += ["Power is taken from the power bench of the sign-off run: four conversions at 2 MS/s with a 1.2 V "
            "rail at the typical corner, the last three averaged (transistors, extracted front end).", ""]
    split = [(label, f"{power[key]:.2f}", f"{100 * power[key] / power['total_uw']:.1f}")
             for label, key in (("Core supply (vdd)", "vdd_uw"), ("Sensed rail (vrail)", "rail_uw"),
                                ("Reference (vlow)", "vlow_uw"))]
    if "logic_uw" in power:
        split.append(("Logic (flow estimate)", f"{power['logic_uw']:.2f}", ""))
    split.append(("Transistors in total", f"{power['total_uw']:.2f}", "100"))
    out += [table(["Supply", "Power (uW)", "Share (%)"], split), ""]
    if "logic_uw" not in power:
        out += ["The logic's share is not estimated. The controller and counter run in d_cosim and draw no "
                "simulated current, and the power bench of this run prints no figure for them.", ""]

    out += ["## Layout", ""]
    out += ["The front end is drawn from the kit's PCells in three tiers that follow the ring. The two chains, "
            "the two shifters and the two request paths are mirrored about one axis.", "",
            "![front end layout](front_layout.png)", "", "*The drawn front end (layout/front.py).*", ""]

    out += ["## Limits of use", ""]
    out += ["The rail may droop after it is sampled. Droops of more than 100 mV below the held vsense are "
            "outside the design.", "",
            "A rail at or below Vlow gives code 0 and done in the first round. A dead rail (0 V) gives code 0 "
            "as well, because with the launch unpowered ln stays low, both stage-1 PMOS conduct and the "
            "reference request is high at once. Code 0 therefore means a rail at or below Vlow. Note that at "
            "the slow corner a rail near 0.4 V leaves ln too low to launch the reference chain, so the "
            "conversion times out and is flagged invalid instead. This case is listed as open in "
            "signoff/pending.", "",
            "A missing Vlow stops the reference chain, so the conversion times out after 12 clocks and is "
            "flagged invalid. Codes above 127 are flagged invalid.", "",
            "A rail that rises after the switch has opened pulls vsense up through the switch. This case is "
            "listed as open in signoff/pending.", ""]

    out += ["## Sources", ""]
    out += [table(["Input", "What it gives"], [
        (values_name, "every row of the characteristics"),
        (display_path(data["values_path"].parent / "table.md"), "the verdict of each row"),
        (display_path(data["values_path"].parent / "codes"), "the codes at the six rails (codes/CORNER/post.log)"),
        (display_path(data["values_path"].parent / "power" / "typ" / "post.log"), "the power split"),
        (f"{runs}/sweep_CORNER.csv", "the model's code curve (python3 -m liras.sweep)"),
        (f"{runs}/model_fit_CORNER.txt", "the model's parameters (make model)"),
        (f"{runs}/mc_crossing.csv, {runs}/mc_crossing_samples.csv",
         f"the {len(data['samples'])}-sample crossing (make mc)"),
    ]), ""]
    return "\n".join(out)


def head_commit():
    """Short hash of the tree's HEAD, which the sign-off run is taken to have run on."""
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"git is not available to name the run's commit: {error}") from error
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError("no git commit names the sign-off run; give --commit")
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="build doc/datasheet.md from a sign-off run and runs/")
    parser.add_argument("--values", type=Path, default=VALUES_DEFAULT,
                        help=f"the sign-off run's spec/values.csv (default: {VALUES_DEFAULT})")
    parser.add_argument("--config", type=Path, default=CONFIG_DEFAULT)
    parser.add_argument("--runs", type=Path, default=Path("runs"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--commit", help="commit of the sign-off run (default: the tree's HEAD)")
    arguments = parser.parse_args(argv)

    try:
        data = collect(arguments.values, arguments.config, arguments.runs)
        data["commit"] = arguments.commit or head_commit()
        text = render(data)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name in data["absent"]:
        print(f"datasheet: row {name} is not measured in {arguments.values}", file=sys.stderr)

    # figures first, then the text, so that a failed figure leaves the old datasheet in place
    import matplotlib
    matplotlib.use("Agg")
    arguments.out.mkdir(parents=True, exist_ok=True)
    draw_block_diagram(arguments.out / "datasheet_block.png")
    draw_code_curve(arguments.out / "datasheet_codes.png", data["sweeps"], data["codes"])
    draw_crossing(arguments.out / "datasheet_crossing.png", data["samples"])
    target = arguments.out / "datasheet.md"
    partial = target.with_suffix(".md.part")
    partial.write_text(text)
    os.replace(partial, target)
    print(f"datasheet: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
