"""Summing-node to output coupling of the drawn MDAC core."""

import argparse
import os
import re
import sys
from pathlib import Path

SUMMING = ("SUMP", "SUMN")
OUTPUTS = ("OUTP", "OUTN")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class CouplingError(Exception):
    pass


def spice_value(text):
    """A SPICE number such as 1.5e-16, 0.15f or 0.15fF, in base units."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines of a SPICE file with continuations joined, comments dropped, and their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def net_name(node):
    # An RC extraction splits a net into NET and NET__n pieces, which count as one net here.
    return node.upper().split("__")[0]


def read_couplings(path, cell):
    """Capacitors between nets of one subcircuit, summed by net pair, in farads."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CouplingError(f"{path}: cannot be read ({error.strerror})") from error

    nets = set()
    pairs = {}
    inside = False
    found = False
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            found = found or inside
            if inside:
                nets.update(net_name(port) for port in fields[2:] if "=" not in port)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("c"):
            if len(fields) < 4:
                raise CouplingError(f"{path}:{number}: capacitor line {line!r} has no value")
            value_text = fields[3].split("=", 1)[1] if fields[3].lower().startswith("c=") else fields[3]
            try:
                value = spice_value(value_text)
            except ValueError as error:
                raise CouplingError(f"{path}:{number}: capacitor line {line!r}: {error}") from error
            first, second = net_name(fields[1]), net_name(fields[2])
            nets.update((first, second))
            key = frozenset((first, second))
            pairs[key] = pairs.get(key, 0.0) + value
        elif keyword[0] in "xmrdlqvije":
            nets.update(net_name(node) for node in fields[1:] if "=" not in node)

    if not found:
        raise CouplingError(f"{path}: has no subcircuit {cell}")
    return nets, pairs


def coupling_figures(path, cell="mdac_core", summing=SUMMING, outputs=OUTPUTS):
    """Coupling from each summing node to each output, and the worst, in fF."""
    nets, pairs = read_couplings(path, cell)
    missing = [name for name in (*summing, *outputs) if name.upper() not in nets]
    if missing:
        raise CouplingError(f"{path}: subcircuit {cell} has no net {', '.join(missing)}")

    figures = {}
    for node in summing:
        for output in outputs:
            value = pairs.get(frozenset((node.upper(), output.upper())), 0.0)
            figures[f"{node.lower()}_{output.lower()}_ff"] = value * 1e15
    figures["worst_ff"] = max(figures.values())
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m seicycle.coupling", description=__doc__)
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="mdac_core")
    args = parser.parse_args(argv)

    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path:
            raise CouplingError("no netlist given and SIGNOFF_NETLIST is not set")
        print(f"coupling: reading {path}", file=sys.stderr)
        figures = coupling_figures(path, args.cell)
    except CouplingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
