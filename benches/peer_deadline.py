#!/usr/bin/env python3
"""Energy ratio against a peer sized for the deadline"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crd_study as cs  # noqa: E402
import predecoder_energy as pe  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/aardec_crpd.toml"
SIGNOFF_RUNS = Path("build/signoff/aardec_crpd.sim.predecoder/spec/predecoder")
RUNS = Path("build/peer_deadline")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEADLINE_CORNER = "ss"
DEADLINE = 2.5e-9
SWING = 0.9
DRAWN_PMOS = 3e-6
DRAWN_NMOS = 1.5e-6
MIN_WIDTH = 0.15e-6
WIDTHS = (3.0e-6, 2.0e-6, 1.5e-6, 1.0e-6, 0.75e-6, 0.5e-6)
LINES = ("L0", "L1", "L2", "L3")
COLUMNS = pe.COLUMNS + [f"v(p{line})" for line in range(4)]


class DeadlineError(Exception):
    pass


def progress(text):
    print(f"-- {text}", file=sys.stderr, flush=True)


# Peer netlist

def parameters(text):
    return [tuple(word.split("=", 1)) for word in text.split()]


def narrow_outputs(peer, pmos_width):
    """The peer with every output inverter at pmos_width over half that NMOS, the drawn ratio.

    The extraction gives each finger of an output device as a device of its own. Where the
    narrowed fingers would fall below the minimum width, the last fingers of the line are left out
    and the others share the width.
    """
    factor = pmos_width / DRAWN_PMOS
    totals = {(line, kind): 0.0 for line in LINES for kind in "np"}
    groups = {}
    lines = peer.splitlines()
    parsed = {}
    for index, text in enumerate(lines):
        match = re.fullmatch(r"(X\S+ (\S+) \S+ (\S+) \S+ sg13_lv_([np])mos)((?: \S+=\S+)+)", text, flags=re.I)
        outputs = {match.group(2).upper(), match.group(3).upper()} & set(LINES) if match else set()
        if not outputs:
            continue
        if len(outputs) != 1:
            raise DeadlineError(f"a device joins two lines: {text}")
        words = dict(parameters(match.group(5)))
        if "w" not in words:
            raise DeadlineError(f"an output device has no width: {text}")
        key = (outputs.pop(), match.group(4).lower())
        totals[key] += cs.spice_value(words["w"])
        groups.setdefault(key, []).append(index)
        parsed[index] = (match.group(1), words)

    # Check the drawn sizes before trusting the factor
    for (line, kind), width in totals.items():
        drawn = DRAWN_PMOS if kind == "p" else DRAWN_NMOS
        if abs(width - drawn) > 1e-3 * drawn:
            raise DeadlineError(f"the {kind.upper()}MOS on {line} is {width * 1e6:g} um wide in the peer's "
                                f"netlist, not the drawn {drawn * 1e6:g} um")

    # Keep as many fingers as the minimum width allows, each at an equal share
    for key, members in groups.items():
        target = totals[key] * factor
        fingers = [parsed[index] for index in members]
        count = sum(float(words.get("ng", 1)) for _, words in fingers)
        keep = len(members)
        while keep > 1 and target / (count * keep / len(members)) < MIN_WIDTH * (1 - 1e-6):
            keep -= 1
        for position, index in enumerate(members):
            head, words = parsed[index]
            if position >= keep:
                lines[index] = None
                continue
            width = cs.spice_value(words["w"])
            scale = target / keep / width
            if width * scale / float(words.get("ng", 1)) < MIN_WIDTH * (1 - 1e-6):
                raise DeadlineError(f"{pmos_width * 1e6:g} um leaves a finger of {lines[index].split()[0]} "
                                    f"below {MIN_WIDTH * 1e6:g} um")

            # Scale junction areas and perimeters with the width. A narrow drawn device keeps some
            # perimeter, so this reads the sized peer's energy low and its ratio high, not low.
            for name in ("w", "ad", "as", "pd", "ps"):
                if name in words:
                    words[name] = f"{cs.spice_value(words[name]) * scale:.6g}"
            lines[index] = head + "".join(f" {name}={value}" for name, value in words.items())
    return "\n".join(line for line in lines if line is not None) + "\n"


# Measurements

def address_edge(waves, change, vdd):
    """Latest half-supply crossing of the address sources near an access's change, or None."""
    time = waves["time"]
    edges = [edge for name in ("v(g0s)", "v(g1s)") for rising in (True, False)
             for edge in pe.crossings(time, waves[name], vdd / 2, rising)
             if abs(edge - change) <= pe.EDGE_TOLERANCE]
    return max(edges) if edges else None


def line_delays(waves, vdd):
    """Per changing access, the time from the address edge until the peer's new line has risen and
    its old line has fallen through 90% of the swing. A line that never gets there reads infinite."""
    missing = [name for name in ["time", "v(g0s)", "v(g1s)"] + [f"v(p{line})" for line in range(4)]
               if name not in waves]
    if missing:
        raise DeadlineError(f"the waveforms lack {', '.join(missing)}")
    time = waves["time"]
    delays = []
    change = pe.FIRST_STEP
    while change - pe.CHANGE_DELAY + pe.STEP_PERIOD <= time[-1] + 1e-12:
        old = pe.code_at(waves, change - 1e-9, vdd)
        new = pe.code_at(waves, change + 1e-9, vdd)
        if old != new:
            edge = address_edge(waves, change, vdd)
            if edge is None:
                raise DeadlineError(f"no address edge at the change at {change * 1e9:.2f} ns")
            stop = change - pe.CHANGE_DELAY + pe.STEP_PERIOD
            up = pe.crossings(time, waves[f"v(p{new})"], SWING * vdd, rising=True)
            down = pe.crossings(time, waves[f"v(p{old})"], (1 - SWING) * vdd, rising=False)
            up = up[(up > edge) & (up < stop)]
            down = down[(down > edge) & (down < stop)]
            delays.append(max(up[0], down[0]) - edge if len(up) and len(down) else math.inf)
        change += pe.STEP_PERIOD
    if not delays:
        raise DeadlineError("no access changed pair 0")
    return delays


def energy_ratio(waves):
    _, steps = pe.analyse(waves)
    return cs.energies(steps)["ratio"]


def smallest_width(delays):
    """Smallest width whose worst delay meets the deadline, from a width-to-delay table."""
    meeting = [width for width, delay in delays.items() if delay <= DEADLINE]
    if not meeting:
        raise DeadlineError(f"no width meets {DEADLINE * 1e9:g} ns at {DEADLINE_CORNER}, not even the drawn one")
    return min(meeting)


# Runs

def base_runs(jobs):
    """Decks and netlists of the predecoder bench at every corner, from signoff."""
    arguments = ["signoff", "sim", CONFIG, "predecoder", "--corner", ",".join(CORNERS), "-j", str(jobs)]
    progress(f"running {' '.join(arguments)}")

    # A missed row exits 1 and still leaves complete run folders
    completed = subprocess.run(arguments, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if completed.returncode not in (0, 1):
        sys.stderr.write(completed.stdout)
        raise DeadlineError(f"{' '.join(arguments)} failed with exit {completed.returncode}")
    bases = {}
    for corner in CORNERS:
        folder = ROOT / SIGNOFF_RUNS / corner
        log = folder / "run.log"
        if not log.is_file() or cs.DONE not in log.read_text(errors="replace"):
            raise DeadlineError(f"the signoff run in {folder} did not finish")
        bases[corner] = ((folder / "run.sp").read_text(), (folder / "cells.spice").read_text())
    return bases


def run(base, peer, width, corner):
    deck, cells = base
    folder = ROOT / RUNS / f"{width * 1e6:g}u" / corner
    progress(f"simulating the peer at {width * 1e6:g} um at {corner}")
    deck = cs.bare_peer(deck)
    cells = cs.with_peer(cells, narrow_outputs(peer, width))
    waves = cs.simulate(folder, deck, cells, {pe.WAVES: COLUMNS})[pe.WAVES]
    vdd = float(np.median(waves["v(vline)"]))
    return {"delay": max(line_delays(waves, vdd)), "ratio": energy_ratio(waves)}


def run_all(jobs, tasks):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run, *arguments) for key, arguments in tasks.items()}
        return {key: future.result() for key, future in futures.items()}


def report(peer_path, results, width):
    print(f"Peer sized for the recycling line's deadline, {SWING:.0%} of the swing within "
          f"{DEADLINE * 1e9:g} ns of the address edge at {DEADLINE_CORNER}")
    print(f"Peer: {peer_path}, output inverters narrowed at the drawn {DRAWN_PMOS / DRAWN_NMOS:g}:1 ratio with "
          "their junctions, wiring as extracted. Core extracted. Predecoder bench, nominal.\n")
    print(f"| PMOS um | NMOS um | delay at {DEADLINE_CORNER}, ns | meets |")
    print("|---------|---------|-----------------|-------|")
    for candidate in WIDTHS:
        delay = results[(candidate, DEADLINE_CORNER)]["delay"]
        print(f"| {candidate * 1e6:7.2f} | {candidate * 1e6 / 2:7.3f} | {delay * 1e9:15.3f} "
              f"| {'yes' if delay <= DEADLINE else 'no':5s} |")
    print("\n| corner | ratio, drawn peer | ratio, sized peer | delay drawn ns | delay sized ns |")
    print("|--------|-------------------|-------------------|----------------|----------------|")
    for corner in CORNERS:
        drawn, sized = results[(DRAWN_PMOS, corner)], results[(width, corner)]
        print(f"| {corner:6s} | {drawn['ratio']:17.4f} | {sized['ratio']:17.4f} | {drawn['delay'] * 1e9:14.3f} "
              f"| {sized['delay'] * 1e9:14.3f} |")
    print(f"\ndeadline_pmos_width_um = {width * 1e6:g}")
    for corner in CORNERS:
        print(f"deadline_energy_ratio_{corner} = {results[(width, corner)]['ratio']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy ratio against a peer sized for the deadline")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default 2)")
    parser.add_argument("--peer", type=Path,
                        help=f"netlist holding the extracted {cs.PEER} (default: signoff extract {CONFIG} {cs.PEER})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    peer_path = args.peer.resolve() if args.peer else None
    os.chdir(ROOT)
    try:
        # Extracted peer
        if peer_path is None:
            progress(f"running signoff extract {CONFIG} {cs.PEER}")
            if subprocess.run(["signoff", "extract", CONFIG, cs.PEER]).returncode:
                raise DeadlineError(f"signoff extract {CONFIG} {cs.PEER} failed")
            peer_path = ROOT / cs.PEER_EXTRACTED
        peer = cs.read_peer(peer_path)
        for candidate in WIDTHS:
            narrow_outputs(peer, candidate)

        # Every width at the deadline corner
        bases = base_runs(args.jobs)
        if (ROOT / RUNS).exists():
            shutil.rmtree(ROOT / RUNS)
        results = run_all(args.jobs, {(candidate, DEADLINE_CORNER): (bases[DEADLINE_CORNER], peer, candidate,
                                                                      DEADLINE_CORNER) for candidate in WIDTHS})
        width = smallest_width({candidate: results[(candidate, DEADLINE_CORNER)]["delay"] for candidate in WIDTHS})
        progress(f"smallest width meeting the deadline: {width * 1e6:g} um")

        # Drawn and sized peers at the other corners
        tasks = {(candidate, corner): (bases[corner], peer, candidate, corner)
                 for candidate in sorted({DRAWN_PMOS, width}) for corner in CORNERS if corner != DEADLINE_CORNER}
        results.update(run_all(args.jobs, tasks))
    except (OSError, ValueError, KeyError, DeadlineError, cs.StudyError, subprocess.SubprocessError) as error:
        print(f"peer_deadline: {error}", file=sys.stderr)
        return 1
    report(peer_path.relative_to(ROOT) if peer_path.is_relative_to(ROOT) else peer_path, results, width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
