# Recycling 2-to-4 predecoder layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aardec_layout import (Cell, Device, Drawing, build_dummy, move_to_origin, nm, slice_trans,  # noqa: E402
                           slice_y, write_lef)

# Share switch, kept equal to wsw and lsw of spice/aardec_crd.spice
SHARE_W = 1.05
SHARE_L = 0.35

# Slice frame in um, VSS rail at 0 and the VDDC and VDD rail at PITCH
# Odd slices are mirrored, so neighbours share their rails and the n-well.
PITCH = 4.0
N_ROW = 0.45            # bottom of the NMOS diffusion
P_ROW = PITCH - 0.75    # bottom of the minimum PMOS diffusion
N_PAD = N_ROW + 0.15
P_PAD = P_ROW + 0.15
LEVELS = [1.0, 1.4, 1.8, 2.2, 2.6, 3.0]
NWELL_Y = P_ROW - 0.31
L1, L2, L3, L4, L5, L6 = LEVELS

# Columns of the slice
# The decoder and the latch input gate share diffusion on D. The NAND and NOR of X and D share
# one diffusion (gates X D X D) right of the gap that holds the PDCRB and PDCR routes.
GATE_X = 4.15           # left edge of the NAND-NOR pair
SWITCH_GATE_X = 7.0     # GN to S inverter
PAIR_P_ROW = 1.4        # PMOS of the NAND-NOR pair, over a short channel
PAIR_P_PAD = PAIR_P_ROW + 0.15
X_LEVEL = 1.11          # X gates, contacted in the pair's channel
SWITCH_P_ROW = 1.8      # its PMOS, brought down to shorten the GN gate
DRIVER_X = 8.25         # output inverter
GP_DROP = DRIVER_X + 0.05
SHARE_X = DRIVER_X + 1.02
CS_X = SHARE_X + 0.88
LINE_X = DRIVER_X + 0.66

# Vertical routes on Metal3, each over the column of gates that it feeds
# G0 and G0B feed the first decoder input of alternate slices and run side by side over the middle
# slices, G1 and G1B feed the second input and share one track split at the G1 inverter.
# PDCR and PDCRB run between the latch and the NAND-NOR pair, 1.5 um apart, because at 0.6 um
# they coupled 1.2 fF to each other.
ROUTE_X = {"G0": -1.1, "G0B": -0.4, "G1": 0.7, "G1B": 0.7, "PDCRB": 2.4, "PDCR": 3.9}

# Input inverters left of the decoders, inside the span of the gates that they feed
# The G1 complement takes its input just above the NMOS row and gives G1B on a track between L5
# and L6, since on L2 and L4 they ran either side of line 2's G0 tap on L3.
INVERTER_X = -1.9
G1_IN = L1 + 0.1
G1_OUT = L5 - 0.1

STRAP_X = {"VSS": -3.85, "VDDC": -3.3, "VDD": CS_X + 1.6}
LEFT, RIGHT = -4.15, CS_X + 1.95
VDDC_END, VDD_START = 7.75, 8.05
PTAP_END = DRIVER_X - 0.32
NWELL_LEFT = -2.5


class Slice(Cell):
    def via_stack(self, x, y):
        """Metal1 landing up to a Metal3 route."""
        self.draw.via12(x, y)

    def strap_via(self, x, y):
        """Via1 on a diffusion pad, with a Metal1 landing wide enough for the via."""
        self.draw.rect("metal1", x, y, 0.35, 0.26)
        self.draw.via(1, x, y)

    def series_node(self, x, y, rail_y):
        """Metal1 over a series node, up to the minimum area, grown away from its rail."""
        # Grown towards the rail, each series node carried 0.16 fF against its budget of 0.15 fF.
        outer = y + 0.13 if rail_y > y else y - 0.13
        inner = outer - 0.375 if rail_y > y else outer + 0.375
        self.draw.box("metal1", x - 0.12, inner, x + 0.12, outer)


# Line slice

def build_slice(layout):
    """One line driver with its decoder, drawn once and placed four times."""
    slice_ = Slice(layout, "aardec_crpd_slice")
    draw = slice_.draw

    # Place the columns
    n, p = {}, {}
    for name, x in [("MNA", 0.0), ("MNB", 0.57), ("MTN", 1.14)]:
        n[name] = slice_.place(Device("nmos", x), N_ROW)
    for name, x in [("MPA", 0.0), ("MPB", 0.57), ("MTP", 1.14)]:
        p[name] = slice_.place(Device("pmos", x), P_ROW)
    for index, (lower, upper) in enumerate([("MNP1", "MPP1"), ("MNP2", "MPP2"), ("MNN1", "MPN1"), ("MNN2", "MPN2")]):
        x = GATE_X + 0.57 * index
        n[lower] = slice_.place(Device("nmos", x), N_ROW)
        p[upper] = slice_.place(Device("pmos", x), PAIR_P_ROW)
    n["MNS"] = slice_.place(Device("nmos", SWITCH_GATE_X), N_ROW)
    p["MPS"] = slice_.place(Device("pmos", SWITCH_GATE_X, l=0.25), SWITCH_P_ROW)
    n["MNL"] = slice_.place(Device("nmos", DRIVER_X, w=0.6), N_ROW)
    n["MSN"] = slice_.place(Device("nmos", SHARE_X, w=SHARE_W, l=SHARE_L), N_ROW)
    p["MPL"] = slice_.place(Device("pmos", DRIVER_X, w=1.2, ng=2), PITCH - 0.45 - 0.6)

    # Draw the rails, the substrate ties and the n-well
    slice_.rail(0.0, LEFT, RIGHT, ptap=(LEFT + 0.1, PTAP_END))
    slice_.rail(PITCH, LEFT, VDDC_END)
    slice_.rail(PITCH, VDD_START, RIGHT, ntap=(DRIVER_X + 1.63, DRIVER_X + 2.33))
    draw.box("nwell", NWELL_LEFT, NWELL_Y, RIGHT - 0.05, PITCH + 0.5)
    draw.box("nwell", GATE_X - 0.31, PAIR_P_ROW - 0.31, GATE_X + 2.58 + 0.31, NWELL_Y)
    draw.box("nwell", SWITCH_GATE_X - 0.31, SWITCH_P_ROW, SWITCH_GATE_X + 1.3, NWELL_Y)

    # Merge the p-implant of the output inverter with the PMOS row and with its mirror
    draw.box("psd", SWITCH_GATE_X + 0.5, P_ROW - 0.225, DRIVER_X + 1.5, PITCH + 0.3)

    # Run shared gates straight through the channel, each to its contact level
    # The pair's PMOS row sits 0.65 um above its NMOS row. X is contacted in that channel and D
    # above the PMOS row, on the D track.
    shared = [("MNA", "MPA", L3), ("MNB", "MPB", L4), ("MNP1", "MPP1", X_LEVEL), ("MNN1", "MPN1", X_LEVEL),
              ("MNS", "MPS", L2)]
    for lower, upper, level in shared:
        x = n[lower].gate_x()
        slice_.poly(x, n[lower].top() - 0.01, p[upper].bottom() + 0.01)
        slice_.contact(x, level)
    for lower, upper in [("MNP2", "MPP2"), ("MNN2", "MPN2")]:
        slice_.poly(n[lower].gate_x(), n[lower].top() - 0.01, p[upper].bottom() + 0.01)
        slice_.gate(p[upper], L4)
    slice_.poly(p["MPS"].gate_x(), L2, p["MPS"].bottom() + 0.01, p["MPS"].l)

    # Contact the split gates of the latch input gate
    slice_.gate(n["MTN"], L1)
    slice_.gate(p["MTP"], L6)

    # Contact the output inverter and the share switch
    slice_.gate(n["MNL"], L2)
    slice_.gate(n["MSN"], L3)
    mpl = p["MPL"]
    for finger in range(2):
        slice_.poly(mpl.gate_x(finger), L5, mpl.bottom() + 0.01)
    draw.box("gatpoly", mpl.gate_x(0) - 0.065, L5 - 0.15, mpl.gate_x(1) + 0.065, L5 + 0.15)
    slice_.contact(mpl.gate_x(0), L5)

    # Tie sources to the rails
    pads = [GATE_X + 0.15 + 0.57 * index for index in range(5)]
    for x in [0.72, pads[2], pads[4], n["MNS"].pad_x(0), n["MNL"].pad_x(0)]:
        slice_.to_rail(x, N_PAD, 0.0)
    slice_.to_rail(0.15, P_PAD, PITCH)
    for x in [mpl.pad_x(0), mpl.pad_x(2)]:
        slice_.to_rail(x, P_ROW, PITCH)

    # Cover the series nodes NS, NP1 and NN1
    slice_.series_node(0.72, P_PAD, PITCH)
    draw.rect("metal1", pads[1], N_PAD, 0.35, 0.26)
    slice_.series_node(pads[3], PAIR_P_PAD, 0.0)

    # Tie the pair's PMOS sources to VDDC on Metal2, over the D track
    # The left tie's via sits 0.06 um right of its pad, and the tie steps right over the D track,
    # to keep its Metal2 0.5 um from the PDCR tap's.
    tie_x, tie_step = pads[0] + 0.06, pads[0] + 0.35
    slice_.strap_via(tie_x, PAIR_P_PAD)
    draw.box("metal2", tie_x - 0.1, PAIR_P_PAD - 0.145, tie_x + 0.1, L5 + 0.1)
    draw.box("metal2", tie_x - 0.1, L5 - 0.1, tie_step + 0.1, L5 + 0.1)
    draw.box("metal2", tie_step - 0.1, L5 - 0.1, tie_step + 0.1, PITCH + 0.145)
    draw.via(1, tie_step, PITCH)
    slice_.strap_via(pads[2], PAIR_P_PAD)
    draw.vwire("metal2", pads[2], PAIR_P_PAD, PITCH)
    draw.via(1, pads[2], PITCH)

    # Join D on Metal2: both decoder outputs in the NMOS row, then up the decoder's left edge
    # and over on L6 to the PMOS row
    # A strap at the D pad ran beside the X strap over the whole channel, with 0.13 fF more of X to D.
    for x, y in [(0.15, N_PAD), (1.29, N_PAD), (1.29, P_PAD)]:
        slice_.strap_via(x, y)
    draw.box("metal2", 0.05, N_PAD - 0.1, 1.435, N_PAD + 0.1)
    draw.box("metal2", 0.05, N_PAD - 0.145, 0.25, L6 + 0.1)
    draw.box("metal2", 0.05, L6 - 0.1, 1.39, L6 + 0.1)
    draw.vwire("metal2", 1.29, L5, P_PAD)
    draw.box("metal2", 1.145, L5, 1.435, L6)

    # Join X on Metal2 between the two halves of the latch input gate
    for y in (N_PAD, P_PAD):
        slice_.strap_via(1.86, y)
    draw.vwire("metal2", 1.86, N_PAD, P_PAD)

    # Carry X over the PDCR and PDCRB taps on Metal2, then to its gates in the pair's channel
    # On Metal1 it ran beside the PDCRB tap, with 0.35 fF between the two in each slice.
    x_track = L2 + 0.2
    x_drop = GATE_X - 0.35
    draw.vwire("metal2", 1.86, x_track, x_track)
    draw.hwire("metal2", 1.86, x_drop, x_track)
    draw.via1(x_drop, x_track)
    draw.box("metal1", x_drop - 0.145, X_LEVEL - 0.08, x_drop + 0.145, x_track + 0.105)
    draw.hwire("metal1", x_drop, n["MNN1"].gate_x(), X_LEVEL, 0.16, end=0.145)

    # Run D on L4, under the PDCR tap on L6, to its gates above the pair's PMOS row
    d_down = 1.515
    draw.via1(1.29, L5)
    draw.hwire("metal1", 1.29, d_down, L5, 0.16, end=0.08)
    draw.vwire("metal1", d_down, L4, L5, 0.16, end=0.08)
    draw.hwire("metal1", d_down, n["MNN2"].gate_x(), L4, 0.16, end=0.13)

    # Tap PDCRB and PDCR for their routes
    for name, level in [("PDCRB", L1), ("PDCR", L6)]:
        draw.hwire("metal1", n["MTN"].gate_x(), ROUTE_X[name], level, 0.16, end=0.13)
        slice_.via_stack(ROUTE_X[name], level)

    # Take GP from the NAND's NMOS output to its PMOS output on Metal2
    gp_n, gp_p = pads[0], pads[1]
    slice_.strap_via(gp_n, N_PAD)
    draw.hwire("metal2", gp_n, gp_p, N_PAD)
    draw.vwire("metal2", gp_p, N_PAD, PAIR_P_PAD)

    # Carry GP on Metal3 over the pair's ties and S to the output PMOS on L5
    draw.rect("metal1", gp_p, PAIR_P_PAD, 0.26, 0.35)
    draw.via12(gp_p, PAIR_P_PAD)
    draw.hwire("metal3", gp_p, GP_DROP, PAIR_P_PAD)
    draw.vwire("metal3", GP_DROP, PAIR_P_PAD, L5)
    draw.via12(GP_DROP, L5)
    draw.hwire("metal1", GP_DROP, mpl.gate_x(0), L5, 0.16, end=0.08)

    # Take GN from the NOR's NMOS output to its PMOS output on Metal2
    gn_n, gn_p = pads[3], pads[4]
    slice_.strap_via(gn_n, N_PAD)
    slice_.strap_via(gn_p, PAIR_P_PAD)
    draw.hwire("metal2", gn_n, gn_p, N_PAD)
    draw.vwire("metal2", gn_p, N_PAD, PAIR_P_PAD)

    # Run GN on L2, against its PMOS pad, to the switch-gate inverter and the output NMOS
    draw.hwire("metal1", gn_p, n["MNL"].gate_x(), L2, 0.16, end=0.13)

    # Tie the switch-gate PMOS to VDDC on Metal2, over GP on L5
    switch_pad = SWITCH_P_ROW + 0.15
    slice_.strap_via(p["MPS"].x + 0.15, switch_pad)
    draw.vwire("metal2", p["MPS"].x + 0.15, switch_pad, PITCH)
    draw.via(1, p["MPS"].x + 0.15, PITCH)

    # Join S between the inverter's outputs and run it on L3 to the share switch
    # S stays on Metal2 up to the line strap, since on Metal1 it ran beside GN on L2 for 1.2 um.
    s_n, s_p = n["MNS"].pad_x(1), p["MPS"].x + 0.84
    s_drop = LINE_X - 0.46
    slice_.strap_via(s_n, N_PAD)
    slice_.strap_via(s_p, switch_pad)
    draw.vwire("metal2", s_n, N_PAD, switch_pad)
    draw.box("metal2", s_n - 0.1, switch_pad - 0.105, s_p + 0.145, switch_pad + 0.105)
    draw.hwire("metal2", s_n, s_drop, L3)
    draw.via1(s_drop, L3)
    draw.hwire("metal1", s_drop, n["MSN"].gate_x(), L3, 0.16, end=0.13)

    # Join the output inverter and the switch on the line
    line_y = N_ROW + 0.3
    draw.box("metal1", LINE_X - 0.08, line_y - 0.15, n["MSN"].pad_x(0) + 0.08, line_y + 0.15)
    draw.rect("metal1", LINE_X, line_y, 0.29, 0.3)
    draw.via(1, LINE_X, line_y)
    top_y = PITCH - 0.45 - 0.3
    draw.rect("metal1", LINE_X, top_y, 0.29, 0.3)
    draw.via(1, LINE_X, top_y)
    draw.vwire("metal2", LINE_X, line_y, top_y)

    # Put the switch source on a Metal2 landing for the share bus
    cs_y = N_ROW + SHARE_W / 2
    draw.rect("metal1", CS_X, cs_y, 0.29, 0.3)
    draw.via(1, CS_X, cs_y)
    draw.rect("metal2", CS_X, cs_y, 0.26, 0.56)

    ports = {"GA": (n["MNA"].gate_x(), L3), "GB": (n["MNB"].gate_x(), L4),
             "PDCRB": (n["MTN"].gate_x(), L1), "PDCR": (p["MTP"].gate_x(), L6),
             "LINE": (LINE_X, (line_y + top_y) / 2), "CS": (CS_X, cs_y)}
    return slice_.cell, ports


# Input inverters and PDCR complement

def build_complement(layout):
    """PDCR complement in a slice's gap, with its outputs under the PDCRB route and its gate on
    the slice's PDCR tap."""
    complement = Slice(layout, "aardec_crpd_inv_pdcr")
    x0 = ROUTE_X["PDCRB"] - 0.15
    nmos = complement.place(Device("nmos", x0), N_ROW)
    pmos = complement.place(Device("pmos", x0), P_ROW)
    gate_x = nmos.gate_x()
    complement.poly(gate_x, nmos.top() - 0.01, pmos.bottom() + 0.01)
    complement.contact(gate_x, L6)
    complement.to_rail(x0 + 0.72, N_PAD, 0.0)
    complement.to_rail(x0 + 0.72, P_PAD, PITCH)

    # Join the NMOS output to the slice's PDCRB tap on L1, and lift the PMOS output to the route
    route_x = ROUTE_X["PDCRB"]
    complement.draw.box("metal1", route_x - 0.145, N_PAD - 0.13, route_x + 0.145, L1)
    complement.via_stack(route_x, P_PAD)
    complement.draw.rect("metal1", route_x, P_PAD, 0.36, 0.26)
    return complement.cell


def build_inverter(layout, name, in_level, out_level):
    """Minimum inverter in the slice frame, input contacted on in_level, output on out_level."""
    inverter = Slice(layout, name)
    draw = inverter.draw
    nmos = inverter.place(Device("nmos", 0.0), N_ROW)
    pmos = inverter.place(Device("pmos", 0.0), P_ROW)
    gate_x = nmos.gate_x()
    inverter.poly(gate_x, nmos.top() - 0.01, pmos.bottom() + 0.01)
    inverter.contact(gate_x, in_level)

    # Output on the left pads, supplies on the right
    inverter.to_rail(0.72, N_PAD, 0.0)
    inverter.to_rail(0.72, P_PAD, PITCH)
    for y in (N_PAD, P_PAD):
        inverter.strap_via(0.15, y)
    draw.vwire("metal2", 0.15, N_PAD, P_PAD)
    draw.via1(0.15, out_level)
    return inverter.cell, (gate_x, in_level), (0.15, out_level)


def low_tap(draw, x, y):
    """Metal1 up to a Metal3 route, with the Metal2 landing laid along the track.

    An upright landing would come within 0.21 um of D's Metal2 in the NMOS row."""
    draw.via(1, x, y)
    draw.via(2, x, y)
    draw.rect("metal1", x, y, 0.29, 0.21)
    draw.box("metal2", x - 0.145, y - 0.145, x + 0.355, y + 0.145)
    draw.rect("metal3", x, y, 0.21, 0.29)


PINS = {"G0": ("INPUT", "SIGNAL"), "G1": ("INPUT", "SIGNAL"), "PDCR": ("INPUT", "SIGNAL"),
        "L0": ("OUTPUT", "SIGNAL"), "L1": ("OUTPUT", "SIGNAL"), "L2": ("OUTPUT", "SIGNAL"),
        "L3": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VDDC": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND")}


def main():
    out = sys.argv[1]
    lef = sys.argv[2] if len(sys.argv) > 2 else os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(out))),
                                                              "lef", "aardec_crpd.lef")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    print("drawing the line slice")
    slice_cell, ports = build_slice(layout)
    print("drawing the input inverters and the end dummies")
    complement = build_complement(layout)
    inverters = {
        "G0": build_inverter(layout, "aardec_crpd_inv_g0", L5, L3),
        "G1": build_inverter(layout, "aardec_crpd_inv_g1", G1_IN, G1_OUT),
    }
    dummy_cell = build_dummy(layout, "aardec_crpd_dummy", 0.0, 16, (LEFT, RIGHT), (LEFT + 0.1, PTAP_END), N_ROW)

    print("placing four slices")
    top = layout.create_cell("aardec_crpd")
    draw = Drawing(layout, top)
    top.insert(db.CellInstArray(dummy_cell.cell_index(), db.Trans(db.Trans.M0, 0, 0)))
    for k in range(4):
        top.insert(db.CellInstArray(slice_cell.cell_index(), slice_trans(k, PITCH)))
    stack_top = 4 * PITCH
    top.insert(db.CellInstArray(dummy_cell.cell_index(), db.Trans(0, nm(stack_top))))

    def at(k, y):
        return slice_y(k, y, PITCH)

    # Feed the decoder inputs from the routes, line k on code k of G1 G0
    taps = {name: [] for name in ROUTE_X}
    for k in range(4):
        feeds = {"GA": "G0B" if k & 1 else "G0", "GB": "G1B" if k & 2 else "G1"}
        for port, route in feeds.items():
            x, y = ports[port]
            draw.hwire("metal1", ROUTE_X[route], x, at(k, y), 0.16, end=0.13)
            draw.via12(ROUTE_X[route], at(k, y))
            taps[route].append(at(k, y))
        for route in ("PDCR", "PDCRB"):
            taps[route].append(at(k, ports[route][1]))
        x, y = ports["LINE"]
        draw.label("metal2", x, at(k, y), f"L{k}")

    # Place the input inverters at the middle of the stack
    # The PDCR complement sits in line 1's gap between the latch and the NAND-NOR pair. The G0
    # complement sits left of line 1's decoder and drives G0B into it on L3, and the G1 complement
    # sits left of line 2's decoder and drives G1B down into its L4 tap.
    top.insert(db.CellInstArray(complement.cell_index(), db.Trans(db.Trans.M0, 0, nm(2 * PITCH))))
    placements = [("G0", 1, INVERTER_X), ("G1", 2, INVERTER_X)]
    for source, k, x0 in placements:
        cell, (in_x, in_level), (out_x, out_level) = inverters[source]
        top.insert(db.CellInstArray(cell.cell_index(), slice_trans(k, PITCH, x=x0)))
        in_y, out_y = at(k, in_level), at(k, out_level)
        output = source + "B"
        draw.hwire("metal1", x0 + in_x, ROUTE_X[source], in_y, 0.16, end=0.13)
        if in_level == G1_IN:
            low_tap(draw, ROUTE_X[source], in_y)
            taps[source].append(in_y)
        elif in_y not in taps[source]:
            draw.via12(ROUTE_X[source], in_y)
            taps[source].append(in_y)
        draw.hwire("metal1", x0 + out_x, ROUTE_X[output], out_y, 0.16, end=0.145)
        if out_level == G1_OUT:
            route_x = ROUTE_X[output]
            draw.box("metal1", route_x - 0.145, at(k, L4), route_x + 0.145, out_y + 0.08)
        elif out_y not in taps[output]:
            draw.via12(ROUTE_X[output], out_y)
            taps[output].append(out_y)

    # Run each route from its first tap to its last
    for route, ys in taps.items():
        draw.vwire("metal3", ROUTE_X[route], min(ys), max(ys))
    draw.label("metal3", ROUTE_X["G0"], (min(taps["G0"]) + max(taps["G0"])) / 2, "G0")
    draw.label("metal3", ROUTE_X["G1"], (min(taps["G1"]) + max(taps["G1"])) / 2, "G1")
    draw.label("metal3", ROUTE_X["PDCR"], 2 * PITCH, "PDCR")

    # Run the share node from the first slice's switch to the last one's
    cs_y = ports["CS"][1]
    draw.vwire("metal2", CS_X, at(0, cs_y), at(3, cs_y))

    # Draw the supply straps and label the supply ports
    rails = {"VSS": [-1.5, 0.0, 2 * PITCH, 4 * PITCH, stack_top + 1.5],
             "VDDC": [PITCH, 3 * PITCH],
             "VDD": [PITCH, 3 * PITCH]}
    for net, ys in rails.items():
        x = STRAP_X[net]
        draw.vwire("metal2", x, min(ys), max(ys), 0.3)
        for y in ys:
            draw.via(1, x, y)
        draw.label("metal2", x, (min(ys) + max(ys)) / 2, net)

    # Put the block's corner at the origin and write its abstract from the same shapes
    move_to_origin(top)
    layout.write(out)
    print(f"wrote {out}")
    write_lef(layout, top, lef, PINS)
    print(f"wrote {lef}")


if __name__ == "__main__":
    main()
