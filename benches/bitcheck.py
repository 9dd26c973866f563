#!/usr/bin/env python3
# Slice bit checker

import os
import sys

import numpy as np

PHASE_NS = 5.0
ACCESS_NS = 4 * PHASE_NS
WORD_BITS = 16

# The logic steps on ngspice's time points, so access starts wander by a few tens of ps
START_TOLERANCE_NS = 0.1

# Reads each bench must check: the two march read passes, and ones and zeros on one row
EXPECTED_READS = {"march": 32, "read": 2}


class InputError(Exception):
    pass


def load_waves(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise InputError(f"missing waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise InputError(f"garbled waveform file {path}: {error}")
    if len(header) < 2 or header[0] != "time":
        raise InputError(f"garbled header in {path}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise InputError(f"{path} holds {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise InputError(f"non-finite values in {path}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise InputError(f"time runs backwards in {path}")
    waves = {}
    for index, name in enumerate(header):
        name = name.lower()
        if name.endswith("#branch"):
            name = f"i({name[:-7]})"
        waves[name] = data[:, index]
    waves["time"] = time * 1e9
    return waves


def load_trace(path):
    """Read the driver's trace: index, start time in ns, op, row, word."""
    if not os.path.isfile(path):
        raise InputError(f"missing access trace {path}")
    accesses = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                index, start, op, row, word = fields
                access = (int(index), float(start), op, int(row), int(word, 16))
            except ValueError:
                raise InputError(f"garbled trace line {number} in {path}: {line.strip()}")
            if op not in ("W", "R", "T") or not 0 <= access[3] < 16 or access[4] >= 1 << WORD_BITS:
                raise InputError(f"bad access on trace line {number} in {path}")
            if access[0] != len(accesses):
                raise InputError(f"trace line {number} in {path} is out of order")
            if accesses and abs(access[1] - accesses[-1][1] - ACCESS_NS) > START_TOLERANCE_NS:
                raise InputError(f"trace line {number} in {path} breaks the {ACCESS_NS} ns access")
            accesses.append(access)
    if not accesses:
        raise InputError(f"empty access trace {path}")
    return accesses


def column(waves, name):
    if name not in waves:
        raise InputError(f"waveform {name} is missing")
    return waves[name]


def sample(waves, name, at_ns):
    time = waves["time"]
    if at_ns < time[0] or at_ns > time[-1]:
        raise InputError(f"{name} is not simulated at {at_ns:.3f} ns")
    return float(np.interp(at_ns, time, column(waves, name)))


def window(waves, name, start_ns, end_ns):
    """Samples of a waveform over a window, its interpolated ends included."""
    time = waves["time"]
    inside = (time > start_ns) & (time < end_ns)
    values = column(waves, name)[inside]
    ends = [sample(waves, name, start_ns), sample(waves, name, end_ns)]
    return np.concatenate([values, ends])


def supply_level(waves):
    return float(np.median(column(waves, "v(vdd)")))


def expected_reads(accesses):
    """Pair every checked read with the access that follows it, from a model of the memory."""
    memory = {}
    reads = []
    for position, (index, start, op, row, word) in enumerate(accesses):
        if op == "W":
            memory[row] = word
            continue
        if row not in memory:
            raise InputError(f"access {index} reads row {row} before it is written")
        if word != memory[row]:
            raise InputError(f"access {index} expects {word:04x} but row {row} holds {memory[row]:04x}")
        if op == "R":
            if position + 1 >= len(accesses):
                raise InputError(f"read {index} has no following access to strobe it")
            reads.append((index, row, word, accesses[position + 1][1]))
    return reads


def check_bits(waves, accesses, mode):
    """Count wrong DOUT bits over the hold window, phases 0 to 2 of the next access."""
    reads = expected_reads(accesses)
    if len(reads) != EXPECTED_READS[mode]:
        raise InputError(f"{len(reads)} reads in the trace, {EXPECTED_READS[mode]} expected")
    half = supply_level(waves) / 2
    errors = 0
    margin = np.inf
    for index, row, word, next_start in reads:
        strobe = next_start + 3 * PHASE_NS
        for bit in range(WORD_BITS):
            name = f"v(dout{bit})"
            sign = 1.0 if (word >> bit) & 1 else -1.0
            held = sign * (window(waves, name, next_start, strobe) - half)
            at_strobe = sign * (sample(waves, name, strobe) - half)
            if at_strobe <= 0 or np.min(held) <= 0:
                errors += 1
            margin = min(margin, float(np.min(held)))
    return errors, len(reads) * WORD_BITS, margin * 1e3


def slice_power(waves, accesses):
    """Mean slice supply power over the first 16 consecutive reads."""
    first = next(position for position, access in enumerate(accesses) if access[2] == "R")
    run = accesses[first:first + 17]
    if len(run) < 17 or any(access[2] != "R" for access in run[:16]):
        raise InputError("the trace has no 16 consecutive reads and a following access")
    start, end = run[0][1], run[16][1]
    time = waves["time"]
    inside = (time >= start) & (time <= end)
    if end > time[-1] or np.count_nonzero(inside) < 2:
        raise InputError("the read pass is not simulated")
    power = -column(waves, "i(vsupply)")[inside] * column(waves, "v(vdd)")[inside]
    energy = np.trapezoid(power, time[inside])
    return energy / (time[inside][-1] - time[inside][0]) * 1e6


def crossings(waves, name, level, rising=None):
    values = column(waves, name) - level
    above = values > 0
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        edges = edges[above[edges + 1] == rising]
    time = waves["time"]
    return [float(time[i] - values[i] * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))
            for i in edges]


def pdcr_order(waves, accesses):
    """Least lead of a PDCR rise over the change of G0 or G1 that it serves, and the pulse count.

    An access that moves pair 0 needs one PDCR rise in the half access ahead of it, with PDCR
    still high as G0 or G1 crosses. An access that moves only the upper pairs, or nothing,
    must see no rise at all.
    """
    half = supply_level(waves) / 2
    rises = crossings(waves, "v(pdcr)", half, rising=True)
    starts = [access[1] for access in accesses]

    # Give every address change to the access that it starts
    pair0 = [[] for _ in starts]
    for bit in range(8):
        for time in crossings(waves, f"v(g{bit})", half):
            owners = [k for k, start in enumerate(starts)
                      if start - START_TOLERANCE_NS <= time <= start + PHASE_NS / 2]
            if not owners:
                raise InputError(f"G{bit} changes at {time:.3f} ns, off the access grid")
            if bit < 2:
                pair0[owners[0]].append(time)

    # Match the PDCR rises to the accesses
    placed = set()
    leads = []
    for k, start in enumerate(starts):
        ahead = [rise for rise in rises if start - ACCESS_NS / 2 < rise <= start + ACCESS_NS / 2]
        placed.update(ahead)
        if not pair0[k]:
            if ahead:
                raise InputError(f"PDCR rises at {ahead[0]:.3f} ns before access {k}, "
                                 f"which leaves pair 0 alone")
            continue
        first = min(pair0[k])
        if len(ahead) != 1 or ahead[0] >= first:
            raise InputError(f"access {k} moves pair 0 at {first:.3f} ns with "
                             f"{len([rise for rise in ahead if rise < first])} PDCR rises ahead of it")
        if any(sample(waves, "v(pdcr)", time) <= half for time in pair0[k]):
            raise InputError(f"PDCR is low as access {k} moves pair 0 at {first:.3f} ns")
        leads.append(first - ahead[0])

    stray = [rise for rise in rises if rise not in placed]
    if stray:
        raise InputError(f"PDCR rises at {stray[0]:.3f} ns, outside every access")
    if not leads:
        raise InputError("no access moves pair 0")
    return min(leads), len(leads)


def against(waves, index, word, at_ns, half):
    """Require the other rows to hold the opposite of a uniform word as it is sensed."""
    if word not in (0, (1 << WORD_BITS) - 1):
        return
    side = 1.0 if word else -1.0
    if side * (sample(waves, "v(dsbl)", at_ns) - half) >= 0 or side * (sample(waves, "v(dsblb)", at_ns) - half) <= 0:
        raise InputError(f"the other rows do not oppose read {index}")


def bitline_split(waves, accesses):
    """Least bitline differential at the SAE rise of every read, signed by the expected bit."""
    half = supply_level(waves) / 2
    rises = crossings(waves, "v(xslice.sae_column)", half, rising=True)
    least = np.inf
    for index, row, word, next_start in expected_reads(accesses):
        start = next_start - ACCESS_NS
        edge = [t for t in rises if start + 3 * PHASE_NS <= t < next_start]
        if len(edge) != 1:
            raise InputError(f"read {index} has {len(edge)} SAE rises in its phase 3")
        against(waves, index, word, edge[0], half)
        for bit in range(WORD_BITS):
            sign = 1.0 if (word >> bit) & 1 else -1.0
            split = sample(waves, f"v(xslice.bl{bit})", edge[0]) - sample(waves, f"v(xslice.blb{bit})", edge[0])
            least = min(least, sign * split)
    return least * 1e3


def main(argv):
    if len(argv) != 2 or argv[1] not in EXPECTED_READS:
        print("usage: bitcheck.py march|read", file=sys.stderr)
        return 2
    mode = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        print(f"bitcheck: reading {mode}.dat and {mode}_trace.txt in {folder}")
        waves = load_waves(os.path.join(folder, f"{mode}.dat"))
        accesses = load_trace(os.path.join(folder, f"{mode}_trace.txt"))
        print(f"bitcheck: {len(waves['time'])} time points, {len(accesses)} accesses")
        errors, checked, margin = check_bits(waves, accesses, mode)
        figures = {"bit_errors": errors, "bits_checked": checked, "dout_margin_mv": margin}
        figures["pdcr_lead_ns"], figures["pdcr_pulses"] = pdcr_order(waves, accesses)
        if mode == "march":
            figures["slice_power_uw"] = slice_power(waves, accesses)
        else:
            figures["bl_diff_mv"] = bitline_split(waves, accesses)
    except InputError as error:
        print(f"bitcheck: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
