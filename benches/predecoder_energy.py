#!/usr/bin/env python3
"""Predecoder energy per step and shared levels"""

import os
import sys

import numpy as np

WAVES = "predecoder_waves.txt"
WARMUP_STEPS = 1
FIRST_STEP = 20e-9
STEP_PERIOD = 20e-9
CHANGE_DELAY = 2.5e-9
SHARE_TIME = 7.5e-9
EDGE_TOLERANCE = 0.3e-9
EARLY_WINDOW = 300e-12
COLUMNS = ["v(g0s)", "v(g1s)", "v(g0r)", "v(g1r)", "v(pdcrs)", "v(vline)", "v(l0)", "v(l1)", "v(l2)", "v(l3)",
           "i(vline)", "i(vctrl)", "i(vpdcr)", "i(vpeer)", "i(vpin)"]


def load_waves(path, columns=COLUMNS):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no wrdata header")
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: ragged or empty data")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: garbled data")
    waves = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in columns if name not in waves]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return waves


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def integral(time, current, start, stop):
    """Charge of a current between two times (trapezoid on the simulator's own grid)."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def pin_change(waves, change, vdd):
    """First edge of the buffered address at the recycling core's pins, or None."""
    time = waves["time"]
    edges = [edge for name in ("v(g0r)", "v(g1r)") for rising in (True, False)
             for edge in crossings(time, waves[name], vdd / 2, rising)
             if change <= edge < change + 2e-9]
    return min(edges) if edges else None


def code_at(waves, at, vdd):
    g0 = np.interp(at, waves["time"], waves["v(g0s)"]) > vdd / 2
    g1 = np.interp(at, waves["time"], waves["v(g1s)"]) > vdd / 2
    return 2 * int(g1) + int(g0)


def analyse(waves):
    """Per-step energies from each supply and the shared levels of the changing lines."""
    time = waves["time"]
    vdd = float(np.median(waves["v(vline)"]))
    if not 0.9 < vdd < 1.5:
        raise ValueError(f"supply of {vdd} V is out of range")

    # Cut steps on the address grid, from where PDCR would rise to where it would rise next
    starts = FIRST_STEP - CHANGE_DELAY + STEP_PERIOD * np.arange(int(time[-1] / STEP_PERIOD) + 1)
    starts = starts[starts + STEP_PERIOD <= time[-1] + 1e-12]
    if len(starts) < WARMUP_STEPS + 1:
        raise ValueError("the run is too short for one measured step")

    # Refuse address edges off the grid
    for name in ("v(g0s)", "v(g1s)"):
        for rising in (True, False):
            for edge in crossings(time, waves[name], vdd / 2, rising):
                offset = (edge - FIRST_STEP) % STEP_PERIOD
                if min(offset, STEP_PERIOD - offset) > EDGE_TOLERANCE:
                    raise ValueError(f"{name} moves at {edge * 1e9:.2f} ns, off the {STEP_PERIOD * 1e9:.0f} ns grid")

    rises = crossings(time, waves["v(pdcrs)"], vdd / 2, rising=True)
    falls = crossings(time, waves["v(pdcrs)"], vdd / 2, rising=False)

    steps = []
    for number, start in enumerate(starts):
        stop = start + STEP_PERIOD
        change = start + CHANGE_DELAY
        old = code_at(waves, change - 1e-9, vdd)
        new = code_at(waves, change + 1e-9, vdd)

        # Check the bench's PDCR drive against the sequencer's rule
        step_rises = rises[(rises >= start - EDGE_TOLERANCE) & (rises < stop - EDGE_TOLERANCE)]
        step_falls = falls[(falls >= start) & (falls < stop)]
        if old != new:
            if (len(step_rises) != 1 or len(step_falls) != 1 or abs(step_rises[0] - start) > EDGE_TOLERANCE
                    or abs(step_falls[0] - change - SHARE_TIME) > EDGE_TOLERANCE):
                raise ValueError(f"PDCR is not high from {start * 1e9:.2f} to {(change + SHARE_TIME) * 1e9:.2f} ns "
                                 f"around the change of pair 0 at {change * 1e9:.2f} ns")
        elif len(step_rises) or len(step_falls) or np.interp(change, time, waves["v(pdcrs)"]) > vdd / 2:
            raise ValueError(f"PDCR pulses around the step at {change * 1e9:.2f} ns, which leaves pair 0 alone")
        if number < WARMUP_STEPS:
            continue

        step = {"change": change, "old": old, "new": new}
        for source in ("vline", "vctrl", "vpdcr", "vpeer"):
            step[source] = -vdd * integral(time, waves[f"i({source})"], start, stop)
        step["pin"] = vdd * integral(time, np.maximum(waves["i(vpin)"], 0), start, stop)

        # Take the charge just after the address reaches the core, where a closing switch would
        # meet output devices still on
        edge = pin_change(waves, change, vdd)
        if edge is None and old != new:
            raise ValueError(f"the address change at {change * 1e9:.2f} ns never reaches the core")
        if edge is not None:
            step["early_line"] = -integral(time, waves["i(vline)"], edge, edge + EARLY_WINDOW)
            step["early"] = -integral(time, waves["i(vline)"] + waves["i(vctrl)"] + waves["i(vpdcr)"],
                                      edge, edge + EARLY_WINDOW)

        # Read the old and new lines of the trace at the PDCR fall
        step["levels"] = {}
        if old != new:
            for line in (old, new):
                level = np.interp(step_falls[0], time, waves[f"v(l{line})"]) / vdd
                step["levels"][line] = float(level)
        steps.append(step)
    return vdd, steps


def report(steps, mode):
    """Print the figures as name = number."""
    count = len(steps)
    line = sum(step["vline"] for step in steps) / count
    control = sum(step["vctrl"] for step in steps) / count
    pdcr = sum(step["vpdcr"] for step in steps) / count
    peer = sum(step["vpeer"] for step in steps) / count
    if peer <= 0:
        raise ValueError("the peer drew no energy")
    recycling = line + control + pdcr
    print(f"steps_measured = {count}")
    print(f"changing_steps = {sum(1 for step in steps if step['old'] != step['new'])}")
    print(f"line_energy_fj = {line * 1e15:.3f}")
    print(f"control_energy_fj = {control * 1e15:.3f}")
    print(f"pdcr_energy_fj = {pdcr * 1e15:.3f}")
    print(f"pdcr_pin_energy_fj = {sum(step['pin'] for step in steps) / count * 1e15:.3f}")
    print(f"recycling_energy_fj = {recycling * 1e15:.3f}")
    print(f"peer_energy_fj = {peer * 1e15:.3f}")
    print(f"energy_ratio = {recycling / peer:.4f}")
    if mode != "consecutive":
        return

    # Shared levels of every changing line, then the one farthest from half supply
    worst = None
    for index, step in enumerate(steps, start=1):
        for line, level in step["levels"].items():
            direction = "rise" if line == step["new"] else "fall"
            print(f"share_level_step{index}_{direction}_l{line} = {level:.4f}")
            if worst is None or abs(level - 0.5) > abs(worst - 0.5):
                worst = level
    if worst is None:
        raise ValueError("no step changed the low pair")
    print(f"share_level = {worst:.4f}")
    early = max(step["early"] for step in steps if "early" in step)
    print(f"early_charge_fc = {early * 1e15:.3f}")
    early_line = max(step["early_line"] for step in steps if "early_line" in step)
    print(f"early_line_charge_fc = {early_line * 1e15:.3f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("consecutive", "random"):
        print("usage: predecoder_energy.py consecutive|random", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(folder, WAVES)
    print(f"reading {path}")
    try:
        waves = load_waves(path)
        _, steps = analyse(waves)
        report(steps, argv[1])
    except (OSError, ValueError) as error:
        print(f"predecoder_energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
