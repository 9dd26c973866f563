#!/usr/bin/env python3
"""Energy model bench of the predecoder"""

import concurrent.futures
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(BENCHES))
import aardec_model as model  # noqa: E402
from predecoder_energy import crossings, integral, load_waves as read_waves  # noqa: E402

STEP_PERIOD = 20e-9
FIRST_CHANGE = 20e-9
EDGE = 50e-12
PDCR_LEAD = 2.5e-9
SHARE_TIME = 7.5e-9
WLE_DELAY = 10e-9
WLE_WIDTH = 5e-9
EDGE_TOLERANCE = 0.3e-9
SLOPE_WINDOW = 0.5e-9
SHARE_START = 0.02
PARALLEL_RUNS = 1
WRITTEN = "written"

# Stimuli, one address per access from the access at time zero
CRPD_CODES = [0, 1, 3, 2, 0, 1, 2, 1, 1]
PD_CODES = [0, 1, 3, 2, 0, 3, 0, 0]
PD_EN_CODES = [0, 0, 1, 3, 2, 0, 3, 0, 0]
PD_EN_PULSES = [True] * 8 + [False]
CONSECUTIVE_START = 1
CONSECUTIVE_STEPS = 16
RANDOM_SEED = 7
RANDOM_STEPS = 13
LOAD_LEVELS = [0.0, 0.5, 1.0, 0.5, 0.0]
LOAD_HOLD = 10e-9
LOAD_RAMP = 1e-9
LOAD_WINDOW = 4e-9

DECKS = {
    "load": "model_load.sp",
    "crpd": "model_crpd.sp",
    "pd": "model_pd.sp",
    "pd_en": "model_pd_en.sp",
    "consecutive": "model_consecutive.sp",
    "random": "model_random.sp",
}
TRACE_SUPPLIES = ["vline", "vctrl", "vpdcr", "vpair1", "vpair2", "vpair3"]
PAIR0_SUPPLIES = ["vline", "vctrl", "vpdcr"]
COLUMNS = {
    "load": ["v(line)", "i(vforce)"],
    "crpd": ["v(g0s)", "v(g1s)", "v(pdcrs)", "v(l0)", "v(l1)", "v(l2)", "v(l3)",
             "i(vline)", "i(vctrl)", "i(vpdcr)"],
    "pd": ["v(g0s)", "v(g1s)", "i(vpair)", "i(vpeer)"],
    "pd_en": ["v(g0s)", "v(g1s)", "v(wles)", "i(vpair3)"],
    "consecutive": [f"v(g{bit}s)" for bit in range(8)] + ["v(pdcrs)", "v(wles)"]
    + [f"i({name})" for name in TRACE_SUPPLIES],
}
COLUMNS["random"] = COLUMNS["consecutive"]


class BenchError(Exception):
    """A run or a figure that cannot be formed."""


def change_time(access):
    """Time at which the address of an access is applied (the first access at zero)."""
    return 0.0 if access == 0 else FIRST_CHANGE + (access - 1) * STEP_PERIOD


def consecutive_addresses():
    return [model.gray(CONSECUTIVE_START + step) for step in range(CONSECUTIVE_STEPS + 1)]


def random_addresses():
    return [int(code) for code in model.random_trace(RANDOM_STEPS + 1, RANDOM_SEED)]


# Deck writing

def ns(value):
    return f"{value * 1e9:.3f}n"


def pwl(points):
    """A PWL source text from (time, high) pairs, wrapped for SPICE continuation lines."""
    items = []
    for time, high in points:
        items.append(f"{ns(time) if time else '0'} {'{vdd}' if high else '0'}")
    lines, line = [], "pwl("
    for item in items:
        if len(line) + len(item) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += item + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def level_points(levels):
    """Points of a signal that takes one level per access and moves at each access's change."""
    points = [(0.0, levels[0])]
    for access in range(1, len(levels)):
        if levels[access] != levels[access - 1]:
            start = change_time(access)
            points += [(start, levels[access - 1]), (start + EDGE, levels[access])]
    return points


def pdcr_points(codes):
    """PDCR from PDCR_LEAD before to SHARE_TIME after every access that changes pair 0."""
    points = [(0.0, False)]
    for access in range(1, len(codes)):
        if (codes[access] ^ codes[access - 1]) & 3:
            rise = change_time(access) - PDCR_LEAD
            fall = change_time(access) + SHARE_TIME
            points += [(rise, False), (rise + EDGE, True), (fall, True), (fall + EDGE, False)]
    return points


def wle_points(pulses):
    """WLE high in phase 2 of each access that has a pulse."""
    points = [(0.0, False)]
    for access, pulse in enumerate(pulses):
        if pulse:
            rise = change_time(access) + WLE_DELAY
            points += [(rise, False), (rise + EDGE, True), (rise + WLE_WIDTH, True),
                       (rise + WLE_WIDTH + EDGE, False)]
    return points


def address_sources(codes, bits):
    lines = []
    for bit in range(bits):
        levels = [bool((code >> bit) & 1) for code in codes]
        lines.append(f"vg{bit} g{bit}s 0 {pwl(level_points(levels))}")
    return lines


def run_length(accesses):
    return change_time(accesses - 1) + STEP_PERIOD - PDCR_LEAD + 0.5e-9


def control(name, accesses):
    """The control section: one thread, the saved vectors and their wrdata file."""
    columns = COLUMNS[name]
    saves = [f"{column[2:-1]}#branch" if column.startswith("i(") else column[2:-1] for column in columns]
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"tran 100p {ns(run_length(accesses))}",
        f"wrdata {name}_waves.txt {' '.join(columns)}",
        f'echo "{name}_waves.txt {WRITTEN}"',
        ".endc",
        ".end",
    ]


def line_loads(prefix):
    """Loads of the four lines prefix0 to prefix3 on the row supply."""
    return ["* n=64, because each line feeds 64 of the 256 row decoders"] + [
        f"xload_{prefix}{index} {prefix}{index} vrows 0 aardec_pdl_load n=64" for index in range(4)]


GENERATED = "* Written by python3 model/model_bench.py --write-decks; change the stimulus there."


def crpd_deck():
    codes = CRPD_CODES
    text = [
        "* Recycling predecoder events for the energy model",
        GENERATED,
        "",
        ".include $ROOT/benches/bench_buffer.spice",
        "",
        "* Supplies",
        "vline vline 0 {vdd}",
        "vctrl vctrl 0 {vdd}",
        "vpdcr vpdcr 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "vrows vrows 0 {vdd}",
        "",
        "* Source buffers, PDCR on the recycling predecoder's own supply",
        "xbg0 g0s g0 vbench 0 bench_buffer",
        "xbg1 g1s g1 vbench 0 bench_buffer",
        "xbpdcr pdcrs pdcr vpdcr 0 bench_buffer_pdcr",
        "",
        "* Recycling predecoder on four line loads",
        "xrec g0 g1 pdcr l0 l1 l2 l3 vline vctrl 0 aardec_crpd",
        *line_loads("l"),
        "",
        f"* Pair 0 codes {' '.join(map(str, codes))}, one access every 20 ns from 20 ns",
        "* The first change leaves the share node at its working level and is not measured. Then come",
        "* four one-bit changes, two two-bit changes and an access that leaves pair 0 alone.",
        *address_sources(codes, 2),
        "",
        "* PDCR from 2.5 ns before to 7.5 ns after each change of pair 0",
        f"vpdcrs pdcrs 0 {pwl(pdcr_points(codes))}",
        "",
        *control("crpd", len(codes)),
    ]
    return "\n".join(text) + "\n"


def pd_deck():
    codes = PD_CODES
    text = [
        "* Plain and peer 2-to-4 predecoder events for the energy model",
        GENERATED,
        "",
        ".include $ROOT/benches/bench_buffer.spice",
        "",
        "* Supplies",
        "vpair vpair 0 {vdd}",
        "vpeer vpeer 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "vrows vrows 0 {vdd}",
        "",
        "* Source buffers",
        "xbg0 g0s g0 vbench 0 bench_buffer",
        "xbg1 g1s g1 vbench 0 bench_buffer",
        "",
        "* Plain predecoder of pairs 1 and 2",
        "xpair g0 g1 a0 a1 a2 a3 vpair 0 aardec_pd",
        *line_loads("a"),
        "",
        "* Conventional peer of pair 0",
        "* The drawn aardec_pd as in the predecoder bench. Its wiring comes from its own extraction.",
        "xpeer g0 g1 p0 p1 p2 p3 vpeer 0 aardec_pd",
        *line_loads("p"),
        "",
        f"* Codes {' '.join(map(str, codes))}, one access every 20 ns from 20 ns",
        "* Four one-bit changes, two two-bit changes and an access that leaves the pair alone",
        *address_sources(codes, 2),
        "",
        *control("pd", len(codes)),
    ]
    return "\n".join(text) + "\n"


def pd_en_deck():
    codes, pulses = PD_EN_CODES, PD_EN_PULSES
    text = [
        "* Enabled 2-to-4 predecoder events for the energy model",
        GENERATED,
        "",
        ".include $ROOT/benches/bench_buffer.spice",
        "",
        "* Supplies",
        "vpair3 vpair3 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "vrows vrows 0 {vdd}",
        "",
        "* Source buffers",
        "xbg0 g0s g0 vbench 0 bench_buffer",
        "xbg1 g1s g1 vbench 0 bench_buffer",
        "xbwle wles wle vbench 0 bench_buffer",
        "",
        "* Pair 3 predecoder on four line loads",
        "xpair3 g0 g1 wle l0 l1 l2 l3 vpair3 0 aardec_pd_en",
        *line_loads("l"),
        "",
        f"* Codes {' '.join(map(str, codes))}, one access every 20 ns from 20 ns",
        "* Accesses that keep the code, four one-bit and two two-bit changes, and a last access",
        "* without the WLE pulse",
        *address_sources(codes, 2),
        "",
        "* WLE in phase 2 of every access but the last",
        f"vwle wles 0 {pwl(wle_points(pulses))}",
        "",
        *control("pd_en", len(codes)),
    ]
    return "\n".join(text) + "\n"


def trace_deck(name, title, codes, description):
    text = [
        f"* {title}",
        GENERATED,
        "",
        ".include $ROOT/benches/bench_buffer.spice",
        ".include $ROOT/benches/model_harness.spice",
        "",
        f"* {description}",
        f"* Gray addresses {' '.join(map(str, codes))}, one access every 20 ns from 20 ns",
        "* The first change leaves the share node at its working level and is not measured.",
        *address_sources(codes, 8),
        "",
        "* PDCR from 2.5 ns before to 7.5 ns after each change of pair 0",
        f"vpdcrs pdcrs 0 {pwl(pdcr_points(codes))}",
        "",
        "* WLE in phase 2 of every access",
        f"vwle wles 0 {pwl(wle_points([True] * len(codes)))}",
        "",
        *control(name, len(codes)),
    ]
    return "\n".join(text) + "\n"


def deck_texts():
    return {
        "crpd": crpd_deck(),
        "pd": pd_deck(),
        "pd_en": pd_en_deck(),
        "consecutive": trace_deck(
            "consecutive", "Whole predecoder on consecutive Gray addresses", consecutive_addresses(),
            f"Binary addresses {CONSECUTIVE_START} to {CONSECUTIVE_START + CONSECUTIVE_STEPS}, "
            "so pairs 1 and 2 change too"),
        "random": trace_deck(
            "random", "Whole predecoder on random addresses", random_addresses(),
            f"Uniform random binary addresses (seed {RANDOM_SEED}), Gray-coded. The measured steps hold\n"
            "* one-bit and two-bit changes of every pair and accesses that keep pair 0."),
    }


def write_decks():
    for name, text in deck_texts().items():
        path = BENCHES / DECKS[name]
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}")


# Simulation

def kit_osdi(header):
    """The OSDI folder beside the model libraries that the header loads."""
    for line in header.splitlines():
        match = re.match(r"\s*\.lib\s+(\S+)", line, re.IGNORECASE)
        if match:
            folder = Path(match.group(1)).parent.parent / "osdi"
            if (folder / "psp103.osdi").is_file():
                return folder
    raise BenchError("no kit model library with OSDI devices in the header")


def prepare(folder, header_path, netlist_path):
    """Write the run decks into folder with the header, the cells and the kit's OSDI devices."""
    header = Path(header_path).read_text()
    netlist = Path(netlist_path).read_text()
    for cell in ("aardec_crpd", "aardec_pd", "aardec_pd_en", "aardec_pdl_load"):
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"{netlist_path} holds no {cell}")
    osdi = kit_osdi(header)
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
             if (osdi / name).is_file()]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    for name, deck in DECKS.items():
        lines = (BENCHES / deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
        if not lines or not lines[0].startswith("*"):
            raise BenchError(f"{deck} has no title line")
        lines[1:1] = [f".include {header_path}", f".include {netlist_path}"]
        (folder / deck).write_text("\n".join(lines) + "\n")


def run_deck(folder, name):
    deck = DECKS[name]
    log = folder / f"{name}.log"
    waves = folder / f"{name}_waves.txt"
    if waves.exists():
        waves.unlink()
    result = subprocess.run(["ngspice", "-b", deck, "-o", log.name], cwd=folder, capture_output=True, text=True)
    text = (log.read_text(errors="replace") if log.exists() else "") + result.stdout + result.stderr
    failed = [line for line in text.splitlines()
              if re.search(r"\berror\b|timestep too small|aborted|singular matrix", line, re.IGNORECASE)]
    if not failed and f"{waves.name} {WRITTEN}" not in text:
        failed = ["its control section stopped before writing the waveforms"]
    if result.returncode or failed or not waves.exists():
        reason = failed[0] if failed else f"exit {result.returncode}" if result.returncode else "no waveforms"
        raise BenchError(f"{deck} failed: {reason.strip()}")
    return name


def simulate(folder):
    """Run every deck in turn; a failure cancels the decks not yet started."""
    order = ["consecutive", "random", "crpd", "pd_en", "pd", "load"]
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS)
    try:
        for name in pool.map(lambda deck: run_deck(folder, deck), order):
            print(f"ran {DECKS[name]}", flush=True)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# Waveforms

def load_waves(path, columns):
    """Read a wrdata file, as the predecoder bench's script does."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    try:
        return read_waves(path, columns)
    except ValueError as error:
        raise BenchError(str(error).replace(str(path), path.name)) from None


def supply_level(vdd):
    if not 0.9 < vdd < 1.5:
        raise BenchError(f"supply of {vdd} V is out of range")
    return vdd


def code_at(waves, at, bits, vdd):
    code = 0
    for bit in range(bits):
        if np.interp(at, waves["time"], waves[f"v(g{bit}s)"]) > vdd / 2:
            code |= 1 << bit
    return code


def steps_of(waves, bits, vdd, expected):
    """Cut the run into accesses on the address grid: (start, change, old code, new code).

    The codes read back from the sources must be the stimulus that the deck was written with, so a
    run cut short or a deck out of step with this script fails.
    """
    time = waves["time"]
    for bit in range(bits):
        for rising in (True, False):
            for edge in crossings(time, waves[f"v(g{bit}s)"], vdd / 2, rising):
                offset = (edge - FIRST_CHANGE) % STEP_PERIOD
                if min(offset, STEP_PERIOD - offset) > EDGE_TOLERANCE:
                    raise BenchError(f"g{bit} moves at {edge * 1e9:.2f} ns, off the access grid")
    steps = []
    change = FIRST_CHANGE
    while change - PDCR_LEAD + STEP_PERIOD <= time[-1] + 1e-12:
        steps.append((change - PDCR_LEAD, change, code_at(waves, change - 1e-9, bits, vdd),
                      code_at(waves, change + 1e-9, bits, vdd)))
        change += STEP_PERIOD
    codes = [steps[0][2]] + [step[3] for step in steps] if steps else []
    if codes != list(expected):
        raise BenchError(f"the run applied addresses {codes}, not the stimulus {list(expected)}")
    return steps


def check_pdcr(waves, steps, vdd):
    """Hold the stimulus to the sequencer's rule: PDCR high around exactly the changes of pair 0."""
    time = waves["time"]
    rises = crossings(time, waves["v(pdcrs)"], vdd / 2, True)
    falls = crossings(time, waves["v(pdcrs)"], vdd / 2, False)
    for start, change, old, new in steps:
        stop = start + STEP_PERIOD
        step_rises = rises[(rises >= start - EDGE_TOLERANCE) & (rises < stop - EDGE_TOLERANCE)]
        step_falls = falls[(falls >= start) & (falls < stop)]
        if (old ^ new) & 3:
            if (len(step_rises) != 1 or len(step_falls) != 1 or abs(step_rises[0] - start) > EDGE_TOLERANCE
                    or abs(step_falls[0] - change - SHARE_TIME) > EDGE_TOLERANCE):
                raise BenchError(f"PDCR is not high around the change of pair 0 at {change * 1e9:.2f} ns")
        elif len(step_rises) or len(step_falls) or np.interp(change, time, waves["v(pdcrs)"]) > vdd / 2:
            raise BenchError(f"PDCR pulses around the access at {change * 1e9:.2f} ns, which keeps pair 0")


def wle_pulsed(waves, start, vdd):
    """Whether WLE is high in phase 2 of the access whose window opens at start."""
    middle = start + PDCR_LEAD + WLE_DELAY + WLE_WIDTH / 2
    time = waves["time"]
    rises = crossings(time, waves["v(wles)"], vdd / 2, True)
    stray = rises[(rises >= start) & (rises < start + STEP_PERIOD)
                  & (np.abs(rises - (start + PDCR_LEAD + WLE_DELAY)) > EDGE_TOLERANCE)]
    if len(stray):
        raise BenchError(f"WLE rises at {stray[0] * 1e9:.2f} ns, outside phase 2")
    return bool(np.interp(middle, time, waves["v(wles)"]) > vdd / 2)


def energy(waves, supply, start, vdd):
    return -vdd * integral(waves["time"], waves[f"i({supply})"], start, start + STEP_PERIOD)


def bits_changed(old, new, pair):
    return bin(((old ^ new) >> (2 * pair)) & 3).count("1")


def mean_of(values, what):
    if not values:
        raise BenchError(f"no access gave {what}")
    return float(np.mean(values))


# Parameters from the block runs

def load_parameters(waves):
    """Line capacitance over the lower and upper half of the swing from the forced load."""
    time, line = waves["time"], waves["v(line)"]
    vdd = supply_level(float(np.max(line)))
    upper, lower = [], []
    for index in range(1, len(LOAD_LEVELS)):
        start = index * LOAD_HOLD
        if start + LOAD_WINDOW > time[-1]:
            raise BenchError("the load run is too short")
        before = float(np.interp(start - 0.1e-9, time, line))
        after = float(np.interp(start + LOAD_WINDOW, time, line))
        off = max(abs(before - LOAD_LEVELS[index - 1] * vdd), abs(after - LOAD_LEVELS[index] * vdd))
        if off > 0.01 * vdd:
            raise BenchError(f"the load is not at its levels around {start * 1e9:.1f} ns")
        charge = -integral(time, waves["i(vforce)"], start - 0.1e-9, start + LOAD_WINDOW)
        capacitance = charge / (after - before)
        (upper if max(LOAD_LEVELS[index - 1], LOAD_LEVELS[index]) > 0.75 else lower).append(capacitance)
    if len(upper) != 2 or len(lower) != 2:
        raise BenchError("the load run has no rise and fall over each half")
    return {"vdd": vdd, "c_high": float(np.mean(upper)), "c_low": float(np.mean(lower))}


def pd_parameters(waves, vdd, c_full):
    """Driver energies of the plain predecoder and of the peer beyond the line's own C VDD^2."""
    steps = steps_of(waves, 2, vdd, PD_CODES)
    found = {}
    for supply, name in (("vpair", "drv"), ("vpeer", "peer")):
        energies = {0: [], 1: [], 2: []}
        for start, _, old, new in steps:
            energies[bits_changed(old, new, 0)].append(energy(waves, supply, start, vdd))
        leak = mean_of(energies[0], "an unchanged code") / STEP_PERIOD
        found[f"p_{name}"] = leak
        found[f"e_{name}"] = mean_of(energies[1], "a one-bit change") - leak * STEP_PERIOD - c_full * vdd ** 2
        found[f"e_{name}_double"] = (mean_of(energies[2], "a two-bit change") - leak * STEP_PERIOD
                                     - c_full * vdd ** 2)
    return found


def pd_en_parameters(waves, vdd, c_full):
    """WLE pulse and address change energies of the enabled predecoder."""
    steps = steps_of(waves, 2, vdd, PD_EN_CODES)
    energies = {}
    for start, _, old, new in steps:
        key = (bits_changed(old, new, 0), wle_pulsed(waves, start, vdd))
        energies.setdefault(key, []).append(energy(waves, "vpair3", start, vdd))
    leak = mean_of(energies.get((0, False), []), "an access without a pulse") / STEP_PERIOD
    pulse = mean_of(energies.get((0, True), []), "a pulse alone")
    return {
        "p_pair3": leak,
        "e_wle": pulse - leak * STEP_PERIOD - c_full * vdd ** 2,
        "e_pair3": mean_of(energies.get((1, True), []), "a one-bit change") - pulse,
        "e_pair3_double": mean_of(energies.get((2, True), []), "a two-bit change") - pulse,
    }


def crpd_parameters(waves, vdd, c_high):
    """Shared levels, driver and PDCR energies of the recycling predecoder."""
    steps = steps_of(waves, 2, vdd, CRPD_CODES)
    check_pdcr(waves, steps, vdd)
    time = waves["time"]
    rows = {0: [], 1: [], 2: []}
    for start, change, old, new in steps[1:]:
        row = {supply: energy(waves, supply, start, vdd) for supply in PAIR0_SUPPLIES}
        kind = bits_changed(old, new, 0)
        if kind:
            end = change + SHARE_TIME
            # Count the share from the switch closing, or from the address if the line never rises
            rising = crossings(time, waves[f"v(l{new})"], SHARE_START * vdd, True)
            rising = rising[(rising > change) & (rising < end)]
            closing = rising[0] if len(rising) else change
            for role, line in (("rise", new), ("fall", old)):
                wave = waves[f"v(l{line})"]
                level = float(np.interp(end, time, wave))
                earlier = float(np.interp(end - SLOPE_WINDOW, time, wave))
                row[role] = level / vdd
                # Take the progress per e-fold of share time
                row[f"{role}_slope"] = abs(level - earlier) / SLOPE_WINDOW * (end - closing) / vdd
        rows[kind].append(row)
    if not rows[0]:
        raise BenchError("the recycling run has no access that keeps pair 0")
    if not rows[1] or not rows[2]:
        raise BenchError("the recycling run lacks a one-bit or a two-bit change")
    leak = {supply: mean_of([row[supply] for row in rows[0]], "leakage") / STEP_PERIOD for supply in PAIR0_SUPPLIES}
    v_new = mean_of([row["rise"] for row in rows[1]], "a rising line")
    line_charge = c_high * vdd ** 2 * (1 - v_new)
    driver = {kind: [row["vline"] + row["vctrl"] - (leak["vline"] + leak["vctrl"]) * STEP_PERIOD - line_charge
                     for row in rows[kind]] for kind in (1, 2)}
    pdcr = [row["vpdcr"] - leak["vpdcr"] * STEP_PERIOD for row in rows[1] + rows[2]]
    return {
        "v_new": v_new,
        "v_fall": mean_of([row["fall"] for row in rows[1]], "a falling line"),
        "rise_slope": mean_of([row["rise_slope"] for row in rows[1]], "a rising line"),
        "fall_slope": mean_of([row["fall_slope"] for row in rows[1]], "a falling line"),
        "e_crd": mean_of(driver[1], "a one-bit change"),
        "e_crd_double": mean_of(driver[2], "a two-bit change"),
        "e_pdcr": mean_of(pdcr, "a PDCR pulse"),
        "p_pair0": sum(leak.values()),
    }


def block_parameters(folder, temp):
    """Every model parameter from the block runs in folder, none from the compared traces."""
    folder = Path(folder)
    found = load_parameters(load_waves(folder / "load_waves.txt", COLUMNS["load"]))
    vdd = found["vdd"]
    c_full = (found["c_high"] + found["c_low"]) / 2
    found.update(crpd_parameters(load_waves(folder / "crpd_waves.txt", COLUMNS["crpd"]), vdd, found["c_high"]))
    found.update(pd_parameters(load_waves(folder / "pd_waves.txt", COLUMNS["pd"]), vdd, c_full))
    found.update(pd_en_parameters(load_waves(folder / "pd_en_waves.txt", COLUMNS["pd_en"]), vdd, c_full))
    return model.Parameters(
        vdd=vdd, period=STEP_PERIOD, temp=temp,
        c_high=found["c_high"], c_low=found["c_low"],
        v_new=found["v_new"], v_fall=found["v_fall"],
        rise_slope=found["rise_slope"], fall_slope=found["fall_slope"],
        e_crd=found["e_crd"], e_crd_double=found["e_crd_double"], e_pdcr=found["e_pdcr"],
        e_drv=found["e_drv"], e_drv_double=found["e_drv_double"],
        e_wle=found["e_wle"], e_pair3=found["e_pair3"], e_pair3_double=found["e_pair3_double"],
        e_peer=found["e_peer"], e_peer_double=found["e_peer_double"],
        p_leak=found["p_pair0"] + 2 * found["p_drv"] + found["p_pair3"],
        p_leak_pair0=found["p_pair0"], p_leak_peer=found["p_peer"],
    )


# Comparison with the whole predecoder

def trace_energies(waves, expected):
    """Addresses and energy per access of the whole predecoder and of pair 0, measured accesses only."""
    vdd = supply_level(float(np.max(waves["v(wles)"])))
    steps = steps_of(waves, 8, vdd, expected)
    check_pdcr(waves, steps, vdd)
    addresses = [steps[0][2]]
    whole, pair0 = [], []
    for start, change, old, new in steps:
        if not wle_pulsed(waves, start, vdd):
            raise BenchError(f"the access at {change * 1e9:.2f} ns has no WLE pulse")
        addresses.append(new)
        energies = {supply: energy(waves, supply, start, vdd) for supply in TRACE_SUPPLIES}
        whole.append(sum(energies.values()))
        pair0.append(sum(energies[supply] for supply in PAIR0_SUPPLIES))
    # Drop the first access, whose share starts from the share node's power-up level
    return {"vdd": vdd, "addresses": addresses[1:], "whole": whole[1:], "pair0": pair0[1:]}


def compare(parameters, trace):
    """Model against transistors on one trace, energies per access in J and errors in percent."""
    addresses = np.array(trace["addresses"])
    if len(addresses) < 2:
        raise BenchError("a compared trace has no measured access")
    priced = model.price(parameters, addresses)
    measured_whole = float(np.mean(trace["whole"]))
    measured_pair0 = float(np.mean(trace["pair0"]))
    if measured_whole <= 0 or measured_pair0 <= 0:
        raise BenchError("a compared trace drew no energy")
    return {
        "transistor": measured_whole,
        "model": priced["energy"],
        "transistor_pair0": measured_pair0,
        "model_pair0": priced["pair0"],
        "error_pct": model.relative_error_pct(priced["energy"], measured_whole),
        "error_pair0_pct": model.relative_error_pct(priced["pair0"], measured_pair0),
    }


def evaluate(folder, temp):
    """Every figure of the bench from the waveforms in folder."""
    folder = Path(folder)
    parameters = block_parameters(folder, temp)
    comparisons, traces = {}, {}
    expected = {"consecutive": consecutive_addresses(), "random": random_addresses()}
    for name in ("consecutive", "random"):
        trace = trace_energies(load_waves(folder / f"{name}_waves.txt", COLUMNS[name]), expected[name])
        if abs(trace["vdd"] - parameters.vdd) > 0.01:
            raise BenchError(f"the {name} trace ran at {trace['vdd']:.3f} V, the block runs at {parameters.vdd:.3f} V")
        comparisons[name] = compare(parameters, trace)
        traces[name] = trace
    figures = {}
    for name, comparison in comparisons.items():
        figures[f"{name}_transistor_fj"] = comparison["transistor"] * 1e15
        figures[f"{name}_model_fj"] = comparison["model"] * 1e15
        figures[f"{name}_pair0_transistor_fj"] = comparison["transistor_pair0"] * 1e15
        figures[f"{name}_pair0_model_fj"] = comparison["model_pair0"] * 1e15
        figures[f"{name}_error_pct"] = comparison["error_pct"]
        figures[f"{name}_pair0_error_pct"] = comparison["error_pair0_pct"]
    # Judge pair 0 on its own as well, since the energy ratio rests on it alone
    errors = [comparison[key] for comparison in comparisons.values() for key in ("error_pct", "error_pair0_pct")]
    figures["model_error_pct"] = model.worst_error_pct(errors)
    figures.update(model.parameter_figures(parameters))
    figures.update(model.long_trace_figures(parameters))
    return parameters, traces, figures


def write_record(path, parameters, traces, corner):
    """Keep the parameters and the compared traces, which aardec_model.py can price again."""
    record = {
        "source": f"written by model/model_bench.py (signoff bench model) at corner {corner} from block runs "
                  "and whole-predecoder traces with every block that has a layout key extracted and the "
                  "others as schematic; energies in J per access",
        "parameters": parameters.to_dict(),
        "traces": {name: {key: trace[key] for key in ("addresses", "whole", "pair0")}
                   for name, trace in traces.items()},
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {path}", flush=True)


def main(argv):
    if argv[1:] == ["--write-decks"]:
        write_decks()
        return 0
    if argv[1:]:
        print("usage: model_bench.py [--write-decks]", file=sys.stderr)
        return 2
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, runs in {folder}", flush=True)
        prepare(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        simulate(folder)
        parameters, traces, figures = evaluate(folder, float(os.environ["SIGNOFF_TEMP"]))
        if abs(parameters.vdd - float(os.environ["SIGNOFF_VDD"])) > 0.01:
            raise BenchError(f"the runs saw {parameters.vdd:.3f} V, the corner is {os.environ['SIGNOFF_VDD']} V")
        write_record(folder / "model_record.json", parameters, traces, os.environ.get("SIGNOFF_CORNER", ""))
    except (BenchError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
