#!/usr/bin/env python3
"""Extracted net capacitance of the drawn predecoders against the core's budgets"""

import argparse
import collections
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crd_study import StudyError, net_totals as extracted_totals  # noqa: E402

SLICES = 4

# Budgets per net in fF, coupling counted on both nets
BUDGETS = [
    ("X", "slice", "x", 1.5),
    ("D", "decode", "d", 1.5),
    ("GN", "slice", "gn", 1.2),
    ("S", "slice", "s", 1.2),
    ("GP", "slice", "gp", 1.2),
    ("NN1", "slice", "nn1", 0.15),
    ("NP1", "slice", "np1", 0.15),
    ("NS", "decode", "ns", 0.15),
    ("L", "line", "l", 1.5),
    ("G0", "route", "g0", 3.0),
    ("G1", "route", "g1", 3.0),
    ("G0B", "route", "g0b", 3.0),
    ("G1B", "route", "g1b", 3.0),
    ("PDCR", "route", "pdcr", 3.0),
    ("PDCRB", "route", "pdcrb", 3.0),
    ("CS", "route", "cs", 2.5),
]

# Nets of the drawn conventional predecoders, held to the core's budget of the same kind
PEER_BUDGETS = [
    ("G0", "route", "g0", 3.0),
    ("G1", "route", "g1", 3.0),
    ("G0B", "route", "g0b", 3.0),
    ("G1B", "route", "g1b", 3.0),
    ("LB", "decode", "lb", 1.5),
    ("L", "line", "l", 1.5),
]
CELL_BUDGETS = {
    "aardec_crpd": BUDGETS,
    "aardec_pd": PEER_BUDGETS + [("NS", "decode", "ns", 0.15)],
    "aardec_pd_en": PEER_BUDGETS + [("EN", "route", "en", 3.0), ("NA", "decode", "na", 0.15),
                                    ("NB", "decode", "nb", 0.15)],
}


class TableError(Exception):
    pass


def net_totals(text):
    """Wiring capacitance of every signal net in F by lower-case name, coupling on both nets."""
    try:
        totals = extracted_totals(text)
    except StudyError as error:
        raise TableError(str(error)) from error
    result = collections.Counter()
    for net, value in totals.items():
        result[net.lower()] += value
    negative = sorted(net for net, value in result.items() if value < 0)
    if negative:
        raise TableError(f"negative wiring capacitance on {', '.join(negative)}")
    return result


def instances(kind, key):
    """Extracted names of one net: per slice, per decode line or a single route."""
    if kind == "slice":
        return [f"xd{index}_{key}" for index in range(SLICES)]
    if kind in ("decode", "line"):
        return [f"{key}{index}" for index in range(SLICES)]
    return [key]


def table(totals, cell="aardec_crpd"):
    rows = []
    for name, kind, key, budget in CELL_BUDGETS[cell]:
        values = []
        for net in instances(kind, key):
            if net not in totals:
                raise TableError(f"net {net} is missing from the extracted netlist")
            values.append(totals[net] * 1e15)
        rows.append((name, kind, min(values), max(values), budget))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist of the cell")
    parser.add_argument("--cell", choices=sorted(CELL_BUDGETS), default="aardec_crpd")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            rows = table(net_totals(handle.read()), args.cell)
    except (OSError, TableError) as error:
        print(f"net_table: {error}", file=sys.stderr)
        return 1

    print("| net   | kind   | extracted (fF)  | budget (fF) | within |")
    print("|-------|--------|-----------------|-------------|--------|")
    for name, kind, low, high, budget in rows:
        spread = f"{low:.2f}" if f"{low:.2f}" == f"{high:.2f}" else f"{low:.2f} to {high:.2f}"
        print(f"| {name:5s} | {kind:6s} | {spread:15s} | {budget:<11.2f} | {'yes' if high <= budget else 'no':6s} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
