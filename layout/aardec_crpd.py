# Recycling 2-to-4 predecoder layout

import os
import sys

import klayout.db as db

sys.modules["pya"] = db
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
sys.path += [f"{KIT}/libs.tech/klayout/python",
             f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# Share switch, kept equal to wsw and lsw of spice/aardec_crd.spice
SHARE_W = 1.2
SHARE_L = 0.35
SHARE_FINGERS = 2

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
}
PIN_LAYERS = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2), "metal5": (67, 2)}
TEXT_LAYERS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25), "metal5": (67, 25)}

# Vertical plan of a row pair, in um from the top of the NMOS active area
LOWER = 0.34            # contact level of NMOS gates
UPPER = 0.88            # contact level of PMOS gates
PMOS_Y = 1.22           # bottom of the PMOS active area
TRACK_PITCH = 0.5
TRACK_START = 0.38      # first track from the active edge, clear of the gate contact pads
PAD = 0.29              # metal square around every via, 0.05 on every side
LONG_PAD = 0.5          # a pad on its own must reach the minimum metal area
VIA = 0.19
STACK_METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
STACK_VIAS = ["via1", "via2", "via3", "via4"]


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, layer, x1, x2, y, width=0.2):
        self.box(layer, min(x1, x2) - PAD / 2, y - width / 2, max(x1, x2) + PAD / 2, y + width / 2)

    def long_pad(self, layer, x, y, direction):
        """A via pad stretched up, down or sideways so that it meets the minimum area alone."""
        half, extra = PAD / 2, LONG_PAD - PAD
        if direction == "up":
            self.box(layer, x - half, y - half, x + half, y + half + extra)
        elif direction == "down":
            self.box(layer, x - half, y - half - extra, x + half, y + half)
        else:
            self.box(layer, x - half - extra / 2, y - half, x + half + extra / 2, y + half)

    def vwire(self, layer, x, y1, y2, width=0.2):
        self.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def stack(self, x, y, bottom, top, direction=None):
        """Vias from metal index bottom to metal index top (1 = Metal1), with a pad on each metal.

        With a direction, the pads between the two ends are stretched to the minimum area.
        """
        for level in range(bottom, top + 1):
            if direction and bottom < level < top:
                self.long_pad(STACK_METALS[level - 1], x, y, direction)
            else:
                self.square(STACK_METALS[level - 1], x, y, PAD)
        for level in range(bottom, top):
            self.square(STACK_VIAS[level - 1], x, y, VIA)

    def label(self, metal, x, y, text, size=0.26):
        self.square(metal, x, y, size)
        pin = self.layout.layer(*PIN_LAYERS[metal])
        self.cell.shapes(pin).insert(db.Box(nm(x - size / 2), nm(y - size / 2), nm(x + size / 2), nm(y + size / 2)))
        self.cell.shapes(pin).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        self.cell.shapes(self.layout.layer(*TEXT_LAYERS[metal])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


class Device:
    def __init__(self, name, kind, w, l, gate, nets, partner=None, ng=1):
        self.name, self.kind, self.w, self.l, self.gate, self.nets = name, kind, w, l, gate, nets
        self.partner, self.ng = partner, ng
        assert len(nets) == ng + 1, name
        self.finger = w / ng
        self.height = max(self.finger, 0.3)
        narrow = self.finger < 0.3
        self.gate_offset = 0.37 if narrow else 0.34
        self.pitch = self.gate_offset + l + (0.07 if narrow else 0.04)
        self.x = None

    def diffusion_x(self, index):
        return self.x + index * self.pitch + 0.15

    def gate_x(self, index=0):
        return self.x + self.gate_offset + index * self.pitch + self.l / 2

    def right(self):
        return self.x + self.ng * self.pitch + 0.3

    def chains_to(self, other):
        return self.nets[-1] == other.nets[0] and abs(self.finger - other.finger) < 1e-9


def place_row(devices, by_name, gaps):
    """Chain devices that share a diffusion net, align paired gates, and break the rest."""
    previous = None
    for device in devices:
        chained = previous is not None and previous.chains_to(device)
        if previous is None:
            x = gaps.get(device.name, 0.0)
        elif chained:
            x = previous.x + previous.ng * previous.pitch
        else:
            x = previous.right() + 0.21 + gaps.get(device.name, 0.0)
        if device.partner:
            partner = by_name[device.partner]
            aligned = partner.gate_x() - device.gate_offset - device.l / 2
            if chained and abs(aligned - x) > 1e-6:
                chained = False
                x = previous.right() + 0.21
            assert chained or aligned >= x - 1e-6, f"{device.name} overlaps its neighbour"
            x = aligned
        device.x = round(x, 3)
        previous = device


class RowPair:
    """One NMOS row and one PMOS row with gate contacts between them and tracks outside them.

    S/D pads reach their tracks on Metal1, tracks run on Metal2, and gate contacts climb to
    Metal3 stubs that land on a track above or below.
    """

    def __init__(self, layout, cell, nmos, pmos, gaps, tracks_bottom, tracks_top):
        self.draw = Drawing(layout, cell)
        self.layout = layout
        self.nmos, self.pmos = nmos, pmos
        self.by_name = {d.name: d for d in nmos + pmos}
        place_row(nmos, self.by_name, gaps)
        place_row(pmos, self.by_name, gaps)
        self.tracks_bottom, self.tracks_top = tracks_bottom, tracks_top
        self.landings = {}      # (region, net) -> x list
        self.m3 = []            # (x, y1, y2, net) of every Metal3 vertical

    def track_y(self, region, net):
        if region == "bottom":
            return -TRACK_START - TRACK_PITCH * self.tracks_bottom[net]
        return PMOS_Y + TRACK_START + TRACK_PITCH * self.tracks_top[net]

    def instantiate(self):
        for device in self.nmos + self.pmos:
            params = {"w": f"{device.w:.3f}u", "l": f"{device.l:.3f}u", "ng": device.ng}
            pcell = self.layout.create_cell(device.kind, "SG13_dev", params)
            y = -device.height if device.kind == "nmos" else PMOS_Y
            self.draw.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(nm(device.x), nm(y))))

    # S/D pads

    def pad_to_track(self, device, index, region):
        net = device.nets[index]
        x = device.diffusion_x(index)
        y = self.track_y(region, net)
        edge = -device.height / 2 if device.kind == "nmos" else PMOS_Y + device.height / 2
        self.draw.vwire("metal1", x, edge, y, 0.16)
        self.draw.stack(x, y, 1, 2)
        self.landings.setdefault((region, net), []).append(x)

    def pad_stub(self, device, index):
        x = device.diffusion_x(index)
        if device.kind == "nmos":
            self.draw.vwire("metal1", x, -device.height / 2, -device.height - 0.36, 0.16)
        else:
            self.draw.vwire("metal1", x, PMOS_Y + device.height / 2, PMOS_Y + device.height + 0.36, 0.16)

    def pad_to_rail(self, device, index, rail_y):
        x = device.diffusion_x(index)
        edge = -device.height / 2 if device.kind == "nmos" else PMOS_Y + device.height / 2
        self.draw.vwire("metal1", x, edge, rail_y, 0.16)

    # Gates

    def gate_poly(self, device, level, x=None, index=0):
        """Extend a gate to a contact at level, and return the contact x."""
        gx = device.gate_x(index)
        half = device.l / 2
        if device.kind == "nmos":
            self.draw.box("gatpoly", gx - half, 0.0, gx + half, level + 0.15)
        else:
            self.draw.box("gatpoly", gx - half, level - 0.15, gx + half, PMOS_Y)
        cx = gx if x is None else x
        self.draw.box("gatpoly", min(cx - 0.15, gx - half), level - 0.15, max(cx + 0.15, gx + half), level + 0.15)
        self.draw.square("cont", cx, level, 0.16)
        return cx

    def paired_poly(self, nmos):
        gx, half = nmos.gate_x(), nmos.l / 2
        self.draw.box("gatpoly", gx - half, 0.0, gx + half, PMOS_Y)

    def contact(self, x, level, top_metal, direction=None):
        if direction is None:
            direction = "down" if level < (LOWER + UPPER) / 2 else "up"
        self.draw.stack(x, level, 1, top_metal, direction)
        self.draw.box("metal1", x - PAD / 2, level - 0.16, x + PAD / 2, level + 0.16)

    def stub(self, x, level, net, regions):
        """Metal3 from a gate contact to the net's tracks in the regions given."""
        ys = [level] + [self.track_y(region, net) for region in regions]
        self.draw.vwire("metal3", x, min(ys), max(ys))
        for region in regions:
            y = self.track_y(region, net)
            self.draw.stack(x, y, 2, 3)
            self.landings.setdefault((region, net), []).append(x)
        self.m3.append((x, min(ys), max(ys), net))

    def rail_stub(self, x, level, rail_y):
        self.draw.vwire("metal3", x, level, rail_y)
        self.draw.stack(x, rail_y, 1, 3, "side")
        self.m3.append((x, min(level, rail_y), max(level, rail_y), "rail"))

    def link(self, x, net, y1, y2):
        self.draw.vwire("metal3", x, y1, y2)
        self.m3.append((x, min(y1, y2), max(y1, y2), net))

    # Tracks

    def draw_tracks(self):
        spans = {}
        for (region, net), xs in self.landings.items():
            y = self.track_y(region, net)
            self.draw.hwire("metal2", min(xs), max(xs), y)
            spans.setdefault((region, y), []).append((min(xs) - PAD / 2, max(xs) + PAD / 2, net))
        for (region, y), items in spans.items():
            items.sort()
            for (a1, a2, n1), (b1, b2, n2) in zip(items, items[1:]):
                assert b1 - a2 >= 0.21 - 1e-6, f"{region} track at {y}: {n1} meets {n2}"
        items = sorted(self.m3)
        for i, (x1, lo1, hi1, n1) in enumerate(items):
            for x2, lo2, hi2, n2 in items[i + 1:]:
                if x2 - x1 >= PAD + 0.21 - 1e-6:
                    break
                if n1 != n2 and lo2 < hi1 + 0.35 and lo1 < hi2 + 0.35:
                    raise AssertionError(f"Metal3 of {n1} at {x1:.3f} meets {n2} at {x2:.3f}")


# Line slice

def slice_devices():
    n = [
        Device("MNA", "nmos", 0.15, 0.13, "GA", ["DB", "NS"]),
        Device("MNB", "nmos", 0.15, 0.13, "GB", ["NS", "VSS"]),
        Device("MND", "nmos", 0.15, 0.13, "DB", ["VSS", "D"]),
        Device("MTN", "nmos", 0.15, 0.13, "PDCRB", ["D", "X"]),
        Device("MNK", "nmos", 0.15, 0.13, "XB", ["X", "KN"]),
        Device("MNKR", "nmos", 0.15, 2.0, "VDDC", ["KN", "VSS"]),
        Device("MNX", "nmos", 0.15, 0.13, "X", ["VSS", "XB"]),
        Device("MN2", "nmos", 0.15, 0.13, "X", ["D", "SHB"]),
        Device("MN1", "nmos", 0.15, 0.13, "XB", ["SHB", "DB"]),
        Device("MNP1", "nmos", 0.15, 0.13, "X", ["GP", "NP1"]),
        Device("MNP2", "nmos", 0.15, 0.13, "D", ["NP1", "S"]),
        Device("MNI1", "nmos", 0.15, 0.13, "SHB", ["S", "VSS"]),
        Device("MNI2", "nmos", 0.15, 0.13, "GN", ["VSS", "S"]),
        Device("MNN1", "nmos", 0.15, 0.13, "X", ["GN", "VSS"]),
        Device("MNN2", "nmos", 0.15, 0.13, "D", ["VSS", "GN"]),
        Device("MNN3", "nmos", 0.15, 0.13, "S", ["GN", "VSS"]),
        Device("MNL", "nmos", 0.6, 0.13, "GN", ["VSS", "LINE"]),
        Device("MSN", "nmos", SHARE_W, SHARE_L, "S",
               ["LINE", "CS", "LINE"] if SHARE_FINGERS == 2 else ["LINE", "CS"], ng=SHARE_FINGERS),
    ]
    p = [
        Device("MPA", "pmos", 0.15, 0.13, "GA", ["VDDC", "DB"], "MNA"),
        Device("MPB", "pmos", 0.15, 0.13, "GB", ["DB", "VDDC"], "MNB"),
        Device("MPD", "pmos", 0.15, 0.13, "DB", ["VDDC", "D"], "MND"),
        Device("MTP", "pmos", 0.15, 0.13, "PDCR", ["D", "X"], "MTN"),
        Device("MPK", "pmos", 0.15, 0.13, "XB", ["X", "KP"], "MNK"),
        Device("MPKR", "pmos", 0.15, 1.0, "VSS", ["KP", "VDDC"]),
        Device("MPX", "pmos", 0.15, 0.13, "X", ["VDDC", "XB"], "MNX"),
        Device("MP1", "pmos", 0.15, 0.13, "X", ["DB", "SHB"], "MN2"),
        Device("MP2", "pmos", 0.15, 0.13, "XB", ["SHB", "D"], "MN1"),
        Device("MPP1", "pmos", 0.15, 0.13, "X", ["GP", "VDDC"], "MNP1"),
        Device("MPP2", "pmos", 0.15, 0.13, "D", ["VDDC", "GP"], "MNP2"),
        Device("MPI1", "pmos", 0.15, 0.13, "SHB", ["GP", "NI1"], "MNI1"),
        Device("MPI2", "pmos", 0.15, 0.13, "GN", ["NI1", "S"], "MNI2"),
        Device("MPN1", "pmos", 0.15, 0.13, "X", ["VDDC", "NN1"], "MNN1"),
        Device("MPN2", "pmos", 0.15, 0.13, "D", ["NN1", "NN2"], "MNN2"),
        Device("MPN3", "pmos", 0.15, 0.13, "S", ["NN2", "GN"], "MNN3"),
        Device("MPL", "pmos", 1.2, 0.13, "GP", ["VDD", "LINE", "VDD"], "MNL", ng=2),
    ]
    return n, p


# Gate columns: paired devices, contact level, and the track regions of the stub
SLICE_GATES = [
    ("MNA", LOWER, "stack"), ("MNB", UPPER, "stack"), ("MND", LOWER, ("top", "bottom")),
    ("MNK", LOWER, ("bottom",)), ("MNX", LOWER, ("top", "bottom")),
    ("MN2", UPPER, ("top",)), ("MN1", LOWER, ("top", "bottom")),
    ("MNP1", UPPER, ("top",)), ("MNP2", LOWER, ("top", "bottom")), ("MNI1", LOWER, ("top", "bottom")),
    ("MNI2", LOWER, ("top", "bottom")),
    ("MNN1", LOWER, ("top",)), ("MNN2", LOWER, ("top",)), ("MNN3", LOWER, ("top", "bottom")),
]

SLICE_TRACKS_TOP = {"DB": 0, "SHB": 0, "GN": 0, "D": 1, "X": 2, "XB": 3, "GP": 3, "S": 4}
SLICE_TRACKS_BOTTOM = {"DB": 0, "S": 0, "D": 1, "GN": 1, "X": 2, "SHB": 2, "XB": 3, "GP": 3}

# Left of the first device: n-well spine, VDDC strap and the four address buses. No bus runs
# beside its own complement, because the pair swings in opposite directions.
CORE_X = 4.0
BUS_X = {"G0": 1.4, "G1": 2.2, "G0B": 3.0, "G1B": 3.8}
VDDC_STRAP_X = 0.55


def slice_frame(rows_bottom, rows_top):
    bottom = -TRACK_START - TRACK_PITCH * (rows_bottom - 1) - 0.975
    top = PMOS_Y + TRACK_START + TRACK_PITCH * (rows_top - 1) + 1.545
    return bottom, top


def draw_rails(pair, bottom, top, x_left, x_right, vddc_end, spine_right):
    draw = pair.draw
    vss_y = bottom + 0.45
    vdd_y = top - 0.40
    vddc_y = top - 1.02
    draw.box("metal1", x_left, vss_y - 0.2, x_right, vss_y + 0.2)
    draw.box("activ", spine_right + 0.5, vss_y - 0.15, x_right - 0.1, vss_y + 0.15)
    draw.box("psd", spine_right + 0.4, vss_y - 0.25, x_right, vss_y + 0.25)
    for x in frange(spine_right + 0.65, x_right - 0.3, 0.5):
        draw.square("cont", x, vss_y, 0.16)
    draw.box("metal1", x_left, vdd_y - 0.2, x_right, vdd_y + 0.2)
    draw.box("activ", x_left + 0.3, vdd_y - 0.15, x_right - 0.3, vdd_y + 0.15)
    for x in frange(x_left + 0.45, x_right - 0.45, 0.5):
        draw.square("cont", x, vdd_y, 0.16)
    draw.box("metal1", x_left, vddc_y - 0.2, vddc_end, vddc_y + 0.2)
    draw.box("nwell", x_left, 0.61, x_right, top)
    draw.box("nwell", x_left, bottom, spine_right, top)
    return vss_y, vdd_y, vddc_y


def frange(start, stop, step):
    values = []
    x = start
    while x <= stop + 1e-9:
        values.append(round(x, 3))
        x += step
    return values


def build_slice(layout):
    cell = layout.create_cell("aardec_crpd_slice")
    nmos, pmos = slice_devices()
    gaps = {"MNA": CORE_X, "MNL": 1.1}
    pair = RowPair(layout, cell, nmos, pmos, gaps, SLICE_TRACKS_BOTTOM, SLICE_TRACKS_TOP)
    by = pair.by_name
    draw = pair.draw
    pair.instantiate()
    bottom, top = slice_frame(4, 5)
    x_right = by["MSN"].right() + 2.2
    vddc_end = by["MPL"].x - 0.6
    vss_y, vdd_y, vddc_y = draw_rails(pair, bottom, top, 0.0, x_right, vddc_end, 1.0)

    # Contact the paired gates
    ports = {}
    for name, level, regions in SLICE_GATES:
        device = by[name]
        pair.paired_poly(device)
        x = device.gate_x()
        draw.box("gatpoly", x - 0.15, level - 0.15, x + 0.15, level + 0.15)
        draw.square("cont", x, level, 0.16)
        if regions == "stack":
            pair.contact(x, level, 4)
            ports[device.gate] = (x, level)
        else:
            pair.contact(x, level, 3)
            pair.stub(x, level, device.gate, regions)

    # Take PDCR and PDCRB to their buses
    x = pair.gate_poly(by["MTP"], UPPER)
    pair.contact(x, UPPER, 5)
    ports["PDCR"] = (x, UPPER)
    x = pair.gate_poly(by["MTN"], LOWER)
    pair.contact(x, LOWER, 4)
    ports["PDCRB"] = (x, LOWER)

    # Tie the keeper gates to the far rails
    keeper_p, keeper_n = by["MPKR"], by["MNKR"]
    x = pair.gate_poly(keeper_p, UPPER, keeper_p.gate_x())
    pair.contact(x, UPPER, 3)
    pair.rail_stub(x, UPPER, vss_y)
    x = pair.gate_poly(keeper_n, LOWER, keeper_n.x + keeper_n.gate_offset + keeper_n.l - 0.35)
    pair.contact(x, LOWER, 3)
    pair.rail_stub(x, LOWER, vddc_y)

    # Contact the output gates, GP and GN left of the drivers and S right of the switch
    driver_p, driver_n, switch = by["MPL"], by["MNL"], by["MSN"]
    gp_x = driver_n.x - 0.35
    for finger in range(driver_p.ng):
        pair.gate_poly(driver_p, UPPER, gp_x, finger)
    pair.contact(gp_x, UPPER, 3)
    pair.stub(gp_x, UPPER, "GP", ("top", "bottom"))
    gn_x = driver_n.x - 0.85
    pair.gate_poly(driver_n, LOWER, gn_x)
    pair.contact(gn_x, LOWER, 3)
    pair.stub(gn_x, LOWER, "GN", ("bottom",))
    s_x = switch.right() + 0.35
    for finger in range(switch.ng):
        pair.gate_poly(switch, LOWER, s_x, finger)
    pair.contact(s_x, LOWER, 3)
    pair.stub(s_x, LOWER, "S", ("bottom",))

    # LINE straight down from the PMOS to the NMOS, then along the bottom to the far switch side
    line_x = driver_p.diffusion_x(1)
    assert abs(line_x - driver_n.diffusion_x(1)) < 1e-6
    draw.vwire("metal1", line_x, PMOS_Y + driver_p.height / 2, -driver_n.height / 2, 0.16)
    line_y = -1.0
    far_line = [switch.diffusion_x(i) for i, net in enumerate(switch.nets) if net == "LINE"]
    if switch.nets[0] == "LINE" and switch.x > driver_n.x + driver_n.pitch + 0.01:
        far_line.append(switch.diffusion_x(0))
    for x in far_line + [line_x]:
        draw.vwire("metal1", x, -switch.height / 2, line_y - 0.08, 0.16)
    draw.box("metal1", min(far_line + [line_x]) - 0.08, line_y - 0.08, max(far_line + [line_x]) + 0.08, line_y + 0.08)
    ports["LINE"] = (line_x, line_y)

    # Raise CS into the channel and up to its bus
    cs_x = switch.diffusion_x(1)
    cs_y = (LOWER + UPPER) / 2
    draw.vwire("metal1", cs_x, -switch.height / 2, cs_y, 0.16)
    pair.contact(cs_x, cs_y, 5, "up")
    ports["CS"] = (cs_x, cs_y)

    # Connect the S/D pads
    for device in nmos + pmos:
        for index, net in enumerate(device.nets):
            if device.name in ("MSN", "MNL", "MPL") and net in ("LINE", "CS"):
                continue
            if net in ("NS", "NP1", "NI1", "NN1", "NN2", "KP", "KN"):
                pair.pad_stub(device, index)
                continue
            if net == "VSS":
                pair.pad_to_rail(device, index, vss_y)
            elif net == "VDDC":
                pair.pad_to_rail(device, index, vddc_y)
            elif net == "VDD":
                pair.pad_to_rail(device, index, vdd_y)
            else:
                region = "bottom" if device.kind == "nmos" else "top"
                pair.pad_to_track(device, index, region)
    pair.draw_tracks()

    # Draw bus segments through the full slice height, except CS, which the top cell draws
    draw.vwire("metal5", ports["PDCR"][0], bottom, top)
    pdcrb_bus = ports["PDCR"][0] + 2.3
    draw.vwire("metal5", pdcrb_bus, bottom, top)
    draw.hwire("metal4", ports["PDCRB"][0], pdcrb_bus, LOWER)
    draw.square("via4", pdcrb_bus, LOWER, VIA)
    draw.square("metal5", pdcrb_bus, LOWER, PAD)
    for x in BUS_X.values():
        draw.vwire("metal5", x, bottom, top)
    draw.vwire("metal5", VDDC_STRAP_X, bottom, top)
    draw.stack(VDDC_STRAP_X, vddc_y, 1, 5, "side")
    vss_strap, vdd_strap = x_right - 1.3, x_right - 0.6
    for x, y in [(vss_strap, vss_y), (vdd_strap, vdd_y)]:
        draw.vwire("metal5", x, bottom, top)
        draw.stack(x, y, 1, 5, "side")

    frame = {"bottom": bottom, "top": top, "width": x_right, "ports": ports, "pdcrb_bus": pdcrb_bus,
             "vss_strap": vss_strap, "vdd_strap": vdd_strap, "vss_y": vss_y, "vdd_y": vdd_y, "vddc_y": vddc_y}
    return cell, frame


# Input inverters and PDCR complement

def build_control(layout, frame):
    cell = layout.create_cell("aardec_crpd_control")
    nmos = [
        Device("MNI1", "nmos", 0.15, 0.13, "G1", ["VSS", "G1B"]),
        Device("MNI0", "nmos", 0.15, 0.13, "G0", ["VSS", "G0B"]),
        Device("MNC1", "nmos", 0.15, 0.13, "PDCR", ["VSS", "PDCRB"]),
    ]
    pmos = [
        Device("MPI1", "pmos", 0.15, 0.13, "G1", ["VDDC", "G1B"], "MNI1"),
        Device("MPI0", "pmos", 0.15, 0.13, "G0", ["VDDC", "G0B"], "MNI0"),
        Device("MPC1", "pmos", 0.15, 0.13, "PDCR", ["VDDC", "PDCRB"], "MNC1"),
    ]
    gaps = {"MNI1": CORE_X, "MNI0": 0.9, "MNC1": 0.9}
    tracks = {"G1B": 0, "G0B": 0, "PDCRB": 0}
    pair = RowPair(layout, cell, nmos, pmos, gaps, tracks, tracks)
    by = pair.by_name
    draw = pair.draw
    pair.instantiate()
    bottom, top = slice_frame(4, 3)
    x_right = frame["width"]
    vss_y, vdd_y, vddc_y = draw_rails(pair, bottom, top, 0.0, x_right, frame["ports"]["CS"][0] - 1.0, 1.0)

    # Bring the inputs from their buses on Metal4
    inputs = [("MNI1", UPPER, BUS_X["G1"]), ("MNI0", LOWER, BUS_X["G0"]), ("MNC1", UPPER, frame["ports"]["PDCR"][0])]
    for name, level, bus in inputs:
        device = by[name]
        pair.paired_poly(device)
        x = device.gate_x()
        draw.box("gatpoly", x - 0.15, level - 0.15, x + 0.15, level + 0.15)
        draw.square("cont", x, level, 0.16)
        pair.contact(x, level, 4)
        draw.hwire("metal4", x, bus, level)
        draw.square("via4", bus, level, VIA)
        draw.square("metal5", bus, level, PAD)

    # Join each output's drains on Metal3 and take it to its bus on Metal4
    outputs = [("MNI1", "G1B", BUS_X["G1B"], -1.5), ("MNI0", "G0B", BUS_X["G0B"], -2.0),
               ("MNC1", "PDCRB", frame["pdcrb_bus"], PMOS_Y + 1.6)]
    exits = {}
    for name, net, bus, y in outputs:
        device = by[name]
        x = device.right() + 0.45
        low, high = pair.track_y("bottom", net), pair.track_y("top", net)
        pair.link(x, net, min(low, y), max(high, y))
        for region in ("bottom", "top"):
            draw.stack(x, pair.track_y(region, net), 2, 3)
            pair.landings.setdefault((region, net), []).append(x)
        draw.square("via3", x, y, VIA)
        draw.square("metal3", x, y, PAD)
        draw.hwire("metal4", x, bus, y)
        draw.square("via4", bus, y, VIA)
        draw.square("metal5", bus, y, PAD)
        exits[net] = y

    for device in nmos + pmos:
        for index, net in enumerate(device.nets):
            if net == "VSS":
                pair.pad_to_rail(device, index, vss_y)
            elif net == "VDDC":
                pair.pad_to_rail(device, index, vddc_y)
            else:
                pair.pad_to_track(device, index, "bottom" if device.kind == "nmos" else "top")
    pair.draw_tracks()

    # Tie the rails to the supply straps
    draw.stack(VDDC_STRAP_X, vddc_y, 1, 5, "side")
    draw.stack(frame["vss_strap"], vss_y, 1, 5, "side")
    draw.stack(frame["vdd_strap"], vdd_y, 1, 5, "side")
    return cell, {"bottom": bottom, "top": top, "exits": exits}


# End dummies, so that the outer slices see the same neighbours as the inner ones

def build_dummy(layout, kind, frame, x_first, x_last):
    cell = layout.create_cell(f"aardec_crpd_dummy_{kind}")
    draw = Drawing(layout, cell)
    pitch = 0.57
    count = int((x_last - x_first) / pitch)
    rail_net = "VSS" if kind == "nmos" else "VDD"
    devices = []
    for index in range(count):
        device = Device(f"D{index}", kind, 0.15, 0.13, rail_net, [rail_net, rail_net])
        device.x = round(x_first + index * pitch, 3)
        devices.append(device)
    if kind == "nmos":
        active_y, level = -0.3, LOWER
        rail_y, bottom, top = -1.0, -1.5, 0.8
    else:
        active_y, level = 0.0, -0.54
        rail_y, bottom, top = 0.85, -1.3, 1.5
    for device in devices:
        pcell = layout.create_cell(kind, "SG13_dev", {"w": "0.150u", "l": "0.130u", "ng": 1})
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(nm(device.x), nm(active_y))))
        gx = device.gate_x()
        if kind == "nmos":
            draw.box("gatpoly", gx - 0.065, 0.0, gx + 0.065, level)
        else:
            draw.box("gatpoly", gx - 0.065, level, gx + 0.065, 0.0)
        for index in range(2):
            draw.vwire("metal1", device.diffusion_x(index), active_y + 0.15, rail_y, 0.16)

    # Tie the gates with a bar contacted past the last device
    bar_end = devices[-1].right() + 0.5
    draw.box("gatpoly", devices[0].gate_x() - 0.065, level - 0.15, bar_end + 0.15, level + 0.15)
    draw.square("cont", bar_end, level, 0.16)
    draw.box("metal1", bar_end - PAD / 2, level - 0.16, bar_end + PAD / 2, level + 0.16)
    draw.vwire("metal1", bar_end, level, rail_y, 0.29)

    # Draw the rail with its substrate or well ties
    draw.box("metal1", 0.0, rail_y - 0.2, frame["width"], rail_y + 0.2)
    draw.box("activ", 1.5, rail_y - 0.15, frame["width"] - 0.3, rail_y + 0.15)
    for x in frange(1.65, frame["width"] - 0.45, 0.5):
        draw.square("cont", x, rail_y, 0.16)
    if kind == "nmos":
        draw.box("psd", 1.4, rail_y - 0.25, frame["width"] - 0.2, rail_y + 0.25)
        draw.stack(frame["vss_strap"], rail_y, 1, 5, "side")
    else:
        draw.box("nwell", 0.0, bottom, frame["width"], top)
        draw.stack(frame["vdd_strap"], rail_y, 1, 5, "side")
    return cell, {"bottom": bottom, "top": top}


def main():
    out = sys.argv[1]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    print("drawing the line slice")
    slice_cell, frame = build_slice(layout)
    print("drawing the input inverters and the end dummies")
    control_cell, control = build_control(layout, frame)
    first, last = CORE_X, frame["ports"]["CS"][0] + 0.5
    dummy_p, lower_dummy = build_dummy(layout, "pmos", frame, first, last)
    dummy_n, upper_dummy = build_dummy(layout, "nmos", frame, first, last)

    print("placing four slices")
    top = layout.create_cell("aardec_crpd")
    draw = Drawing(layout, top)
    y = 0.0
    placed = {}
    for name, cell, box in [("control", control_cell, control), ("dummy_p", dummy_p, lower_dummy)] + \
            [(f"slice{k}", slice_cell, frame) for k in range(4)] + [("dummy_n", dummy_n, upper_dummy)]:
        offset = y - box["bottom"]
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, nm(offset))))
        placed[name] = offset
        y += box["top"] - box["bottom"]
    stack_top = y

    # Select line k by code k of G1 G0
    for k in range(4):
        offset = placed[f"slice{k}"]
        choice = {"GA": "G0" if k & 1 else "G0B", "GB": "G1" if k & 2 else "G1B"}
        for port, bus in choice.items():
            x, level = frame["ports"][port]
            draw.hwire("metal4", x, BUS_X[bus], offset + level)
            draw.square("via4", BUS_X[bus], offset + level, VIA)
            draw.square("metal5", BUS_X[bus], offset + level, PAD)
        x, line_y = frame["ports"]["LINE"]
        draw.box("metal1", x - 0.08, offset + line_y - 0.08, x + 0.08, offset + line_y + 0.08)
        draw.label("metal1", x, offset + line_y, f"L{k}", 0.16)

    # Run the buses and supply straps over the whole stack
    bus_bottom = placed["control"] + min(control["exits"].values()) - 0.3
    buses = dict(BUS_X)
    buses["PDCR"] = frame["ports"]["PDCR"][0]
    buses["PDCRB"] = frame["pdcrb_bus"]
    buses["CS"] = frame["ports"]["CS"][0]
    for net, x in buses.items():
        if net != "CS":
            draw.vwire("metal5", x, bus_bottom, placed["slice3"] + frame["top"])

    # Share node from the first slice's switch to the last one's
    cs_y = frame["ports"]["CS"][1]
    draw.vwire("metal5", buses["CS"], placed["slice0"] + cs_y, placed["slice3"] + cs_y)
    straps = {"VDDC": VDDC_STRAP_X, "VSS": frame["vss_strap"], "VDD": frame["vdd_strap"]}
    for net, x in straps.items():
        draw.vwire("metal5", x, 0.0, stack_top)
        draw.label("metal5", x, stack_top / 2, net)
    for net in ("G0", "G1", "PDCR"):
        draw.label("metal5", buses[net], bus_bottom + 0.3, net)

    layout.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
