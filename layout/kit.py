import os
import sys
import tempfile

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PYCELL_PATH = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "python")

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
}


def load_library():
    if db.Library.library_by_name("SG13_dev") is None:
        # The kit writes preprocessed PCell sources under fixed names in the temporary
        # folder, so each run gets its own folder to avoid clashing with another build.
        sys.path[:0] = [PYCELL_PATH, os.path.join(PYCELL_PATH, "pycell4klayout-api", "source", "python")]
        with tempfile.TemporaryDirectory(prefix="pycell_") as folder:
            tempfile.tempdir = folder
            try:
                import sg13g2_pycell_lib  # noqa: F401
            finally:
                tempfile.tempdir = None
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev did not load from " + PYCELL_PATH)


def new_layout(top_name):
    load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    return layout, top, layers


def pcell(layout, name, **params):
    # parameters go in as strings, such as w="4u"
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"the kit's PCell {name} gave no geometry for {params}")
    return cell


def write(layout, top, path):
    # plain cells only, since Magic and the DRC deck read no PCell context
    if os.path.dirname(path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(path, options)


# DRAWING
GRID = 0.005
TIE = 1.0                 # tie strip width; an ntap1 narrower than 1 um breaks NBL.a
BAR = 0.62                # gate bar reach beyond Activ
WIRE = 0.4                # Metal2 to Metal4 wires and via pads
CUT = 0.19                # Via1 to Via4
CUT_PITCH = 0.41

# metal levels 1 to 5 are Metal1 to Metal5 and 6 is TopMetal1
METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
CUTS = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def middle(pair):
    return (pair[0] + pair[1]) / 2


class Drawing:
    """One top cell drawn by hand from the kit's PCells."""

    def __init__(self, name):
        self.layout, self.top, self.layers = new_layout(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layers[layer]).insert(box)

    def label(self, layer, text, box):
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        pins = self.top.shapes(self.layers[layer + ".pin"])
        pins.insert(box)
        pins.insert(db.DText(text, db.DTrans(snap(box.center().x), snap(box.center().y))))

    def stack(self, x, y, low, high):
        x, y = snap(x), snap(y)
        for level in range(low, high + 1):
            if level == 6:
                pad = 1.64
            elif level == 5 and high == 6:
                pad = 0.62
            else:
                pad = WIRE
            self.rect(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for level in range(low, high):
            size = 0.42 if level == 5 else CUT
            self.rect(CUTS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def trunk(self, x, low, high, layer="Metal3"):
        self.rect(layer, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)

    def tie_gate(self, bar, stripe):
        self.rect("Metal1", stripe.left, stripe.top - 0.1, stripe.right, bar[1])

    def active_box(self, kind, size):
        w, l, gates = size
        cell = pcell(self.layout, kind, w=f"{w}u", l=f"{l}u", ng=gates)
        return max((shape.dbbox() for shape in cell.shapes(self.layers["Activ"]).each()), key=lambda box: box.area())

    def device(self, kind, size, x, y, mirror=False):
        return Device(self, kind, size, x, y, mirror)

    def tie(self, kind, x1, y1, x2, y2):
        cell = pcell(self.layout, kind, w=f"{snap(x2 - x1)}u", l=f"{snap(y2 - y1)}u")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x1), snap(y1))))

    def tie_ring(self, kind, left, right, rows):
        for y in rows:
            self.tie(kind, left, y, right, y + TIE)
        for y_low, y_high in zip(rows, rows[1:]):
            for x in (left, right - TIE):
                # 0.4 um gaps at the corners keep the strips' own pSD apart (pSD.b)
                self.tie(kind, x, y_low + TIE + 0.4, x + TIE, y_high - 0.4)
                self.rect("Metal1", x + 0.08, y_low + TIE / 2, x + TIE - 0.08, y_high + TIE / 2)

    def cap(self, size, x, y):
        w, l = size
        cell = pcell(self.layout, "cmim", w=f"{w}u", l=f"{l}u")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return db.DBox(snap(x), snap(y), snap(x + w), snap(y + l))

    def thick_oxide(self, margin=0.5):
        every_active = db.Region(self.top.begin_shapes_rec(self.layers["Activ"]))
        area = every_active.bbox().to_dtype(self.layout.dbu)
        self.rect("ThickGateOx", area.left - margin, area.bottom - margin, area.right + margin, area.top + margin)

    def write(self, path):
        write(self.layout, self.top, path)


class Device:
    """A kit PCell with its Activ corner at (x, y), mirrored about its own vertical axis if asked."""

    def __init__(self, drawing, kind, size, x, y, mirror=False):
        self.drawing = drawing
        layers = drawing.layers
        w, l, gates = size
        cell = pcell(drawing.layout, kind, w=f"{w}u", l=f"{l}u", ng=gates)
        active = max((shape.dbbox() for shape in cell.shapes(layers["Activ"]).each()), key=lambda box: box.area())
        if mirror:
            trans = db.DCplxTrans(1, 180, True, snap(x + active.right), snap(y - active.bottom))
        else:
            trans = db.DCplxTrans(1, 0, False, snap(x - active.left), snap(y - active.bottom))
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.active = trans * active
        stripes = [trans * shape.dbbox() for shape in cell.shapes(layers["Metal1"]).each()]
        order = sorted(range(len(stripes)), key=lambda index: stripes[index].left)
        if mirror:
            order.reverse()
        self.sources = [stripes[index] for position, index in enumerate(order) if position % 2 == 0]
        self.drains = [stripes[index] for position, index in enumerate(order) if position % 2 == 1]
        fingers = [trans * shape.dbbox() for shape in cell.shapes(layers["GatPoly"]).each()]
        self.fingers = sorted(fingers, key=lambda box: box.left)
        self.left, self.right = self.active.left, self.active.right
        self.bottom, self.top = self.active.bottom, self.active.top

    def gate_bar(self, side, reach_left=None, reach_right=None):
        """Joins the fingers with poly beyond one Activ edge and gives its Metal1 bar's y range."""
        rect = self.drawing.rect
        first, last = self.fingers[0].left, self.fingers[-1].right
        sign = 1 if side == "top" else -1
        edge = self.top if side == "top" else self.bottom
        rect("GatPoly", first, edge + sign * 0.14, last, edge + sign * 0.46)
        count = max(1, int((last - first - 0.14 + 0.2) / 0.36))
        start = (first + last) / 2 - (count - 1) * 0.18
        for index in range(count):
            centre = snap(start + index * 0.36)
            rect("Cont", centre - 0.08, edge + sign * 0.22, centre + 0.08, edge + sign * 0.38)
        left = first if reach_left is None else min(first, reach_left)
        right = last if reach_right is None else max(last, reach_right)
        low, high = sorted((edge + sign * 0.22, edge + sign * BAR))
        rect("Metal1", left, low, right, high)
        return low, high

    def bar_vias(self, bar, count):
        first, last = self.fingers[0].left + 0.2, self.fingers[-1].right - 0.2
        for index in range(count):
            x = first if count == 1 else first + index * (last - first) / (count - 1)
            self.drawing.stack(x, middle(bar), 1, 2)

    def to_tie(self, stripes, y):
        for stripe in stripes:
            self.drawing.rect("Metal1", stripe.left, stripe.center().y, stripe.right, y)

    def band(self, rows=2):
        # strap height at mid Activ, with as many via rows as fit, up to rows
        fit = int((self.top - self.bottom - 0.2 + 0.22 - 0.21) / CUT_PITCH)
        count = min(rows, max(1, fit))
        half = (count * CUT + (count - 1) * 0.22) / 2 + 0.105
        centre = (self.bottom + self.top) / 2
        return centre - half, centre + half

    def strap(self, stripes, low, high, reach_left=None, reach_right=None):
        rect = self.drawing.rect
        rows = max(1, int((high - low - 2 * 0.105 + 0.22) / CUT_PITCH))
        centre = (low + high) / 2
        for stripe in stripes:
            x = stripe.center().x
            rect("Metal1", x - WIRE / 2, low, x + WIRE / 2, high)
            for row in range(rows):
                y = snap(centre + (row - (rows - 1) / 2) * CUT_PITCH)
                rect("Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        left = min(stripe.center().x for stripe in stripes) - WIRE / 2
        right = max(stripe.center().x for stripe in stripes) + WIRE / 2
        if reach_left is not None:
            left = min(left, reach_left - WIRE / 2)
        if reach_right is not None:
            right = max(right, reach_right + WIRE / 2)
        rect("Metal2", left, low, right, high)
