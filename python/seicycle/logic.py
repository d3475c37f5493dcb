"""Logic bench in Icarus, on the RTL or on a gate-level netlist."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

BENCH = Path("benches/logic_tb.sv")
MODEL = Path("model/seicycle_model.sv")
RTL = Path("rtl/seicycle_logic.sv")
CELL_MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
TOP = "logic_tb"
REQUIRED = ("failures", "checks", "reset_unknowns")
SUMMARY = "logic_tb: summary"
FINISHED = "logic_tb: finished"
FIGURE = re.compile(r"([A-Za-z_]\w*) = (-?\d+)")
RUN_ERROR = re.compile(r"^(ERROR|FATAL):")


class LogicError(Exception):
    pass


def read_figures(text):
    """The bench's figures, from its closing summary, in the order printed."""
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(SUMMARY) != 1:
        raise LogicError(f"the log holds {lines.count(SUMMARY)} '{SUMMARY}' lines, not one")
    start = lines.index(SUMMARY) + 1
    try:
        end = lines.index(FINISHED, start)
    except ValueError:
        raise LogicError(f"the summary does not end with '{FINISHED}'") from None

    figures = {}
    for line in lines[start:end]:
        match = FIGURE.fullmatch(line)
        if not match:
            raise LogicError(f"summary line {line!r} is not 'name = integer'")
        name, value = match.groups()
        if name in figures:
            raise LogicError(f"figure {name} is printed twice")
        figures[name] = int(value)

    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise LogicError(f"the summary has no {', '.join(missing)}")
    return figures


def sources(root, netlist=None, pdk_root=None):
    """The compile's extra options and files: the RTL, or the netlist on the kit's cell models."""
    files = [root / BENCH, root / MODEL]
    if netlist is None:
        return [], files + [root / RTL]
    if not pdk_root:
        raise LogicError("a gate-level run needs PDK_ROOT")
    # Put the cell models ahead of the netlist, which has no timescale of its own.
    cells = [Path(pdk_root) / CELL_MODELS / name for name in CELL_FILES]
    return list(CELL_DEFINES), files + cells + [Path(netlist)]


def run_tool(command, log, label):
    """Run one tool, keep its output in a log, echo it, and return it."""
    print(f"logic: {' '.join(map(str, command))}", flush=True)
    try:
        done = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{label} cannot start ({error.strerror})") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    # Prefix the echo so that signoff reads each figure once, from the lines printed at the end.
    for line in output.splitlines():
        print(f"{label}| {line}")
    if done.returncode != 0:
        raise LogicError(f"{label} exited with {done.returncode}; see {log}")
    return output


def run_bench(root, folder, netlist=None, pdk_root=None):
    options, files = sources(root, netlist, pdk_root)
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise LogicError(f"missing {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"

    # compile
    started = time.monotonic()
    run_tool(["iverilog", "-g2012", *options, "-s", TOP, "-o", image, *files], folder / "iverilog.log", "iverilog")
    print(f"logic: compiled in {time.monotonic() - started:.1f} s", flush=True)

    # simulate
    started = time.monotonic()
    output = run_tool(["vvp", "-n", image], folder / f"{TOP}.log", "vvp")
    print(f"logic: simulated in {time.monotonic() - started:.1f} s", flush=True)
    errors = [line for line in output.splitlines() if RUN_ERROR.match(line)]
    if errors:
        raise LogicError(f"the simulator reported {errors[0]!r}")
    return read_figures(output)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m seicycle.logic", description=__doc__)
    parser.add_argument("--netlist", type=Path, help="gate-level netlist of seicycle_logic in place of the RTL")
    parser.add_argument("--dir", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)

    folder = args.dir or Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    mode = f"gate level, {args.netlist}" if args.netlist else "RTL"
    print(f"logic: {mode}, working in {folder}", flush=True)
    try:
        figures = run_bench(Path.cwd(), folder, args.netlist, os.environ.get("PDK_ROOT"))
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
