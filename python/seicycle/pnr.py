"""Routed logic from the stock OpenROAD flow."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

CONFIG = Path("flow/config.mk")
FLOW_VARIABLES = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "CORNERS")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
DERATE = re.compile(r"^\s*set_timing_derate\b(.*)$", re.MULTILINE)
DERATE_KINDS = {"-cell_delay": ("cell",), "-net_delay": ("net",)}


class PnrError(Exception):
    pass


def progress(message):
    print(f"pnr: {message}", file=sys.stderr, flush=True)


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise PnrError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise PnrError(f"{where}: {text!r} is not a finite number")
    return value


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PnrError(f"{path}: cannot be read ({error.strerror})") from error


def worst_slacks(text, where):
    """Setup and hold worst slack, in ns, from report_worst_slack -max and -min."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise PnrError(f"{where}: worst slack {side} is reported twice")
        found[side] = number(value, f"{where}: worst slack {side}")
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise PnrError(f"{where}: no 'worst slack {' or '.join(missing)}' line")
    return found["max"], found["min"]


def route_violations(text, where):
    """Violations left by the last detailed route, from its log."""
    counts = list(ROUTE_COUNT.finditer(text))
    if not counts:
        raise PnrError(f"{where}: no 'Number of violations' line from the detailed router")
    last = counts[-1]
    if not ROUTE_DONE.search(text, last.end()):
        raise PnrError(f"{where}: the detailed router did not complete after its last iteration")
    value = last.group(1)
    if not value.isdigit():
        raise PnrError(f"{where}: violation count {value!r} is not a whole number")
    return int(value)


def listed_violations(text):
    """Entries in the detailed router's DRC report."""
    return len(re.findall(r"^violation type:", text, re.MULTILINE))


def derate_pct(text, where):
    """The smaller of the early and late derates on cells and nets, in percent."""
    factors = {}
    for match in DERATE.finditer(text):
        words = match.group(1).split()
        kinds = ("cell", "net")
        if words and words[0] in DERATE_KINDS:
            kinds = DERATE_KINDS[words.pop(0)]
        if len(words) != 2 or words[0] not in ("-early", "-late"):
            raise PnrError(f"{where}: derate line {match.group(0).strip()!r} is not of a form this bench reads")
        value = number(words[1], f"{where}: derate")
        for kind in kinds:
            factors[(words[0][1:], kind)] = value

    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell", "net")
               if (side, kind) not in factors]
    if missing:
        raise PnrError(f"{where}: no derate for {', '.join(missing)} delays")
    margins = [1 - factors[("early", kind)] for kind in ("cell", "net")]
    margins += [factors[("late", kind)] - 1 for kind in ("cell", "net")]
    return round(100 * min(margins), 4)


def flow_command(flow_home, work):
    return ["make", "--no-print-directory", f"--file={flow_home}/Makefile",
            f"DESIGN_CONFIG={CONFIG.resolve()}", f"WORK_HOME={work}", "NUM_CORES=2"]


def run_flow(flow_home, work):
    # Start make inside the run folder rather than with -C $FLOW_HOME, because the
    # flow's tools also write into their working directory.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    progress(f"running the flow into {work} (log {log})")
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(flow_command(flow_home, work), cwd=work, stdout=stream,
                                stderr=subprocess.STDOUT)
    progress(f"flow took {time.monotonic() - start:.0f} s")
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise PnrError(f"the flow failed (make exit {result.returncode}); last lines of {log}:\n{tail}")


def flow_variables(flow_home, work, names):
    """Values of the flow's make variables, as it resolved them for this design."""
    command = flow_command(flow_home, work) + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise PnrError(f"cannot read the flow's variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise PnrError(f"the flow did not report {', '.join(missing)}")
    return values


def sta_script(libraries, results):
    lines = [f"read_liberty {library}" for library in libraries]
    lines += [f"read_db {results}/6_final.odb",
              f"read_spef {results}/6_final.spef",
              f"read_sdc {results}/6_final.sdc",
              "report_worst_slack -max -digits 4",
              "report_worst_slack -min -digits 4",
              "report_checks -path_delay max -format full_clock_expanded -digits 4",
              "report_checks -path_delay min -format full_clock_expanded -digits 4",
              "report_check_types -max_slew -max_capacitance -max_fanout -violators"]
    return "\n".join(lines) + "\n"


def time_corner(corner, libraries, results, folder):
    """Worst setup and hold slack at one corner, in a session of its own."""
    for name in ("6_final.odb", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise PnrError(f"{results / name}: missing; the flow did not finish")
    script = folder / f"{corner}.tcl"
    log = folder / f"{corner}.log"
    script.write_text(sta_script(libraries, results))
    progress(f"timing the {corner} corner (log {log})")
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2", str(script)],
                                cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PnrError(f"openroad failed at the {corner} corner (exit {result.returncode}); see {log}")
    return worst_slacks(read_report(log), log)


def measure(run, flow_home):
    work = run / "orfs"
    run_flow(flow_home, work)

    # Find the flow's folders and corners
    variables = flow_variables(flow_home, work, FLOW_VARIABLES)
    corners = variables["CORNERS"].split()
    libraries = flow_variables(flow_home, work, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])
    netlist = results / "6_final.v"
    if not netlist.is_file():
        raise PnrError(f"{netlist}: missing; the flow did not finish")
    progress(f"final netlist {netlist}")

    # Count the final route's violations
    route_log = logs / "5_2_route.log"
    violations = route_violations(read_report(route_log), route_log)
    drc_report = reports / "5_route_drc.rpt"
    listed = listed_violations(read_report(drc_report))
    if listed != violations:
        raise PnrError(f"{route_log} counts {violations} violations but {drc_report} lists {listed}")

    # Read the derate in force from the flow's final SDC
    final_sdc = results / "6_final.sdc"
    derate = derate_pct(read_report(final_sdc), final_sdc)

    # Time each corner on its own. The flow's extraction rules hold one nominal
    # model, so both corners read the same SPEF; the final report gives only the
    # worst over both corners, hence these sessions.
    folder = run / "sta"
    folder.mkdir(exist_ok=True)
    setup, hold = [], []
    for corner in corners:
        corner_setup, corner_hold = time_corner(corner, libraries[f"{corner.upper()}_LIB_FILES"].split(),
                                                results, folder)
        progress(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns")
        setup.append(corner_setup)
        hold.append(corner_hold)

    return {"setup_slack_ns": min(setup), "hold_slack_ns": min(hold),
            "route_violations": violations, "derate_pct": derate}


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m seicycle.pnr", description=__doc__)
    parser.add_argument("--run", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        run = args.run or os.environ.get("SIGNOFF_DIR")
        flow_home = os.environ.get("FLOW_HOME")
        if not run:
            raise PnrError("no run folder given and SIGNOFF_DIR is not set")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise PnrError(f"FLOW_HOME ({flow_home}) holds no flow Makefile")
        if not CONFIG.is_file():
            raise PnrError(f"{CONFIG}: missing; start from the project's root")
        figures = measure(Path(run).resolve(), flow_home)
    except PnrError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']:d}")
    print(f"derate_pct = {figures['derate_pct']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
