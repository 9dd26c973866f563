# Tests of the extracted net table

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import net_table  # noqa: E402


def netlist(extra=""):
    """Every budgeted net at 1 fF to VSS, plus extra lines."""
    lines = []
    for _, kind, key, _ in net_table.BUDGETS:
        for net in net_table.instances(kind, key):
            lines.append(f"Cw{len(lines)} {net} VSS 1f")
    return "\n".join(lines) + "\n" + extra


def row(rows, name):
    return next(r for r in rows if r[0] == name)


def test_coupling_counts_on_both_nets():
    print("checking coupling on both nets")
    totals = net_table.net_totals("Cw0 xd0_x d0 0.5f\nCw1 xd0_x VSS 0.25f\n")
    assert totals["xd0_x"] == pytest.approx(0.75e-15)
    assert totals["d0"] == pytest.approx(0.5e-15)
    assert "vss" not in totals


def test_table_takes_worst_slice_in_either_order():
    print("checking the worst slice")
    for extra in ("Cw900 xd1_gn VSS 2f\nCw901 xd3_gn VSS 0.5f\n", "Cw900 xd3_gn VSS 0.5f\nCw901 xd1_gn VSS 2f\n"):
        name, kind, low, high, budget = row(net_table.table(net_table.net_totals(netlist(extra))), "GN")
        assert (low, high, budget) == pytest.approx((1.0, 3.0, 1.2))


def test_units_and_routes():
    print("checking units")
    totals = net_table.net_totals(netlist("Cw900 PDCR G0 1.5e-15\nCw901 cs VSS 0.002p\n"))
    rows = net_table.table(totals)
    assert row(rows, "PDCR")[3] == pytest.approx(2.5)
    assert row(rows, "G0")[3] == pytest.approx(2.5)
    assert row(rows, "CS")[3] == pytest.approx(3.0)
    assert row(rows, "X")[3] == pytest.approx(1.0)


def test_budgets():
    print("checking the budgets")
    budgets = {name: budget for name, _, _, budget in net_table.BUDGETS}
    assert budgets["X"] == budgets["D"] == 1.5
    assert budgets["GN"] == budgets["S"] == budgets["GP"] == 1.2
    assert budgets["NN1"] == budgets["NP1"] == budgets["NS"] == 0.15
    assert budgets["CS"] == 2.5
    for name in ("G0", "G1", "G0B", "G1B", "PDCR", "PDCRB"):
        assert budgets[name] == 3.0


def test_missing_net_fails():
    print("checking a missing net")
    text = "\n".join(line for line in netlist().splitlines() if " xd2_s " not in line)
    with pytest.raises(net_table.TableError):
        net_table.table(net_table.net_totals(text))


def test_garbled_input_fails(tmp_path):
    print("checking garbled input")
    with pytest.raises(net_table.TableError):
        net_table.net_totals("Cw0 xd0_x VSS lots\n")
    with pytest.raises(net_table.TableError):
        net_table.net_totals("Cw0 xd0_x VSS\n")
    with pytest.raises(net_table.TableError):
        net_table.net_totals("* no capacitors\n")
    with pytest.raises(net_table.TableError):
        net_table.net_totals("Cw0 xd0_x VSS -0.2f\n")
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert net_table.main([str(empty)]) == 1
    assert net_table.main([str(tmp_path / "absent.spice")]) == 1


def test_main_prints_verdicts(tmp_path, capsys):
    print("checking the printed table")
    path = tmp_path / "core.spice"
    path.write_text(netlist("Cw900 xd0_gp VSS 0.5f\n"))
    assert net_table.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    gp = next(line for line in lines if line.startswith("| GP "))
    assert "1.00 to 1.50" in gp and "| no " in gp
    x = next(line for line in lines if line.startswith("| X "))
    assert "| yes " in x


def peer_netlist(cell):
    lines = []
    for _, kind, key, _ in net_table.CELL_BUDGETS[cell]:
        for net in net_table.instances(kind, key):
            lines.append(f"Cw{len(lines)} {net} VSS 1f")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("cell", ["aardec_pd", "aardec_pd_en"])
def test_peer_tables(cell):
    print(f"checking the table of {cell}")
    extra = "Cw900 lb2 VSS 1.5f\nCw901 G0B g1 0.5f\n"
    rows = net_table.table(net_table.net_totals(peer_netlist(cell) + extra), cell)
    assert row(rows, "LB")[2:] == pytest.approx((1.0, 2.5, 1.5))
    assert row(rows, "G0B")[3] == row(rows, "G1")[3] == pytest.approx(1.5)
    assert {r[0] for r in rows} >= {"G0", "G1", "G0B", "G1B", "LB", "L"}
    assert ("EN" in {r[0] for r in rows}) == (cell == "aardec_pd_en")


def test_peer_table_refuses_a_core_netlist():
    print("checking a netlist of the wrong cell")
    with pytest.raises(net_table.TableError, match="missing"):
        net_table.table(net_table.net_totals(netlist()), "aardec_pd")


def test_unknown_cell_fails(tmp_path, capsys):
    print("checking an unknown cell")
    path = tmp_path / "cell.spice"
    path.write_text(peer_netlist("aardec_pd"))
    with pytest.raises(SystemExit):
        net_table.main([str(path), "--cell", "nokit_pd"])
