# Datasheet plots

import argparse
import csv
import math
import os
import re
import sys
import tomllib

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import butterfly  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "aardec.limits.toml")
SIZE_IN = (6.4, 4.0)
DPI = 100
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TRACES = ["consecutive", "random", "repeated"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE_FOLDER = re.compile(r"^([a-z]{2})(?:_sample_(\d+))?$")

# March window: the last two writes of the first pass and the first six reads
MARCH_FIRST_ACCESS = 14
MARCH_ACCESSES = 8
PHASE_NS = 5.0


class RunError(Exception):
    pass


def bench_folders(run, bench):
    """Corner and sample folders of one bench in a signoff sim run, as (corner, sample, path)."""
    top = os.path.join(run, "spec", bench)
    if not os.path.isdir(top):
        raise RunError(f"{top} is missing, so {run} holds no {bench} run")
    folders = []
    for name in sorted(os.listdir(top)):
        match = SAMPLE_FOLDER.match(name)
        if match and os.path.isdir(os.path.join(top, name)):
            sample = int(match.group(2)) if match.group(2) else None
            folders.append((match.group(1), sample, os.path.join(top, name)))
    if not folders:
        raise RunError(f"{top} holds no corner folder")
    folders.sort(key=lambda item: (item[0], item[1] or 0))
    return folders


def read_figures(folder):
    """Every "name = number" line that the deck and its script printed in one run folder."""
    figures = {}
    found = False
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        found = True
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    if not found:
        raise RunError(f"{folder} has no run.log, post.log or command.log")
    return figures


def need(figures, names, folder):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{folder} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_values(run):
    """Rows of spec/values.csv as (row, where, value)."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise RunError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path} lacks the row, where and value columns")
        return [(entry["row"], entry["where"], float(entry["value"])) for entry in reader]


def load_wrdata(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise RunError(f"{path} is missing")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
        data = np.loadtxt(handle, ndmin=2)
    if not header or data.shape[1] != len(header):
        raise RunError(f"{path} has a garbled header")
    missing = [name for name in ["time"] + columns if name not in header]
    if missing:
        raise RunError(f"{path} lacks the column {', '.join(missing)}")
    return {name: data[:, header.index(name)] for name in ["time"] + columns}


def source_of(run, cell):
    """Whether a run simulated a cell extracted or from its schematic."""
    netlists = os.path.join(run, "netlists")
    if os.path.isfile(os.path.join(netlists, f"{cell}.spice")):
        return "extracted"
    if os.path.isfile(os.path.join(netlists, f"{cell}.schematic.spice")):
        return "schematic"
    raise RunError(f"{netlists} holds no netlist of {cell}")


def run_name(bench, corners, samples, run):
    text = f"signoff sim signoff/aardec.toml {bench} --corner {','.join(corners)}"
    if samples:
        text += f", {samples} mismatch samples"
    return f"{text}, run {os.path.basename(os.path.normpath(run))}"


def spec_limits(row):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits.get("spec", []):
        if entry["name"] == row:
            return entry.get("min"), entry.get("max")
    raise RunError(f"{LIMITS} has no row {row}")


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_energy(run, out):
    print(f"plots: energy by trace from {run}")
    folders = [(corner, path) for corner, sample, path in bench_folders(run, "model") if sample is None]
    folders.sort(key=lambda item: CORNERS.index(item[0]) if item[0] in CORNERS else len(CORNERS))

    # Collect each corner's energies and ratios
    energy = np.zeros((len(folders), len(TRACES)))
    ratio = np.zeros_like(energy)
    for row, (corner, path) in enumerate(folders):
        figures = read_figures(path)
        energy[row] = need(figures, [f"energy_{trace}_fj" for trace in TRACES], path)
        ratio[row] = need(figures, [f"ratio_{trace}" for trace in TRACES], path)
        print(f"plots:   {corner}: " + ", ".join(f"{trace} {value:.1f} fJ" for trace, value in zip(TRACES, energy[row])))

    # Draw grouped bars with the ratio to the peer above each
    figure, axes = plt.subplots(figsize=SIZE_IN)
    width = 0.8 / len(TRACES)
    positions = np.arange(len(folders))
    for index, trace in enumerate(TRACES):
        bars = axes.bar(positions + (index - 1) * width, energy[:, index], width, label=trace)
        for bar, value in zip(bars, ratio[:, index]):
            axes.annotate(f"{value:.2f}", (bar.get_x() + bar.get_width() / 2, bar.get_height()),
                          ha="center", va="bottom", fontsize=7)
    axes.set_xticks(positions, [corner for corner, _ in folders])
    axes.set_ylabel("predecoder energy per step (fJ)")
    axes.set_title("Energy per step by trace, model (ratio to the peer above each bar)\n"
                   + run_name("model", [corner for corner, _ in folders], 0, run), fontsize=8)
    axes.set_ylim(0, 1.25 * energy.max())
    axes.legend(fontsize=8, loc="upper center", ncol=len(TRACES))
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    save(figure, out, "energy_by_trace.png")


def plot_share_level(run, out):
    print(f"plots: shared level from {run}")
    folders = bench_folders(run, "predecoder")
    corners = sorted({corner for corner, _, _ in folders})
    samples = [item for item in folders if item[1] is not None]
    if not samples:
        raise RunError(f"{run} holds no mismatch samples of the predecoder bench")
    low, high = spec_limits("share_level")
    core = source_of(run, "aardec_crpd")
    figure, (wave_axes, level_axes) = plt.subplots(1, 2, figsize=SIZE_IN, gridspec_kw={"width_ratios": [1.2, 1]})

    # Draw the four lines of the nominal run over the first measured steps
    nominal = next((path for corner, sample, path in folders if sample is None), None)
    caption = "without mismatch"
    if nominal is None:
        nominal, caption = samples[0][2], f"sample {samples[0][1]}"
    lines = [f"v(l{line})" for line in range(4)]
    waves = load_wrdata(os.path.join(nominal, "predecoder_waves.txt"), lines + ["v(pdcrs)"])
    time = waves["time"] * 1e9
    shown = (time >= 35) & (time <= 80)
    for line, name in enumerate(lines):
        wave_axes.plot(time[shown], waves[name][shown], lw=1.2, label=f"L{line}")
    wave_axes.plot(time[shown], waves["v(pdcrs)"][shown], "k:", lw=0.8, label="PDCR")
    wave_axes.set_xlabel("time (ns)")
    wave_axes.set_ylabel("line (V)")
    wave_axes.set_title(f"Pair 0 lines, {caption}", fontsize=8)
    wave_axes.legend(fontsize=7, loc="center right")
    wave_axes.grid(alpha=0.3)

    # Place every changing line's level at the PDCR fall, sample by sample
    levels = {"rise": [], "fall": []}
    for corner, sample, path in samples:
        figures = read_figures(path)
        found = 0
        for name, value in figures.items():
            match = re.match(r"share_level_step\d+_(rise|fall)_l\d$", name)
            if match:
                levels[match.group(1)].append((sample, value))
                found += 1
        if not found:
            raise RunError(f"{path} printed no share_level_step figures")
    print(f"plots:   {len(samples)} samples, {len(levels['rise']) + len(levels['fall'])} levels, "
          f"{min(value for values in levels.values() for _, value in values):.4f} to "
          f"{max(value for values in levels.values() for _, value in values):.4f} VDD")
    for direction, marker, label in (("rise", "^", "rising line"), ("fall", "v", "falling line")):
        x, y = zip(*levels[direction])
        offset = -0.15 if direction == "rise" else 0.15
        level_axes.plot(np.array(x) + offset, y, marker, ms=4, ls="none", label=label)
    for limit in (low, high):
        level_axes.axhline(limit, color="r", ls="--", lw=1)
    level_axes.set_ylim(low - 0.05, high + 0.05)
    level_axes.set_xticks(sorted({sample for _, sample, _ in samples}))
    level_axes.tick_params(axis="x", labelsize=7)
    level_axes.set_xlabel("mismatch sample")
    level_axes.set_ylabel("level at PDCR fall (VDD)")
    level_axes.set_title(f"Limits {low} and {high} VDD", fontsize=8)
    level_axes.legend(fontsize=7)
    level_axes.grid(alpha=0.3)

    figure.suptitle(f"Shared level, aardec_crpd {core}\n" + run_name("predecoder", corners, len(samples), run),
                    fontsize=8)
    figure.tight_layout()
    save(figure, out, "share_level.png")


def largest_square(q_sweep, qb_out, qb_sweep, q_out, lobe):
    """Two opposite corners of the largest square in one lobe, in the (q, qb) plane."""
    u_a, v_a = butterfly.rotate(q_sweep, qb_out, "left")
    u_b, v_b = butterfly.rotate(q_out, qb_sweep, "right")
    grid = np.linspace(max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1]), 4001)
    gap = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)
    index = int(np.argmax(gap)) if lobe == "q0" else int(np.argmin(gap))
    u = grid[index]
    corners = []
    for v in (np.interp(u, u_a, v_a), np.interp(u, u_b, v_b)):
        corners.append(((u + v) / math.sqrt(2), (v - u) / math.sqrt(2)))
    return corners


def plot_butterfly(run, out):
    print(f"plots: read butterfly from {run}")
    folders = bench_folders(run, "snm")
    corners = sorted({corner for corner, _, _ in folders})
    samples = len([item for item in folders if item[1] is not None])

    # Read every sample's sweeps and its margin
    curves = []
    for corner, sample, path in folders:
        q_sweep, qb_out = butterfly.load_sweep(os.path.join(path, butterfly.LEFT_FILE))
        qb_sweep, q_out = butterfly.load_sweep(os.path.join(path, butterfly.RIGHT_FILE))
        margin = need(read_figures(path), ["read_snm_mv"], path)[0]
        curves.append((margin, sample, (q_sweep, qb_out, qb_sweep, q_out)))
    worst = min(curves, key=lambda item: item[0])
    statistic = [value for row, where, value in read_values(run) if row == "read_snm"]
    if not statistic:
        raise RunError(f"{run} has no read_snm row in spec/values.csv")
    print(f"plots:   {len(curves)} butterflies, worst sample {worst[1]} at {worst[0]:.1f} mV, "
          f"row figure {min(statistic):.1f} mV")

    # Draw every sample in grey
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for margin, sample, (q_sweep, qb_out, qb_sweep, q_out) in curves:
        axes.plot(q_sweep, qb_out, color="0.75", lw=0.6)
        axes.plot(q_out, qb_sweep, color="0.75", lw=0.6)

    # Mark the worst sample and its two squares
    q_sweep, qb_out, qb_sweep, q_out = worst[2]
    axes.plot(q_sweep, qb_out, color="C0", lw=1.4, label=f"worst sample ({worst[1]}), {worst[0]:.0f} mV")
    axes.plot(q_out, qb_sweep, color="C0", lw=1.4)
    for lobe in ("q0", "q1"):
        (x0, y0), (x1, y1) = largest_square(q_sweep, qb_out, qb_sweep, q_out, lobe)
        axes.add_patch(plt.Rectangle((min(x0, x1), min(y0, y1)), abs(x1 - x0), abs(y1 - y0),
                                     fill=False, color="C3", lw=1.0))
    axes.plot([], [], color="0.75", lw=0.6, label=f"{len(curves)} samples")
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Read butterfly, schematic aardec_cell, mean minus 3 sigma {min(statistic):.0f} mV\n"
                   + run_name("snm", corners, samples, run), fontsize=8)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, out, "butterfly.png")


def read_trace(path):
    if not os.path.isfile(path):
        raise RunError(f"{path} is missing")
    accesses = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 5:
                raise RunError(f"{path} has a garbled line: {line.strip()}")
            accesses.append((int(fields[0]), float(fields[1]), fields[2], int(fields[3])))
    return accesses


def plot_march(run, out):
    print(f"plots: march from {run}")
    folders = [item for item in bench_folders(run, "march") if item[1] is None]
    if len(folders) != 1:
        raise RunError(f"{run} holds {len(folders)} march corners, one expected")
    corner, _, path = folders[0]
    core = source_of(run, "aardec_crpd")

    # Read the waveforms, the access trace and the bit check
    columns = ["v(g0)", "v(g1)", "v(pdcr)", "v(dout0)", "v(dout1)", "i(vsupply)"]
    waves = load_wrdata(os.path.join(path, "march.dat"), columns)
    accesses = read_trace(os.path.join(path, "march_trace.txt"))
    errors, checked, margin = need(read_figures(path), ["bit_errors", "bits_checked", "dout_margin_mv"], path)
    if len(accesses) < MARCH_FIRST_ACCESS + MARCH_ACCESSES + 1:
        raise RunError(f"{path} logs {len(accesses)} accesses, too few for the window")
    print(f"plots:   {len(waves['time'])} time points, {len(accesses)} accesses, "
          f"{errors:.0f} of {checked:.0f} bit errors")

    # Cut the window on the logged access starts
    window = accesses[MARCH_FIRST_ACCESS:MARCH_FIRST_ACCESS + MARCH_ACCESSES + 1]
    start, stop = window[0][1], window[-1][1]
    time = waves["time"] * 1e9
    shown = (time >= start) & (time <= stop)

    # Draw the address pair, PDCR, two data bits and the supply current
    figure, axes = plt.subplots(4, 1, figsize=SIZE_IN, sharex=True)
    axes[0].plot(time[shown], waves["v(g0)"][shown], lw=1, label="G0")
    axes[0].plot(time[shown], waves["v(g1)"][shown], lw=1, label="G1")
    axes[1].plot(time[shown], waves["v(pdcr)"][shown], "k", lw=1, label="PDCR")
    axes[2].plot(time[shown], waves["v(dout0)"][shown], lw=1, label="DOUT0")
    axes[2].plot(time[shown], waves["v(dout1)"][shown], lw=1, label="DOUT1")
    axes[3].plot(time[shown], -waves["i(vsupply)"][shown] * 1e3, "C2", lw=0.6, label="I(VDD)")
    axes[3].set_ylabel("mA", fontsize=7)

    # Label each access and mark the strobe of every read in the window
    for index, access_start, op, row in window[:-1]:
        axes[0].text(access_start + 10, 1.45, f"{op}{row}", ha="center", fontsize=7)
        for panel in axes:
            panel.axvline(access_start, color="0.6", lw=0.5)
        if op == "R":
            strobe = access_start + 20 + 3 * PHASE_NS
            if strobe <= stop:
                axes[2].axvline(strobe, color="r", lw=0.6, ls=":")
    for panel in axes:
        panel.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
        panel.tick_params(labelsize=7)
    for panel in axes[:3]:
        panel.set_ylim(-0.2, 1.7)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    figure.suptitle(f"March, accesses {MARCH_FIRST_ACCESS} to {MARCH_FIRST_ACCESS + MARCH_ACCESSES - 1} "
                    f"(strobes dotted), {errors:.0f} of {checked:.0f} bit errors, DOUT margin {margin:.0f} mV, "
                    f"aardec_crpd {core}\n" + run_name("march", [corner], 0, run), fontsize=7)
    figure.tight_layout()
    save(figure, out, "march.png")


def main(argv):
    parser = argparse.ArgumentParser(description="Make the datasheet plots from signoff sim run folders.")
    parser.add_argument("--model", metavar="RUN", help="model bench at its corners")
    parser.add_argument("--predecoder", metavar="RUN", help="predecoder bench with mismatch samples")
    parser.add_argument("--snm", metavar="RUN", help="snm bench with mismatch samples")
    parser.add_argument("--march", metavar="RUN", help="march bench at one corner")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs")
    args = parser.parse_args(argv[1:])

    plots = [(args.model, plot_energy, "model"), (args.predecoder, plot_share_level, "predecoder"),
             (args.snm, plot_butterfly, "snm"), (args.march, plot_march, "march")]
    asked = [(run, plot, name) for run, plot, name in plots if run]
    if not asked:
        parser.error("name at least one run folder")
    os.makedirs(args.out, exist_ok=True)

    # Make every plot asked for, and fail at the end if any could not be made
    failed = []
    for run, plot, name in asked:
        if not os.path.isdir(run):
            print(f"plots: {name}: run folder {run} is missing", file=sys.stderr)
            failed.append(name)
            continue
        try:
            plot(run, args.out)
        except (RunError, OSError, ValueError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    print("plots: done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
