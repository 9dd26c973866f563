"""Tests of the line delay record"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import line_delay  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "line_delay.py"
VDD = 1.2
PERIOD = 20e-9
CODES = [0, 1, 3, 2, 0]


def write_run(folder, rise=1.0e-9, fall=0.5e-9, peer_rise=0.6e-9, peer_fall=1.0e-9, slow_step=None,
              drop=(), stuck_line=None):
    """A Gray trace with ramps of known length on both predecoders' lines.

    After the PDCR fall the new recycling line ramps from half supply to VDD in rise and the old one
    to 0 in fall; the peer's lines ramp rail to rail from the address step at the sources. slow_step
    doubles every ramp of that step.
    """
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, len(CODES) * PERIOD + 18e-9, 10e-12)
    g0, g1, pdcr = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    points = {f"{side}{line}": [(0.0, VDD if line == 0 else 0.0)] for side in "lp" for line in range(4)}
    previous = 0
    for step, code in enumerate(CODES[1:], start=1):
        change = step * PERIOD
        g0[time >= change] = VDD * (code & 1)
        g1[time >= change] = VDD * (code >> 1)
        pdcr[(time >= change - 2.5e-9) & (time < change + 7.5e-9)] = VDD
        scale = 2.0 if step == slow_step else 1.0
        edge, end = change, change + 7.5e-9
        points[f"l{previous}"] += [(change + 0.1e-9, VDD), (change + 0.2e-9, VDD / 2), (end, VDD / 2),
                                   (end + fall * scale, 0.0)]
        points[f"l{code}"] += [(change + 0.1e-9, 0.0), (change + 0.2e-9, VDD / 2), (end, VDD / 2),
                               (end + rise * scale, VDD)]
        points[f"p{previous}"] += [(edge, VDD), (edge + peer_fall * scale, 0.0)]
        points[f"p{code}"] += [(edge, 0.0), (edge + peer_rise * scale, VDD)]
        previous = code
    shift = int(round(0.1e-9 / (time[1] - time[0])))
    table = {"time": time, "v(g0s)": g0, "v(g1s)": g1,
             "v(g0r)": np.concatenate((np.zeros(shift), g0[:-shift])),
             "v(g1r)": np.concatenate((np.zeros(shift), g1[:-shift])),
             "v(pdcrs)": pdcr, "v(vline)": np.full_like(time, VDD)}
    for name, knots in points.items():
        knots.append((time[-1], knots[-1][1]))
        at, level = zip(*knots)
        table[f"v({name})"] = np.interp(time, at, level)
    if stuck_line is not None:
        table[f"v({stuck_line})"] = np.full_like(time, VDD / 2)
    for supply in ("vline", "vctrl", "vpdcr", "vpeer", "vpin"):
        table[f"i({supply})"] = np.zeros_like(time)
    names = [name for name in table if name not in drop]
    with open(folder / "predecoder_waves.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return folder


def read(folder):
    return line_delay.delays(line_delay.pe.load_waves(folder / "predecoder_waves.txt", line_delay.pd.COLUMNS))


def test_known_delays(tmp_path):
    recycling, peer = read(write_run(tmp_path / "tt"))
    assert recycling == pytest.approx(0.8e-9, abs=10e-12)
    assert peer == pytest.approx(0.9e-9, abs=10e-12)


def test_slower_edge_sets_each_side(tmp_path):
    # The rising line is the slower one on one side and the falling line on the other
    recycling, peer = read(write_run(tmp_path / "a", rise=0.5e-9, fall=1.0e-9, peer_rise=1.0e-9, peer_fall=0.6e-9))
    assert recycling == pytest.approx(0.8e-9, abs=10e-12)
    assert peer == pytest.approx(0.9e-9, abs=10e-12)


@pytest.mark.parametrize("slow_step", [2, 4])
def test_worst_step_wins(tmp_path, slow_step):
    recycling, peer = read(write_run(tmp_path / "slow", slow_step=slow_step))
    assert recycling == pytest.approx(1.6e-9, abs=10e-12)
    assert peer == pytest.approx(1.8e-9, abs=10e-12)


def test_table_names_each_run(tmp_path):
    write_run(tmp_path / "tt")
    write_run(tmp_path / "ss", slow_step=3)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "tt"), str(tmp_path / "ss")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = [line.strip("| ").split(" | ") for line in result.stdout.splitlines()
            if line.startswith("| tt") or line.startswith("| ss")]
    assert [row[0] for row in rows] == ["tt", "ss"]
    figures = [[float(value) for value in row[1:]] for row in rows]
    assert figures == [[pytest.approx(0.8, abs=0.011), pytest.approx(0.9, abs=0.011)],
                       [pytest.approx(1.6, abs=0.011), pytest.approx(1.8, abs=0.011)]]


def test_line_that_never_settles_fails(tmp_path):
    write_run(tmp_path / "tt", stuck_line="p1")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "tt")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "do not settle" in result.stderr


def test_recycling_line_that_never_settles_fails(tmp_path):
    write_run(tmp_path / "tt", stuck_line="l3")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "tt")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "do not settle" in result.stderr


def test_missing_peer_column_fails(tmp_path):
    write_run(tmp_path / "tt", drop=("v(p2)",))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "tt")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing v(p2)" in result.stderr


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "nothing")], capture_output=True, text=True)
    assert result.returncode == 1


def test_garbled_run_fails(tmp_path):
    folder = write_run(tmp_path / "tt")
    text = (folder / "predecoder_waves.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (folder / "predecoder_waves.txt").write_text("\n".join(text) + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    assert result.returncode == 1
