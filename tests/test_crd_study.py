"""Tests of the recycling core study's measurements"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import crd_study as cs  # noqa: E402

VDD = 1.2
STEP = 1e-12
CHANGES = (20e-9, 40e-9)


def case(name):
    return (CASES / name).read_text()


def grid():
    return np.arange(0, 60e-9, STEP * 10)


def steps(pairs=((0, 1), (1, 3))):
    return [{"change": change, "old": old, "new": new, "levels": {}} for change, (old, new) in zip(CHANGES, pairs)]


def pdcr(time):
    """PDCR high from 2.5 ns before to 7.5 ns after each change."""
    signal = np.zeros_like(time)
    for change in CHANGES:
        signal[(time >= change - 2.5e-9) & (time < change + 7.5e-9)] = VDD
    return signal


def ramp(time, start, stop, first, last):
    return np.interp(time, [start, stop], [first, last])


# Netlist values

@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("2.5e-15", 2.5e-15), ("1.05u", 1.05e-6), ("0.35U", 0.35e-6), ("3meg", 3e6),
    ("3m", 3e-3), ("10k", 1e4), ("-0.2n", -0.2e-9), (".5p", 0.5e-12), ("7", 7.0), ("1e3f", 1e-12),
])
def test_spice_value_reads_suffixes(text, value):
    print(f"reading {text}")
    assert cs.spice_value(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["1..5f", "f", "1.5ff", "", "1e", "abc", "1.5 f", "{cap}"])
def test_garbled_spice_value_fails(text):
    print(f"refusing {text!r}")
    with pytest.raises(cs.StudyError):
        cs.spice_value(text)


def test_replace_once_substitutes_the_one_match():
    text = "cg0p g0p 0 5.66f\ncg1p g1p 0 6.84f\n"
    result = cs.replace_once(text, r"^(cg1p g1p 0 )(\S+)$", lambda match: match.group(1) + "2.5f")
    assert result == "cg0p g0p 0 5.66f\ncg1p g1p 0 2.5f\n"


@pytest.mark.parametrize("pattern", [r"^(cg2p g2p 0 )(\S+)$", r"^(cg\dp g\dp 0 )(\S+)$"])
def test_replace_once_refuses_none_or_two(pattern):
    print(f"refusing {pattern} on two capacitors")
    with pytest.raises(cs.StudyError):
        cs.replace_once("cg0p g0p 0 5.66f\ncg1p g1p 0 6.84f\n", pattern, lambda match: "")


# Extracted peer

PEER_DECK = """xbg1p g1s g1p vbench 0 bench_buffer
* Conventional peer
cg0p g0p 0 6.31f
cg1p g1p 0 5.97f
xpeer g0p g1p p0 p1 p2 p3 vpeer 0 aardec_pd cbar0=8.49f cbar1=7.65f cdecode=3.04f
cp0 p0 0 0.95f
cp1 p1 0 0.95f
cp2 p2 0 0.95f
cp3 p3 0 0.95f
xlp0 p0 vrows 0 aardec_pdl_load n=64
.subckt aardec_pd G0 G1 L0 L1 L2 L3 VDD VSS cbar0=0 cbar1=0 cdecode=0
XMPI0 G0B G0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
CWB0 G0B VSS {cbar0}
.ends
.subckt aardec_pdl_load LINE VDD VSS n=64
CL LINE VSS {n * 1f}
.ends
.subckt aardec_pd_en G0 G1 EN L0 L1 L2 L3 VDD VSS
.ends
tran 100p 218n
"""


def test_peer_netlist_takes_the_extracted_peer():
    print("reading the extracted-style peer")
    peer = cs.peer_netlist(case("peer_extracted.spice"), "peer_extracted.spice")
    assert peer.startswith(".subckt aardec_pd G0 G1 L0 L1 L2 L3 VDD VSS\n")
    assert peer.endswith(".ends aardec_pd\n")
    assert len(re.findall(r"^X\d+ ", peer, flags=re.M)) == 28
    totals = cs.net_totals(peer)
    assert totals["g0b"] == pytest.approx(4.0e-15, rel=1e-9, abs=0)
    assert totals["L1"] == pytest.approx(1.1e-15, rel=1e-9, abs=0)


def test_peer_netlist_takes_the_peer_out_of_a_run_netlist():
    cells = case("crd_study_extracted.spice") + case("peer_extracted.spice")
    peer = cs.peer_netlist(cells, "cells.spice")
    assert "aardec_crpd" not in peer and "xd0_x" not in peer


SCHEMATIC_PEER = (ROOT / "spice" / "aardec_pd.spice").read_text()


@pytest.mark.parametrize("text, case_name", [
    ("", "an empty file"),
    (case("crd_study_extracted.spice"), "a netlist without the peer"),
    (case("peer_extracted.spice") * 2, "two peers"),
    (SCHEMATIC_PEER, "the schematic peer"),
    (case("peer_extracted.spice").replace("VDD VSS\n", "VDD VSS cbar0=0\n", 1), "a peer with parameters"),
    (case("peer_extracted.spice").replace("G0 G1 L0", "G1 G0 L0", 1), "swapped ports"),
    (case("peer_extracted.spice").replace("Cw4 g0b VSS 3.4f", "Cw4 g0b VSS 3..4f"), "a garbled capacitor"),
    (case("peer_extracted.spice").replace("Cw4 g0b VSS 3.4f", "Cw4 g0b VSS"), "a capacitor without a value"),
    (case("peer_extracted.spice").replace("Cw4 g0b VSS 3.4f", "C4 g0b VSS 3.4f"), "an ideal capacitor"),
    (case("peer_extracted.spice").replace("Cw4 g0b VSS 3.4f", "R4 g0b VSS 10"), "a resistor"),
    (re.sub(r"^Cw.*\n", "", case("peer_extracted.spice"), flags=re.M), "a peer without wiring"),
    (re.sub(r"^X.*\n", "", case("peer_extracted.spice"), flags=re.M), "a peer without transistors"),
    (case("peer_extracted.spice").replace(".ends aardec_pd", ""), "a cut-off file"),
])
def test_peer_netlist_refuses_anything_but_one_extracted_peer(text, case_name):
    print(f"refusing {case_name}")
    with pytest.raises(cs.StudyError):
        cs.peer_netlist(text, "case")


def test_read_peer_refuses_a_missing_file(tmp_path):
    with pytest.raises(cs.StudyError, match="no extracted peer"):
        cs.read_peer(tmp_path / "aardec_pd.spice")


def test_study_stops_at_a_missing_peer_before_any_run(tmp_path, monkeypatch):
    print("starting the study without an extracted peer")
    ran = []
    monkeypatch.setattr(cs, "command", lambda *arguments, **options: ran.append(arguments))
    with pytest.raises(cs.StudyError):
        cs.study(1, tmp_path / "aardec_pd.spice")
    assert ran == []


def test_bare_peer_drops_the_copies_and_the_schematic():
    print("turning a deck with copied wiring into one with the bare peer")
    deck = cs.bare_peer(PEER_DECK)
    assert "xpeer g0p g1p p0 p1 p2 p3 vpeer 0 aardec_pd\n" in deck
    assert not re.search(r"^c(g[01]|[0-3])p", deck, flags=re.M)
    assert ".subckt aardec_pd " not in deck and "CWB0" not in deck
    assert ".subckt aardec_pdl_load LINE VDD VSS n=64\nCL LINE VSS {n * 1f}\n.ends\n" in deck
    assert deck.startswith("xbg1p g1s g1p vbench 0 bench_buffer\n* Conventional peer\n")
    assert deck.endswith("xlp0 p0 vrows 0 aardec_pdl_load n=64\n.subckt aardec_pdl_load LINE VDD VSS n=64\n"
                         "CL LINE VSS {n * 1f}\n.ends\n.subckt aardec_pd_en G0 G1 EN L0 L1 L2 L3 VDD VSS\n"
                         ".ends\ntran 100p 218n\n")
    assert cs.bare_peer(deck) == deck


@pytest.mark.parametrize("change, case_name", [
    (lambda deck: deck.replace("xpeer g0p", "xother g0p"), "a deck without the peer"),
    (lambda deck: deck + "cwire p2 vrows 1f\n", "a deck with more wiring on a peer line"),
])
def test_bare_peer_refuses(change, case_name):
    print(f"refusing {case_name}")
    with pytest.raises(cs.StudyError):
        cs.bare_peer(change(PEER_DECK))


def test_with_peer_replaces_any_peer_of_the_cells():
    peer = cs.peer_netlist(case("peer_extracted.spice"), "case")
    cells = cs.with_peer(case("crd_study_extracted.spice") + SCHEMATIC_PEER, peer)
    assert cells.count(".subckt aardec_pd ") == 1 and "cbar0" not in cells
    assert cs.peer_netlist(cells, "cells") == peer
    assert ".subckt aardec_crpd G0 PDCR L0 L1 VDD VDDC VSS" in cells


def test_calibration_scales_the_peer_wiring_alike():
    print("scaling the extracted-style peer by 0.3")
    peer = cs.peer_netlist(case("peer_extracted.spice"), "case")
    scaled = cs.peer_netlist(cs.scale_extracted(peer, 0.3), "scaled")
    before, after = cs.net_totals(peer), cs.net_totals(scaled)
    assert set(after) == set(before)
    for net, value in before.items():
        assert after[net] == pytest.approx(0.3 * value, rel=1e-5, abs=0), net
    assert re.findall(r"^X.*$", scaled, flags=re.M) == re.findall(r"^X.*$", peer, flags=re.M)


# Extracted netlists

def test_scale_extracted_scales_wiring_alone():
    print("scaling the extracted case by 0.3")
    scaled = cs.scale_extracted(case("crd_study_extracted.spice"), 0.3)
    values = dict(re.findall(r"^(Cw\d+) \S+ \S+ (\S+)$", scaled, flags=re.M))
    assert len(values) == 15
    assert float(values["Cw0"]) == pytest.approx(0.3e-15, rel=1e-6, abs=0)
    assert float(values["Cw8"]) == pytest.approx(0.51e-15, rel=1e-6, abs=0)
    assert float(values["Cw10"]) == pytest.approx(1.2e-15, rel=1e-6, abs=0)
    assert "X0 G0B G0 VDDC VDD sg13_lv_pmos ad=55.5f" in scaled
    assert scaled.splitlines()[-1] == ".ends aardec_crpd"


@pytest.mark.parametrize("line", ["C1 xd0_x VSS 1f", "cpar xd0_x VSS 1f", "Cw20 xd0_x VSS 1..0f", "Cw21 xd0_x 1f"])
def test_scale_extracted_refuses_other_capacitors(line):
    print(f"refusing {line}")
    with pytest.raises(cs.StudyError):
        cs.scale_extracted(case("crd_study_extracted.spice") + line + "\n", 0.3)


def test_scale_extracted_refuses_a_netlist_without_wiring():
    cells = "\n".join(line for line in case("crd_study_extracted.spice").splitlines() if not line.startswith("Cw"))
    with pytest.raises(cs.StudyError):
        cs.scale_extracted(cells, 0.3)


EXTRACTED_TOTALS = {"xd0_x": 1.5, "xd0_gn": 1.3, "xd0_nn1": 0.2, "xd1_x": 2.0, "xd1_nn1": 0.1, "xd1_gn": 0.6,
                    "g0b": 2.0, "G0": 1.2, "cs": 2.5, "PDCR": 4.0, "L0": 1.5, "L1": 2.0}


def test_net_totals_count_coupling_on_both_nets():
    print("adding up the extracted case net by net")
    totals = cs.net_totals(case("crd_study_extracted.spice"))
    assert set(totals) == set(EXTRACTED_TOTALS)
    for net, femtofarads in EXTRACTED_TOTALS.items():
        assert totals[net] == pytest.approx(femtofarads * 1e-15, rel=1e-9, abs=0), net


@pytest.mark.parametrize("line", ["Cw20 xd0_x VSS", "Cw21 xd0_x VSS 1.0q", "Cx xd0_x VSS 1f"])
def test_net_totals_refuse_garbled_capacitors(line):
    print(f"refusing {line}")
    with pytest.raises(cs.StudyError):
        cs.net_totals(case("crd_study_extracted.spice") + line + "\n")


def test_net_totals_refuse_a_netlist_without_wiring():
    with pytest.raises(cs.StudyError):
        cs.net_totals("* nothing\n.subckt aardec_crpd G0 VSS\n.ends\n")


# Lumped schematic

def lumped_values(text):
    slice_ports, slice_devices = cs.subckt_devices(text, "aardec_crd")
    _, core_devices = cs.subckt_devices(text, "aardec_crpd")
    return slice_ports, slice_devices, core_devices


def test_lumped_cells_put_each_total_on_its_net():
    print("lumping the extracted case onto its schematic at 0.5 times")
    text = cs.lumped_cells(case("crd_study_schematic.spice"), case("crd_study_extracted.spice"), 0.5)
    slice_ports, slice_devices, core_devices = lumped_values(text)
    assert slice_ports == ["D", "PDCR", "LINE", "CS", "VDD", "VDDC", "VSS"]
    assert slice_devices["CLX"][:2] == (("X", "VSS"), "{cap_x}")
    assert slice_devices["CLGN"][:2] == (("GN", "VSS"), "{cap_gn}")
    assert slice_devices["CLNN1"][:2] == (("NN1", "VSS"), "{cap_nn1}")
    assert re.search(r"^\.subckt aardec_crd .* cap_\w+=0 cap_\w+=0 cap_\w+=0$", text, flags=re.M)

    # Read back each instance's parameters and each core capacitor
    for instance in ("xd0", "xd1"):
        line = re.search(rf"^{instance.upper()} .* aardec_crd (.*)$", text, flags=re.M).group(1)
        values = dict(word.split("=") for word in line.split())
        for net in ("x", "gn", "nn1"):
            assert float(values[f"cap_{net}"]) == pytest.approx(0.5e-15 * EXTRACTED_TOTALS[f"{instance}_{net}"],
                                                                 rel=1e-3, abs=0), (instance, net)
    core = {nodes[0]: float(model) for name, (nodes, model, _) in core_devices.items() if name.startswith("CT")}
    assert set(core) == {"G0B", "CS", "G0", "PDCR", "L0", "L1"}
    for net, value in core.items():
        key = net if net in EXTRACTED_TOTALS else net.lower()
        assert value == pytest.approx(0.5e-15 * EXTRACTED_TOTALS[key], rel=1e-3, abs=0), net


@pytest.mark.parametrize("change, case_name", [
    (lambda text: text.replace("Cw5 xd1_nn1 VSS 0.1f\n", ""), "a schematic net missing from the extraction"),
    (lambda text: text.replace(".ends", "Cw30 xd1_extra VSS 0.1f\n.ends"), "an extracted net the schematic lacks"),
    (lambda text: text.replace("xd1_gn", "xd2_gn"), "a net of a third slice"),
])
def test_lumped_cells_refuse_nets_that_do_not_match(change, case_name):
    print(f"refusing {case_name}")
    with pytest.raises(cs.StudyError):
        cs.lumped_cells(case("crd_study_schematic.spice"), change(case("crd_study_extracted.spice")), 0.5)


def test_lumped_cells_refuse_a_schematic_without_the_slice():
    schematic = case("crd_study_schematic.spice").replace("aardec_crd", "other_crd")
    with pytest.raises(cs.StudyError):
        cs.lumped_cells(schematic, case("crd_study_extracted.spice"), 0.5)


def test_series_nodes_reach_no_gate():
    print("finding the series nodes of the chosen core and the landed core")
    assert cs.series_nodes(cs.candidate_cells(cs.CANDIDATES["E"], budget=None)) == {"NN1", "NP1", "NS"}
    assert cs.series_nodes(cs.candidate_cells(cs.CANDIDATES["C0"], budget=None)) == \
        {"KN", "KP", "NI1", "NN1", "NN2", "NP1", "NS"}


# Share levels and settling

@pytest.mark.parametrize("levels, rising, falling", [
    (({0: 0.56, 1: 0.46}, {1: 0.52, 3: 0.50}), 0.46, 0.56),
    (({0: 0.52, 1: 0.50}, {1: 0.56, 3: 0.46}), 0.46, 0.56),
    (({0: 0.50, 1: 0.52}, {1: 0.46, 3: 0.56}), 0.52, 0.50),
])
def test_share_levels_take_the_worst_of_each_direction(levels, rising, falling):
    print(f"expecting lowest rising {rising} and highest falling {falling}")
    trace = steps()
    for step, step_levels in zip(trace, levels):
        step["levels"] = step_levels
    assert cs.share_levels(trace) == pytest.approx((rising, falling))


def test_share_levels_refuse_a_trace_without_changes():
    with pytest.raises(cs.StudyError):
        cs.share_levels(steps(((1, 1), (3, 3))))


def settling_waves(delays):
    """Lines that share to half supply and leave it at the PDCR fall, taking the given times to settle."""
    (rise_first, fall_first), (rise_second, fall_second) = delays
    time = grid()
    share = 0.5 * VDD

    # Reach 90% of the rise, or 10% of the fall, at the given time after the fall
    def line(points):
        return np.interp(time, [point[0] for point in points], [point[1] for point in points])
    first, second = CHANGES[0] + 7.5e-9, CHANGES[1] + 7.5e-9
    lines = {
        0: line([(0, VDD), (CHANGES[0], VDD), (CHANGES[0] + 0.1e-9, share), (first, share),
                 (first + fall_first / 0.8, 0)]),
        1: line([(0, 0), (CHANGES[0], 0), (CHANGES[0] + 0.1e-9, share), (first, share),
                 (first + rise_first / 0.8, VDD), (CHANGES[1], VDD), (CHANGES[1] + 0.1e-9, share), (second, share),
                 (second + fall_second / 0.8, 0)]),
        2: np.zeros_like(time),
        3: line([(0, 0), (CHANGES[1], 0), (CHANGES[1] + 0.1e-9, share), (second, share),
                 (second + rise_second / 0.8, VDD)]),
    }
    waves = {"time": time, "v(pdcrs)": pdcr(time)}
    waves.update({f"v(l{index})": values for index, values in lines.items()})
    return waves


@pytest.mark.parametrize("delays, worst", [
    (((0.8e-9, 1.2e-9), (0.6e-9, 0.5e-9)), 1.2e-9),
    (((0.6e-9, 0.5e-9), (0.8e-9, 1.2e-9)), 1.2e-9),
    (((1.4e-9, 0.3e-9), (0.6e-9, 0.5e-9)), 1.4e-9),
])
def test_settle_time_is_the_slower_line_of_the_worst_step(delays, worst):
    print(f"expecting {worst * 1e9:.1f} ns from the PDCR fall")
    assert cs.settle_time(settling_waves(delays), steps(), VDD) == pytest.approx(worst, abs=0.03e-9)


def test_settle_time_refuses_a_line_that_stays_shared():
    waves = settling_waves(((0.8e-9, 1.2e-9), (0.6e-9, 0.5e-9)))
    time = waves["time"]
    waves["v(l3)"] = np.where(time > 40e-9, 0.5 * VDD, 0)
    with pytest.raises(cs.StudyError):
        cs.settle_time(waves, steps(), VDD)


def test_settle_time_refuses_a_missing_pdcr_fall():
    waves = settling_waves(((0.8e-9, 1.2e-9), (0.6e-9, 0.5e-9)))
    waves["v(pdcrs)"] = np.where(waves["time"] > 17e-9, VDD, 0)
    with pytest.raises(cs.StudyError):
        cs.settle_time(waves, steps(), VDD)


# Hand-over waste

def meter_table(time, pulses):
    """Meter currents, each a list of (start, stop, amperes) pulses."""
    table = {"time": time}
    for line in range(4):
        for meter in ("vmp", "vmn", "vms"):
            table[f"i(v.xrec.xd{line}.{meter})"] = np.zeros_like(time)
    for (line, meter), segments in pulses.items():
        for start, stop, amperes in segments:
            table[f"i(v.xrec.xd{line}.{meter})"][(time >= start) & (time < stop)] += amperes
    return table


def waste(pulses, trace=None):
    time = grid()
    waves = {"time": time, "v(pdcrs)": pdcr(time)}
    return cs.handover_waste(waves, meter_table(time, pulses), trace or steps(), VDD)


def test_waste_start_is_the_overlap_of_switch_and_output_device():
    print("taking 4 uA for 1 ns through the new line's NMOS in the first step alone")
    change = CHANGES[0]
    start, end = waste({(1, "vms"): [(change + 0.2e-9, change + 1.5e-9, -10e-6)],
                        (1, "vmn"): [(change, change + 1.2e-9, 4e-6)]})
    assert start == pytest.approx(4e-6 * 1e-9 * VDD / 2 * 1e15, rel=0.02)
    assert end == pytest.approx(0, abs=1e-6)


def test_waste_start_counts_the_old_line_pmos():
    print("feeding 3 uA for 0.5 ns through the old line's PMOS into its switch in both steps")
    pulses = {(0, "vmp"): [(CHANGES[0], CHANGES[0] + 0.5e-9, 3e-6)],
              (0, "vms"): [(CHANGES[0], CHANGES[0] + 1e-9, 20e-6)],
              (1, "vmp"): [(CHANGES[1], CHANGES[1] + 0.5e-9, 3e-6)],
              (1, "vms"): [(CHANGES[1], CHANGES[1] + 1e-9, 20e-6)]}
    start, _ = waste(pulses)
    assert start == pytest.approx(3e-6 * 0.5e-9 * VDD * 1e15, rel=0.02)


@pytest.mark.parametrize("sign, expected", [(-1, 2e-6 * 1e-9 * VDD * 1e15), (1, 0.0)])
def test_waste_end_is_charge_into_the_falling_line(sign, expected):
    print(f"driving {sign * 2} uA through the old line's switch after each PDCR fall")
    pulses = {(old, "vms"): [(change + 7.6e-9, change + 8.6e-9, sign * 2e-6)]
              for change, old in zip(CHANGES, (0, 1))}
    start, end = waste(pulses)
    assert end == pytest.approx(expected, rel=0.02, abs=1e-6)
    assert start == pytest.approx(0, abs=1e-6)


def test_waste_leaves_out_charge_after_the_window():
    pulses = {(old, "vms"): [(change + 7.5e-9 + 2.5e-9, change + 7.5e-9 + 4e-9, -2e-6)]
              for change, old in zip(CHANGES, (0, 1))}
    assert waste(pulses) == pytest.approx((0, 0), abs=1e-6)


def test_waste_leaves_out_the_new_line_at_the_end():
    pulses = {(new, "vms"): [(change + 7.6e-9, change + 8.6e-9, -2e-6)] for change, new in zip(CHANGES, (1, 3))}
    assert waste(pulses)[1] == pytest.approx(0, abs=1e-6)


def test_waste_refuses_missing_meters():
    time = grid()
    meters = meter_table(time, {})
    del meters["i(v.xrec.xd3.vmn)"]
    with pytest.raises(KeyError):
        cs.handover_waste({"time": time, "v(pdcrs)": pdcr(time)}, meters, steps(), VDD)


# Rising nets

def test_rise_is_the_largest_climb_over_an_earlier_sample():
    assert cs.rise(np.array([0.2, 1.0, 0.1, 0.7, 0.4])) == pytest.approx(0.8)
    assert cs.rise(np.array([1.2, 0.9, 0.3, 0.0])) == pytest.approx(0.0)
    assert cs.rise(np.array([0.0, 0.3, 0.1, 1.1])) == pytest.approx(1.1)


def rising_case():
    time = grid()
    names = {(1, "X"): "xrec.xd1.x", (0, "X"): "xrec.xd0.x", (0, "GN"): "xrec.xd0.gn", (3, "S"): "xrec.xd3.s",
             (2, "S"): "xrec.xd2.s", (1, "NN1"): "xrec.xd1.nn1", (None, "CS"): "xrec.cs", (1, "LINE"): "l1"}
    nodes = {"time": time}
    for node in names.values():
        nodes[f"v({node})"] = np.zeros_like(time)

    # First step 0 to 1, second 1 to 3
    nodes["v(xrec.xd1.x)"] = ramp(time, 20e-9, 21e-9, 0, VDD) - ramp(time, 40e-9, 41e-9, 0, VDD)
    nodes["v(xrec.xd0.x)"] = VDD - ramp(time, 20e-9, 21e-9, 0, VDD)
    nodes["v(xrec.xd0.gn)"] = ramp(time, 27e-9, 28e-9, 0, VDD)
    nodes["v(xrec.xd3.s)"] = ramp(time, 40e-9, 41e-9, 0, 0.5 * VDD)
    nodes["v(xrec.xd2.s)"] = ramp(time, 20e-9, 21e-9, 0, VDD)
    nodes["v(xrec.xd1.nn1)"] = ramp(time, 40e-9, 41e-9, 0, VDD)
    nodes["v(xrec.cs)"] = ramp(time, 20e-9, 21e-9, 0, VDD) - ramp(time, 30e-9, 31e-9, 0, VDD)
    nodes["v(l1)"] = nodes["v(xrec.xd1.x)"]
    return nodes, names


def test_rising_nets_count_each_group_per_changing_step():
    print("counting rises in two changing steps")
    nodes, names = rising_case()
    counts, seen, total = cs.rising_nets(nodes, names, steps(), VDD, series={"NN1"})
    assert total == 2
    assert counts == pytest.approx({"slice": 1.0, "series": 0.5, "shared": 0.5})
    assert seen == {("new", "X"): 1, ("old", "GN"): 1, ("old", "NN1"): 1, ("shared", "CS"): 1}
    assert cs.rise_names(seen, total, ("new", "old"), {"X", "GN"}) == "X (new) 1/2, GN (old) 1/2"
    assert cs.rise_names(seen, total, ("shared",)) == "CS 1/2"


def test_rising_nets_skip_steps_that_leave_pair_0_alone():
    nodes, names = rising_case()
    trace = steps() + [{"change": 50e-9, "old": 3, "new": 3, "levels": {}}]
    counts, _, total = cs.rising_nets(nodes, names, trace, VDD, series={"NN1"})
    assert total == 2 and counts["slice"] == pytest.approx(1.0)


def test_rising_nets_refuse_a_missing_node():
    nodes, names = rising_case()
    del nodes["v(xrec.xd0.gn)"]
    with pytest.raises(KeyError):
        cs.rising_nets(nodes, names, steps(), VDD)


def test_rising_nets_refuse_a_short_run():
    nodes, names = rising_case()
    short = nodes["time"] < 30e-9
    nodes = {name: values[short] for name, values in nodes.items()}
    with pytest.raises(cs.StudyError):
        cs.rising_nets(nodes, names, steps(), VDD)


# Energies

def test_energies_are_recycling_over_peer():
    trace = [{"vline": 70e-15, "vctrl": 20e-15, "vpdcr": 10e-15, "vpeer": 160e-15},
             {"vline": 80e-15, "vctrl": 30e-15, "vpdcr": 10e-15, "vpeer": 180e-15}]
    result = cs.energies(trace)
    assert result["vline"] == pytest.approx(75) and result["vpeer"] == pytest.approx(170)
    assert result["ratio"] == pytest.approx(110 / 170)


def test_energies_refuse_a_peer_without_energy():
    with pytest.raises(cs.StudyError):
        cs.energies([{"vline": 70e-15, "vctrl": 20e-15, "vpdcr": 10e-15, "vpeer": 0.0}])
