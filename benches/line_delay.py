#!/usr/bin/env python3
"""Line delays of the recycling predecoder and its peer from predecoder bench runs"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import predecoder_energy as pe  # noqa: E402

PEER_COLUMNS = [f"v(p{index})" for index in range(4)]
HIGH, LOW = 0.9, 0.1


class DelayError(Exception):
    pass


def first_after(time, signal, level, rising, start, stop):
    edges = pe.crossings(time, signal, level, rising)
    edges = edges[(edges > start) & (edges < stop)]
    return float(edges[0]) if len(edges) else None


def settle(time, waves, prefix, old, new, start, stop, vdd):
    """Time from start until the new line is above 90% and the old one below 10% of VDD."""
    up = first_after(time, waves[f"v({prefix}{new})"], HIGH * vdd, True, start, stop)
    down = first_after(time, waves[f"v({prefix}{old})"], LOW * vdd, False, start, stop)
    if up is None or down is None:
        raise DelayError(f"lines {prefix}{old} and {prefix}{new} do not settle between "
                         f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return max(up, down) - start


def delays(waves):
    """Worst line delay of each side over the steps that change the low pair, in s.

    The recycling lines may only be driven once PDCR falls, so their delay runs from the fall of
    PDCR at the bench's source. The peer's runs from the first address edge at the predecoder pins.
    """
    vdd, steps = pe.analyse(waves)
    time = waves["time"]
    falls = pe.crossings(time, waves["v(pdcrs)"], vdd / 2, rising=False)
    recycling, peer = [], []
    for step in steps:
        if step["old"] == step["new"]:
            continue
        stop = step["change"] - pe.CHANGE_DELAY + pe.STEP_PERIOD
        fall = falls[(falls > step["change"]) & (falls < stop)]
        if not len(fall):
            raise DelayError(f"no PDCR fall after the change at {step['change'] * 1e9:.2f} ns")
        recycling.append(settle(time, waves, "l", step["old"], step["new"], fall[0], stop, vdd))
        edge = pe.pin_change(waves, step["change"], vdd)
        if edge is None:
            raise DelayError(f"the address change at {step['change'] * 1e9:.2f} ns never reaches the pins")
        peer.append(settle(time, waves, "p", step["old"], step["new"], edge, stop, vdd))
    if not recycling:
        raise DelayError("no step changed the low pair")
    return max(recycling), max(peer)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="run folders of the predecoder bench, each with "
                        f"{pe.WAVES}; the folder's name is printed as its corner")
    args = parser.parse_args(argv)
    print("| run | recycling line, PDCR fall to 90% (ns) | peer line, address to 90% (ns) |")
    print("|-----|---------------------------------------|--------------------------------|")
    for run in args.runs:
        path = Path(run) / pe.WAVES
        print(f"reading {path}", file=sys.stderr)
        try:
            waves = pe.load_waves(path, pe.COLUMNS + PEER_COLUMNS)
            recycling, peer = delays(waves)
        except (OSError, ValueError, DelayError) as error:
            print(f"line_delay: {run}: {error}", file=sys.stderr)
            return 1
        print(f"| {Path(run).name} | {recycling * 1e9:.3f} | {peer * 1e9:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
