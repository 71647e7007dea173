import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .post import CODE_RAILS

CORNERS = ("typ", "slow", "fast")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
POWER_FIGURES = ("total_uw", "vdd_uw", "rail_uw", "vlow_uw", "slot_energy_pj", "rounds_per_slot", "logic_uw",
                 "logic_port_nets_uw", "logic_slot_energy_pj", "total_with_logic_uw")
CODE_FIGURES = tuple(f"code_{rail * 1000:.0f}mv" for rail in CODE_RAILS)
DPI = 100

# A locked row whose figure leaves out a share that a project row adds: its verdict
# names what it was met on and gives the project row's figure and verdict beside it.
SHARED_ROWS = {"power": ("power_with_logic", "by the transistors alone", "with the routed logic")}

# netlist behind each bench's figures; a figure name overrides its bench
SOURCES = {
    "conv": "extracted front", "codes": "extracted front", "crossing": "extracted front",
    "power": "extracted front", "power.total_with_logic_uw": "extracted front and routed logic",
    "droop": "extracted front", "ring": "extracted front",
    "mutex": "schematic", "delay": "schematic", "kstep": "schematic", "switch": "schematic",
    "model": "model fitted to the extracted front", "model.code_diff": "model against the extracted front",
    "logic": "RTL around the model", "reset": "RTL", "flow": "routed logic",
}


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def read_values(path):
    """Rows of a sign-off values.csv as {row: [(words of the place, place, value, unit)]}."""
    reader = csv.reader(read_text(path).splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}:{line}: {fields} is not a row, a place, a value, a unit and a netlist")
        row, where, text, unit, _ = fields
        values.setdefault(row, []).append((where.replace(",", " ").split(), where, number(text, f"{path}:{line}"),
                                           unit))
    return values


def read_config(path):
    """Corners and [[spec]] rows of a configuration and its locked include, the locked rows first."""
    try:
        top = tomllib.loads(read_text(path))
        locked = tomllib.loads(read_text(top["include"]))
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = locked.get("corner", []) + top.get("corner", [])
    if [corner["name"] for corner in corners] != list(CORNERS):
        raise DatasheetError(f"{path}: the corners are not {', '.join(CORNERS)}")
    rows = [dict(row, locked=True) for row in locked.get("spec", [])]
    return corners, rows + [dict(row, locked=False) for row in top.get("spec", [])]


def row_figures(values, row):
    """{corner: value} of a row at each corner that it is held at; a 3-sigma row gives (low, high)."""
    name = row["name"]
    if name not in values:
        raise DatasheetError(f"row {name} has no figure")
    held = row.get("corners", ["typ"] if row.get("samples") else CORNERS)
    found = {}
    for words, where, value, unit in values[name]:
        corner = words[0]
        settings = [f"{key}={setting}" for key, setting in row.get("at", {}).items()]
        if unit != row.get("unit", "") or not all(setting in words for setting in settings):
            raise DatasheetError(f"row {name}: {value} {unit} at {where} is not in {row.get('unit')} "
                                 f"at {', '.join(settings) or corner}")
        if corner not in held:
            raise DatasheetError(f"row {name}: a figure at {corner}, where the row is not held")
        found.setdefault(corner, []).append(value)
    figures = {}
    for corner in (corner for corner in CORNERS if corner in held):
        count = 2 if row.get("statistic") == "3sigma" else 1
        if len(found.get(corner, [])) != count:
            raise DatasheetError(f"row {name}: {len(found.get(corner, []))} figures at {corner}, {count} expected")
        figures[corner] = tuple(sorted(found[corner])) if count == 2 else found[corner][0]
    return figures


def read_verdicts(path, rows):
    """Sign-off verdict of each row, met or missed, from the Status column of table.md."""
    status = {}
    for line in read_text(path).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = cells[7].split(" ")[0]
    verdicts = {}
    for row in rows:
        verdict = status.get(row["about"])
        if verdict not in ("met", "missed"):
            raise DatasheetError(f"{path}: row {row['name']} has the status {verdict!r}")
        verdicts[row["name"]] = verdict
    return verdicts


def read_printed(path, names):
    """Figures that a bench printed as name = number, ngspice's measures included."""
    printed = dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)", read_text(path), re.M))
    missing = [name for name in names if name not in printed]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return {name: number(printed[name], f"{path}: {name}") for name in names}


def read_record(path):
    """Entries of a CSV record in runs/, whose comment lines start with #."""
    lines = [line for line in read_text(path).splitlines() if line and not line.startswith("#")]
    record = list(csv.DictReader(lines))
    if not record:
        raise DatasheetError(f"{path}: no data")
    return record


def column(record, name, path):
    if name not in record[0]:
        raise DatasheetError(f"{path}: no column {name}")
    return np.array([number(entry[name], f"{path}: {name}") for entry in record])


def record_commit(readme, record):
    """Commit of a record in runs/, from the table of runs/README.md."""
    for line in read_text(readme).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 4 and record in cells[0]:
            return cells[2]
    raise DatasheetError(f"{readme}: no commit for {record}")


def fmt(value):
    if isinstance(value, tuple):
        return " to ".join(fmt(part) for part in value)
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def row_table(rows, figures, verdicts):
    lines = ["| Quantity | Unit | Limit | typ | slow | fast | Verdict | Bench | From |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        low, high = row.get("min"), row.get("max")
        limit = (f"{fmt(low)} to {fmt(high)}" if low is not None and high is not None
                 else f"at most {fmt(high)}" if high is not None else f"at least {fmt(low)}")
        by_corner = figures[row["name"]]
        cells = " | ".join(fmt(by_corner[corner]) if corner in by_corner else "" for corner in CORNERS)
        settings = ", ".join(f"{key} {setting}" for key, setting in row.get("at", {}).items())
        settings = settings or (f"{row['samples']} samples" if row.get("samples") else "")
        bench = row["figure"].split(".")[0] + (f" ({settings})" if settings else "")
        lines.append(f"| {row['about']} | {row.get('unit', '')} | {limit} | {cells} | {verdicts[row['name']]} | "
                     f"{bench}, row {row['name']} | {source(row['figure'])} |")
    return "\n".join(lines)


def shared_verdicts(rows, figures, verdicts, pending):
    """Verdict cell of each row, with the whole row beside a row that leaves out a share."""
    units = {row["name"]: row.get("unit", "") for row in rows}
    cells = {name: verdict + (", pending" if name in pending else "") for name, verdict in verdicts.items()}
    for name, (whole, alone, added) in SHARED_ROWS.items():
        if name not in verdicts:
            continue
        if whole not in verdicts:
            raise DatasheetError(f"row {name} is given without its whole row {whole}")
        figure = ", ".join(fmt(value) for value in figures[whole].values())
        cells[name] = (f"{verdicts[name]} {alone}; {figure} {units[whole]} {added}, {verdicts[whole]} "
                       f"({whole})" + (", pending" if name in pending else ""))
    return cells


def source(figure):
    bench = figure.split(".")[0]
    if figure not in SOURCES and bench not in SOURCES:
        raise DatasheetError(f"no netlist is known for the {bench} bench")
    return SOURCES.get(figure, SOURCES.get(bench))


def collect(values_path, config, runs):
    """Every field of the template, and the data of the pictures."""
    spec = values_path.parent

    # rows of the configuration
    corners, rows = read_config(config)
    values = read_values(values_path)
    figures = {row["name"]: row_figures(values, row) for row in rows}
    verdicts = read_verdicts(spec / "table.md", rows)
    pending = re.findall(rf"^{config.stem}:spec:(\w+)", read_text(config.parent / "pending"), re.M)

    fields = {"corner_table": "\n".join(
        ["| Corner | Process | vdd | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"] +
        [f"| {c['name']} | {c['process']} | {c['vdd']} V | {c['temp']} C | {c.get('res', 'typical')} |"
         for c in corners])}
    for key, wanted in (("specification_rows", lambda row: row["locked"] and not row.get("stretch")),
                        ("stretch_rows", lambda row: row.get("stretch")),
                        ("project_rows", lambda row: not row["locked"])):
        fields[key] = row_table([row for row in rows if wanted(row)], figures,
                                shared_verdicts(rows, figures, verdicts, pending))
    for name, by_corner in figures.items():
        fields[f"{name}_verdict"] = verdicts[name]
        fields.update({f"{name}_{corner}": fmt(value) for corner, value in by_corner.items()})

    # figures that the run's benches printed
    codes = {}
    for corner in CORNERS:
        printed = read_printed(spec / "codes" / corner / "post.log", CODE_FIGURES)
        codes[corner] = [printed[name] for name in CODE_FIGURES]
        fields.update({f"{name}_{corner}": fmt(value) for name, value in printed.items()})
    printed = read_printed(spec / "power" / "typ" / "command.log", POWER_FIGURES)
    fields.update({name: fmt(value) for name, value in printed.items()})

    # records in runs/
    path = runs / "powerup.csv"
    powerup = read_record(path)
    if [entry.get("corner") for entry in powerup] != list(CORNERS):
        raise DatasheetError(f"{path}: the corners are not {', '.join(CORNERS)}")
    for name in ("rail_idle_ua", "rail_peak_ua", "vdd_at_peak_v"):
        fields.update({f"{name}_{corner}": fmt(value) for corner, value in zip(CORNERS, column(powerup, name, path))})
    fields.update({f"rail_idle_na_{corner}": fmt(value * 1e3)
                   for corner, value in zip(CORNERS, column(powerup, "rail_idle_ua", path))})

    sweeps = {}
    for corner in CORNERS:
        path = runs / f"sweep_{corner}.csv"
        record = read_record(path)
        sweeps[corner] = (column(record, "rail_v", path), column(record, "code", path))
    path = runs / "mc_crossing_samples.csv"
    samples = column(read_record(path), "vcross_error_mv", path)
    mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
    fields.update(mc_count=str(len(samples)), mc_mean=f"{mean:.2f}", mc_sigma=f"{sigma:.2f}",
                  mc_low=f"{mean - 3 * sigma:.2f}", mc_high=f"{mean + 3 * sigma:.2f}",
                  mc_commit=record_commit(runs / "README.md", "mc_crossing_samples.csv"),
                  sweep_commit=record_commit(runs / "README.md", "sweep_CORNER.csv"),
                  powerup_commit=record_commit(runs / "README.md", "powerup.csv"))
    crossing = [row for row in rows if row["name"] == "crossing_mismatch"]
    if not crossing:
        raise DatasheetError(f"{config}: no row crossing_mismatch")
    return fields, {"sweeps": sweeps, "codes": codes, "samples": samples,
                    "limits": (crossing[0]["min"], crossing[0]["max"])}


def fill(template, fields):
    missing = sorted(set(re.findall(r"\{\{(\w+)\}\}", template)) - set(fields))
    if missing:
        raise DatasheetError(f"no figure for {', '.join(missing)}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: fields[match[1]], template)


def draw_codes(path, sweeps, codes):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        rails, model = sweeps[corner]
        axes.step(rails, model, where="post", color=colour, lw=1, label=f"{corner}, model")
        axes.plot(CODE_RAILS, codes[corner], "o", color=colour, mfc="none", label=f"{corner}, transistors")
    axes.set_xlabel("sensed rail (V)")
    axes.set_ylabel("code")
    axes.grid(True, lw=0.4, alpha=0.6)
    axes.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_crossing(path, samples, limits):
    import matplotlib.pyplot as plt

    mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.hist(samples, bins=30, color="#8fb0d8", edgecolor="black", lw=0.4)
    axes.axvline(mean, color="black", lw=1.2, label=f"mean, {mean:.2f} mV")
    axes.axvline(mean - 3 * sigma, color="black", ls="--", lw=1)
    axes.axvline(mean + 3 * sigma, color="black", ls="--", lw=1, label="mean and 3 sigma")
    axes.axvline(limits[0], color="tab:red", ls=":", lw=1.5)
    axes.axvline(limits[1], color="tab:red", ls=":", lw=1.5, label="limit")
    axes.set_xlim(1.2 * limits[0], 1.2 * limits[1])
    axes.set_xlabel("crossing voltage minus vlow (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/datasheet.md from a sign-off run and the records in runs/")
    parser.add_argument("--values", type=Path, default=Path("build/signoff/liras/spec/values.csv"))
    parser.add_argument("--commit", required=True, help="commit of the sign-off run")
    parser.add_argument("--config", type=Path, default=Path("signoff/liras.toml"))
    parser.add_argument("--template", type=Path, default=Path("doc/datasheet.in.md"))
    parser.add_argument("--runs", type=Path, default=Path("runs"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)

    try:
        fields, pictures = collect(arguments.values, arguments.config, arguments.runs)
        fields["commit"] = arguments.commit
        text = fill(read_text(arguments.template), fields)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # pictures first, so that a failed picture leaves the old datasheet whole
    import matplotlib
    matplotlib.use("Agg")
    arguments.out.mkdir(parents=True, exist_ok=True)
    draw_codes(arguments.out / "datasheet_codes.png", pictures["sweeps"], pictures["codes"])
    draw_crossing(arguments.out / "datasheet_crossing.png", pictures["samples"], pictures["limits"])
    target = arguments.out / "datasheet.md"
    partial = target.with_suffix(".md.part")
    partial.write_text(f"<!-- generated by `make datasheet` from spec/values.csv of the sign-off run of commit "
                       f"{arguments.commit} and the records in runs/. It must not be edited by hand. -->\n\n" + text)
    os.replace(partial, target)
    print(f"datasheet: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
