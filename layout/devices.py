"""Drawing helpers for the JARF core in SKY130: layers, contacts and vias, transistors, MIM units and guard rings."""
from dataclasses import dataclass, field

import gdstk

GRID = 0.005
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL_TYPE = 5

# rules, in um
LICON = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
GATE_TO_LICON = 0.055
END = 0.29  # diffusion beyond the last gate, with its contact
BETWEEN = 0.28  # contacted diffusion between two gates
ENDCAP = 0.13
BAR_GAP = 0.25  # diffusion to gate contact bar
BAR = 0.37
IMPLANT = 0.125
COLUMN = 0.26  # met1 over a source or drain column
TAP = 0.41
TRUNK = 0.34  # met3 width


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """One cell being drawn."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def box(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=LABEL_TYPE))

    def mirrored(self, axis):
        """The same cell, drawn through a mirror at x = axis."""
        return Mirror(self.cell, axis)


class Mirror(Sheet):
    def __init__(self, cell, axis):
        self.cell, self.axis = cell, axis

    def rect(self, layer, x0, y0, x1, y1):
        Sheet.rect(self, layer, 2 * self.axis - x0, y0, 2 * self.axis - x1, y1)

    def label(self, layer, text, x, y):
        Sheet.label(self, layer, text, 2 * self.axis - x, y)


# contacts and vias

def licon_column(sheet, x, y0, y1):
    """Contacts in a column between y0 and y1 (the drawn layer's own edges), centred."""
    count = max(1, int((y1 - y0 - LICON) / LICON_PITCH + 1e-6) + 1)
    start = snap((y0 + y1) / 2 - (count - 1) * LICON_PITCH / 2)
    for n in range(count):
        sheet.box("licon", x, start + n * LICON_PITCH, LICON, LICON)
    return start - LICON / 2, start + (count - 1) * LICON_PITCH + LICON / 2


def mcon_column(sheet, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.17) / MCON_PITCH + 1e-6) + 1)
    start = snap((y0 + y1) / 2 - (count - 1) * MCON_PITCH / 2)
    for n in range(count):
        sheet.box("mcon", x, start + n * MCON_PITCH, 0.17, 0.17)
    return start - 0.085, start + (count - 1) * MCON_PITCH + 0.085


def via1(sheet, x, y, m1="y", m2="x"):
    """met1 to met2; m1 and m2 name the axis along which each pad reaches 0.085 past the cut."""
    sheet.box("via1", x, y, 0.15, 0.15)
    sheet.box("met1", x, y, *((0.26, 0.32) if m1 == "y" else (0.32, 0.26)))
    sheet.box("met2", x, y, *((0.26, 0.32) if m2 == "y" else (0.32, 0.26)))


def via2(sheet, x, y, wide="x"):
    sheet.box("via2", x, y, 0.2, 0.2)
    sheet.box("met2", x, y, *((0.37, 0.28) if wide == "x" else (0.28, 0.37)))
    sheet.box("met3", x, y, 0.34, 0.34)


def via3(sheet, x, y, wide="x"):
    sheet.box("via3", x, y, 0.2, 0.2)
    sheet.box("met3", x, y, *((0.38, 0.32) if wide == "x" else (0.32, 0.38)))
    sheet.box("met4", x, y, 0.34, 0.34)


def drop(sheet, x, y):
    """A stack from met1 up to met3 at one spot."""
    via1(sheet, x, y)
    via2(sheet, x, y, wide="y")


# transistors

@dataclass
class Bar:
    side: str
    y: float  # centre of the contacts
    left: float  # met1 strip
    right: float


@dataclass
class Mos:
    x: float
    y: float
    w: float
    l: float
    gates: list
    columns: list
    right: float
    bars: list = field(default_factory=list)
    column_span: tuple = (0, 0)  # met1 of every column (li when bare), bottom and top
    bare: bool = False  # columns in li only, met1 just where a via lands
    contacts: dict = field(default_factory=dict)  # bare columns: y of each mcon placed so far

    @property
    def top(self):
        return self.y + self.w


def mos(sheet, x, y, w, l, fingers, bars, between=BETWEEN, bare=False):
    """Equal fingers on one diffusion, from (x, y) at its lower left corner. bars lists (gate indices, "top" or
    "bottom"): each group is joined by a contacted poly bar on that side, with li and a met1 strip over it.
    Every source and drain column is contacted up to met1. A wider between leaves room for single-gate contacts
    side by side. Bare columns stop at li, and column_to later adds met1 only where a wire leaves, which keeps
    the side coupling between neighbouring columns low."""
    gates = [x + END + l / 2 + n * (l + between) for n in range(fingers)]
    right = gates[-1] + l / 2 + END
    columns = [x + END - GATE_TO_LICON - LICON / 2] + [gate + l / 2 + between / 2 for gate in gates[:-1]]
    columns.append(gates[-1] + l / 2 + GATE_TO_LICON + LICON / 2)
    sheet.rect("diff", x, y, right, y + w)
    device = Mos(x, y, w, l, gates, columns, right, bare=bare)

    # gates and their bars
    reach = {index: [y - ENDCAP, y + w + ENDCAP] for index in range(fingers)}
    npc = {}
    half = max(l / 2, 0.135)
    for indices, side in bars:
        low = y + w + BAR_GAP if side == "top" else y - BAR_GAP - BAR
        centre = low + BAR / 2
        first, last = gates[min(indices)], gates[max(indices)]
        sheet.rect("poly", first - half, low, last + half, low + BAR)
        for index in indices:
            reach[index] = [min(reach[index][0], centre), max(reach[index][1], centre)]
            sheet.box("licon", gates[index], centre, LICON, LICON)
            sheet.box("mcon", gates[index], centre, 0.17, 0.17)
        sheet.rect("li", first - 0.085, centre - 0.175, last + 0.085, centre + 0.175)
        sheet.rect("met1", first - 0.13, centre - 0.165, last + 0.13, centre + 0.165)
        device.bars.append(Bar(side, centre, first - 0.13, last + 0.13))
        span = npc.setdefault(side, [first - 0.185, last + 0.185, low])
        span[0], span[1] = min(span[0], first - 0.185), max(span[1], last + 0.185)
    for left, stop, low in npc.values():
        sheet.rect("npc", left, low, stop, low + BAR)
    for index, (low, high) in reach.items():
        sheet.rect("poly", gates[index] - l / 2, low, gates[index] + l / 2, high)

    # sources and drains
    for column in columns:
        bottom, top = licon_column(sheet, column, y + 0.06, y + w - 0.06)
        li_low, li_high = bottom - 0.08, top + 0.08
        if li_high - li_low < 0.36:
            li_low, li_high = (li_low + li_high) / 2 - 0.18, (li_low + li_high) / 2 + 0.18
        sheet.rect("li", column - 0.085, li_low, column + 0.085, li_high)
        if bare:
            device.column_span = (li_low, li_high)
            continue
        low, high = mcon_column(sheet, column, li_low, li_high)
        low, high = low - 0.06, high + 0.06
        if high - low < 0.34:
            low, high = (low + high) / 2 - 0.17, (low + high) / 2 + 0.17
        sheet.rect("met1", column - COLUMN / 2, low, column + COLUMN / 2, high)
        device.column_span = (low, high)
    return device


def column_to(sheet, device, index, y):
    """Stretch one column's met1 to reach a via at y."""
    low, high = device.column_span
    x = device.columns[index]
    if device.bare:
        contact = min(max(y, low + 0.085), high - 0.085)
        placed = device.contacts.setdefault(index, [])
        near = [other for other in placed if abs(other - contact) < 0.4]
        if near:
            contact = near[0]
        else:
            sheet.box("mcon", x, contact, 0.17, 0.17)
            placed.append(contact)
        low, high = contact - 0.145, contact + 0.145
    sheet.rect("met1", x - COLUMN / 2, min(low, y - 0.16), x + COLUMN / 2, max(high, y + 0.16))


def bus(sheet, device, indices, y, reach=()):
    """A met2 strap at y over the given columns, with a via on each; reach widens it to more x positions."""
    xs = [device.columns[index] for index in indices]
    for index, x in zip(indices, xs):
        column_to(sheet, device, index, y)
        via1(sheet, x, y)
    span = xs + list(reach)
    sheet.rect("met2", min(span) - 0.16, y - 0.14, max(span) + 0.16, y + 0.14)


def bar_to(sheet, device, number, x, y):
    """A via from a gate bar's met1 strip, stretched at x to reach y."""
    bar = device.bars[number]
    if abs(y - bar.y) > 0.01:
        sheet.rect("met1", x - 0.13, min(y, bar.y) - 0.16, x + 0.13, max(y, bar.y) + 0.16)
    via1(sheet, x, y)


def stub(sheet, x, y, to):
    """met2 along y from a via at x to a trunk at to."""
    sheet.rect("met2", min(x, to) - 0.16, y - 0.14, max(x, to) + 0.16, y + 0.14)
    via2(sheet, to, y)


def trunk(sheet, x, y0, y1):
    sheet.rect("met3", x - TRUNK / 2, y0, x + TRUNK / 2, y1)


def width(l, fingers, between=BETWEEN):
    return 2 * END + fingers * l + (fingers - 1) * between


def tie(sheet, device, gate, column):
    """Join a dummy gate's contact to a source or drain column in met1."""
    x = device.gates[gate]
    y = next(bar.y for bar in device.bars if bar.left <= x <= bar.right)
    column_to(sheet, device, column, y)
    sheet.rect("met1", min(x, device.columns[column]) - 0.13, y - 0.165, max(x, device.columns[column]) + 0.13, y + 0.165)


# MIM capacitors

UNIT_X, UNIT_Y = 6.5, 7.4  # pitch of the unit array: 1.22 um between bottom plates


def mim(sheet, x, y, side, tab=0.0, plate=None):
    """A square cap_mim_m3_1 of the given side with its lower left capm corner at (x, y): met3 bottom plate
    (with a tab of that height below for vias), via3 on a 1 um grid and a met4 top plate over the vias.
    plate limits the met4 top plate to (left, right) offsets."""
    sheet.rect("capm", x, y, x + side, y + side)
    sheet.rect("met3", x - 0.14, y - 0.14 - tab, x + side + 0.14, y + side + 0.14)
    left, right = plate or (0.3, side - 0.3)
    count = int(side - 0.5) + 1 if side > 1.5 else 1
    offsets = [0.5 + n * (side - 1.0) / max(count - 1, 1) for n in range(count)] if count > 1 else [side / 2]
    for dx in offsets:
        if left + 0.165 <= dx <= right - 0.165:
            for dy in offsets:
                sheet.box("via3", x + dx, y + dy, 0.2, 0.2)
    sheet.rect("met4", x + left, y + 0.3, x + right, y + side - 0.3)


def unit(sheet, x, y, gate, strip):
    """One switched 5 um unit in its array cell from (x, y): the cap, its nmos switch underneath, a p-tap strip
    down the cell's left side and, with strip, the node's met4 strip down its right side. gate is the x of the
    met2 gate line, "VSS" for a switch held off, or None for a dummy with all of it on VSS."""
    cap_x, cap_y = x + 0.75, y + 1.6
    mim(sheet, cap_x, cap_y, 5.0, tab=0.9, plate=None if gate is not None else (0.3, 2.85))
    if strip:
        sheet.rect("met4", x + 4.2, y, x + 5.6, y + UNIT_Y)

    # p-tap strip, VSS
    sheet.rect("tap", x + 0.55, y, x + 0.95, y + UNIT_Y)
    sheet.rect("psdm", x + 0.425, y - IMPLANT, x + 1.075, y + UNIT_Y + IMPLANT)  # IMPLANT past the strip's ends too
    sheet.rect("li", x + 0.66, y, x + 0.84, y + UNIT_Y)
    sheet.rect("met1", x + 0.55, y, x + 0.95, y + UNIT_Y)
    licon_column(sheet, x + 0.75, y + 0.2, y + UNIT_Y - 0.2)
    mcon_column(sheet, x + 0.75, y + 0.2, y + UNIT_Y - 0.2)

    # switch, drain to the bottom plate
    switch = mos(sheet, x + 1.5, y + 0.3, 2.0, 0.15, 1, [([0], "top")])
    sheet.rect("nsdm", switch.x - IMPLANT, switch.y - IMPLANT, switch.right + IMPLANT, switch.top + IMPLANT)
    plate_x = switch.columns[1]
    via1(sheet, plate_x, y + 1.0)
    via2(sheet, plate_x, y + 1.0)
    sheet.rect("met1", x + 0.55, y + 0.3, switch.columns[0] + 0.13, y + 0.62)
    head = switch.bars[0].y
    if gate is None or gate == "VSS":
        sheet.rect("met1", x + 0.55, head - 0.165, switch.gates[0] + 0.13, head + 0.165)
    else:
        sheet.rect("met1", switch.gates[0] - 0.13, head - 0.165, gate + 0.16, head + 0.165)
        via1(sheet, gate, head, m1="x", m2="y")
    if gate is None:
        sheet.rect("met1", x + 0.55, y + 0.3, plate_x + 0.13, y + 1.16)
        via3(sheet, x + 1.6, y + 1.0)
        sheet.rect("met4", x + 1.43, y + 0.83, x + 1.77, cap_y + 0.5)
    return plate_x


# substrate and well ties

def ring(sheet, x0, y0, x1, y1, kind):
    """A tap ring whose inner edge is the box given: diffusion, implant, li and met1, contacted all round."""
    outer = (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    implant = "nsdm" if kind == "n" else "psdm"
    for layer in ("tap", "li", "met1"):
        for side in sides:
            sheet.rect(layer, *side)
    sheet.rect(implant, outer[0] - IMPLANT, outer[1] - IMPLANT, outer[2] + IMPLANT, y0 + IMPLANT)
    sheet.rect(implant, outer[0] - IMPLANT, y1 - IMPLANT, outer[2] + IMPLANT, outer[3] + IMPLANT)
    sheet.rect(implant, outer[0] - IMPLANT, y0, x0 + IMPLANT, y1)
    sheet.rect(implant, x1 - IMPLANT, y0, outer[2] + IMPLANT, y1)
    middle = TAP / 2
    for y in (y0 - middle, y1 + middle):
        contacts_along(sheet, outer[0] + 0.12, outer[2] - 0.12, y, "x")
    for x in (x0 - middle, x1 + middle):
        contacts_along(sheet, y0 + 0.17, y1 - 0.17, x, "y")


def contacts_along(sheet, start, stop, at, axis):
    count = max(1, int((stop - start - 0.17) / LICON_PITCH) + 1)
    begin = snap((start + stop) / 2 - (count - 1) * LICON_PITCH / 2)
    mcount = max(1, int((stop - start - 0.17) / MCON_PITCH) + 1)
    mbegin = snap((start + stop) / 2 - (mcount - 1) * MCON_PITCH / 2)
    for n in range(count):
        place = begin + n * LICON_PITCH
        sheet.box("licon", *((place, at) if axis == "x" else (at, place)), LICON, LICON)
    for n in range(mcount):
        place = mbegin + n * MCON_PITCH
        sheet.box("mcon", *((place, at) if axis == "x" else (at, place)), 0.17, 0.17)


def write(sheets, folder):
    for sheet in sheets:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(sheet.cell, *sheet.cell.dependencies(True))
        library.write_gds(f"{folder}/{sheet.cell.name}.gds")
