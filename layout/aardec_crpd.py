# Recycling 2-to-4 predecoder layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aardec_layout import END, Cell, Device, Drawing, move_to_origin, nm, write_lef  # noqa: E402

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

# Vertical buses on Metal3 left of the slices, with no address beside its complement and
# PDCR apart from PDCRB
# They are 1 um apart, because at the minimum pitch each one coupled about 2.7 fF to its neighbour.
BUS_X = {"PDCR": -0.55, "G1": -1.55, "G0": -2.55, "PDCRB": -3.55, "G1B": -4.55, "G0B": -5.55}
DRIVER_X = 6.42
CS_X = 8.32
STRAP_X = {"VSS": -6.2, "VDDC": -6.75, "VDD": 8.95}
LEFT, RIGHT = -7.0, 9.25
VDDC_END, VDD_START = 6.0, 6.3
PTAP_END = 6.1

# Line slice

def build_slice(layout):
    """One line driver with its decoder, drawn once and placed four times."""
    slice_ = Cell(layout, "aardec_crpd_slice")
    draw = slice_.draw

    # Place the columns
    # The decoder and the latch input gate share diffusion on D, then come the GN NOR2 with the
    # switch-gate inverter, the GP NAND2, the output inverter and the share switch.
    n, p = {}, {}
    for name, x in [("MNA", 0.0), ("MNB", 0.57), ("MTN", 1.14), ("MNN2", 2.22), ("MNN1", 2.79),
                    ("MNS", 3.36), ("MNP1", 4.56), ("MNP2", 5.13)]:
        n[name] = slice_.place(Device("nmos", x), N_ROW)
    for name, x in [("MPA", 0.0), ("MPB", 0.57), ("MTP", 1.14), ("MPN2", 2.22), ("MPN1", 2.79),
                    ("MPP1", 4.56), ("MPP2", 5.13)]:
        p[name] = slice_.place(Device("pmos", x), P_ROW)
    p["MPS"] = slice_.place(Device("pmos", 3.36, l=0.25), P_ROW)
    n["MNL"] = slice_.place(Device("nmos", DRIVER_X, w=0.6), N_ROW)
    n["MSN"] = slice_.place(Device("nmos", DRIVER_X + 1.02, w=SHARE_W, l=SHARE_L), N_ROW)
    p["MPL"] = slice_.place(Device("pmos", DRIVER_X, w=1.2, ng=2), PITCH - 0.45 - 0.6)

    # Draw the rails, the substrate ties and the n-well
    slice_.rail(0.0, LEFT, RIGHT, ptap=(LEFT + 0.1, PTAP_END))
    slice_.rail(PITCH, LEFT, VDDC_END)
    slice_.rail(PITCH, VDD_START, RIGHT, ntap=(DRIVER_X + 1.63, DRIVER_X + 2.33))
    draw.box("nwell", -0.45, NWELL_Y, RIGHT - 0.05, PITCH + 0.5)

    # Merge the p-implant of the output inverter with the PMOS row and with its mirror
    draw.box("psd", 6.0, P_ROW - 0.225, DRIVER_X + 1.5, PITCH + 0.3)

    # Run shared gates straight through the channel, each to its contact level
    shared = [("MNA", "MPA", L3), ("MNB", "MPB", L4), ("MNN2", "MPN2", L5), ("MNN1", "MPN1", L2),
              ("MNS", "MPS", L4), ("MNP1", "MPP1", L2), ("MNP2", "MPP2", L5)]
    for lower, upper, level in shared:
        x = n[lower].gate_x()
        slice_.poly(x, n[lower].top() - 0.01, p[upper].bottom() + 0.01)
        slice_.contact(x, level)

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
    slice_.contact(mpl.pad_x(1), L5)

    # Tie sources to the rails
    for x in [0.72, 2.37, 3.51, 5.85, n["MNL"].pad_x(0)]:
        slice_.to_rail(x, N_PAD, 0.0)
    for x in [0.15, 3.51, 4.71, 5.85]:
        slice_.to_rail(x, P_PAD, PITCH)
    for x in [mpl.pad_x(0), mpl.pad_x(2)]:
        slice_.to_rail(x, P_ROW, PITCH)

    # Land the Metal2 straps on the diffusion contacts
    # GN leaves the PMOS row beside the X strap, so its landing is narrow and tall.
    n_straps = [0.15, 1.29, 1.86, 2.94, 4.08, 4.71]
    p_straps = [1.29, 1.86, 4.2, 5.28]
    for x in n_straps:
        draw.rect("metal1", x, N_PAD, 0.35, 0.26)
        draw.via(1, x, N_PAD)
    for x in p_straps:
        draw.rect("metal1", x, P_PAD, 0.35, 0.26)
        draw.via(1, x, P_PAD)
    draw.rect("metal1", 2.37, P_PAD, 0.29, 0.32)
    draw.via(1, 2.37, P_PAD)

    # Cover the series nodes with enough Metal1
    draw.rect("metal1", 2.94, P_PAD, 0.30, 0.32)
    draw.box("metal1", 0.54, P_PAD - 0.10, 0.90, P_PAD + 0.16)
    draw.box("metal1", 5.10, N_PAD - 0.13, 5.46, N_PAD + 0.13)

    # Draw the straps, each down or up to the track it joins
    straps = [
        (1.29, N_PAD, P_PAD), (1.86, N_PAD, P_PAD), (2.37, P_PAD, L4),
        (2.94, N_PAD, L4), (4.08, N_PAD, L3), (4.2, P_PAD, L3), (4.71, N_PAD, L4), (5.28, P_PAD, L4),
    ]
    for x, y1, y2 in straps:
        draw.vwire("metal2", x, y1, y2)
        if x not in (1.29, 1.86, 4.08, 4.2):
            draw.via1(x, y2)

    # Join the decoder's NMOS output to D in its own row, away from the PDCR feed over the channel
    draw.hwire("metal2", 0.15, 1.29, N_PAD)

    # Drop the full straps to their tracks
    draw.via1(1.29, L5)
    draw.via1(1.86, L2)

    # Draw the Metal1 tracks in the channel
    gn_x = DRIVER_X - 0.36
    s_x = n["MSN"].gate_x() - 0.355
    tracks = [
        ("D", L5, 1.29, n["MNP2"].gate_x()), ("X", L2, 1.86, n["MNP1"].gate_x()),
        ("GN", L4, 2.37, n["MNS"].gate_x()), ("GN", L2, gn_x, n["MNL"].gate_x()),
        ("S", L3, s_x, n["MSN"].gate_x()), ("GP", L4, 4.71, mpl.pad_x(1)),
    ]
    for _, y, x1, x2 in tracks:
        draw.hwire("metal1", x1, x2, y, 0.16, end=0.13)

    # Run GN and S to the output NMOS and the switch on Metal3
    # On Metal1 they ran beside X and GP over 2 um, and their coupling was a third of each net.
    # The two halves of S overlap on Metal2 and leave on one Via2.
    draw.via(2, 2.94, L1)
    s_y = L3 + 0.2
    draw.box("metal3", 2.795, L1 - 0.1, gn_x + 0.105, L1 + 0.1)
    draw.box("metal3", gn_x - 0.105, L1 - 0.1, gn_x + 0.105, L2 + 0.145)
    draw.via12(gn_x, L2)
    draw.via(2, 4.2, s_y)
    draw.box("metal3", 4.055, s_y - 0.1, s_x + 0.105, s_y + 0.1)
    draw.box("metal3", s_x - 0.105, L3 - 0.145, s_x + 0.105, s_y + 0.1)
    draw.via12(s_x, L3)

    # Raise GP to its contact
    draw.vwire("metal1", mpl.pad_x(1), L4, L5, 0.16, end=0.08)

    # Join the output inverter and the switch on the line
    line_x = n["MNL"].pad_x(1)
    line_y = N_ROW + 0.3
    draw.box("metal1", line_x - 0.08, line_y - 0.15, n["MSN"].pad_x(0) + 0.08, line_y + 0.15)
    draw.rect("metal1", line_x, line_y, 0.29, 0.3)
    draw.via(1, line_x, line_y)
    top_y = PITCH - 0.45 - 0.3
    draw.rect("metal1", line_x, top_y, 0.29, 0.3)
    draw.via(1, line_x, top_y)
    draw.vwire("metal2", line_x, line_y, top_y)

    # Put the switch source on a Metal2 landing for the share bus
    cs_y = N_ROW + SHARE_W / 2
    draw.rect("metal1", CS_X, cs_y, 0.29, 0.3)
    draw.via(1, CS_X, cs_y)
    draw.rect("metal2", CS_X, cs_y, 0.26, 0.56)

    ports = {"GA": (n["MNA"].gate_x(), L3), "GB": (n["MNB"].gate_x(), L4),
             "PDCRB": (n["MTN"].gate_x(), L1), "PDCR": (p["MTP"].gate_x(), L6),
             "LINE": (line_x, (line_y + top_y) / 2), "CS": (CS_X, cs_y)}
    return slice_.cell, ports


# Input inverters and PDCR complement

INPUT_RAIL = 2.95
INPUT_LEVELS = [2.45, 1.95, 1.45, 0.95, 0.45, -0.05]
INPUT_HEIGHT = 3.0


def build_inputs(layout):
    """Three inverters under the buses, mirrored so that their VSS rail meets the bottom dummy."""
    inputs = Cell(layout, "aardec_crpd_inputs")
    draw = inputs.draw
    rail = INPUT_RAIL
    inputs.rail(rail, LEFT, 4.75)
    inputs.rail(rail, 4.95, RIGHT, ntap=(5.4, 6.3))
    inputs.rail(rail + INPUT_HEIGHT, LEFT, RIGHT, ptap=(LEFT + 0.1, PTAP_END))
    draw.box("nwell", -0.45, rail - 0.55, 6.6, rail + 1.06)
    gate_y = rail + 1.5

    # Cover the three PMOS with one p-implant, so that no gap is left between them
    draw.box("psd", 0.12, rail + 0.45 - 0.225, 3.95, rail + 0.45 + 0.525)
    p_y, n_y = rail + 0.45, rail + INPUT_HEIGHT - 0.75

    # Order the inverters so that each band track passes only stubs that end above it
    stages = [("PDCR", "PDCRB", 0.3), ("G1", "G1B", 1.7), ("G0", "G0B", 3.1)]
    for index, (source, output, out_x) in enumerate(stages):
        nmos = inputs.place(Device("nmos", out_x - 0.15), n_y)
        inputs.place(Device("pmos", out_x - 0.15), p_y)
        gx = nmos.gate_x()
        inputs.poly(gx, p_y + 0.3 + 0.095, n_y - 0.095)
        inputs.contact(gx, gate_y)
        inputs.to_rail(out_x + 0.57, n_y + 0.15, rail + INPUT_HEIGHT)
        inputs.to_rail(out_x + 0.57, p_y + 0.15, rail)

        # Take the output down a strap and along its band track to its bus
        out_level = INPUT_LEVELS[2 * index]
        for y in (n_y + 0.15, p_y + 0.15):
            draw.rect("metal1", out_x, y, 0.35, 0.26)
            draw.via(1, out_x, y)
        draw.box("metal2", out_x - 0.1, out_level - 0.1, out_x + 0.1, n_y + 0.15 + END)
        draw.hwire("metal2", BUS_X[output], out_x, out_level)
        draw.via(2, BUS_X[output], out_level)
        draw.rect("metal3", BUS_X[output], out_level, 0.21, 0.29)

        # Bring the input from its bus along the next band track
        in_level = INPUT_LEVELS[2 * index + 1]
        stub_x = out_x + 0.85
        draw.hwire("metal1", gx, stub_x, gate_y, 0.16, end=0.13)
        draw.via1(stub_x, gate_y)
        draw.box("metal2", stub_x - 0.1, in_level - 0.1, stub_x + 0.1, gate_y + END)
        draw.hwire("metal2", BUS_X[source], stub_x, in_level)
        draw.via(2, BUS_X[source], in_level)
        draw.rect("metal3", BUS_X[source], in_level, 0.21, 0.29)
    return inputs.cell


# End dummies, so that the outer slices see the same neighbours as the inner ones

def build_dummy(layout):
    dummy = Cell(layout, "aardec_crpd_dummy")
    draw = dummy.draw
    dummy.rail(1.5, LEFT, RIGHT, ptap=(LEFT + 0.1, PTAP_END))
    xs = [0.57 * index for index in range(14)]
    for x in xs:
        device = dummy.place(Device("nmos", x), N_ROW)
        dummy.poly(device.gate_x(), device.top() - 0.01, 1.0)
    for x in xs + [xs[-1] + 0.57]:
        dummy.to_rail(x + 0.15, N_PAD, 0.0)

    # Tie the gates with a bar contacted past the last device
    end = xs[-1] + 1.2
    draw.box("gatpoly", xs[0] + 0.37, 1.0 - 0.065, end, 1.0 + 0.065)
    dummy.contact(end, 1.0, upright=True)
    dummy.to_rail(end, 1.0, 1.5)
    return dummy.cell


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
    inputs_cell = build_inputs(layout)
    dummy_cell = build_dummy(layout)

    print("placing four slices")
    top = layout.create_cell("aardec_crpd")
    draw = Drawing(layout, top)
    top.insert(db.CellInstArray(inputs_cell.cell_index(), db.Trans(0, 0)))
    base = INPUT_RAIL + INPUT_HEIGHT + 1.5
    top.insert(db.CellInstArray(dummy_cell.cell_index(), db.Trans(db.Trans.M0, 0, nm(base))))
    for k in range(4):
        if k % 2:
            trans = db.Trans(db.Trans.M0, 0, nm(base + (k + 1) * PITCH))
        else:
            trans = db.Trans(0, nm(base + k * PITCH))
        top.insert(db.CellInstArray(slice_cell.cell_index(), trans))
    stack_top = base + 4 * PITCH
    top.insert(db.CellInstArray(dummy_cell.cell_index(), db.Trans(0, nm(stack_top))))

    def at(k, y):
        return base + (k + 1) * PITCH - y if k % 2 else base + k * PITCH + y

    # Feed the gates of each slice from the buses, line k on code k of G1 G0
    top_feed = {}
    for k in range(4):
        feeds = {"GA": "G0B" if k & 1 else "G0", "GB": "G1B" if k & 2 else "G1",
                 "PDCR": "PDCR", "PDCRB": "PDCRB"}
        for port, bus in feeds.items():
            x, y = ports[port]
            draw.hwire("metal1", BUS_X[bus], x, at(k, y), 0.16, end=0.13)
            draw.via12(BUS_X[bus], at(k, y))
            top_feed[bus] = max(top_feed.get(bus, 0.0), at(k, y))
        x, y = ports["LINE"]
        draw.label("metal2", x, at(k, y), f"L{k}")

    # Run each bus from the input stage to its last feed
    for index, (source, output) in enumerate([("PDCR", "PDCRB"), ("G1", "G1B"), ("G0", "G0B")]):
        draw.vwire("metal3", BUS_X[output], INPUT_LEVELS[2 * index], top_feed[output])
        draw.vwire("metal3", BUS_X[source], INPUT_LEVELS[2 * index + 1], top_feed[source])
        draw.label("metal3", BUS_X[source], INPUT_LEVELS[2 * index + 1], source)

    # Run the share node from the first slice's switch to the last one's
    cs_y = ports["CS"][1]
    draw.vwire("metal2", CS_X, at(0, cs_y), at(3, cs_y))

    # Draw the supply straps and label the supply ports
    rails = {"VSS": [INPUT_RAIL + INPUT_HEIGHT, base, base + 2 * PITCH, base + 4 * PITCH, stack_top + 1.5],
             "VDDC": [INPUT_RAIL, base + PITCH, base + 3 * PITCH],
             "VDD": [INPUT_RAIL, base + PITCH, base + 3 * PITCH]}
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
