"""Tests of the deadline-sized peer's measurements"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import crd_study as cs  # noqa: E402
import peer_deadline as pd  # noqa: E402

VDD = 1.08


def peer():
    return cs.peer_netlist((CASES / "peer_extracted.spice").read_text(), "peer_extracted.spice")


def devices(netlist):
    """Parameters of every transistor by name."""
    found = {}
    for line in netlist.splitlines():
        if re.match(r"X\S+ .* sg13_lv_[np]mos ", line):
            fields = line.split()
            found[fields[0]] = (fields[1:6], dict(word.split("=") for word in fields[6:]))
    return found


# Output inverters

def test_narrowing_scales_the_four_output_inverters_alone():
    print("narrowing the case's output inverters to 1 um over 0.5 um")
    before, after = devices(peer()), devices(pd.narrow_outputs(peer(), 1e-6))
    assert before.keys() == after.keys()
    changed = 0
    for name, (nodes, words) in before.items():
        new_nodes, new_words = after[name]
        assert new_nodes == nodes
        if {nodes[0], nodes[2]} & set(pd.LINES):
            changed += 1
            wide = 3e-6 if nodes[4] == "sg13_lv_pmos" else 1.5e-6
            assert cs.spice_value(new_words["w"]) == pytest.approx(wide / 3, rel=1e-6)
            for key in ("ad", "as", "pd", "ps"):
                assert cs.spice_value(new_words[key]) == pytest.approx(cs.spice_value(words[key]) / 3, rel=1e-5)
            assert new_words["l"] == words["l"]
        else:
            assert new_words == words
    assert changed == 8


def test_narrowing_keeps_the_wiring():
    narrowed = pd.narrow_outputs(peer(), 0.5e-6)
    assert re.findall(r"^Cw.*$", narrowed, flags=re.M) == re.findall(r"^Cw.*$", peer(), flags=re.M)
    assert cs.peer_netlist(narrowed, "narrowed").count("\n") == peer().count("\n")


@pytest.mark.parametrize("change, case_name", [
    (lambda text: text.replace("w=3u", "w=2u", 1), "an output PMOS that is not the drawn 3 um"),
    (lambda text: re.sub(r"^(X\d+ L2 lb2 VSS VSS sg13_lv_nmos .*)$", "", text, flags=re.M), "a line without its NMOS"),
    (lambda text: re.sub(r"(L3 lb3 VDD VDD sg13_lv_pmos .*) w=3u", r"\1", text), "an output device without a width"),
])
def test_narrowing_refuses_a_peer_not_drawn_as_expected(change, case_name):
    print(f"refusing {case_name}")
    text = change(peer())
    assert text != peer()
    with pytest.raises(pd.DeadlineError):
        pd.narrow_outputs(text, 1e-6)


def test_narrowing_refuses_a_finger_below_the_minimum():
    fingered = peer().replace("w=1.5u l=0.13u", "w=1.5u l=0.13u ng=4")
    pd.narrow_outputs(fingered, 1.5e-6)
    with pytest.raises(pd.DeadlineError):
        pd.narrow_outputs(fingered, 1e-6)


# Line delays

def waves(edges, lines, stop=60e-9, step=5e-12):
    """Address sources from (time, bit, level) edges and peer lines from (index, points) ramps."""
    time = np.arange(0, stop, step)
    table = {"time": time}
    for bit in range(2):
        points = [(0.0, 0.0)]
        for at, edge_bit, level in edges:
            if edge_bit == bit:
                points += [(at, points[-1][1]), (at + 50e-12, level * VDD)]
        table[f"v(g{bit}s)"] = np.interp(time, *zip(*points))
    for index in range(4):
        points = lines.get(index, [(0.0, 0.0)])
        table[f"v(p{index})"] = np.interp(time, *zip(*points))
    return table


def one_change(rise_start, rise_time, fall_start, fall_time):
    """Code 0 to 1 at 20 ns: line 1 rises and line 0 falls, each a linear ramp."""
    return waves([(20e-9, 0, 1)], {
        0: [(0.0, VDD), (fall_start, VDD), (fall_start + fall_time, 0.0)],
        1: [(0.0, 0.0), (rise_start, 0.0), (rise_start + rise_time, VDD)],
    })


def test_delay_is_the_slower_line_from_the_address_edge():
    print("line 1 at 90% 1.375 ns and line 0 at 10% 1.175 ns after the edge at 20.025 ns")
    delays = pd.line_delays(one_change(20.5e-9, 1e-9, 20.3e-9, 1e-9), VDD)
    assert delays == [pytest.approx(1.375e-9, abs=10e-12)]


def test_delay_takes_a_slow_falling_line():
    print("line 0 falling slowly to 10% 2.335 ns after the edge")
    delays = pd.line_delays(one_change(20.1e-9, 0.5e-9, 20.2e-9, 2.4e-9), VDD)
    assert delays == [pytest.approx(2.335e-9, abs=10e-12)]


def test_delay_of_every_changing_access():
    print("codes 0, 1, 3, 3: two changes and an access that keeps the code")
    table = waves([(20e-9, 0, 1), (40e-9, 1, 1)], {
        0: [(0.0, VDD), (20.2e-9, VDD), (20.4e-9, 0.0)],
        1: [(0.0, 0.0), (20.2e-9, 0.0), (20.4e-9, VDD), (40.5e-9, VDD), (41.5e-9, 0.0)],
        3: [(0.0, 0.0), (40.2e-9, 0.0), (42.2e-9, VDD)],
    }, stop=80e-9)
    delays = pd.line_delays(table, VDD)
    assert delays == [pytest.approx(0.355e-9, abs=10e-12), pytest.approx(1.975e-9, abs=10e-12)]


def test_line_that_never_swings_reads_infinite():
    table = one_change(20.5e-9, 1e-9, 20.3e-9, 1e-9)
    table["v(p1)"] = np.minimum(table["v(p1)"], 0.85 * VDD)
    assert pd.line_delays(table, VDD) == [math.inf]


def test_delay_refuses_a_missing_line():
    table = one_change(20.5e-9, 1e-9, 20.3e-9, 1e-9)
    del table["v(p2)"]
    with pytest.raises(pd.DeadlineError):
        pd.line_delays(table, VDD)


def test_delay_refuses_a_run_without_a_change():
    with pytest.raises(pd.DeadlineError):
        pd.line_delays(waves([], {}), VDD)


# Choice and command

def test_smallest_width_that_meets_the_deadline():
    delays = {3e-6: 1.0e-9, 1.5e-6: 1.4e-9, 1e-6: 2.5e-9, 0.75e-6: 2.6e-9, 0.5e-6: math.inf}
    assert pd.smallest_width(delays) == 1e-6
    with pytest.raises(pd.DeadlineError):
        pd.smallest_width({3e-6: 2.6e-9, 1e-6: math.inf})


@pytest.mark.parametrize("text", [None, "", "* not a peer\n", (ROOT / "spice" / "aardec_pd.spice").read_text()])
def test_command_fails_on_a_missing_or_garbled_peer(tmp_path, monkeypatch, capsys, text):
    print("running the command on a bad peer netlist")
    path = tmp_path / "aardec_pd.spice"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(pd, "base_runs", lambda jobs: pytest.fail("simulated a bad peer"))
    assert pd.main(["--peer", str(path), "--jobs", "1"]) == 1
    assert "peer_deadline:" in capsys.readouterr().err


def test_narrowing_leaves_out_fingers_below_the_minimum():
    print("narrowing an output inverter drawn as four separate fingers")
    text = peer()
    fingered = []
    for line in text.splitlines():
        match = re.fullmatch(r"(X\d+) (L\d) (lb\d) (VDD|VSS) (VDD|VSS) (sg13_lv_[np]mos) (.*)", line)
        if not match:
            fingered.append(line)
            continue
        words = dict(word.split("=") for word in match.group(7).split())
        for finger in range(4):
            quarter = {key: f"{cs.spice_value(value) / 4:.6g}" if key in ("w", "ad", "as", "pd", "ps") else value
                       for key, value in words.items()}
            fingered.append(f"{match.group(1)}f{finger} {' '.join(match.group(i) for i in range(2, 7))} "
                            + " ".join(f"{key}={value}" for key, value in quarter.items()))
    narrowed = devices(pd.narrow_outputs("\n".join(fingered) + "\n", 0.5e-6))
    outputs = [(nodes, words) for nodes, words in narrowed.values() if {nodes[0], nodes[2]} & set(pd.LINES)]
    for line in pd.LINES:
        for kind, total, kept in (("sg13_lv_pmos", 0.5e-6, 3), ("sg13_lv_nmos", 0.25e-6, 1)):
            widths = [cs.spice_value(words["w"]) for nodes, words in outputs
                      if nodes[4] == kind and line in (nodes[0], nodes[2])]
            assert len(widths) == kept
            assert sum(widths) == pytest.approx(total, rel=1e-5)
            assert min(widths) >= pd.MIN_WIDTH * (1 - 1e-6)
