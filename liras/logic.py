import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
FIT = "tests/cases/model_fit_typ.txt"
LOGIC = ["rtl/liras_digital.sv", "rtl/liras_ctrl.sv", "rtl/liras_counter.sv"]
COMPILE_SECONDS = 120


class LogicError(RuntimeError):
    pass


class Run(NamedTuple):
    top: str
    sources: list
    figure: str
    seconds: int
    fit: bool


# Both runs take well under a second. The time-outs end a simulation that
# loops without advancing time, which no watchdog inside a bench can catch.
TESTS = {
    "bench": Run("logic_tb", ["benches/logic_tb.sv", "rtl/liras_model.sv"] + LOGIC, "failures", 120, True),
    "reset": Run("reset_tb", ["benches/reset_tb.sv"] + LOGIC, "unknown_outputs", 60, False),
}


def summary(lines, name):
    """The value of the one line NAME = N among a run's output lines."""
    found = [line.strip() for line in lines if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not found:
        raise LogicError(f"no {name} line in the output")
    if len(found) > 1:
        raise LogicError(f"{len(found)} {name} lines in the output")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if not match:
        raise LogicError(f"garbled summary line: {found[0]!r}")
    return int(match.group(1))


def failures_of(lines):
    return [line.rstrip() for line in lines if line.startswith("FAIL")]


def figure(lines, name):
    """The summary value and the FAIL lines, which must agree in number."""
    value = summary(lines, name)
    failed = failures_of(lines)
    if len(failed) != value:
        raise LogicError(f"{len(failed)} FAIL lines against {name} = {value}")
    return value, failed


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def call(command, folder, log, seconds):
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=seconds)
    except subprocess.TimeoutExpired as error:
        # the partial output can come back as bytes even with text=True
        parts = [part.decode(errors="replace") if isinstance(part, bytes) else part
                 for part in (error.stdout, error.stderr) if part]
        log.write_text("".join(parts))
        raise LogicError(f"{Path(command[0]).name} timed out after {seconds} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def run(name, folder, fit=None):
    test = TESTS[name]
    iverilog = tool("iverilog")
    vvp = tool("vvp")

    sources = [ROOT / source for source in test.sources]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing source {source}")
    plusargs = []
    if test.fit:
        fit = Path(fit or ROOT / FIT).resolve()
        if not fit.is_file():
            raise LogicError(f"missing fit file {fit}")
        plusargs.append(f"+liras_fit={fit}")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{test.top}.vvp"
    image.unlink(missing_ok=True)
    call([iverilog, "-g2012", "-o", str(image), "-s", test.top] + [str(source) for source in sources],
         folder, folder / f"{test.top}.compile.log", COMPILE_SECONDS)
    output = call([vvp, "-n", str(image)] + plusargs, folder, folder / f"{test.top}.log", test.seconds)

    return figure(output.splitlines(), test.figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus runs of the controller and counter RTL")
    parser.add_argument("test", choices=sorted(TESTS))
    parser.add_argument("--fit", help=f"model fit for the bench (default: {FIT})")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        value, failed = run(arguments.test, folder, arguments.fit)
    except (LogicError, OSError) as error:
        print(f"{arguments.test}: {error}", file=sys.stderr)
        return 1
    for line in failed:
        print(line)
    print(f"{TESTS[arguments.test].figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
