"""Tests of the predecoder energy post script"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "predecoder_energy.py"
VDD = 1.2
PERIOD = 20e-9
STEPS = 4
CODES = [0, 1, 3, 3, 2]


def write_waves(folder, levels, line_current=1e-4, peer_current=2e-4, early_currents=None, columns=None,
                stuck_pins=False, flipped_pulses=(), pulse_shift=0.0, quiet_repeats=False, pdcr_current=0.0):
    """Write a synthetic wrdata file: a known trace, known currents and known shared levels."""
    time = np.arange(0, (STEPS + 1) * PERIOD + 18e-9, 10e-12)
    g0 = np.zeros_like(time)
    g1 = np.zeros_like(time)
    pin_delay = 100e-12
    pdcr = np.zeros_like(time)
    lines = [np.zeros_like(time) for _ in range(4)]
    current = {name: np.zeros_like(time) for name in ("vline", "vctrl", "vpdcr", "vpeer", "vpin")}

    # Set the address of every step, and PDCR where pair 0 changes unless the step is flipped
    previous = 0
    for step in range(STEPS + 1):
        change = (step + 1) * PERIOD
        after = time >= change
        g0[after] = VDD * (CODES[step] & 1)
        g1[after] = VDD * (CODES[step] >> 1)
        changes = CODES[step] != previous
        previous = CODES[step]
        if changes != (step in flipped_pulses):
            rise = change - 2.5e-9 + pulse_shift
            pdcr[(time >= rise) & (time < rise + 10e-9)] = VDD
            current["vpdcr"][(time >= rise) & (time < rise + 1e-9)] = -pdcr_current

        # Draw 1 ns of supply current in each step, or only where pair 0 changes
        if changes or not quiet_repeats:
            burst = (time >= change + 1e-9) & (time < change + 2e-9)
            current["vline"][burst] = -line_current
            current["vpeer"][burst] = -peer_current

        # Draw a short pulse on the line supply just after the address reaches the core
        if early_currents and step in early_currents:
            early = (time >= change + pin_delay + 50e-12) & (time < change + pin_delay + 150e-12)
            current["vline"][early] = -early_currents[step]

    # Hold each changing line at its given level through the share
    for step, pair in enumerate(zip(CODES[:-1], CODES[1:]), start=1):
        old, new = pair
        window = (time >= (step + 1) * PERIOD) & (time < (step + 1) * PERIOD + 8e-9)
        if old != new:
            falling, rising = levels.get(step, (0.5, 0.5))
            lines[old][window] = falling * VDD
            lines[new][window] = rising * VDD

    shift = int(round(pin_delay / (time[1] - time[0])))
    g0r = np.concatenate((np.zeros(shift), g0[:-shift]))
    g1r = np.concatenate((np.zeros(shift), g1[:-shift]))
    if stuck_pins:
        g0r = np.zeros_like(time)
        g1r = np.zeros_like(time)
    table = {"time": time, "v(g0s)": g0, "v(g1s)": g1, "v(g0r)": g0r, "v(g1r)": g1r, "v(pdcrs)": pdcr,
             "v(vline)": np.full_like(time, VDD)}
    for index in range(4):
        table[f"v(l{index})"] = lines[index]
    for name, values in current.items():
        table[f"i({name})"] = values
    names = columns or list(table)
    with open(folder / "predecoder_waves.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(folder, mode="consecutive"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), mode], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


LEVELS = {1: (0.47, 0.52), 2: (0.45, 0.58), 4: (0.49, 0.50)}


def test_energy_ratio_is_recycling_over_peer(tmp_path):
    print("checking the energy ratio on 1 ns bursts of 0.1 and 0.2 mA")
    write_waves(tmp_path, LEVELS)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["steps_measured"] == 4
    assert figures["energy_ratio"] == pytest.approx(0.5, abs=0.01)
    assert figures["line_energy_fj"] == pytest.approx(120, rel=0.02)
    assert figures["peer_energy_fj"] == pytest.approx(240, rel=0.02)


def test_changing_lines_come_from_the_trace(tmp_path):
    print("checking which lines the trace names in each step")
    write_waves(tmp_path, LEVELS)
    _, figures = run(tmp_path)
    assert figures["changing_steps"] == 3
    assert figures["share_level_step1_fall_l0"] == pytest.approx(0.47, abs=1e-3)
    assert figures["share_level_step1_rise_l1"] == pytest.approx(0.52, abs=1e-3)
    assert figures["share_level_step2_fall_l1"] == pytest.approx(0.45, abs=1e-3)
    assert figures["share_level_step2_rise_l3"] == pytest.approx(0.58, abs=1e-3)
    assert figures["share_level_step4_fall_l3"] == pytest.approx(0.49, abs=1e-3)
    assert figures["share_level_step4_rise_l2"] == pytest.approx(0.50, abs=1e-3)
    assert "share_level_step3_fall_l3" not in figures


@pytest.mark.parametrize("levels, worst", [
    ({1: (0.45, 0.58), 4: (0.48, 0.50)}, 0.58),
    ({1: (0.42, 0.55), 4: (0.48, 0.50)}, 0.42),
    ({1: (0.48, 0.50), 4: (0.58, 0.45)}, 0.58),
    ({1: (0.58, 0.45), 4: (0.48, 0.50)}, 0.58),
])
def test_share_level_is_farthest_from_half(tmp_path, levels, worst):
    print(f"checking that {worst} is picked as the worst shared level")
    write_waves(tmp_path, levels)
    _, figures = run(tmp_path)
    assert figures["share_level"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("early_currents", [{1: 1e-4, 4: 3e-4}, {1: 3e-4, 4: 1e-4}])
def test_early_charge_is_the_largest_step(tmp_path, early_currents):
    print("checking the charge drawn in the 300 ps after the address change")
    write_waves(tmp_path, LEVELS, early_currents=early_currents)
    _, figures = run(tmp_path)
    assert figures["early_line_charge_fc"] == pytest.approx(30, rel=0.05)
    assert figures["early_charge_fc"] == pytest.approx(30, rel=0.05)


def test_early_charge_misses_the_line_burst(tmp_path):
    write_waves(tmp_path, LEVELS)
    _, figures = run(tmp_path)
    assert abs(figures["early_line_charge_fc"]) < 0.1


def test_skipped_pulse_leaves_one_step_per_address(tmp_path):
    print("checking energy per step where the repeated code at 80 ns gets no PDCR pulse")
    write_waves(tmp_path, LEVELS, quiet_repeats=True, pdcr_current=5e-5)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["steps_measured"] == 4
    assert figures["changing_steps"] == 3
    assert figures["line_energy_fj"] == pytest.approx(90, rel=0.02)
    assert figures["peer_energy_fj"] == pytest.approx(180, rel=0.02)
    assert figures["pdcr_energy_fj"] == pytest.approx(45, rel=0.02)


@pytest.mark.parametrize("step, case", [
    (0, "pulse on the unchanged warm-up step"),
    (2, "pulse missing before a change of pair 0"),
    (3, "pulse before a step that leaves pair 0 alone"),
])
def test_pdcr_against_the_rule_fails(tmp_path, step, case):
    print(f"checking that a {case} fails")
    write_waves(tmp_path, LEVELS, flipped_pulses=(step,))
    code, figures = run(tmp_path)
    assert code != 0 and "energy_ratio" not in figures


@pytest.mark.parametrize("shift", [2.5e-9, -2.5e-9])
def test_pdcr_off_its_phase_fails(tmp_path, shift):
    print(f"checking that PDCR moved by {shift * 1e9:+.1f} ns fails")
    write_waves(tmp_path, LEVELS, pulse_shift=shift)
    code, figures = run(tmp_path)
    assert code != 0 and "energy_ratio" not in figures


def test_random_mode_prints_no_share_level(tmp_path):
    write_waves(tmp_path, LEVELS)
    code, figures = run(tmp_path, "random")
    assert code == 0
    assert "energy_ratio" in figures and "share_level" not in figures


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0 and "energy_ratio" not in figures


def test_missing_column_fails(tmp_path):
    write_waves(tmp_path, LEVELS, columns=["time", "v(g0s)", "v(g1s)", "v(g0r)", "v(g1r)", "v(pdcrs)", "v(vline)",
                                           "i(vline)", "i(vctrl)", "i(vpdcr)", "i(vpeer)"])
    code, figures = run(tmp_path)
    assert code != 0 and "energy_ratio" not in figures


def test_garbled_file_fails(tmp_path):
    write_waves(tmp_path, LEVELS)
    path = tmp_path / "predecoder_waves.txt"
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 3)
    path.write_text("\n".join(text) + "\n")
    code, figures = run(tmp_path)
    assert code != 0 and "energy_ratio" not in figures


def test_peer_without_energy_fails(tmp_path):
    write_waves(tmp_path, LEVELS, peer_current=0.0)
    code, figures = run(tmp_path)
    assert code != 0 and "energy_ratio" not in figures


def test_address_that_never_reaches_the_core_fails(tmp_path):
    print("holding the core's address pins low while the sources step")
    write_waves(tmp_path, LEVELS, stuck_pins=True)
    code, figures = run(tmp_path)
    assert code != 0 and "energy_ratio" not in figures
