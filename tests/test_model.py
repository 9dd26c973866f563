"""Tests of the predecoder energy model and its bench"""

import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import aardec_model as model  # noqa: E402
import model_bench as bench  # noqa: E402

RECORD = ROOT / "tests" / "cases" / "model_record_tt.json"
FEMTO = 1e-15
VDD = 1.2
DT = 20e-12
BURST = 1e-9

BASE = model.Parameters(
    vdd=VDD, period=20e-9, temp=25.0,
    c_high=130 * FEMTO, c_low=120 * FEMTO, v_new=0.50, v_fall=0.52, rise_slope=0.01, fall_slope=0.02,
    e_crd=100 * FEMTO, e_crd_double=110 * FEMTO, e_pdcr=20 * FEMTO,
    e_drv=25 * FEMTO, e_drv_double=30 * FEMTO, e_wle=25 * FEMTO,
    e_pair3=3 * FEMTO, e_pair3_double=5 * FEMTO, e_peer=35 * FEMTO, e_peer_double=45 * FEMTO,
    p_leak=20e-9, p_leak_pair0=4e-9, p_leak_peer=3e-9,
)


def femto(value):
    return value / FEMTO


# Terms of one access

def test_recycled_change_charges_the_rising_line_from_its_shared_level():
    print("recycled change: 130 fF from 0.5 VDD, 100 fJ driver, 20 fJ PDCR")
    assert femto(model.recycled_change(BASE)) == pytest.approx(130 * 1.2 * 0.6 + 100 + 20)
    assert femto(model.recycled_change(BASE, 2)) == pytest.approx(130 * 1.2 * 0.6 + 110 + 20)
    lower = dataclasses.replace(BASE, v_new=0.40)
    assert femto(model.recycled_change(lower) - model.recycled_change(BASE)) == pytest.approx(130 * 1.44 * 0.1)


def test_upper_change_and_wle_pulse_charge_a_full_swing():
    print("upper change and WLE pulse: 125 fF rail to rail")
    assert femto(model.upper_change(BASE)) == pytest.approx(125 * 1.44 + 25)
    assert femto(model.upper_change(BASE, 2)) == pytest.approx(125 * 1.44 + 30)
    assert femto(model.wle_pulse(BASE)) == pytest.approx(125 * 1.44 + 25)
    assert femto(model.peer_change(BASE)) == pytest.approx(125 * 1.44 + 35)
    assert femto(model.pair3_change(BASE, 2)) == pytest.approx(5)


def test_leakage_adds_power_times_access_time():
    assert femto(model.leakage(BASE.p_leak, BASE)) == pytest.approx(0.4)


def test_step_energies_of_a_hand_trace():
    print("hand trace: pair 0 one bit, repeat, pair 1, pair 3 two bits, pair 0 two bits, pair 2 two bits")
    addresses = [0, 1, 1, 5, 197, 198, 246]
    energies = model.step_energies(BASE, addresses)
    wle = 125 * 1.44 + 25
    recycled = 130 * 1.44 * 0.5
    expected_whole = [
        0.4 + wle + recycled + 100 + 20,
        0.4 + wle,
        0.4 + wle + 125 * 1.44 + 25,
        0.4 + wle + 5,
        0.4 + wle + recycled + 110 + 20,
        0.4 + wle + 125 * 1.44 + 30,
    ]
    expected_pair0 = [0.08 + recycled + 120, 0.08, 0.08, 0.08, 0.08 + recycled + 130, 0.08]
    expected_peer = [0.06 + 180 + 35, 0.06, 0.06, 0.06, 0.06 + 180 + 45, 0.06]
    assert femto(energies["energy"]) == pytest.approx(expected_whole)
    assert femto(energies["pair0"]) == pytest.approx(expected_pair0)
    assert femto(energies["peer"]) == pytest.approx(expected_peer)


def test_pdcr_only_on_accesses_that_change_pair_0():
    print("repeated trace and upper-pair steps carry no PDCR energy")
    repeated = model.price(BASE, model.repeated_trace(100))
    assert femto(repeated["energy"]) == pytest.approx(0.4 + 125 * 1.44 + 25)
    no_pdcr = dataclasses.replace(BASE, e_pdcr=0.0)
    upper_only = [0, 4, 12, 8, 0]
    assert model.price(BASE, upper_only)["energy"] == pytest.approx(model.price(no_pdcr, upper_only)["energy"])
    assert femto(model.price(BASE, [0, 1])["energy"] - model.price(no_pdcr, [0, 1])["energy"]) == pytest.approx(20)


def test_ratio_is_recycling_pair_0_over_peer():
    priced = model.price(BASE, [0, 1, 3])
    assert priced["ratio"] == pytest.approx((0.08 + 93.6 + 120) / (0.06 + 180 + 35))


def test_traces():
    assert list(model.consecutive_trace(6)) == [0, 1, 3, 2, 6, 7]
    assert model.consecutive_trace(300)[256] == 0
    kinds = model.changed_bits(model.consecutive_trace(100_000))
    print(f"consecutive trace: {np.mean(kinds[:, 0] > 0):.4f} of steps change pair 0")
    assert np.all(kinds.sum(axis=1) == 1)
    assert np.mean(kinds[:, 0] > 0) == pytest.approx(0.75, abs=1e-4)
    assert np.all(model.changed_bits(model.repeated_trace(10)) == 0)
    assert list(model.random_trace(20, 3)) == list(model.random_trace(20, 3))
    with pytest.raises(ValueError):
        model.changed_bits([0, 256])


# Shared level

def test_shared_level_and_sigma_known_answer():
    print("shared level: falling line at 0.52 VDD, 0.02 VDD per e-fold at the end of the share")
    level, sigma, complete = model.shared_level(BASE)
    assert level == pytest.approx(0.52)
    assert complete == pytest.approx(130 / 250)
    switch = 0.02 * 6.4497e-3 / (1.3 * 0.025693) / math.sqrt(2)
    capacitance = 0.52 * 0.48 * math.sqrt(2) * 1.9170e-3 / 0.6
    assert sigma == pytest.approx(math.hypot(switch, capacitance), rel=1e-3)


@pytest.mark.parametrize("levels, expected", [((0.47, 0.52), 0.47), ((0.49, 0.54), 0.54)])
def test_shared_level_picks_the_line_farther_from_half_either_way(levels, expected):
    parameters = dataclasses.replace(BASE, v_new=levels[0], v_fall=levels[1])
    assert model.shared_level(parameters)[0] == pytest.approx(expected)


# Errors

@pytest.mark.parametrize("errors", [[3.0, -12.0], [-12.0, 3.0]])
def test_worst_error_in_either_order(errors):
    assert model.worst_error_pct(errors) == 12.0


def test_relative_error_sign():
    assert model.relative_error_pct(110, 100) == pytest.approx(10)
    assert model.relative_error_pct(90, 100) == pytest.approx(-10)
    with pytest.raises(ValueError):
        model.worst_error_pct([])


def test_parameters_refuse_missing_or_garbled_values():
    values = BASE.to_dict()
    del values["e_crd"]
    with pytest.raises(ValueError):
        model.Parameters.from_dict(values)
    with pytest.raises(ValueError):
        dataclasses.replace(BASE, e_pdcr=float("nan"))
    with pytest.raises(ValueError):
        dataclasses.replace(BASE, v_new=1.3)


def test_model_cli_fails_without_parameters(tmp_path, capsys):
    assert model.main(["aardec_model.py", str(tmp_path / "none.json")]) == 1
    (tmp_path / "bad.json").write_text('{"parameters": {"vdd": 1.2}}')
    assert model.main(["aardec_model.py", str(tmp_path / "bad.json")]) == 1
    assert " = " not in capsys.readouterr().out


def test_model_cli_prices_a_parameter_set(tmp_path, capsys):
    (tmp_path / "base.json").write_text(json.dumps(BASE.to_dict()))
    assert model.main(["aardec_model.py", str(tmp_path / "base.json"), "1000"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["energy_repeated_fj"]) == pytest.approx(0.4 + 205, rel=1e-5)


# Synthetic block runs

def grid(accesses):
    return np.arange(0, bench.run_length(accesses), DT)


def signal(time, points):
    times = np.array([point[0] for point in points])
    levels = np.array([VDD if point[1] else 0.0 for point in points])
    return np.interp(time, times, levels)


def bursts(time, charges, leak):
    """Supply current: a constant leak and, in access k, a trapezoid of charges[k] 1 ns after the change."""
    current = np.full_like(time, -leak)
    shape = np.array([0.0, 0.2, 0.8, 1.0]) * BURST
    for access, charge in charges.items():
        start = bench.change_time(access) + BURST
        current -= np.interp(time, start + shape, [0.0, 1.0, 1.0, 0.0]) * charge / (0.8 * BURST)
    return current


def address_waves(time, codes, bits):
    return {f"v(g{bit}s)": signal(time, bench.level_points([bool((code >> bit) & 1) for code in codes]))
            for bit in range(bits)}


def load_run(c_low, c_high, levels=bench.LOAD_LEVELS):
    time = np.arange(0, 50e-9, DT)
    points = [(0.0, 0.0)]
    for index in range(1, len(levels)):
        start = index * bench.LOAD_HOLD
        points += [(start, levels[index - 1] * VDD), (start + bench.LOAD_RAMP, levels[index] * VDD)]
    points.append((time[-1], 0.0))
    line = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    capacitance = np.where(line > VDD / 2, c_high, c_low)
    current = -capacitance * np.gradient(line, time)
    return {"time": time, "v(line)": line, "i(vforce)": current}


def test_load_capacitance_over_each_half():
    print("load: 120 fF below VDD/2, 135 fF above")
    found = bench.load_parameters(load_run(120 * FEMTO, 135 * FEMTO))
    assert femto(found["c_low"]) == pytest.approx(120, rel=0.01)
    assert femto(found["c_high"]) == pytest.approx(135, rel=0.01)
    assert found["vdd"] == pytest.approx(VDD)


def pd_run(one, two, peer_one, peer_two, leak=2e-9, c_full=125 * FEMTO):
    codes = bench.PD_CODES
    time = grid(len(codes))
    charges = {"vpair": {}, "vpeer": {}}
    for access in range(1, len(codes)):
        bits = bench.bits_changed(codes[access - 1], codes[access], 0)
        extra = {0: (0, 0), 1: (one, peer_one), 2: (two, peer_two)}[bits]
        for supply, energy in zip(("vpair", "vpeer"), extra):
            charges[supply][access] = (c_full * VDD ** 2 + energy) / VDD if bits else 0.0
    waves = {"time": time, **address_waves(time, codes, 2)}
    for supply, values in charges.items():
        waves[f"i({supply})"] = bursts(time, values, leak)
    return waves


def test_driver_energies_of_the_plain_predecoder_and_peer():
    print("pd: 25 fJ and 31 fJ beyond C VDD^2, peer 36 fJ and 44 fJ, 2 nA of leakage")
    found = bench.pd_parameters(pd_run(25 * FEMTO, 31 * FEMTO, 36 * FEMTO, 44 * FEMTO), VDD, 125 * FEMTO)
    assert femto(found["e_drv"]) == pytest.approx(25, abs=0.05)
    assert femto(found["e_drv_double"]) == pytest.approx(31, abs=0.05)
    assert femto(found["e_peer"]) == pytest.approx(36, abs=0.05)
    assert femto(found["e_peer_double"]) == pytest.approx(44, abs=0.05)
    assert found["p_drv"] == pytest.approx(2 * VDD * 1e-9, rel=1e-3)


def pd_en_run(wle, change, double, leak=1e-9, c_full=125 * FEMTO):
    codes, pulses = bench.PD_EN_CODES, bench.PD_EN_PULSES
    time = grid(len(codes))
    charges = {}
    for access in range(1, len(codes)):
        bits = bench.bits_changed(codes[access - 1], codes[access], 0)
        energy = (c_full * VDD ** 2 + wle if pulses[access] else 0.0) + {0: 0.0, 1: change, 2: double}[bits]
        charges[access] = energy / VDD
    waves = {"time": time, **address_waves(time, codes, 2), "v(wles)": signal(time, bench.wle_points(pulses))}
    waves["i(vpair3)"] = bursts(time, charges, leak)
    return waves


def test_wle_pulse_and_pair_3_change_energies():
    print("pd_en: WLE pulse 24 fJ beyond C VDD^2, changes 3 fJ and 6 fJ")
    found = bench.pd_en_parameters(pd_en_run(24 * FEMTO, 3 * FEMTO, 6 * FEMTO), VDD, 125 * FEMTO)
    assert femto(found["e_wle"]) == pytest.approx(24, abs=0.05)
    assert femto(found["e_pair3"]) == pytest.approx(3, abs=0.05)
    assert femto(found["e_pair3_double"]) == pytest.approx(6, abs=0.05)


def crpd_run(v_new, v_fall, driver, double, pdcr, c_high=130 * FEMTO, leak=1e-9, rise_slope=0.01):
    codes = bench.CRPD_CODES
    time = grid(len(codes))
    waves = {"time": time, **address_waves(time, codes, 2), "v(pdcrs)": signal(time, bench.pdcr_points(codes))}
    charges = {"vline": {}, "vctrl": {}, "vpdcr": {}}
    lines = np.zeros((4, len(time)))
    for access in range(len(codes)):
        start = bench.change_time(access)
        after = time >= start
        lines[:, after] = 0.0
        lines[codes[access], after] = VDD
        if access == 0 or not bench.bits_changed(codes[access - 1], codes[access], 0):
            continue
        bits = bench.bits_changed(codes[access - 1], codes[access], 0)
        end = start + bench.SHARE_TIME
        closing = (time >= start) & (time < start + 1e-9)
        lines[codes[access], closing] = 0.0
        lines[codes[access - 1], closing] = VDD
        share = (time >= start + 1e-9) & (time < end + 0.2e-9)
        lines[codes[access], share] = VDD * (v_new + rise_slope * (time[share] - end) / bench.SHARE_TIME)
        lines[codes[access - 1], share] = VDD * v_fall
        line_energy = c_high * VDD ** 2 * (1 - v_new)
        charges["vline"][access] = (line_energy + (driver if bits == 1 else double) / 2) / VDD
        charges["vctrl"][access] = (driver if bits == 1 else double) / 2 / VDD
        charges["vpdcr"][access] = pdcr / VDD
    for index in range(4):
        waves[f"v(l{index})"] = lines[index]
    for supply, values in charges.items():
        waves[f"i({supply})"] = bursts(time, values, leak)
    return waves


def test_recycling_driver_energies_and_levels():
    print("crpd: switch closes 1 ns after the address, rising line at 0.53 VDD, falling at 0.55,")
    print("driver 104 fJ and 112 fJ, PDCR 21 fJ")
    waves = crpd_run(0.53, 0.55, 104 * FEMTO, 112 * FEMTO, 21 * FEMTO)
    found = bench.crpd_parameters(waves, VDD, 130 * FEMTO)
    assert found["v_new"] == pytest.approx(0.53, abs=1e-3)
    assert found["v_fall"] == pytest.approx(0.55, abs=1e-4)
    assert found["rise_slope"] == pytest.approx(0.01 * 6.5 / 7.5, rel=0.02)
    assert found["fall_slope"] == pytest.approx(0.0, abs=1e-6)
    assert femto(found["e_crd"]) == pytest.approx(104, abs=0.3)
    assert femto(found["e_crd_double"]) == pytest.approx(112, abs=0.3)
    assert femto(found["e_pdcr"]) == pytest.approx(21, abs=0.05)
    assert found["p_pair0"] == pytest.approx(3 * VDD * 1e-9, rel=1e-3)


def test_recycling_run_refuses_a_pdcr_pulse_on_a_kept_code():
    waves = crpd_run(0.53, 0.55, 104 * FEMTO, 112 * FEMTO, 21 * FEMTO)
    kept = bench.change_time(len(bench.CRPD_CODES) - 1)
    waves["v(pdcrs)"][(waves["time"] > kept - 2.5e-9) & (waves["time"] < kept + 7.5e-9)] = VDD
    with pytest.raises(bench.BenchError, match="PDCR"):
        bench.crpd_parameters(waves, VDD, 130 * FEMTO)


def trace_run(codes, whole, pair0):
    """A whole-predecoder run whose access k draws whole[k] in all and pair0[k] of it on pair 0."""
    time = grid(len(codes))
    waves = {"time": time, **address_waves(time, codes, 8), "v(pdcrs)": signal(time, bench.pdcr_points(codes)),
             "v(wles)": signal(time, bench.wle_points([True] * len(codes)))}
    share = {"vline": 0.5, "vctrl": 0.4, "vpdcr": 0.1}
    for supply in bench.TRACE_SUPPLIES:
        if supply in share:
            charges = {k: pair0[k] * share[supply] / VDD for k in range(1, len(codes))}
        else:
            charges = {k: (whole[k] - pair0[k]) / 3 / VDD for k in range(1, len(codes))}
        waves[f"i({supply})"] = bursts(time, charges, 0.0)
    return waves


def test_trace_energies_and_comparison():
    print("trace: the model against a run that draws exactly the model's energies, then 10% more")
    codes = [1, 3, 2, 6, 7, 5]
    energies = model.step_energies(BASE, codes[1:])
    whole = [0.0, 0.0] + list(energies["energy"])
    pair0 = [0.0, 0.0] + list(energies["pair0"])
    trace = bench.trace_energies(trace_run(codes, whole, pair0), codes)
    assert trace["addresses"] == codes[1:]
    assert np.array(trace["whole"]) == pytest.approx(whole[2:], rel=1e-3)
    compared = bench.compare(BASE, trace)
    assert compared["error_pct"] == pytest.approx(0, abs=0.1)
    trace["whole"] = [value * 1.1 for value in trace["whole"]]
    assert bench.compare(BASE, trace)["error_pct"] == pytest.approx(100 / 1.1 - 100, abs=0.1)


def test_trace_refuses_other_addresses():
    codes = [1, 3, 2, 6]
    waves = trace_run(codes, [0.0] * 4, [0.0] * 4)
    with pytest.raises(bench.BenchError, match="stimulus"):
        bench.trace_energies(waves, [1, 3, 2, 7])


# Missing or garbled runs

def write_wrdata(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_missing_parameter_run_fails(tmp_path):
    write_wrdata(tmp_path / "load_waves.txt", load_run(120 * FEMTO, 135 * FEMTO))
    with pytest.raises(bench.BenchError, match="crpd_waves.txt is missing"):
        bench.block_parameters(tmp_path, 25.0)


@pytest.mark.parametrize("garble", ["text", "ragged", "column", "empty"])
def test_garbled_parameter_run_fails(tmp_path, garble):
    path = tmp_path / "load_waves.txt"
    write_wrdata(path, load_run(120 * FEMTO, 135 * FEMTO))
    lines = path.read_text().splitlines()
    if garble == "text":
        lines[40] = lines[40].replace("e", "x", 1)
    elif garble == "ragged":
        lines[40] = lines[40].rsplit(" ", 1)[0]
    elif garble == "column":
        lines[0] = lines[0].replace("i(vforce)", "i(vother)")
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError):
        bench.load_waves(path, bench.COLUMNS["load"])


def test_load_run_at_wrong_levels_fails():
    waves = load_run(120 * FEMTO, 135 * FEMTO, [0.0, 0.4, 1.0, 0.4, 0.0])
    with pytest.raises(bench.BenchError, match="levels"):
        bench.load_parameters(waves)


class FakeRun:
    def __init__(self, log, returncode=0, waves=True):
        self.log, self.returncode, self.waves = log, returncode, waves

    def __call__(self, command, cwd, **options):
        Path(cwd, command[3]).write_text(self.log)
        if self.waves:
            Path(cwd, "load_waves.txt").write_text("time v(line) i(vforce)\n")
        return type("Result", (), {"returncode": self.returncode, "stdout": "", "stderr": ""})()


@pytest.mark.parametrize("run", [
    FakeRun("doAnalyses: TRAN:  Timestep too small\nload_waves.txt written\n"),
    FakeRun("no further output\n"),
    FakeRun("load_waves.txt written\n", returncode=1),
    FakeRun("load_waves.txt written\n", waves=False),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, run):
    monkeypatch.setattr(bench.subprocess, "run", run)
    with pytest.raises(bench.BenchError, match="model_load.sp failed"):
        bench.run_deck(tmp_path, "load")


def test_prepare_refuses_a_netlist_without_the_blocks(tmp_path):
    (tmp_path / "header.spice").write_text(".lib /nowhere/models/cornerMOSlv.lib mos_tt\n")
    (tmp_path / "cells.spice").write_text(".subckt aardec_crpd G0 G1\n.ends\n")
    with pytest.raises(bench.BenchError, match="holds no aardec_pd"):
        bench.prepare(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_bench_prints_no_figure_when_a_run_is_missing(tmp_path, monkeypatch, capsys):
    print("bench main with every run missing")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "c.spice"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "25"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench, "prepare", lambda *args: None)
    monkeypatch.setattr(bench, "simulate", lambda *args: None)
    assert bench.main(["model_bench.py"]) == 1
    assert " = " not in capsys.readouterr().out


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main(["model_bench.py"]) == 1
    assert " = " not in capsys.readouterr().out


# Recorded typical corner

def recorded():
    record = json.loads(RECORD.read_text())
    return model.Parameters.from_dict(record["parameters"]), record["traces"]


def worst_error(parameters, traces):
    errors = []
    for trace in traces.values():
        compared = bench.compare(parameters, trace)
        errors += [compared["error_pct"], compared["error_pair0_pct"]]
    return model.worst_error_pct(errors)


def test_recorded_corner_meets_the_limit():
    parameters, traces = recorded()
    error = worst_error(parameters, traces)
    print(f"recorded tt: model within {error:.2f}% of transistors")
    assert error < 10


@pytest.mark.parametrize("fault", ["share_level_0.40", "half_line_capacitance"])
def test_wrong_share_level_or_capacitance_fails_the_limit(fault):
    parameters, traces = recorded()
    if fault == "share_level_0.40":
        wrong = dataclasses.replace(parameters, v_new=0.40)
    else:
        wrong = dataclasses.replace(parameters, c_high=parameters.c_high / 2, c_low=parameters.c_low / 2)
    error = worst_error(wrong, traces)
    print(f"{fault}: model off by {error:.1f}%")
    assert error > 10


def test_decks_match_their_generator():
    for name, text in bench.deck_texts().items():
        print(f"comparing {bench.DECKS[name]} with its generator")
        assert (ROOT / "benches" / bench.DECKS[name]).read_text() == text, f"{bench.DECKS[name]} is stale"


def peer_lines(text, nets):
    """The peer's instance and every capacitor on one of its nets."""
    instances = re.findall(r"^xpeer\s.*$", text, flags=re.M | re.I)
    capacitors = [line for line in re.findall(r"^c\S*\s+\S+\s+\S+.*$", text, flags=re.M | re.I)
                  if set(line.split()[1:3]) & set(nets)]
    return instances, capacitors


def test_peer_deck_and_predecoder_bench_take_the_bare_drawn_peer():
    print("checking that the model and the predecoder bench instantiate the same bare peer")
    deck = bench.deck_texts()["pd"]
    instances, capacitors = peer_lines(deck, ["g0", "g1", "p0", "p1", "p2", "p3"])
    assert instances == ["xpeer g0 g1 p0 p1 p2 p3 vpeer 0 aardec_pd"]
    assert capacitors == []
    harness = (ROOT / "benches" / "predecoder_harness.spice").read_text()
    instances, capacitors = peer_lines(harness, ["g0p", "g1p", "p0", "p1", "p2", "p3"])
    assert instances == ["xpeer g0p g1p p0 p1 p2 p3 vpeer 0 aardec_pd"]
    assert capacitors == []
    header = re.search(r"^\.subckt\s+aardec_pd\s.*$", (ROOT / "spice" / "aardec_pd.spice").read_text(), flags=re.M)
    assert header and "=" not in header.group(0)
