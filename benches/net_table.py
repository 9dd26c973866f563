#!/usr/bin/env python3
"""Extracted net capacitance of the recycling core against its budgets"""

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


def table(totals):
    rows = []
    for name, kind, key, budget in BUDGETS:
        values = []
        for net in instances(kind, key):
            if net not in totals:
                raise TableError(f"net {net} is missing from the extracted netlist")
            values.append(totals[net] * 1e15)
        rows.append((name, kind, min(values), max(values), budget))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted aardec_crpd netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            rows = table(net_totals(handle.read()))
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
