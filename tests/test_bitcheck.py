# Bit checker tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bitcheck  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
STEP_NS = 0.1
FIRST_ACCESS_NS = 25.0


def march_trace():
    accesses = []
    for index in range(65):
        trailing = index >= 64
        address = 0 if trailing else index % 16
        row = address ^ (address >> 1)
        inverse = trailing or index >= 32
        word = 0xAAAA if (row & 1) ^ inverse else 0x5555
        op = "T" if trailing else ("W" if (index // 16) % 2 == 0 else "R")
        accesses.append((index, FIRST_ACCESS_NS + 20.0 * index, op, row, word))
    return accesses


def write_trace(path, accesses):
    with open(path, "w") as handle:
        for index, start, op, row, word in accesses:
            handle.write(f"{index} {start:.3f} {op} {row} {word:04x}\n")


def build_waves(accesses, end_ns):
    """Ideal slice outputs: DOUT settles on the read word 1 ns into phase 3."""
    time = np.arange(0.0, end_ns + STEP_NS / 2, STEP_NS)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    dout = np.zeros((16, time.size))
    for index, start, op, row, word in accesses:
        if op != "W":
            settle = time >= start + 16.0
            for bit in range(16):
                dout[bit, settle] = VDD * ((word >> bit) & 1)
    for bit in range(16):
        waves[f"v(dout{bit})"] = dout[bit]

    # Supply current of 0.25 mA over the reads and 0.5 mA elsewhere
    waves["i(vsupply)"] = np.full_like(time, -0.5e-3)

    # Move G 0.2 ns into each access, and pulse PDCR from mid-phase 3 to mid-phase 1
    # around every step that moves pair 0
    gray = np.zeros(time.size, dtype=int)
    pdcr = np.zeros_like(time)
    previous = 0
    for index, start, op, row, word in accesses:
        gray[time >= start + 0.2] = row
        if (row ^ previous) & 3:
            pdcr[(time >= start - 2.5) & (time < start + 7.5)] = VDD
        previous = row
    waves["v(pdcr)"] = pdcr
    for bit in range(8):
        waves[f"v(g{bit})"] = VDD * ((gray >> bit) & 1)

    # SAE at every phase 3, bitlines split by 150 mV for ones and 120 mV for zeros
    sae = np.zeros_like(time)
    split = np.zeros_like(time)
    for index, start, op, row, word in accesses:
        sae[(time >= start + 15.2) & (time < start + 20.0)] = VDD
        split[(time >= start + 10.0) & (time < start + 20.0)] = 0.150 if word & 1 else -0.120
    waves["v(xslice.sae_column)"] = sae
    for bit in range(16):
        waves[f"v(xslice.bl{bit})"] = VDD - np.maximum(-split, 0.0)
        waves[f"v(xslice.blb{bit})"] = VDD - np.maximum(split, 0.0)
    return waves


def oppose(waves, accesses):
    """Hold the other rows against each uniform read from its phase 0."""
    time = waves["time"]
    dsbl = np.zeros_like(time)
    for index, start, op, row, word in accesses:
        dsbl[time >= start] = 0.0 if word else VDD
    waves["v(dsbl)"] = dsbl
    waves["v(dsblb)"] = VDD - dsbl


def write_waves(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] * (1e-9 if name == "time" else 1.0) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def run(folder, mode):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "bitcheck.py"), mode],
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


@pytest.fixture
def march(tmp_path):
    accesses = march_trace()
    waves = build_waves(accesses, accesses[-1][1] + 17.0)
    time = waves["time"]
    reads = (time >= accesses[16][1]) & (time <= accesses[32][1])
    waves["i(vsupply)"][reads] = -0.25e-3
    return tmp_path, accesses, waves


def save_march(folder, accesses, waves):
    write_trace(folder / "march_trace.txt", accesses)
    write_waves(folder / "march.dat", waves)


def test_march_known_answer(march):
    folder, accesses, waves = march
    print("checking an ideal march")
    save_march(folder, accesses, waves)
    result = run(folder, "march")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["bit_errors"] == 0
    assert values["bits_checked"] == 512
    assert values["dout_margin_mv"] == pytest.approx(600.0, abs=0.1)
    assert values["slice_power_uw"] == pytest.approx(300.0, rel=1e-3)
    assert values["pdcr_lead_ns"] == pytest.approx(2.7, abs=0.05)
    assert values["pdcr_pulses"] == 48


@pytest.mark.parametrize("read", [16, 63])
def test_march_wrong_bit_in_either_pass(march, read):
    folder, accesses, waves = march
    print(f"flipping bit 5 of read {read}")
    time = waves["time"]
    held = (time >= accesses[read][1] + 16.0) & (time < accesses[read + 1][1] + 16.0)
    waves["v(dout5)"][held] = VDD - waves["v(dout5)"][held]
    save_march(folder, accesses, waves)
    values = figures(run(folder, "march"))
    assert values["bit_errors"] == 1
    assert values["dout_margin_mv"] == pytest.approx(-600.0, abs=0.1)


@pytest.mark.parametrize("read", [20, 50])
def test_march_weakest_margin_in_either_pass(march, read):
    folder, accesses, waves = march
    print(f"weakening bit 9 of read {read}")
    time = waves["time"]
    word = accesses[read][4]
    level = 0.75 if (word >> 9) & 1 else 0.45
    held = (time >= accesses[read][1] + 16.0) & (time < accesses[read + 1][1] + 16.0)
    waves["v(dout9)"][held] = level
    save_march(folder, accesses, waves)
    values = figures(run(folder, "march"))
    assert values["bit_errors"] == 0
    assert values["dout_margin_mv"] == pytest.approx(150.0, abs=0.1)


def test_output_lost_after_sense_counts_as_errors(march):
    folder, accesses, waves = march
    print("letting DOUT of read 50 collapse in the next phase 0")
    time = waves["time"]
    read = 50
    word = accesses[read][4]
    collapse = (time >= accesses[read + 1][1] + 1.0) & (time < accesses[read + 1][1] + 16.0)
    for bit in range(16):
        waves[f"v(dout{bit})"][collapse] = 0.0
    save_march(folder, accesses, waves)
    values = figures(run(folder, "march"))
    assert values["bit_errors"] == bin(word).count("1")


def test_output_right_only_at_strobe_counts_as_error(march):
    folder, accesses, waves = march
    print("dropping DOUT of read 20 in phase 1 and restoring it before the strobe")
    time = waves["time"]
    read = 20
    bit = 0 if accesses[read][4] & 1 else 1
    dip = (time >= accesses[read + 1][1] + 6.0) & (time < accesses[read + 1][1] + 9.0)
    waves[f"v(dout{bit})"][dip] = 0.0
    save_march(folder, accesses, waves)
    values = figures(run(folder, "march"))
    assert values["bit_errors"] == 1


def test_read_known_answer(tmp_path):
    print("checking ideal reads of ones and zeros")
    read_case(tmp_path, 0.150, 0.120)
    result = run(tmp_path, "read")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["bit_errors"] == 0
    assert values["bits_checked"] == 32
    assert values["dout_margin_mv"] == pytest.approx(600.0, abs=0.1)
    assert values["bl_diff_mv"] == pytest.approx(120.0, abs=0.5)
    assert values["pdcr_lead_ns"] == pytest.approx(2.7, abs=0.05)
    assert values["pdcr_pulses"] == 1


def read_case(tmp_path, ones_split, zeros_split):
    accesses = bitcheck.load_trace(CASES / "bitcheck_read_trace.txt")
    waves = build_waves(accesses, accesses[-1][1] + 17.0)
    oppose(waves, accesses)
    time = waves["time"]
    for index, start, op, row, word in accesses:
        window = (time >= start + 10.0) & (time < start + 20.0)
        for bit in range(16):
            if word:
                waves[f"v(xslice.blb{bit})"][window] = VDD - ones_split
            else:
                waves[f"v(xslice.bl{bit})"][window] = VDD - zeros_split
    write_trace(tmp_path / "read_trace.txt", accesses)
    write_waves(tmp_path / "read.dat", waves)


@pytest.mark.parametrize("ones, zeros, least", [(0.080, 0.200, 80.0), (0.200, 0.090, 90.0)])
def test_read_least_split_in_either_order(tmp_path, ones, zeros, least):
    print(f"splits of {ones} V on ones and {zeros} V on zeros")
    read_case(tmp_path, ones, zeros)
    values = figures(run(tmp_path, "read"))
    assert values["bl_diff_mv"] == pytest.approx(least, abs=0.5)


def test_read_split_against_the_data_is_negative(tmp_path):
    print("bitlines split the wrong way on the read of zeros")
    read_case(tmp_path, 0.150, -0.100)
    values = figures(run(tmp_path, "read"))
    assert values["bl_diff_mv"] == pytest.approx(-100.0, abs=0.5)


def test_read_needs_the_other_rows_against(tmp_path):
    print("other rows helping the read must fail")
    read_case(tmp_path, 0.150, 0.150)
    waves = bitcheck.load_waves(tmp_path / "read.dat")
    waves["v(dsbl)"], waves["v(dsblb)"] = waves["v(dsblb)"].copy(), waves["v(dsbl)"].copy()
    write_waves(tmp_path / "read.dat", waves)
    assert run(tmp_path, "read").returncode != 0


@pytest.mark.parametrize("missing", ["march.dat", "march_trace.txt"])
def test_missing_input_fails(march, missing):
    folder, accesses, waves = march
    print(f"removing {missing}")
    save_march(folder, accesses, waves)
    (folder / missing).unlink()
    result = run(folder, "march")
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout


def test_garbled_waveform_fails(march):
    folder, accesses, waves = march
    print("garbling one waveform line")
    save_march(folder, accesses, waves)
    lines = (folder / "march.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    (folder / "march.dat").write_text("\n".join(lines) + "\n")
    assert run(folder, "march").returncode != 0


def test_garbled_trace_fails(march):
    folder, accesses, waves = march
    print("garbling one trace line")
    save_march(folder, accesses, waves)
    lines = (folder / "march_trace.txt").read_text().splitlines()
    lines[20] = "20 425.000 R 0"
    (folder / "march_trace.txt").write_text("\n".join(lines) + "\n")
    assert run(folder, "march").returncode != 0


def test_truncated_run_fails(march):
    folder, accesses, waves = march
    print("ending the run before the last strobe")
    keep = waves["time"] < accesses[64][1] + 10.0
    save_march(folder, accesses, {name: values[keep] for name, values in waves.items()})
    assert run(folder, "march").returncode != 0


def test_trace_that_disagrees_with_the_writes_fails(march):
    folder, accesses, waves = march
    print("expecting the wrong word on read 30")
    index, start, op, row, word = accesses[30]
    accesses[30] = (index, start, op, row, word ^ 0xFFFF)
    save_march(folder, accesses, waves)
    assert run(folder, "march").returncode != 0


def test_missing_reads_fail(march):
    folder, accesses, waves = march
    print("dropping the second read pass from the trace")
    save_march(folder, accesses[:40], waves)
    assert run(folder, "march").returncode != 0


def test_bad_mode_fails():
    assert subprocess.run([sys.executable, str(ROOT / "benches" / "bitcheck.py"), "write"],
                          capture_output=True).returncode != 0


def test_access_start_jitter_is_accepted(march):
    folder, accesses, waves = march
    print("moving every other access start by 40 ps")
    moved = [(index, start + (0.04 if index % 2 else 0.0), op, row, word)
             for index, start, op, row, word in accesses]
    save_march(folder, moved, waves)
    result = run(folder, "march")
    assert result.returncode == 0, result.stderr
    assert figures(result)["bit_errors"] == 0


def test_late_access_start_fails(march):
    folder, accesses, waves = march
    print("starting access 20 half a nanosecond late")
    moved = [(index, start + (0.5 if index == 20 else 0.0), op, row, word)
             for index, start, op, row, word in accesses]
    save_march(folder, moved, waves)
    assert run(folder, "march").returncode != 0


def pulse(waves, start_ns, end_ns, level):
    time = waves["time"]
    waves["v(pdcr)"][(time >= start_ns) & (time < end_ns)] = level


def check_order_fails(folder, accesses, waves, message):
    save_march(folder, accesses, waves)
    result = run(folder, "march")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert "bit_errors" not in result.stdout


# PDCR edits of the march against the order rule: access, window around its start (ns), level
ORDER_CASES = [
    ("dropping the PDCR pulse ahead of access 5, Gray 0110 to 0111", 5, -2.5, 7.5, 0.0,
     "access 5 moves pair 0"),
    ("raising PDCR for access 5 half a nanosecond after its address change", 5, -2.5, 0.5, 0.0,
     "access 5 moves pair 0"),
    ("dropping PDCR 0.5 ns ahead of the address change of access 5", 5, -0.5, 7.5, 0.0,
     "PDCR is low as access 5"),
    ("pulsing PDCR ahead of access 4, Gray 0010 to 0110", 4, -2.5, 7.5, VDD,
     "before access 4, which leaves pair 0 alone"),
    ("pulsing PDCR ahead of access 0, Gray 0 after reset", 0, -2.5, 7.5, VDD,
     "before access 0, which leaves pair 0 alone"),
]


@pytest.mark.parametrize("case, access, begin, end, level, message", ORDER_CASES)
def test_pdcr_against_the_order_fails(march, case, access, begin, end, level, message):
    folder, accesses, waves = march
    print(case)
    start = accesses[access][1]
    pulse(waves, start + begin, start + end, level)
    check_order_fails(folder, accesses, waves, message)


def test_pdcr_held_high_over_many_changes_fails(march):
    folder, accesses, waves = march
    print("holding PDCR high from its first rise to the end")
    pulse(waves, accesses[1][1] - 2.5, waves["time"][-1] + 1.0, VDD)
    check_order_fails(folder, accesses, waves, "moves pair 0")


def test_pdcr_before_a_repeated_address_fails(tmp_path):
    print("pulsing PDCR ahead of read access 2, which repeats the row")
    read_case(tmp_path, 0.150, 0.120)
    waves = bitcheck.load_waves(tmp_path / "read.dat")
    start = bitcheck.load_trace(tmp_path / "read_trace.txt")[2][1]
    pulse(waves, start - 2.5, start + 7.5, VDD)
    write_waves(tmp_path / "read.dat", waves)
    result = run(tmp_path, "read")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "before access 2, which leaves pair 0 alone" in result.stderr


def test_address_change_off_the_access_grid_fails(march):
    folder, accesses, waves = march
    print("moving G2 in phase 2 of access 10")
    time = waves["time"]
    start = accesses[10][1]
    waves["v(g2)"][(time >= start + 12.0) & (time < start + 13.0)] = VDD - waves["v(g2)"][time >= start + 12.0][0]
    check_order_fails(folder, accesses, waves, "off the access grid")


@pytest.mark.parametrize("name", ["v(pdcr)", "v(g1)"])
def test_missing_order_waveform_fails(march, name):
    folder, accesses, waves = march
    print(f"leaving {name} out of the waveform file")
    del waves[name]
    check_order_fails(folder, accesses, waves, f"waveform {name} is missing")
