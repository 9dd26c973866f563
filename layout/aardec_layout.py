# Drawing conventions of the predecoders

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

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
}
PIN_LAYERS = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2)}
TEXT_LAYERS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
LEF_NAMES = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3"}

VIA = 0.19
TRACK = 0.2
END = 0.145             # track end beyond the last via centre
METALS = ["metal1", "metal2", "metal3"]
VIAS = ["via1", "via2"]


def nm(value):
    # Snap to the kit's 5 nm drawing grid
    return int(round(value * 200)) * 5


def frange(start, stop, step):
    values = []
    x = start
    while x <= stop + 1e-9:
        values.append(round(x, 3))
        x += step
    return values


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, x1, x2, y, width=TRACK, end=END):
        self.box(layer, min(x1, x2) - end, y - width / 2, max(x1, x2) + end, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=TRACK, end=END):
        self.box(layer, x - width / 2, min(y1, y2) - end, x + width / 2, max(y1, y2) + end)

    def via(self, level, x, y):
        self.rect(VIAS[level - 1], x, y, VIA, VIA)

    def via1(self, x, y):
        """Via1 with a flat Metal1 landing and a Metal2 landing."""
        self.via(1, x, y)
        self.rect("metal1", x, y, 0.29, 0.21)
        self.rect("metal2", x, y, 0.29, 0.21)

    def via12(self, x, y):
        """Via1 and Via2 at one spot, from a Metal1 track up to a Metal3 bus."""
        self.via1(x, y)
        self.via(2, x, y)
        self.rect("metal2", x, y, 0.29, 0.5)
        self.rect("metal3", x, y, 0.21, 0.29)

    def label(self, metal, x, y, text, size=0.16):
        self.rect(metal, x, y, size, size)
        pin = self.layout.layer(*PIN_LAYERS[metal])
        self.cell.shapes(pin).insert(db.Box(nm(x - size / 2), nm(y - size / 2), nm(x + size / 2), nm(y + size / 2)))
        self.cell.shapes(pin).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        self.cell.shapes(self.layout.layer(*TEXT_LAYERS[metal])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


class Device:
    """One kit device; x is the left edge of its PCell and y the bottom of its diffusion."""

    def __init__(self, kind, x, w=0.15, l=0.13, ng=1):
        self.kind, self.x, self.w, self.l, self.ng = kind, x, w, l, ng
        self.finger = w / ng
        narrow = self.finger < 0.3
        self.gate_offset = 0.37 if narrow else 0.34
        self.pitch = self.gate_offset + l + (0.07 if narrow else 0.04)
        self.height = max(self.finger, 0.3)
        self.y = 0.0

    def gate_x(self, index=0):
        return self.x + self.gate_offset + index * self.pitch + self.l / 2

    def pad_x(self, index):
        return self.x + 0.15 + index * self.pitch

    def top(self):
        return self.y + self.height + (0.18 if self.finger >= 0.3 else 0.105)

    def bottom(self):
        return self.y - (0.18 if self.finger >= 0.3 else 0.105)


class Cell:
    """Helpers shared by slices, input stages and dummies."""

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
        self.draw.box("gatpoly", x - length / 2, min(y1, y2), x + length / 2, max(y1, y2))

    def contact(self, x, y, length=0.13, upright=False):
        """Poly contact with a Metal1 landing that a track or a via continues."""
        draw = self.draw
        draw.rect("gatpoly", x, y, max(0.30, length), 0.30)
        draw.rect("cont", x, y, 0.16, 0.16)
        if upright:
            draw.rect("metal1", x, y, 0.16, 0.26)
        else:
            draw.rect("metal1", x, y, 0.26, 0.16)

    def gate(self, device, y, index=0):
        """Run a gate to a poly contact at height y."""
        gx = device.gate_x(index)
        if y > device.top():
            self.poly(gx, device.top() - 0.01, y, device.l)
        else:
            self.poly(gx, y, device.bottom() + 0.01, device.l)
        self.contact(gx, y, device.l)

    def to_rail(self, x, y, rail_y, width=0.16):
        self.draw.vwire("metal1", x, y, rail_y, width, end=0)

    def rail(self, y, x1, x2, ptap=None, ntap=None):
        """Metal1 rail, with a substrate or well tie over the span (left, right) given."""
        draw = self.draw
        draw.box("metal1", x1, y - 0.17, x2, y + 0.17)
        if ptap:
            left, right = ptap
            draw.box("activ", left, y - 0.15, right, y + 0.15)
            draw.box("psd", left - 0.03, y - 0.18, right + 0.03, y + 0.18)
            for x in frange(left + 0.15, right - 0.15, 0.5):
                draw.rect("cont", x, y, 0.16, 0.16)
        if ntap:
            left, right = ntap
            draw.box("activ", left, y - 0.15, right, y + 0.15)
            for x in frange(left + 0.15, right - 0.15, 0.4):
                draw.rect("cont", x, y, 0.16, 0.16)


# Slice stack

def slice_trans(k, pitch, base=0.0, x=0.0):
    """Placement of slice k in a stack from base, every odd slice mirrored onto its neighbour's rail."""
    if k % 2:
        return db.Trans(db.Trans.M0, nm(x), nm(base + (k + 1) * pitch))
    return db.Trans(nm(x), nm(base + k * pitch))


def slice_y(k, y, pitch, base=0.0):
    """Height in the stack of a point at height y in slice k's own frame."""
    return base + (k + 1) * pitch - y if k % 2 else base + k * pitch + y


def build_dummy(layout, name, x1, count, rail, ptap, n_row):
    """End row of shorted minimum NMOS, so that the outer slices see the same neighbours as the inner ones.

    rail is the (left, right) extent of its VSS rail and ptap that of the substrate tie on it.
    """
    dummy = Cell(layout, name)
    draw = dummy.draw
    dummy.rail(1.5, rail[0], rail[1], ptap=ptap)
    xs = [x1 + 0.57 * index for index in range(count)]
    for x in xs:
        device = dummy.place(Device("nmos", x), n_row)
        dummy.poly(device.gate_x(), device.top() - 0.01, 1.0)
    for x in xs + [xs[-1] + 0.57]:
        dummy.to_rail(x + 0.15, n_row + 0.15, 0.0)

    # Tie the gates with a bar contacted past the last device
    end = xs[-1] + 1.2
    draw.box("gatpoly", xs[0] + 0.37, 1.0 - 0.065, end, 1.0 + 0.065)
    dummy.contact(end, 1.0, upright=True)
    dummy.to_rail(end, 1.0, 1.5)
    return dummy.cell


# Block abstract

def move_to_origin(cell):
    """Move a top cell so that its bounding box starts at (0, 0), where its LEF origin lies."""
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))


def _lef_shape(polygon, scale):
    if polygon.is_box():
        box = polygon.bbox()
        return f"RECT {box.left * scale:.3f} {box.bottom * scale:.3f} {box.right * scale:.3f} {box.top * scale:.3f} ;"
    points = " ".join(f"{point.x * scale:.3f} {point.y * scale:.3f}" for point in polygon.each_point_hull())
    return f"POLYGON {points} ;"


def write_lef(layout, cell, path, pins):
    """Write a LEF abstract of a drawn block from its own shapes.

    pins maps each labelled port to (direction, use). A pin's geometry is the connected metal under
    its label on the label's layer; all other metal of that layer and of the other layers is an
    obstruction.
    """
    scale = layout.dbu
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{cell.name} does not start at the origin; call move_to_origin first")
    metal = {name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged() for name in METALS}
    pin_shapes = {}
    for name, pin_layer in PIN_LAYERS.items():
        for text in cell.shapes(layout.layer(*pin_layer)).each():
            if not text.is_text():
                continue
            point = db.Point(text.text_trans.disp.x, text.text_trans.disp.y)
            touched = metal[name].interacting(db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1))))
            if touched.is_empty():
                raise ValueError(f"label {text.text_string} of {cell.name} lies on no {name}")
            pin_shapes.setdefault(text.text_string, []).append((name, touched))
    missing = sorted(set(pins) - set(pin_shapes))
    if missing:
        raise ValueError(f"{cell.name} has no label for {', '.join(missing)}")
    unknown = sorted(set(pin_shapes) - set(pins))
    if unknown:
        raise ValueError(f"{cell.name} labels {', '.join(unknown)}, which no pin lists")

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {box.width() * scale:.3f} BY {box.height() * scale:.3f} ;", "  SYMMETRY X Y ;"]
    taken = {name: db.Region() for name in METALS}
    for pin, (direction, use) in pins.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for name, region in pin_shapes[pin]:
            taken[name] += region
            lines.append(f"      LAYER {LEF_NAMES[name]} ;")
            lines += [f"        {_lef_shape(polygon, scale)}" for polygon in region.each()]
        lines += ["    END", f"  END {pin}"]
    lines.append("  OBS")
    for name in METALS:
        rest = metal[name] - taken[name]
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {LEF_NAMES[name]} ;")
        lines += [f"      {_lef_shape(polygon, scale)}" for polygon in rest.each()]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
