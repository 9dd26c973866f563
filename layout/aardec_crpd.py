# Recycling 2-to-4 predecoder layout

import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

# Give the kit's PCell library a scratch folder of its own
# It writes and deletes fixed file names in the temporary folder, so two drawings built at the
# same time delete each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="aardec_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

sys.modules["pya"] = db
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
sys.path += [f"{KIT}/libs.tech/klayout/python",
             f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# Share switch, kept equal to wsw and lsw of spice/aardec_crd.spice
SHARE_W = 1.05
SHARE_L = 0.35
SHARE_FINGERS = 2

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
}
PIN_LAYERS = {"metal1": (8, 2), "metal2": (10, 2), "metal5": (67, 2)}
TEXT_LAYERS = {"metal1": (8, 25), "metal2": (10, 25), "metal5": (67, 25)}

# Slice frame, in um from the bottom of the slice
VSS_Y = 0.20
BELOW = 0.70            # lane under the NMOS row
NROW = 1.25             # NMOS contact row
LEVELS = [1.78, 2.24, 2.70, 3.16, 3.62]
PROW = 4.15             # PMOS contact row
ABOVE = 4.68            # lane over the PMOS row
RAIL_Y = 5.17           # VDDC rail, and VDD over the line driver
NWELL = (3.69, 5.61)
PITCH = 5.92
NMOS_Y = NROW - 0.15
PMOS_Y = PROW - 0.15

# Vertical buses on Metal5, PDCR straight over the latch input gates
BUS_X = {"PDCR": 3.445, "PDCRB": 1.2, "G0": 5.6, "G0B": 6.55, "G1": 8.35, "G1B": 9.35, "CS": 15.23}
STRAP_X = {"VSS": -0.35, "VDDC": -0.95, "VDD": 16.55}
LEFT, RIGHT = -1.15, 16.8
VDDC_END, VDD_START = 12.50, 12.95

VIA = 0.19
TRACK = 0.2
END = 0.145             # track end beyond the last via centre
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]


def nm(value):
    # Snap to the kit's 5 nm drawing grid
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, x1, x2, y, width=TRACK):
        self.box(layer, min(x1, x2) - END, y - width / 2, max(x1, x2) + END, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=TRACK, end=END):
        self.box(layer, x - width / 2, min(y1, y2) - end, x + width / 2, max(y1, y2) + end)

    def via(self, level, x, y):
        self.rect(VIAS[level - 1], x, y, VIA, VIA)

    def pad(self, metal, x, y, flat=False):
        """A landing of its own, large enough for the minimum metal area.

        Flat landings are used between channel levels, square ones in the diffusion rows.
        """
        if metal == "metal1":
            self.rect("metal1", x, y, 0.29, 0.32)
        elif flat:
            self.rect(metal, x, y, 0.5, 0.29)
        else:
            self.rect(metal, x, y, 0.35, 0.42)

    def stack(self, x, y, bottom, top, flat=False):
        """Vias from metal bottom up to metal top (1 = Metal1) with a landing on every metal between."""
        for level in range(bottom, top):
            self.via(level, x, y)
        for level in range(bottom, top + 1):
            self.pad(METALS[level - 1], x, y, flat)

    def drop(self, x, y):
        """From the end of a Metal2 track up to a Metal5 bus."""
        for level in (2, 3, 4):
            self.via(level, x, y)
        for metal in ("metal3", "metal4"):
            self.pad(metal, x, y, flat=True)

    def label(self, metal, x, y, text, size=0.16):
        self.rect(metal, x, y, size, size)
        pin = self.layout.layer(*PIN_LAYERS[metal])
        self.cell.shapes(pin).insert(db.Box(nm(x - size / 2), nm(y - size / 2), nm(x + size / 2), nm(y + size / 2)))
        self.cell.shapes(pin).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        self.cell.shapes(self.layout.layer(*TEXT_LAYERS[metal])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


class Device:
    """One kit device; x is the left edge of its PCell."""

    def __init__(self, kind, x, w=0.15, l=0.13, ng=1):
        self.kind, self.x, self.w, self.l, self.ng = kind, x, w, l, ng
        self.finger = w / ng
        narrow = self.finger < 0.3
        self.gate_offset = 0.37 if narrow else 0.34
        self.pitch = self.gate_offset + l + (0.07 if narrow else 0.04)
        self.height = max(self.finger, 0.3)

    def gate_x(self, index=0):
        return self.x + self.gate_offset + index * self.pitch + self.l / 2

    def pad_x(self, index):
        return self.x + 0.15 + index * self.pitch


class Cell:
    """Helpers shared by the slice, the input stage and the dummies."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)

    def place(self, device, y):
        params = {"w": f"{device.w:.3f}u", "l": f"{device.l:.3f}u", "ng": device.ng}
        pcell = self.layout.create_cell(device.kind, "SG13_dev", params)
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(nm(device.x), nm(y))))
        device.y = y
        return device

    def poly(self, x, y1, y2, length=0.13):
        self.draw.box("gatpoly", x - length / 2, y1, x + length / 2, y2)

    def contact(self, x, y, via=True):
        """Poly contact with its Metal1 landing, and Via1 up to a Metal2 track."""
        draw = self.draw
        draw.rect("gatpoly", x, y, 0.30, 0.30)
        draw.rect("cont", x, y, 0.16, 0.16)
        draw.rect("metal1", x, y, 0.32, 0.29)
        if via:
            draw.via(1, x, y)

    def gate(self, device, y):
        """Extend a gate to a contact at height y."""
        gx = device.gate_x()
        top = device.y + device.height + (0.18 if device.finger >= 0.3 else 0.105)
        bottom = device.y - (0.18 if device.finger >= 0.3 else 0.105)
        if y > top:
            self.poly(gx, top - 0.01, y, device.l)
        else:
            self.poly(gx, y, bottom + 0.01, device.l)
        self.contact(gx, y)

    def to_rail(self, x, y, rail_y, width=0.16):
        self.draw.vwire("metal1", x, y, rail_y, width, end=0)

    def landing(self, x, y, top=2, pad=True):
        """Metal1 over a diffusion contact and vias up to metal top."""
        self.draw.pad("metal1", x, y)
        for level in range(1, top):
            self.draw.via(level, x, y)
        if pad:
            for level in range(2, top + 1):
                self.draw.pad(METALS[level - 1], x, y)

    def inner(self, x, y):
        """An internal node needs only enough Metal1 for the minimum area."""
        self.draw.rect("metal1", x, y, 0.30, 0.32)

    def rails(self, nmos=True, pmos=True):
        draw = self.draw
        if nmos:
            draw.box("metal1", LEFT + 0.5, VSS_Y - 0.17, RIGHT - 0.45, VSS_Y + 0.17)
            draw.box("activ", LEFT + 0.6, VSS_Y - 0.15, RIGHT - 0.55, VSS_Y + 0.15)
            draw.box("psd", LEFT + 0.57, VSS_Y - 0.18, RIGHT - 0.52, VSS_Y + 0.18)
            for x in frange(LEFT + 0.75, RIGHT - 0.7, 0.5):
                draw.rect("cont", x, VSS_Y, 0.16, 0.16)
            draw.via(1, STRAP_X["VSS"], VSS_Y)
        if pmos:
            draw.box("metal1", LEFT, RAIL_Y - 0.16, VDDC_END, RAIL_Y + 0.16)
            draw.box("metal1", VDD_START, RAIL_Y - 0.16, RIGHT, RAIL_Y + 0.16)
            draw.box("activ", 15.1, RAIL_Y - 0.15, 16.6, RAIL_Y + 0.15)
            for x in frange(15.25, 16.45, 0.4):
                draw.rect("cont", x, RAIL_Y, 0.16, 0.16)
            draw.box("nwell", 0.45, NWELL[0], RIGHT + 0.1, NWELL[1])
            draw.via(1, STRAP_X["VDDC"], RAIL_Y)
            draw.via(1, STRAP_X["VDD"], RAIL_Y)


def frange(start, stop, step):
    values = []
    x = start
    while x <= stop + 1e-9:
        values.append(round(x, 3))
        x += step
    return values


# Line slice

# Minimum device columns of the slice: NMOS, PMOS and the left edge of both PCells
def chain(names, x):
    return [(lower, upper, round(x + 0.57 * index, 2)) for index, (lower, upper) in enumerate(names)]


SLICE_COLUMNS = (
    chain([("MNK", "MPK"), ("MTN", "MTP"), ("MN2", "MP2"), ("MN1", "MP1"), ("MNA", "MPA"), ("MNB", "MPB")], 2.44)
    + chain([("MND", "MPD")], 6.43)
    + chain([("MNX", "MPX"), ("MNN1", "MPN1"), ("MNN2", "MPN2"), ("MNN3", "MPN3")], 7.57)
    + chain([("MNI2", "MPI2"), ("MNI1", "MPI1"), ("MNP2", "MPP2"), ("MNP1", "MPP1")], 10.42)
)


def build_slice(layout):
    """One line driver with its decoder, drawn once and placed four times.

    Columns from the left: keeper resistors, keeper, latch input gate, share request pass gates,
    NAND2 decoder, decode inverter, latch inverter and GN NOR, GP NAND and interlock, driver, switch.
    """
    slice_ = Cell(layout, "aardec_crpd_slice")
    draw = slice_.draw

    # Chain both rows where neighbours share a diffusion, PMOS gates over their NMOS partners
    n = {"MNKR": Device("nmos", 0.0, l=2.0)}
    p = {"MPKR": Device("pmos", 1.0, l=1.0)}
    for lower, upper, x in SLICE_COLUMNS:
        n[lower] = Device("nmos", x)
        p[upper] = Device("pmos", x)
    n["MNL"] = Device("nmos", 13.27, w=0.6)
    n["MSN"] = Device("nmos", 14.35, w=SHARE_W, l=SHARE_L, ng=SHARE_FINGERS)
    p["MPL"] = Device("pmos", 13.27, w=1.2, ng=2)
    for name, device in n.items():
        if name == "MNL":
            slice_.place(device, NMOS_Y + 0.3 - device.height)
        else:
            slice_.place(device, NMOS_Y)
    for device in p.values():
        slice_.place(device, PMOS_Y)
    slice_.rails()

    # Run shared gates straight through the channel
    shared = [("MNK", "MPK"), ("MNA", "MPA"), ("MNB", "MPB"), ("MND", "MPD"), ("MNX", "MPX"),
              ("MNN1", "MPN1"), ("MNN2", "MPN2"), ("MNN3", "MPN3"), ("MNI2", "MPI2"), ("MNI1", "MPI1"),
              ("MNP2", "MPP2"), ("MNP1", "MPP1")]
    for lower, upper in shared:
        x = n[lower].gate_x()
        slice_.poly(x, NMOS_Y + 0.3, PMOS_Y)
    level = dict(zip("01234", LEVELS))
    channel = [("MNK", "2"), ("MNA", "2"), ("MNB", "3"), ("MND", "0"), ("MNX", "4"), ("MNN1", "4"),
               ("MNN2", "1"), ("MNN3", "2"), ("MNI2", "0"), ("MNP2", "1"), ("MNP1", "4")]
    for name, key in channel:
        slice_.contact(n[name].gate_x(), level[key])

    # Run D on Metal4, so that it does not couple to the Metal2 tracks beside it
    for name in ("MNN2", "MNP2"):
        draw.stack(n[name].gate_x(), LEVELS[1], 2, 4, flat=True)

    # Contact the split gates of the latch input gate and the pass gates
    slice_.gate(n["MTN"], BELOW)
    slice_.gate(p["MTP"], ABOVE)
    x = p["MTP"].gate_x()
    for level in range(1, 5):
        draw.via(level, x, ABOVE)
    for metal in ("metal2", "metal3", "metal4"):
        draw.box(metal, x - 0.145, ABOVE - 0.1, x + 0.145, ABOVE + 0.4)
    slice_.gate(n["MN2"], LEVELS[0])
    slice_.gate(p["MP1"], LEVELS[4])
    slice_.gate(n["MN1"], BELOW)

    # Cross XB from the PMOS gate of one column to the NMOS gate of the next
    left, right = p["MP2"].gate_x(), n["MN1"].gate_x()
    slice_.poly(left, LEVELS[2], PMOS_Y - 0.095)
    slice_.poly(right, NMOS_Y + 0.395, LEVELS[2])
    draw.box("gatpoly", left - 0.065, LEVELS[2] - 0.15, right + 0.065, LEVELS[2] + 0.15)
    slice_.contact((left + right) / 2, LEVELS[2])

    # Contact the SHB gate of the interlock over the PMOS row
    shb_x = n["MNI1"].gate_x()
    slice_.poly(shb_x, PMOS_Y + 0.395, ABOVE)
    slice_.contact(shb_x, ABOVE)
    draw.stack(shb_x, ABOVE, 2, 4, flat=True)

    # Tie the keeper resistor gates to the far rails on Metal1
    x = 0.52
    slice_.poly(x, NMOS_Y + 0.395, LEVELS[0], 0.30)
    slice_.contact(x, LEVELS[0], via=False)
    slice_.to_rail(x, LEVELS[0], RAIL_Y)
    x = 1.9
    slice_.poly(x, LEVELS[4], PMOS_Y - 0.095, 0.30)
    slice_.contact(x, LEVELS[4], via=False)
    slice_.to_rail(x, LEVELS[4], VSS_Y)

    # Contact GN low in the channel, GP high and S on both switch fingers
    slice_.gate(n["MNL"], LEVELS[0])
    gp_x = 13.1
    for finger in range(2):
        slice_.poly(p["MPL"].gate_x(finger), LEVELS[4], PMOS_Y - 0.17)
    draw.box("gatpoly", gp_x - 0.15, LEVELS[4] - 0.15, p["MPL"].gate_x(1) + 0.065, LEVELS[4] + 0.15)
    slice_.contact(gp_x, LEVELS[4])
    switch = n["MSN"]
    for finger in range(SHARE_FINGERS):
        slice_.poly(switch.gate_x(finger), NMOS_Y + switch.height + 0.17, LEVELS[2], SHARE_L)
    draw.box("gatpoly", switch.gate_x(0) - SHARE_L / 2, LEVELS[2] - 0.15,
             switch.gate_x(SHARE_FINGERS - 1) + SHARE_L / 2, LEVELS[2] + 0.15)
    slice_.contact(switch.gate_x(0), LEVELS[2])

    # Tie sources to the rails
    for x in [0.15, 6.01, 6.58, 8.29, 9.43, 11.14, 13.42]:
        slice_.to_rail(x, NROW, VSS_Y)
    for x in [1.15, 5.44, 6.58, 8.29, 12.28]:
        slice_.to_rail(x, PROW, RAIL_Y)
    for x in [13.42, 14.44]:
        slice_.to_rail(x, PROW, RAIL_Y)

    # Cover internal nodes with enough Metal1
    for x in [2.59, 5.44, 12.28]:
        slice_.inner(x, NROW)
    for x in [2.59, 8.86, 9.43, 11.14]:
        slice_.inner(x, PROW)

    # Stack the nodes that leave on Metal3
    for x in [3.16, 3.73, 4.30, 4.87, 7.15, 7.72, 12.85, 13.93]:
        slice_.landing(x, NROW, 3)
    for x in [3.16, 3.73, 7.15, 7.72, 10.00, 10.57, 13.93]:
        slice_.landing(x, PROW, 3)

    # Land the nodes that meet a Metal2 track in their own row
    for x in [8.86, 11.71]:
        slice_.landing(x, NROW, 2, pad=False)
    for x in [10.00, 10.57]:
        slice_.landing(x, NROW, 3, pad=False)
    for x in [6.01, 11.71]:
        slice_.landing(x, PROW, 2, pad=False)
    for x in [4.87, 12.85]:
        slice_.landing(x, PROW, 3, pad=False)

    # Raise SHB to the lane over the PMOS row
    draw.vwire("metal1", 4.30, PROW, ABOVE, 0.21, end=0.145)
    draw.via(1, 4.30, ABOVE)
    draw.pad("metal2", 4.30, ABOVE, flat=True)

    # Draw the Metal2 tracks
    tracks = [
        ("XB", BELOW, 4.585, 7.72), ("GN", NROW, 8.86, 10.00), ("S", NROW, 10.57, 11.71),
        ("X", LEVELS[0], 3.16, 4.015), ("DB", LEVELS[0], 4.87, 6.865), ("GN", LEVELS[0], 10.00, 13.675),
        ("XB", LEVELS[2], 2.875, 4.30),
        ("S", LEVELS[2], 9.715, switch.gate_x(0)),
        ("X", LEVELS[4], 3.16, 12.565), ("DB", PROW, 4.87, 6.01), ("GP", PROW, 11.71, gp_x),
    ]
    for _, y, x1, x2 in tracks:
        draw.hwire("metal2", x1, x2, y)
    draw.hwire("metal4", 3.73, n["MNP2"].gate_x(), LEVELS[1])
    draw.hwire("metal4", 4.30, shb_x, ABOVE)
    draw.vwire("metal2", gp_x, LEVELS[4], PROW)

    # Draw the Metal3 spines, with Via2 where they meet a track
    spines = [
        (3.16, NROW, PROW, [LEVELS[0], LEVELS[4]]), (3.73, NROW, PROW, []),
        (4.30, NROW, ABOVE, [ABOVE]), (4.87, NROW, PROW, [LEVELS[0], PROW]),
        (7.15, NROW, PROW, []), (7.72, BELOW, PROW, [BELOW]),
        (10.00, NROW, PROW, [LEVELS[0], NROW]), (10.57, NROW, PROW, [LEVELS[2], NROW]),
        (12.85, NROW, PROW, [PROW]), (13.93, NROW, PROW, []),
    ]
    for x, y1, y2, joins in spines:
        draw.vwire("metal3", x, y1, y2)
        for y in set(joins):
            draw.via(2, x, y)
    for x, y in [(3.73, LEVELS[1]), (7.15, LEVELS[1]), (4.30, ABOVE)]:
        draw.via(3, x, y)

    # Join the driver and both switch ends under the NMOS row
    bar_y = 0.67
    for x in [13.93, switch.pad_x(0), switch.pad_x(SHARE_FINGERS)]:
        draw.vwire("metal1", x, bar_y, NROW, 0.16, end=0)
    draw.box("metal1", 13.85, bar_y - 0.08, switch.pad_x(SHARE_FINGERS) + 0.08, bar_y + 0.08)

    # Take the switch source up to the share bus
    cs_y = round(NMOS_Y + switch.height / 2, 2)
    slice_.landing(BUS_X["CS"], cs_y, 5)

    # Take PDCR straight up and PDCRB over to its bus
    x_pdcr = n["MTN"].gate_x()
    draw.hwire("metal2", BUS_X["PDCRB"], x_pdcr, BELOW)
    draw.drop(BUS_X["PDCRB"], BELOW)

    ports = {"GA": (n["MNA"].gate_x(), LEVELS[2]), "GB": (n["MNB"].gate_x(), LEVELS[3]),
             "LINE": (switch.pad_x(1) - 0.3, bar_y), "CS": (BUS_X["CS"], cs_y)}
    return slice_.cell, ports


# Input inverters and PDCR complement

def build_inputs(layout):
    inputs = Cell(layout, "aardec_crpd_inputs")
    draw = inputs.draw
    inputs.rails()
    for source, output, side in [("PDCR", "PDCRB", 1), ("G0", "G0B", -1), ("G1", "G1B", -1)]:
        out_x = BUS_X[output]
        rail_x = out_x + 0.57 * side
        left = min(out_x, rail_x) - 0.15
        nmos = inputs.place(Device("nmos", left), NMOS_Y)
        inputs.place(Device("pmos", left), PMOS_Y)
        gx = nmos.gate_x()
        inputs.poly(gx, NMOS_Y + 0.3, PMOS_Y)

        # Bring the input from its bus through a poly jog
        in_x = BUS_X[source]
        draw.box("gatpoly", min(in_x - 0.15, gx - 0.065), LEVELS[2] - 0.15, max(in_x + 0.15, gx + 0.065),
                 LEVELS[2] + 0.15)
        inputs.contact(in_x, LEVELS[2])
        draw.stack(in_x, LEVELS[2], 2, 5)

        # Put the output on a Metal3 spine under its bus
        inputs.to_rail(rail_x, NROW, VSS_Y)
        inputs.to_rail(rail_x, PROW, RAIL_Y)
        inputs.landing(out_x, NROW, 5)
        inputs.landing(out_x, PROW, 3)
        draw.vwire("metal3", out_x, NROW, PROW)
    return inputs.cell


# End dummies, so that the outer slices see the same neighbours as the inner ones

def build_dummy(layout, kind):
    dummy = Cell(layout, f"aardec_crpd_dummy_{kind}")
    draw = dummy.draw
    xs = [2.44 + 0.57 * index for index in range(19)]
    if kind == "nmos":
        row_y, rail_y, bar_y = NMOS_Y, VSS_Y, BELOW
        dummy.rails(pmos=False)
    else:
        row_y, rail_y, bar_y = 0.6, 1.46, 0.25
        draw.box("metal1", 0.45, rail_y - 0.16, RIGHT, rail_y + 0.16)
        draw.box("activ", 15.1, rail_y - 0.15, 16.6, rail_y + 0.15)
        for x in frange(15.25, 16.45, 0.4):
            draw.rect("cont", x, rail_y, 0.16, 0.16)
        draw.box("nwell", 0.45, 0.0, RIGHT + 0.1, 2.0)
        draw.via(1, STRAP_X["VDD"], rail_y)
    for x in xs:
        device = dummy.place(Device(kind, x), row_y)
        dummy.poly(device.gate_x(), bar_y, row_y - 0.095)
    for x in xs + [xs[-1] + 0.57]:
        dummy.to_rail(x + 0.15, row_y + 0.15, rail_y)

    # Tie the gates with a bar contacted past the last device
    end = xs[-1] + 1.2
    draw.box("gatpoly", xs[0] + 0.37, bar_y - 0.065, end, bar_y + 0.065)
    dummy.contact(end, bar_y, via=False)
    dummy.to_rail(end, bar_y, rail_y)
    return dummy.cell


def main():
    out = sys.argv[1]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    print("drawing the line slice")
    slice_cell, ports = build_slice(layout)
    print("drawing the input inverters and the end dummies")
    inputs_cell = build_inputs(layout)
    dummy_p = build_dummy(layout, "pmos")
    dummy_n = build_dummy(layout, "nmos")

    print("placing four slices")
    top = layout.create_cell("aardec_crpd")
    draw = Drawing(layout, top)
    top.insert(db.CellInstArray(inputs_cell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(dummy_p.cell_index(), db.Trans(0, nm(NWELL[1]))))
    base = NWELL[1] + 2.0 + 0.34
    offsets = [base + PITCH * k for k in range(4)]
    for offset in offsets:
        top.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(0, nm(offset))))
    stack_top = base + PITCH * 4
    top.insert(db.CellInstArray(dummy_n.cell_index(), db.Trans(0, nm(stack_top))))
    stack_top += BELOW + 0.5

    # Select line k by code k of G1 G0
    for k, offset in enumerate(offsets):
        choice = {"GA": "G0" if k & 1 else "G0B", "GB": "G1" if k & 2 else "G1B"}
        for port, bus in choice.items():
            x, y = ports[port]
            draw.hwire("metal2", x, BUS_X[bus], offset + y)
            draw.drop(BUS_X[bus], offset + y)
        x, y = ports["LINE"]
        draw.label("metal1", x, offset + y, f"L{k}")

    # Run the buses from the input stage to the last slice
    bus_top = offsets[3] + ABOVE
    for net in ("PDCR", "G0", "G1"):
        draw.vwire("metal5", BUS_X[net], LEVELS[2], bus_top)
    for net in ("PDCRB", "G0B", "G1B"):
        draw.vwire("metal5", BUS_X[net], NROW, bus_top)

    # Run the share node from the first slice's switch to the last one's
    cs_y = ports["CS"][1]
    draw.vwire("metal5", BUS_X["CS"], offsets[0] + cs_y, offsets[3] + cs_y)

    # Draw the supply straps and label the ports
    for net, x in STRAP_X.items():
        draw.vwire("metal2", x, 0.0, stack_top, 0.3, end=0)
        draw.label("metal2", x, stack_top / 2, net)
    for net in ("G0", "G1", "PDCR"):
        draw.label("metal5", BUS_X[net], LEVELS[2] + 0.6, net)

    layout.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
