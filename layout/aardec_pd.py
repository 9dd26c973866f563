# Conventional 2-to-4 predecoder layouts

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from aardec_layout import (Cell, Device, Drawing, build_dummy, move_to_origin, nm, slice_trans,  # noqa: E402
                           slice_y, write_lef)

# Slice frame in um, VSS rail at 0 and VDD rail at PITCH, the core's line pitch
# Odd slices are mirrored, so neighbours share their rails and the n-well.
PITCH = 4.0
N_ROW = 0.5             # bottom of every NMOS diffusion, 0.3 um from the tie's p-implant
P_ROW = PITCH - 0.75    # bottom of the 0.3 um PMOS diffusion
P_DRIVER = PITCH - 1.2  # bottom of the output PMOS fingers
NWELL_Y = P_DRIVER - 0.35

# Metal1 levels in the channel
DECODE_Y = 1.35         # decode output to the output inverter
LEVEL = {"E": 1.75, "B": 2.15, "A": 2.55}
INPUT_Y = 2.95          # address into an input inverter

# Input inverter, drawn left of the buses in slices 0 and 1
INPUT_X = -1.9
LEFT = INPUT_X - 0.7

# Gates of the decoder from VSS up to the decode output, as in the schematics
VARIANTS = {
    "aardec_pd": {
        "gates": ["B", "A"], "nmos_w": 0.3,
        # Complements left of the decoder and addresses right of it, so that no address runs beside
        # its own complement
        "bus_x": {"G1B": -0.45, "G0B": 0.15, "G1": 1.2, "G0": 1.8},
        "driver_x": 2.2,
    },
    "aardec_pd_en": {
        "gates": ["E", "B", "A"], "nmos_w": 0.45,
        # EN takes the gap between the two decode straps of the PMOS row, where a bus via still fits
        "bus_x": {"G1B": -0.45, "G0B": 0.15, "EN": 1.17, "G1": 2.2, "G0": 2.8},
        "driver_x": 3.2,
    },
}

PINS_COMMON = {"G0": ("INPUT", "SIGNAL"), "G1": ("INPUT", "SIGNAL"),
               "L0": ("OUTPUT", "SIGNAL"), "L1": ("OUTPUT", "SIGNAL"), "L2": ("OUTPUT", "SIGNAL"),
               "L3": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


def pad_y(device):
    return device.y + device.height / 2


def pad_via(draw, x, y):
    """Via1 on a diffusion contact, with enough Metal1 around the narrow pad."""
    draw.rect("metal1", x, y, 0.26, 0.36)
    draw.via(1, x, y)
    draw.rect("metal2", x, y, 0.29, 0.21)


# Line slice

def build_slice(layout, name, variant):
    """Decoder and output inverter of one line, drawn once and placed four times."""
    slice_ = Cell(layout, f"{name}_slice")
    draw = slice_.draw
    gates = variant["gates"]
    driver_x = variant["driver_x"]
    right = driver_x + 3.9

    # Place the decoder, series NMOS from VSS to the decode output and parallel PMOS
    n = [slice_.place(Device("nmos", 0.51 * i, w=variant["nmos_w"]), N_ROW) for i in range(len(gates))]
    p = [slice_.place(Device("pmos", 0.51 * i, w=0.3), P_ROW) for i in range(len(gates))]

    # Place the output inverter, four fingers on each side
    n_out = slice_.place(Device("nmos", driver_x, w=1.5, ng=4), N_ROW)
    p_out = slice_.place(Device("pmos", driver_x, w=3.0, ng=4), P_DRIVER)

    # Draw the rails, the substrate tie, the well tie and the n-well
    slice_.rail(0.0, LEFT, right, ptap=(LEFT + 0.1, right - 0.1))
    slice_.rail(PITCH, LEFT, right, ntap=(driver_x + 2.7, driver_x + 3.4))
    draw.box("nwell", INPUT_X - 0.4, NWELL_Y, right - 0.05, PITCH + 0.5)

    # Merge each PMOS group's p-implant with its mirror across the VDD rail
    for x1, x2, y in [(INPUT_X - 0.15, INPUT_X + 1.02, P_ROW), (-0.18, 0.51 * len(gates) + 0.48, P_ROW),
                      (driver_x - 0.18, driver_x + 2.52, P_DRIVER)]:
        draw.box("psd", x1, y - 0.3, x2, PITCH + 0.3)

    # Run each decoder gate straight through the channel to its contact level
    for index, gate in enumerate(gates):
        x = n[index].gate_x()
        slice_.poly(x, n[index].top() - 0.01, p[index].bottom() + 0.01)
        slice_.contact(x, LEVEL[gate])

    # Tie the decoder's sources to the rails
    n_pad, p_pad = pad_y(n[0]), pad_y(p[0])
    slice_.to_rail(n[0].pad_x(0), n_pad, 0.0)
    for i in range(0, len(gates) + 1, 2):
        slice_.to_rail(p[0].pad_x(i), p_pad, PITCH)

    # Cover the series nodes with enough Metal1
    for i in range(1, len(gates)):
        draw.rect("metal1", n[0].pad_x(i), n_pad, 0.26, 0.36)

    # Gather the decode output on its track, the PMOS drains down Metal2 and the NMOS drain up Metal1
    decode_x = n[0].pad_x(len(gates))
    for i in range(1, len(gates) + 1, 2):
        x = p[0].pad_x(i)
        pad_via(draw, x, p_pad)
        draw.vwire("metal2", x, p_pad, DECODE_Y)
        draw.via1(x, DECODE_Y)
    slice_.to_rail(decode_x, n_pad, DECODE_Y)
    if decode_x != p[0].pad_x(len(gates)):
        draw.via1(decode_x, DECODE_Y)
    draw.rect("metal1", decode_x, DECODE_Y, 0.29, 0.21)
    contact_x = driver_x - 0.3
    draw.hwire("metal1", p[0].pad_x(1), contact_x, DECODE_Y, 0.16, end=0.13)

    # Join the output fingers on a poly bar contacted left of the inverter
    for finger in range(4):
        slice_.poly(n_out.gate_x(finger), n_out.top() - 0.01, p_out.bottom() + 0.01)
    draw.box("gatpoly", contact_x, DECODE_Y - 0.065, n_out.gate_x(3) + 0.065, DECODE_Y + 0.065)
    slice_.contact(contact_x, DECODE_Y)

    # Tie the output sources to the rails and join the drains on Metal2
    out_n_pad, out_p_pad = pad_y(n_out), pad_y(p_out)
    for i in (0, 2, 4):
        slice_.to_rail(n_out.pad_x(i), out_n_pad, 0.0)
        slice_.to_rail(p_out.pad_x(i), out_p_pad, PITCH)
    for i in (1, 3):
        pad_via(draw, n_out.pad_x(i), out_n_pad)
        pad_via(draw, p_out.pad_x(i), out_p_pad)
    line_x = n_out.pad_x(1)
    draw.hwire("metal2", line_x, n_out.pad_x(3), out_n_pad)
    draw.hwire("metal2", line_x, p_out.pad_x(3), out_p_pad)
    draw.vwire("metal2", line_x, out_n_pad, out_p_pad)

    ports = {gate: (n[index].gate_x(), LEVEL[gate]) for index, gate in enumerate(gates)}
    ports["LINE"] = (line_x, (out_n_pad + out_p_pad) / 2)
    return slice_.cell, ports, right


# Input inverter

def build_input(layout, name, complement_y, complement_x):
    """Input inverter left of the buses, its output run on Metal2 to its complement bus."""
    inverter = Cell(layout, name)
    draw = inverter.draw
    nmos = inverter.place(Device("nmos", INPUT_X), N_ROW)
    pmos = inverter.place(Device("pmos", INPUT_X + 0.03, w=0.3), P_ROW)
    gate_x = nmos.gate_x()
    inverter.poly(gate_x, nmos.top() - 0.01, pmos.bottom() + 0.01)
    inverter.contact(gate_x, INPUT_Y)
    n_pad, p_pad = N_ROW + 0.15, pad_y(pmos)
    inverter.to_rail(nmos.pad_x(0), n_pad, 0.0)
    inverter.to_rail(pmos.pad_x(0), p_pad, PITCH)

    # Join the drains and take the output to the bus
    pad_via(draw, nmos.pad_x(1), n_pad)
    pad_via(draw, pmos.pad_x(1), p_pad)
    out_x = (nmos.pad_x(1) + pmos.pad_x(1)) / 2
    draw.vwire("metal2", out_x, n_pad, p_pad, 0.29)
    draw.hwire("metal2", out_x, complement_x, complement_y)
    return inverter.cell, gate_x


def feeds(k, gates):
    """Bus of each decoder gate of line k, line k on code k of G1 G0."""
    buses = {"A": "G0" if k & 1 else "G0B", "B": "G1" if k & 2 else "G1B", "E": "EN"}
    return {gate: buses[gate] for gate in gates}


def build(layout, name, variant):
    gates = variant["gates"]
    bus_x = variant["bus_x"]
    print(f"drawing the line slice of {name}")
    slice_cell, ports, right = build_slice(layout, name, variant)

    # Slice 0 holds the G1 inverter beside its G1B feed, slice 1 the G0 inverter between the G0B feeds
    # of slices 0 and 2.
    g1_cell, g1_gate = build_input(layout, f"{name}_input_g1", LEVEL["B"], bus_x["G1B"])
    g0_cell, g0_gate = build_input(layout, f"{name}_input_g0", DECODE_Y, bus_x["G0B"])
    count = int((variant["driver_x"] + 2.3 - INPUT_X) / 0.57) + 1
    dummy_cell = build_dummy(layout, f"{name}_dummy", INPUT_X, count, (LEFT, right), (LEFT + 0.1, right - 0.1), N_ROW)

    print(f"placing four slices of {name}")
    top = layout.create_cell(name)
    draw = Drawing(layout, top)
    base = 1.5
    top.insert(db.CellInstArray(dummy_cell.cell_index(), db.Trans(db.Trans.M0, 0, nm(base))))
    for k in range(4):
        trans = slice_trans(k, PITCH, base)
        top.insert(db.CellInstArray(slice_cell.cell_index(), trans))
        if k == 0:
            top.insert(db.CellInstArray(g1_cell.cell_index(), trans))
        if k == 1:
            top.insert(db.CellInstArray(g0_cell.cell_index(), trans))
    stack_top = base + 4 * PITCH
    top.insert(db.CellInstArray(dummy_cell.cell_index(), db.Trans(0, nm(stack_top))))

    def at(k, y):
        return slice_y(k, y, PITCH, base)

    # Feed each decoder gate from the bus above its column
    reach = {}

    def tap(bus, k, y):
        reach.setdefault(bus, []).append(at(k, y))

    for k in range(4):
        for gate, bus in feeds(k, gates).items():
            x, y = ports[gate]
            draw.hwire("metal1", bus_x[bus], x, at(k, y), 0.16, end=0.13)
            draw.via12(bus_x[bus], at(k, y))
            tap(bus, k, y)
        x, y = ports["LINE"]
        draw.label("metal2", x, at(k, y), f"L{k}")

    # Bring each address to its inverter and land the G0 inverter's output on G0B
    # Where the bus already feeds a gate of the slice, a Metal1 jog joins its via instead of a second
    # via, which would sit too close.
    for k, bus, gate_x in [(0, "G1", g1_gate), (1, "G0", g0_gate)]:
        draw.hwire("metal1", gate_x, bus_x[bus], at(k, INPUT_Y), 0.16, end=0.13)
        fed = [gate for gate, source in feeds(k, gates).items() if source == bus]
        if fed:
            draw.vwire("metal1", bus_x[bus], at(k, INPUT_Y), at(k, LEVEL[fed[0]]), 0.16, end=0.08)
        else:
            draw.via12(bus_x[bus], at(k, INPUT_Y))
            tap(bus, k, INPUT_Y)
    draw.via(2, bus_x["G0B"], at(1, DECODE_Y))
    draw.rect("metal2", bus_x["G0B"], at(1, DECODE_Y), 0.29, 0.21)
    draw.rect("metal3", bus_x["G0B"], at(1, DECODE_Y), 0.21, 0.29)
    tap("G0B", 1, DECODE_Y)

    # Run each bus between its outermost taps and label the inputs
    for bus, ys in reach.items():
        draw.vwire("metal3", bus_x[bus], min(ys), max(ys))
        if not bus.endswith("B"):
            draw.label("metal3", bus_x[bus], max(ys), bus)

    # Draw the supply straps and label the supply ports
    straps = {"VSS": (LEFT + 0.3, [base - 1.5, base, base + 2 * PITCH, stack_top, stack_top + 1.5]),
              "VDD": (variant["driver_x"] + 3.05, [base + PITCH, base + 3 * PITCH])}
    for net, (x, ys) in straps.items():
        draw.vwire("metal2", x, min(ys), max(ys), 0.3)
        for y in ys:
            draw.via(1, x, y)
        draw.label("metal2", x, (min(ys) + max(ys)) / 2, net)
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    lef_dir = os.path.join(os.path.dirname(os.path.abspath(out)), "lef")
    os.makedirs(out, exist_ok=True)
    for name, variant in VARIANTS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = build(layout, name, variant)
        pins = dict(PINS_COMMON)
        if "E" in variant["gates"]:
            pins["EN"] = ("INPUT", "SIGNAL")

        # Put the block's corner at the origin and write its abstract from the same shapes
        move_to_origin(top)
        gds = os.path.join(out, f"{name}.gds")
        layout.write(gds)
        print(f"wrote {gds}")
        lef = os.path.join(lef_dir, f"{name}.lef")
        write_lef(layout, top, lef, pins)
        print(f"wrote {lef}")


if __name__ == "__main__":
    main()
