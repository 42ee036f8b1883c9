"""The JARF core in SKY130: the comparator slice and the clock adjuster, written to build/gds as two leaf cells.

Device sizes are read from the netlists, so a resized device is redrawn by running this again."""
import re
import sys
from pathlib import Path

import devices as d
from devices import Sheet, bus, bar_to, drop, mos, ring, stub, tie, trunk, via1

ROOT = Path(__file__).resolve().parent.parent
TRACK = 0.42
CROSSING = 0.62  # pitch of the LP and LN stubs where they run side by side


def sizes(netlist):
    """{device name: {w, l, nf, m, ...}} of every transistor, capacitor and subcircuit instance in the file."""
    found, subcircuit = {}, ""
    for line in (ROOT / netlist).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subcircuit = words[1]
            found[f".subckt.{subcircuit}"] = {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", line)}
        elif words[0][0] in "Xx":
            values = dict(re.findall(r"(\w+)=\{?([^\s}]+)\}?", line.split("$")[0]))
            found[f"{subcircuit}.{words[0]}"] = {key: float(value) if re.fullmatch(r"[\d.e+-]+", value) else value
                                                  for key, value in values.items()}
            found[f"{subcircuit}.{words[0]}"]["cell"] = [word for word in words[1:] if "=" not in word][-1]
    return found


# Slice

SLICE = sizes("netlist/slice.sp")


def size(name):
    return SLICE[f"slice.{name}"]


# Trunks of the left half, in met3 except CLKE; the right half of the slice is its mirror image. CLKE
# runs as met4 twins on both sides, so that each latch sees the same neighbours. LP's trunk only spans
# the rows either side of the well edge, FN's ends at the input pair, and S1 has no trunk at all.
SLICE_TRUNKS = {"IP": -6.0, "Q": -6.83, "BP": -5.3, "FN": -3.7, "LP": -2.3, "CLKE": -0.9, "CLKB": 0.0}
OTHER_SIDE = {"IP": "IN", "Q": "QB", "FN": "FP", "LP": "LN", "BP": "BN"}
OTHER_SIDE.update({right: left for left, right in OTHER_SIDE.items()})
TWINS = ("CLKE",)


def slice_cell():
    sheet = Sheet("slice")
    t = dict(SLICE_TRUNKS)
    t.update({OTHER_SIDE[net]: -x for net, x in SLICE_TRUNKS.items() if net in OTHER_SIDE})
    spans = {}
    halves = ((sheet, 0), (sheet.mirrored(0.0), 1))

    def reach(net, side, *ys):
        net = OTHER_SIDE.get(net, net) if side else net
        low, high = spans.get(net, (min(ys), max(ys)))
        spans[net] = (min(low, *ys), max(high, *ys))

    def gate_to(half, side, device, bar, x, y, net):
        bar_to(half, device, bar, x, y)
        stub(half, x, y, t[net])
        reach(net, side, y)

    def both_clocks(device):
        """A gate bar in the middle, stretched at its own height out to both CLKE twins, so that no clock
        wire runs in the lanes where the latch stubs cross. The twins run in met4, a layer above CLKB,
        which keeps CLKE's edge from coupling into CLKB."""
        y = device.bars[0].y
        sheet.hline("met1", t["CLKE"] - 0.16, -t["CLKE"] + 0.16, y, 0.33)
        for x in (t["CLKE"], -t["CLKE"]):
            via1(sheet, x, y)
            d.via2(sheet, x, y)
            d.via3(sheet, x, y)
            sheet.box("met3", x, y, 0.5, 0.5)
        reach("CLKE", 0, y)

    ring_bottom = 0.0
    vss_tracks = [ring_bottom + 0.5]

    # second latch nmos, Q = nor(BP, QB) on the left
    y = ring_bottom + 1.1
    w = size("XQN1")["w"]
    for half, side in halves:
        latch = mos(half, t["Q"] - 0.61, y, w, 0.15, 2, [([0], "top"), ([1], "top")], between=0.34)
        bus(half, latch, [0, 2], vss_tracks[0])
        drop(half, t["Q"], y + w / 2)
        reach("Q", side, y + w / 2)
        lane = [latch.bars[0].y + 0.55 + n * TRACK for n in range(3)]
        gate_to(half, side, latch, 1, latch.gates[1], lane[0], "BP")
        gate_to(half, side, latch, 0, latch.gates[0], lane[1 + side], "QB")

    # first latch nmos under the well edge: the tail switch and the clock inverter's nmos in the middle,
    # then each half's cross pair, F node reset and buffer nmos, all bottoms level
    vss_tracks.append(lane[2] + 0.6)
    tail_track = vss_tracks[1] + CROSSING
    y = tail_track + 0.55
    tail_w = size("XT2")["w"] / 2
    assert size("XIN")["w"] / 2 == tail_w, "the clock inverter's nmos shares the tail switch's diffusion"
    pair = size("XCN1")
    pair_w = pair["w"] / 2
    # One diffusion with CLKE on every gate (inverter, tail, tail, inverter), so that CLKB and S2 stay
    # short and the clock trunks end at the well edge.
    switch = mos(sheet, -d.width(0.15, 4) / 2, y, tail_w, 0.15, 4, [([0, 1, 2, 3], "top")], bare=True)
    bus(sheet, switch, [1, 3], vss_tracks[1])
    bus(sheet, switch, [0, 4], y + tail_w / 2)
    d.via2(sheet, t["CLKB"], y + tail_w / 2)
    reach("CLKB", 0, y + tail_w / 2)
    both_clocks(switch)
    reset_w, buffer_w = size("XRF1")["w"], size("XLBN")["w"]
    for half, side in halves:
        cross = mos(half, t["LP"] - d.END - pair["l"] - d.BETWEEN / 2, y, pair_w, pair["l"], 2, [([0, 1], "top")],
                    bare=True)
        # drain in the middle, so that LP carries one column of junction and no bus
        d.column_to(half, cross, 1, y + pair_w - 0.15)
        drop(half, t["LP"], y + pair_w - 0.15)
        reach("LP", side, y + pair_w - 0.15)
        for column in (0, 2):
            d.column_to(half, cross, column, tail_track)
            via1(half, cross.columns[column], tail_track)
        reset = mos(half, cross.x - 0.32 - d.width(0.15, 1), y, reset_w, 0.15, 1, [([0], "top")], bare=True)
        buffer = mos(half, t["BP"] - 0.15, y, buffer_w, 0.15, 1, [([0], "top")])
        bus(half, buffer, [1], vss_tracks[1])
        bus(half, reset, [0], vss_tracks[1])
        d.column_to(half, reset, 1, y + reset_w / 2)
        drop(half, t["FN"], y + reset_w / 2)
        reach("FN", side, y + reset_w / 2)
        drop(half, t["BP"], y + buffer_w / 2)
        reach("BP", side, y + buffer_w / 2)
        lane = [cross.bars[0].y + 0.55 + n * CROSSING for n in range(2)]
        gate_to(half, side, cross, 0, cross.gates[0], lane[side], "LN")
        gate_to(half, side, buffer, 0, buffer.gates[0], lane[1 - side], "LP")
        # The reset gates take CLKB over the cross pair, under the LP drop and clear of the lanes where
        # the latch stubs cross.
        gate_to(half, side, reset, 0, reset.gates[0], y + pair_w - 0.64, "CLKB")
    bus(sheet, switch, [2], tail_track, reach=[cross.columns[0], -cross.columns[0]])
    nmos_top = cross.bars[0].y + 0.185

    # n-well ring; just inside it the clock inverter's pmos, the holders with the cross pmos, the buffer
    # pmos and the second latch pmos
    well_bottom = lane[1] + 0.35 + d.TAP
    below = [well_bottom + 0.45, well_bottom + 0.45 + CROSSING]
    y = below[1] + 0.55 + 0.435
    vdd_levels = [y + 0.75]
    inverter_w = size("XIP")["w"] / 2
    clk_p = mos(sheet, -d.width(0.15, 2) / 2, y, inverter_w, 0.15, 2, [([0, 1], "bottom")])
    bus(sheet, clk_p, [0, 2], vdd_levels[0])
    drop(sheet, 0.0, y + 0.25)
    reach("CLKB", 0, y + 0.25)
    both_clocks(clk_p)
    w = size("XQP1")["w"]
    # One diffusion of 1 um fingers: six holder fingers on FN, then the cross pmos on the inner end,
    # so that its crossing stub is short. Drains on odd columns.
    holders = round(size("XMR1")["w"] / size("XCP1")["w"])
    finger = size("XCP1")["w"]
    right = -1.0
    latch_x = right - d.width(0.15, holders + 1)
    for half, side in halves:
        latch = mos(half, latch_x, y, finger, 0.15, holders + 1,
                    [(list(range(holders)), "top"), ([holders], "bottom")], bare=True)
        buffer = mos(half, t["BP"] - 0.15, y, size("XLBP")["w"], 0.15, 1, [([0], "bottom")])
        second = mos(half, t["Q"] - 0.145, y, w, 0.15, 2, [([0], "top"), ([1], "top")], between=0.34)
        bus(half, latch, list(range(1, holders + 2, 2)), y + 0.25, reach=[t["LP"]])
        d.via2(half, t["LP"], y + 0.25)
        reach("LP", side, y + 0.25)
        drop(half, t["FN"], latch.bars[0].y)
        reach("FN", side, latch.bars[0].y)
        drop(half, t["BP"], y + 0.25)
        reach("BP", side, y + 0.25)
        drop(half, t["Q"], y + 1.5)
        reach("Q", side, y + 1.5)
        bus(half, latch, list(range(0, holders + 2, 2)), vdd_levels[0])
        bus(half, buffer, [1], vdd_levels[0])
        bus(half, second, [2], vdd_levels[0])
        gate_to(half, side, latch, 1, latch.gates[holders], below[side], "LN")
        gate_to(half, side, buffer, 0, buffer.gates[0], below[1 - side], "LP")
        # The crossing Q and QB stubs take the lowest lanes, and each reaches both lanes so that the F
        # and input nets cross them alike.
        lane = [second.bars[0].y + 0.55 + n * TRACK for n in range(3)]
        gate_to(half, side, second, 0, second.gates[0], lane[side], "QB")
        half.vline("met1", second.gates[0], lane[0], lane[1] + 0.16, 0.26)
        gate_to(half, side, second, 1, second.gates[1], lane[2], "BP")
        edge = second.x

    # first stage tail under the input pair, its gate bar facing the clock inverter and its drain up to the
    # pair in met3
    w = size("XT1")["w"] / 2
    y = lane[2] + 0.55 + 0.435
    source = mos(sheet, -d.width(0.15, 2) / 2, y, w, 0.15, 2, [([0, 1], "bottom")], bare=True)
    vdd_levels.append(y + 0.25)
    bus(sheet, source, [0, 2], vdd_levels[-1])
    bus(sheet, source, [1], y + w - 0.25)
    d.via2(sheet, 0.0, y + w - 0.25)
    tail_top = y + w - 0.25
    clock = source.bars[0].y
    via1(sheet, t["CLKB"], clock)
    d.via2(sheet, t["CLKB"], clock)
    reach("CLKB", 0, clock)
    lane += [y + w + 0.5, y + w + 0.5 + TRACK]

    # input pair: two rows, each dummy, A, A, B, B, dummy, with A and B swapped in the second row
    pair = size("XP1A")
    l, w = pair["l"], pair["w"] / 2
    x = -d.width(l, 6) / 2
    y = lane[4] + 0.45 + 0.435
    lower = mos(sheet, x, y, w, l, 6, [([0], "bottom"), ([1, 2], "bottom"), ([3, 4], "bottom"), ([5], "bottom")],
                bare=True)
    upper = mos(sheet, x, y + w + 0.6, w, l, 6, [([0], "top"), ([1, 2], "top"), ([3, 4], "top"), ([5], "top")],
                bare=True)
    # Both F buses of the first row are short and level. Those of the second row cross over, so they
    # sit either side of its S1 bus, equally far from it.
    for row, (left, right), levels in ((upper, ("FN", "FP"), (0.35, 0.35, w - 0.35)),
                                       (lower, ("FP", "FN"), (0.35, w - 0.35, w / 2))):
        tie(sheet, row, 0, 0)
        tie(sheet, row, 5, 6)
        bus(sheet, row, [0, 1, 3, 5, 6], row.y + levels[2])
        for column, net, level in ((2, left, levels[0]), (4, right, levels[1])):
            bus(sheet, row, [column], row.y + level, reach=[t[net]])
            d.via2(sheet, t[net], row.y + level)
            reach(net, 0, row.y + level)
    # The rows' middle S1 columns meet in met1 across the gap between them.
    sheet.vline("met1", 0.0, lower.y + lower.w / 2, upper.y + upper.w - 0.35, d.COLUMN)
    d.via2(sheet, 0.0, lower.y + lower.w / 2)
    trunk(sheet, 0.0, tail_top - 0.17, lower.y + lower.w / 2 + 0.17)
    lvt_p = (x - 0.18, y - 0.18, upper.right + 0.18, upper.top + 0.18)
    gate_to(sheet, 0, lower, 2, lower.gates[3], lane[4], "IP")
    gate_to(sheet, 0, lower, 1, lower.gates[1], lane[3], "IN")
    top_lane = upper.bars[1].y + 0.55
    gate_to(sheet, 0, upper, 1, upper.gates[1], top_lane, "IP")
    gate_to(sheet, 0, upper, 2, upper.gates[4], top_lane, "IN")

    # wells, implants and rings
    well_top = top_lane + 0.6
    pmos_edge = max(abs(edge), abs(lower.x)) + 0.6
    ring(sheet, -pmos_edge, well_bottom, pmos_edge, well_top, "n")
    outer = pmos_edge + d.TAP + 0.18
    sheet.rect("nwell", -outer, well_bottom - d.TAP - 0.18, outer, well_top + d.TAP + 0.18)
    sheet.rect("psdm", -pmos_edge + d.IMPLANT, well_bottom + d.IMPLANT, pmos_edge - d.IMPLANT, well_top - d.IMPLANT)
    edge = outer + 0.3
    top = well_top + d.TAP + 0.18 + 0.3
    ring(sheet, -edge, ring_bottom, edge, top, "p")
    sheet.rect("nsdm", -edge + d.IMPLANT, ring_bottom + d.IMPLANT, edge - d.IMPLANT, nmos_top + 0.3)
    sheet.rect("lvtn", *lvt_p)

    # supplies
    for level in vss_tracks:
        sheet.hline("met2", -edge - d.TAP / 2 - 0.16, edge + d.TAP / 2 + 0.16, level, 0.28)
        for side in (-1, 1):
            via1(sheet, side * (edge + d.TAP / 2), level)
    for level in vdd_levels:
        for side in (-1, 1):
            sheet.hline("met2", side * 0.4, side * (pmos_edge + d.TAP / 2 + 0.16), level, 0.28)
            via1(sheet, side * (pmos_edge + d.TAP / 2), level)

    # trunks and labels; mirrored nets get trunks of one length
    for net, other in OTHER_SIDE.items():
        if net in spans and other in spans:
            spans[net] = spans[other] = (min(spans[net][0], spans[other][0]), max(spans[net][1], spans[other][1]))
    for net, (low, high) in spans.items():
        for x in (t[net], -t[net]) if net in TWINS else (t[net],):
            if net == "CLKE":
                sheet.vline("met4", x, low - 0.17, high + 0.17, d.TRUNK)
            else:
                trunk(sheet, x, low - 0.17, high + 0.17)
    for net in ("IP", "IN", "Q", "QB", "LP", "LN"):
        sheet.label("met3", net, t[net], sum(spans[net]) / 2)
    sheet.label("met4", "CLKE", t["CLKE"], sum(spans["CLKE"]) / 2)
    sheet.label("met1", "VDD", 0, well_top + d.TAP / 2)
    sheet.label("met1", "VSS", 0, ring_bottom - d.TAP / 2)
    rail = top + d.TAP / 2
    sheet.hline("met4", -edge - d.TAP, edge + d.TAP, rail, 0.6)
    sheet.label("met4", "VBP", 0.0, rail)
    return sheet


# Adjuster

ADJUSTER = sizes("netlist/adjuster.sp")

# Unit array columns: D1 and A in the left half, from the outside in, and their mirror images D2 and B in
# the right half. D1 and D2 swing against each other, so they sit furthest apart.
# Each column lists its rows bottom to top as the gate of each unit: a code bit, "VDD" for a fixed unit,
# "VSS" for one held off, or None for a dummy. Binary units sit about the middle row.
CENTROID = [2, 2, 1, 0, 1, 2, 2]
ARRAY = {
    "A": ["VDD"] + ["VSS"] * 7 + [None],
    "D1": [None] + [f"DELAY{bit}" for bit in CENTROID] + [None],
    "D2": [None] + [f"DELAY{bit}" for bit in CENTROID] + [None],
    "B": [None] + [f"DUTY{bit}" for bit in CENTROID] + [None],
}
GATE_LINES = {"A": ["VDD"], "D1": ["DELAY0", "DELAY1", "DELAY2"], "D2": ["DELAY0", "DELAY1", "DELAY2"],
              "B": ["DUTY0", "DUTY1", "DUTY2"]}
LINE_OFFSETS = [2.95, 3.5, 4.05, 4.6]


def unit_array(sheet, bottom):
    """The 4 by 9 switched units with a ring of dummies, centred on x = 0, from y = bottom.
    Returns {node: x of its met4 strip} and {gate net: [x of each met2 gate line]}, both in the cell's frame."""
    rows = len(ARRAY["A"]) + 2
    strips, lines = {}, {}
    for half, (outer, inner) in ((sheet, ("D1", "A")), (sheet.mirrored(0.0), ("D2", "B"))):
        sign = 1 if half is sheet else -1
        for column, node in enumerate([None, outer, inner]):
            x = (column - 3) * d.UNIT_X
            gates = [None] + (ARRAY[node] if node else [None] * (rows - 2)) + [None]
            line_x = {net: x + offset for net, offset in zip(GATE_LINES.get(node, []), LINE_OFFSETS)}
            last = max((row for row, gate in enumerate(gates) if gate is not None), default=0)
            for row, gate in enumerate(gates):
                y = bottom + row * d.UNIT_Y
                strip = node is not None and row <= last
                spec = gate if gate in (None, "VSS") else line_x[gate]
                d.unit(half, x, y, spec, strip)
            for net, line in line_x.items():
                half.vline("met2", line, bottom - 2.0, bottom + (rows - 1) * d.UNIT_Y, 0.26)
                lines.setdefault(net, []).append(sign * line)
            if node:
                strips[node] = sign * (x + 4.9)
    return strips, lines


def unit_row(sheet, x, y, w, l, fingers, active, supply, drain, bar, between=d.BETWEEN, reach=()):
    """A row of starving fingers: the first active ones alternate supply and drain columns, the rest are
    dummies with every terminal on the supply. Buses over the diffusion: supply low, drain high."""
    bars = ([(list(range(active)), bar)] if active else []) + ([(list(range(active, fingers)), bar)] if active < fingers else [])
    row = mos(sheet, x, y, w, l, fingers, bars, between)
    row.active = active
    margin = 0.5 if w < 3 else 0.6
    row.supply_y, row.drain_y = y + margin, y + w - margin
    supplies = [n for n in range(fingers + 1) if n % 2 == 0 or n > active]
    bus(sheet, row, supplies, row.supply_y)
    if active:
        bus(sheet, row, [n for n in range(1, active + 1, 2)], row.drain_y, reach)
    if active < fingers:
        d.tie(sheet, row, active, active + 1)
    return row


FINGERS = 16  # starving fingers a row


class Stage:
    """A current-starved inverter: nmos starving rows and switch below the n-well edge at y = split, pmos switch
    and starving rows above it. Spines in met3 about the middle: IN, NS, PS and OUT; BN and BP gates gathered in
    met1 at the left, taps at the right. slots are the starving fingers drawn, the rest of them dummies."""

    def __init__(self, sheet, x, split, mn, mp, ms, wp, slots_n, slots_p, fingers=FINGERS):
        mn, mp, ms = int(mn), int(mp), int(ms)
        self.sheet = sheet
        rows_x = x + 1.0
        length = d.width(0.3, fingers)
        middle = rows_x + length / 2
        # The input and output spines sit at either end, with the quiet NS and PS between them, to keep the
        # inverter's own Miller coupling small.
        self.spine = {"IN": middle - 1.4, "NS": middle - 0.7, "PS": middle + 0.7, "OUT": middle + 1.4}
        self.tap_x = rows_x + length + 0.6
        self.gate_x = x + 0.4
        self.right = self.tap_x + d.TAP + 0.5
        spine = self.spine
        switch = d.width(0.15, 2 * ms)

        # nmos switch and starving rows
        low = split - 2.95
        sn = unit_row(sheet, middle - switch / 2, low, 2.0, 0.15, 2 * ms, 2 * ms, "NS", "OUT", "top")
        self._reach(sn, [spine["NS"]], [spine["OUT"]])
        rows_n = []
        for row in range((slots_n + fingers - 1) // fingers):
            y = low - 3.0 * (row + 1)
            active = max(0, min(fingers, 2 * mn - row * fingers))
            rows_n.append(unit_row(sheet, rows_x, y, 2.0, 0.3, fingers, active, "VSS", "NS", "top", reach=[spine["NS"]]))
        self.bottom = rows_n[-1].y - 0.6
        # pmos switch, one lvt finger a unit, and starving rows
        high = split + 0.9
        switch = d.width(0.35, ms)
        sp = unit_row(sheet, middle - switch / 2, high, wp, 0.35, ms, ms, "PS", "OUT", "bottom")
        sheet.rect("lvtn", sp.x - 0.18, sp.y - 0.18, sp.right + 0.18, sp.top + 0.18)
        self._reach(sp, [spine["PS"]], [spine["OUT"]], wide=True)
        rows_p = []
        for row in range((slots_p + fingers - 1) // fingers):
            y = high + wp + 0.7 + 5.0 * row
            active = max(0, min(fingers, 2 * mp - row * fingers))
            rows_p.append(unit_row(sheet, rows_x, y, 4.0, 0.3, fingers, active, "VDD", "PS", "top", reach=[spine["PS"]]))
        self.top = rows_p[-1].bars[0].y + 0.6

        # drains to their spines
        levels = {"NS": [sn.y + 0.5] + [row.y + 1.5 for row in rows_n if row.active],
                  "OUT": [sn.y + 1.5, sp.drain_y], "PS": [sp.supply_y] + [row.y + 3.4 for row in rows_p if row.active]}
        for net, ys in levels.items():
            for y in ys:
                d.via2(sheet, spine[net], y)
        sheet.vline("met3", spine["NS"], min(levels["NS"]) - 0.17, max(levels["NS"]) + 0.17, d.TRUNK)
        sheet.vline("met3", spine["PS"], min(levels["PS"]) - 0.17, max(levels["PS"]) + 0.17, d.TRUNK)
        sheet.vline("met3", spine["OUT"], min(levels["OUT"]) - 0.17, self.top, d.TRUNK)

        # input, joining both switch bars
        in_low, in_high = sn.bars[0].y, sp.bars[0].y
        sheet.vline("met1", middle, in_low - 0.165, in_high + 0.165, 0.26)
        sheet.hline("met1", spine["IN"] - 0.13, middle + 0.13, split, 0.26)
        d.drop(sheet, spine["IN"], split)
        sheet.vline("met3", spine["IN"], split - 0.17, self.top, d.TRUNK)

        # starving gates
        for rows, net in ((rows_n, "BN"), (rows_p, "BP")):
            ys = [row.bars[0].y for row in rows if row.active]
            for row in rows:
                if row.active:
                    sheet.rect("met1", self.gate_x - 0.13, row.bars[0].y - 0.165, row.bars[0].left, row.bars[0].y + 0.165)
            sheet.vline("met1", self.gate_x, min(ys) - 0.165, max(ys) + 0.165, 0.26)
            setattr(self, net.lower(), (min(ys), max(ys)))

        # supplies: each supply bus runs on to the tap strip
        for rows, level in ((rows_n, 0.5), (rows_p, 0.6)):
            for row in rows:
                sheet.hline("met2", row.columns[0] - 0.16, self.tap_x + d.TAP / 2 + 0.16, row.y + level, 0.28)
                via1(sheet, self.tap_x + d.TAP / 2, row.y + level)
        self.vss = (self.bottom, low + 2.0 + 0.3)
        self.vdd = (split + 0.4, self.top)
        tap_strip(sheet, self.tap_x, *self.vss, "p")
        tap_strip(sheet, self.tap_x, *self.vdd, "n")

        # implants and well
        sheet.rect("nsdm", rows_x - 0.2, self.bottom + 0.2, rows_x + length + 0.2, split - 0.3)
        sheet.rect("psdm", rows_x - 0.2, split + 0.3, rows_x + length + 0.2, self.top - 0.2)
        sheet.rect("nwell", x, split, self.right, self.top + 0.3)
        self.rows_x, self.length = rows_x, length

    def tie_rails(self, rails):
        """Starving gates and taps out to the rails above and below the stage row."""
        sheet = self.sheet
        sheet.vline("met1", self.gate_x, rails["VBNL"] - 0.16, self.bn[1], 0.26)
        via1(sheet, self.gate_x, rails["VBNL"])
        sheet.vline("met1", self.gate_x, self.bp[0], rails["VBPL"] + 0.16, 0.26)
        via1(sheet, self.gate_x, rails["VBPL"])
        sheet.rect("met1", self.tap_x, rails["VSS"] - 0.16, self.tap_x + d.TAP, self.vss[1])
        via1(sheet, self.tap_x + d.TAP / 2, rails["VSS"])
        sheet.rect("met1", self.tap_x, self.vdd[0], self.tap_x + d.TAP, rails["VDD"] + 0.16)
        via1(sheet, self.tap_x + d.TAP / 2, rails["VDD"])

    def _reach(self, row, low, high, wide=False):
        """Stretch a switch row's buses to the spines."""
        y_low, y_high = (row.y + 0.5, row.y + row.w - 0.5) if not wide else (row.y + 0.6, row.y + row.w - 0.6)
        xs = row.columns
        self.sheet.hline("met2", min(xs[0], *low) - 0.16, max(xs[-1], *low) + 0.16, y_low, 0.28)
        self.sheet.hline("met2", min(xs[0], *high) - 0.16, max(xs[-1], *high) + 0.16, y_high, 0.28)


def tap_strip(sheet, x, y0, y1, kind):
    """A contacted tap strip, TAP wide, from (x, y0) up to y1, with its implant."""
    sheet.rect("tap", x, y0, x + d.TAP, y1)
    sheet.rect("nsdm" if kind == "n" else "psdm", x - d.IMPLANT, y0 - d.IMPLANT, x + d.TAP + d.IMPLANT, y1 + d.IMPLANT)
    sheet.rect("li", x, y0, x + d.TAP, y1)
    sheet.rect("met1", x, y0, x + d.TAP, y1)
    d.contacts_along(sheet, y0 + 0.12, y1 - 0.12, x + d.TAP / 2, "y")


LOGIC = 14.0  # width of the middle column between the two delay stages


def stage_width(fingers=FINGERS):
    return 1.0 + d.width(0.3, fingers) + 0.6 + d.TAP + 0.5


def stage_sizes(name):
    """mn, mp, ms and wp of a starved stage."""
    return tuple(ADJUSTER[f"adjuster.{name}"][key] for key in ("mn", "mp", "ms", "wp"))


def stage_slots(*names):
    """Starving fingers drawn, nmos and pmos: enough for the largest of the stages named, so mirrored stages
    have one footprint."""
    return tuple(int(2 * max(stage_sizes(name)[index] for name in names)) for index in (0, 1))


# channel between the stages and the array: met4 tracks along x, met3 along y
TRACKS = {"CLK": -8.0, "A": -9.0, "B": -9.0, "D1": -10.0, "D2": -11.0}
STRIP_EXIT = -5.0
CODE_LINES = ["DELAY0", "DELAY1", "DELAY2", "DUTY0", "DUTY1", "DUTY2", "VDD"]


def code_bus(sheet, lines, left):
    """Gate lines down onto met1 code lines under the array, which run out to the left edge."""
    for index, net in enumerate(CODE_LINES):
        y = -1.5 - 0.5 * index
        xs = lines[net]
        sheet.hline("met1", left, max(xs) + 0.16, y, 0.28)
        for x in xs:
            sheet.vline("met2", x, y - 0.16, -2.0, 0.26)
            via1(sheet, x, y, m1="x", m2="y")
    return {net: -1.5 - 0.5 * index for index, net in enumerate(CODE_LINES)}


def params(name):
    """An adjuster instance's parameters over its subcircuit's defaults."""
    values = ADJUSTER[f"adjuster.{name}"]
    return ADJUSTER.get(f".subckt.{values['cell']}", {}) | values


def logic(sheet, split, rails):
    """The restoring inverters of both chains and the NAND of their outputs that drives CLKE, between the delay
    stages. A and AN on the left mirror B and BN on the right. Returns the x of the met3 trunks that leave it."""
    trunks = {"A": -0.7, "B": 0.7, "CLKE": 0.0}
    restores = [params("XRA"), params("XRB")]

    # restoring inverters, A into AN on the left and B into BN on the right
    for half, restore in zip((sheet, sheet.mirrored(0.0)), restores):
        p, n, join, output = inverter(half, -6.0, split, restore["wn"], restore["wp"], restore=True)
        for device in (p, n):
            drop(half, output, device.y + device.w / 2)
        half.vline("met3", output, n.y + n.w / 2 - 0.17, p.y + p.w / 2 + 0.17, d.TRUNK)
        via1(half, join, split + 0.25)
        stub(half, join, split + 0.25, trunks["A"])
        d.via2(half, output, split - 0.3)
    outputs = (output, -output)

    # NAND: the pull-ups side by side, the series pull-downs as BN, AN, AN, BN fingers about VSS
    pull = params("XGP1")
    w = pull["w"] / 4
    y = split + 0.9
    up = mos(sheet, -d.width(0.15, 4) / 2, y, w, 0.15, 4, [([0, 1, 2, 3], "bottom")])
    holder = mos(sheet, 1.5, y, params("XGP2")["w"], 0.15, 1, [([0], "bottom")])
    bus(sheet, up, [1, 3], y + w - 0.6, reach=[holder.columns[0]])
    d.column_to(sheet, holder, 0, y + w - 0.6)
    via1(sheet, holder.columns[0], y + w - 0.6)
    d.via2(sheet, trunks["CLKE"], y + w - 0.6)
    wn = params("XGN1")["w"] / 2
    low = split - 0.95 - wn
    down = mos(sheet, -d.width(0.15, 4) / 2, low, wn, 0.15, 4, [([1, 2], "top"), ([0], "bottom"), ([3], "bottom")])
    bus(sheet, down, [1, 3], low + wn - 1.5)
    bus(sheet, down, [0, 4], low + 0.5)
    d.via2(sheet, trunks["CLKE"], low + 0.5)

    # AN into both NAND bars, BN into the holder and the pull-down heads
    sheet.vline("met1", 0.0, down.bars[0].y - 0.165, up.bars[0].y + 0.165, 0.26)
    via1(sheet, 0.0, split - 0.3)
    sheet.hline("met2", outputs[0] - 0.16, 0.16, split - 0.3, 0.28)
    bar_to(sheet, holder, 0, holder.gates[0], split - 0.3)
    sheet.hline("met2", holder.gates[0] - 0.16, outputs[1] + 0.16, split - 0.3, 0.28)
    heads = down.bars[1].y
    for bar, gate in ((1, 0), (2, 3)):
        via1(sheet, down.gates[gate], heads)
    sheet.hline("met2", down.gates[0] - 0.16, 3.16, heads, 0.28)
    d.via2(sheet, 3.0, heads)
    d.via2(sheet, 3.0, split - 0.3)
    sheet.vline("met3", 3.0, heads - 0.17, split - 0.3 + 0.17, d.TRUNK)

    # supplies, trunks, taps and wells
    tap_x = 6.4
    vdd, vss = y + 0.5, split - 1.45
    for device, columns in ((up, [0, 2, 4]), (holder, [1])):
        for column in columns:
            via1(sheet, device.columns[column], vdd)
    via1(sheet, down.columns[2], vss)
    for half in (sheet, sheet.mirrored(0.0)):
        via1(half, -5.855, vdd)
        via1(half, -5.655, vss)
    sheet.hline("met2", -5.855 - 0.16, tap_x + d.TAP / 2 + 0.16, vdd, 0.28)
    sheet.hline("met2", -5.655 - 0.16, tap_x + d.TAP / 2 + 0.16, vss, 0.28)
    for level in (vdd, vss):
        via1(sheet, tap_x + d.TAP / 2, level)
    for net in ("A", "B"):
        sheet.vline("met3", trunks[net], split + 0.25 - 0.17, TRACKS[net] + 0.17, d.TRUNK)
    # CLKE leaves downwards and runs to the clock delay's stage under the stage row, away from the chain nodes
    sheet.vline("met3", trunks["CLKE"], rails["CLKE"] - 0.17, y + w - 0.6 + 0.17, d.TRUNK)
    d.via3(sheet, trunks["CLKE"], rails["CLKE"])
    top = y + max([w] + [restore["wp"] for restore in restores]) + 0.6
    bottom = heads - 0.6
    tap_strip(sheet, tap_x, split + 0.4, top, "n")
    tap_strip(sheet, tap_x, bottom, split - 0.4, "p")
    to_rails(sheet, tap_x, (bottom, split - 0.4), (split + 0.4, top), rails)
    sheet.rect("nwell", -LOGIC / 2, split, LOGIC / 2, top + 0.3)
    # psdm's right edge is 0.15 past BN's pmos at x = 6.0 (IMPLANT at least) and 0.125 clear of the n-tap's nsdm
    sheet.rect("psdm", -6.3, split + 0.3, tap_x - 0.25, top - 0.2)
    sheet.rect("nsdm", -6.3, bottom + 0.2, tap_x - 0.3, split - 0.3)
    return trunks


def to_rails(sheet, tap_x, vss, vdd, rails):
    """A block's tap strips on to the supply rails above and below the stage row."""
    sheet.rect("met1", tap_x, rails["VSS"] - 0.16, tap_x + d.TAP, vss[1])
    via1(sheet, tap_x + d.TAP / 2, rails["VSS"])
    sheet.rect("met1", tap_x, vdd[0], tap_x + d.TAP, rails["VDD"] + 0.16)
    via1(sheet, tap_x + d.TAP / 2, rails["VDD"])


def gate_spine(sheet, x, bars, to=None):
    """Gather gate bars to a met1 spine at x, stretched to the rail at y = to."""
    ys = [bar.y for bar in bars]
    for bar in bars:
        sheet.rect("met1", x - 0.13, bar.y - 0.165, bar.left, bar.y + 0.165)
    low, high = min(ys) - 0.165, max(ys) + 0.165
    if to is not None:
        low, high = min(low, to - 0.16), max(high, to + 0.16)
        via1(sheet, x, to)
    sheet.vline("met1", x, low, high, 0.26)


BLOCK = 19.5  # width of the bias and clock-delay blocks at either end of the stage row


def bias(sheet, x0, split, rails):
    """Local bias rail VBPL from VBN, and the diode-connected starving units of both rails. The VBN mirror keeps
    the finger width of its reference in the bias cell, so that the copy ratio is exact."""
    size = {name: ADJUSTER[f"adjuster.{name}"] for name in ("XMLN", "XMKN", "XMKP")}
    trunks = {"VBNL": x0 + 13.5, "VBPL": x0 + 15.2}

    # pmos: the VBPL diode
    diode = size["XMKP"]
    w = diode["w"] * diode["m"] / 4
    load = unit_row(sheet, x0 + 1.0, split + 0.9, w, diode["l"], 4, 4, "VDD", "VBPL", "top", reach=[trunks["VBPL"]])
    d.tie(sheet, load, 0, 1)
    d.via2(sheet, trunks["VBPL"], load.drain_y)
    top = load.bars[0].y + 0.6

    # nmos: the VBN mirror and the VBNL diode
    mirror = size["XMKN"]
    fingers = int(mirror["m"])
    w = mirror["w"]
    low = split - 0.95 - w
    sink = unit_row(sheet, x0 + 1.0, low, w, mirror["l"], fingers, fingers, "VSS", "VBPL", "top", reach=[trunks["VBPL"]])
    d.via2(sheet, trunks["VBPL"], sink.drain_y)
    gate_spine(sheet, x0 + 0.4, [sink.bars[0]])
    sheet.label("met1", "VBN", x0 + 0.4, sink.bars[0].y)
    diode = size["XMLN"]
    w = diode["w"] * diode["m"] / 4
    source = unit_row(sheet, x0 + 9.0, low, w, diode["l"], 4, 4, "VSS", "VBNL", "top", reach=[trunks["VBNL"]])
    d.tie(sheet, source, 0, 1)
    d.via2(sheet, trunks["VBNL"], source.drain_y)

    # rails and wells
    d.via2(sheet, trunks["VBNL"], rails["VBNL"])
    sheet.vline("met3", trunks["VBPL"], sink.drain_y - 0.17, rails["VBPL"] + 0.17, d.TRUNK)
    d.via2(sheet, trunks["VBPL"], rails["VBPL"])
    tap_x = source.right + 0.6
    levels = []
    for row in (load, sink, source):
        sheet.hline("met2", row.columns[0], tap_x + d.TAP / 2 + 0.16, row.supply_y, 0.28)
        if all(abs(row.supply_y - level) > 0.5 for level in levels):
            via1(sheet, tap_x + d.TAP / 2, row.supply_y)
            levels.append(row.supply_y)
    bottom = low - 0.6
    tap_strip(sheet, tap_x, split + 0.4, top, "n")
    tap_strip(sheet, tap_x, bottom, split - 0.4, "p")
    to_rails(sheet, tap_x, (bottom, split - 0.4), (split + 0.4, top), rails)
    sheet.rect("nwell", x0, split, x0 + BLOCK, top + 0.3)
    sheet.rect("psdm", x0 + 0.8, split + 0.3, tap_x - 0.3, top - 0.2)
    sheet.rect("nsdm", x0 + 0.8, bottom + 0.2, tap_x - 0.3, split - 0.3)
    return trunks


def vbp_mirror(sheet, x, y, vdd_x, vbnl_x):
    """The VBP mirror into VBNL, in fingers of its reference's width, in a well of its own with taps either
    side. Its sources reach the VDD spine at vdd_x and its drains the VBNL riser at vbnl_x."""
    mirror = ADJUSTER["adjuster.XMLP"]
    fingers = int(mirror["m"])
    w = mirror["w"]
    device = mos(sheet, x, y, w, mirror["l"], fingers, [(list(range(fingers)), "top")])
    left_tap, right_tap = x - 0.9, device.right + 0.6
    bus(sheet, device, list(range(0, fingers + 1, 2)), y + 0.6, reach=[vdd_x, right_tap + d.TAP / 2])
    d.via2(sheet, vdd_x, y + 0.6)
    bus(sheet, device, list(range(1, fingers + 1, 2)), y + 2.0, reach=[vbnl_x])
    d.via2(sheet, vbnl_x, y + 2.0)
    d.via3(sheet, vbnl_x, y + 2.0)
    sheet.box("met3", vbnl_x, y + 2.0, 0.6, 0.6)
    top = device.bars[0].y + 0.6
    for tap in (left_tap, right_tap):
        tap_strip(sheet, tap, y - 0.4, top, "n")
        via1(sheet, tap + d.TAP / 2, y + 0.6)
    sheet.rect("nwell", left_tap - 0.4, y - 0.8, right_tap + d.TAP + 0.4, top + 0.4)
    sheet.rect("psdm", x - 0.2, y - 0.2, device.right + 0.2, top - 0.2)
    sheet.label("met1", "VBP", device.gates[0], device.bars[0].y)
    return top


def inverter(sheet, x, split, wn, wp, restore=False):
    """An inverter across the well edge, its gate bars facing each other and joined in met1. Returns the pmos,
    the nmos, the x of the gate join and the x of the output column. A restoring inverter has one lvt finger
    each, the pmos at L = 0.35, with the nmos shifted so that both outputs line up."""
    if restore:
        p = mos(sheet, x, split + 0.9, wp, 0.35, 1, [([0], "bottom")])
        n = mos(sheet, x + 0.2, split - 0.95 - wn, wn, 0.15, 1, [([0], "top")])
        for device in (p, n):
            sheet.rect("lvtn", device.x - 0.18, device.y - 0.18, device.right + 0.18, device.top + 0.18)
        join, output = x + 0.38, p.columns[1]
    else:
        fingers = 1 if wn <= 1.0 else 2
        p = mos(sheet, x, split + 0.9, wp / fingers, 0.15, fingers, [(list(range(fingers)), "bottom")])
        n = mos(sheet, x, split - 0.95 - wn / fingers, wn / fingers, 0.15, fingers, [(list(range(fingers)), "top")])
        join, output = p.gates[0], p.columns[1]
    sheet.vline("met1", join, n.bars[0].y - 0.165, p.bars[0].y + 0.165, 0.26)
    return p, n, join, output


def clock_delay(sheet, x0, split, rails):
    """CLKD and DCLK: the short starved stage into its unit, two inverters to CLKD, and two more to DCLK."""
    size = stage_sizes("XSC")
    stage = Stage(sheet, x0, split, *size, *stage_slots("XSC"), fingers=int(2 * max(size[:2])))
    stage.tie_rails(rails)
    names = ("XRC1", "XRC2", "XDCK1", "XDCK2")
    x, joins, outputs, devices = stage.right + 0.7, [], [], []
    for name in names:
        values = ADJUSTER[f"adjuster.{name}"]
        p, n, join, output = inverter(sheet, x, split, values["wn"], values["wp"], values["cell"] == "adjuster_restore")
        devices.append((p, n))
        joins.append(join)
        outputs.append(output)
        for device in (p, n):
            d.drop(sheet, output, device.y + device.w / 2)
        x = max(p.right, n.right) + 0.8
    tap_x = x + 0.2
    vdd = max(p.top for p, _ in devices) + 0.45
    vss = min(n.y for _, n in devices) - 0.45
    for p, n in devices:
        for device, level in ((p, vdd), (n, vss)):
            for column in range(0, len(device.columns), 2):
                d.column_to(sheet, device, column, level)
                via1(sheet, device.columns[column], level)
    sheet.hline("met2", devices[0][0].columns[0] - 0.16, tap_x + d.TAP / 2 + 0.16, vdd, 0.28)
    sheet.hline("met2", devices[0][1].columns[0] - 0.16, tap_x + d.TAP / 2 + 0.16, vss, 0.28)
    via1(sheet, tap_x + d.TAP / 2, vdd)
    via1(sheet, tap_x + d.TAP / 2, vss)

    # stage output into the inverters, each output to the next input
    sources = [stage.spine["OUT"]] + outputs[:-1]
    for index, (start, join) in enumerate(zip(sources, joins)):
        y = split + (0.3 if index % 2 == 0 else -0.4)
        d.via2(sheet, start, y)
        via1(sheet, join, y)
        sheet.hline("met2", start - 0.16, join + 0.16, y, 0.28)
    top, bottom = vdd + 0.5, vss - 0.5
    for output in outputs:
        sheet.vline("met3", output, bottom, top, d.TRUNK)
    sheet.label("met3", "CLKD", outputs[1], top - 0.3)
    sheet.label("met3", "DCLK", outputs[-1], top - 0.3)
    tap_strip(sheet, tap_x, split + 0.4, top, "n")
    tap_strip(sheet, tap_x, bottom, split - 0.4, "p")
    to_rails(sheet, tap_x, (bottom, split - 0.4), (split + 0.4, top), rails)
    sheet.rect("nwell", stage.right, split, tap_x + d.TAP + 0.5, top + 0.3)
    sheet.rect("psdm", stage.right + 0.3, split + 0.3, tap_x - 0.3, top - 0.2)
    sheet.rect("nsdm", stage.right + 0.3, bottom + 0.2, tap_x - 0.3, split - 0.3)
    return stage


def adjuster_cell():
    sheet = Sheet("adjuster")
    strips, lines = unit_array(sheet, 0.0)
    split = -44.0
    stages, spines = {}, {}
    step = stage_width()
    for half, sign, outer, inner in ((sheet, 1, "XSA", "XSD1"), (sheet.mirrored(0.0), -1, "XSB", "XSD2")):
        stages[inner] = Stage(half, -LOGIC / 2 - step, split, *stage_sizes(inner), *stage_slots(inner))
        stages[outer] = Stage(half, -LOGIC / 2 - 2 * step, split, *stage_sizes(outer), *stage_slots("XSA", "XSB"))
        for name in (inner, outer):
            spines[name] = {net: sign * x for net, x in stages[name].spine.items()}
    row_edge = LOGIC / 2 + 2 * step
    edge = row_edge + BLOCK
    stage_top = max(stage.top for stage in stages.values())
    stage_bottom = min(stage.bottom for stage in stages.values())
    rails = {"VDD": stage_top + 1.4, "VBPL": stage_top + 0.6, "VBNL": stage_bottom - 0.9, "VSS": stage_bottom - 1.7}
    for net, y in rails.items():
        sheet.hline("met2", -edge - 1.6, edge + 1.6, y, 0.4 if net.startswith(("VDD", "VSS")) else 0.28)
    rails["CLKE"] = rails["VSS"] - 1.0
    for stage in stages.values():
        stage.tie_rails(rails)

    # blocks: NOR and driver, bias, clock delay
    trunks = logic(sheet, split, rails)
    bias_trunks = bias(sheet, -edge, split, rails)
    delay = clock_delay(sheet, row_edge, split, rails)
    spines["XSC"] = delay.spine

    # array bottom: VSS rail, code bus, node strips down to the channel
    array_vss = -0.8
    sheet.hline("met1", -edge - 1.6, delay.spine["OUT"] - 4.0, array_vss, 0.4)
    for column in range(6):
        x = (column - 3) * d.UNIT_X
        sheet.rect("met1", x + 0.55, array_vss, x + 0.95, 0.0)
        sheet.rect("met1", -x - 0.95, array_vss, -x - 0.55, 0.0)
    codes = code_bus(sheet, lines, -edge - 1.6)
    for node, x in strips.items():
        sheet.rect("met4", x - 0.7, STRIP_EXIT - 0.3, x + 0.7, 0.0)
        d.via3(sheet, x, STRIP_EXIT)
        sheet.vline("met3", x, TRACKS[node] - 0.17, STRIP_EXIT + 0.17, d.TRUNK)
        d.via3(sheet, x, TRACKS[node])

    # stage inputs and outputs up to their tracks
    ends = {"XSD1": ("CLK", "D1"), "XSD2": ("D1", "D2"), "XSA": ("D2", "A"), "XSB": ("D2", "B")}
    reach = {}
    for name, (given, made) in ends.items():
        for pin, net in (("IN", given), ("OUT", made)):
            if net:
                x = spines[name][pin]
                sheet.vline("met3", x, stages[name].top - 0.5 if name in stages else delay.top - 0.5, TRACKS[net] + 0.17, d.TRUNK)
                d.via3(sheet, x, TRACKS[net])
                reach.setdefault(net, []).append(x)
    for net in ("A", "B"):
        d.via3(sheet, trunks[net], TRACKS[net])
        reach[net].append(trunks[net])
    sheet.vline("met3", delay.spine["IN"], rails["CLKE"] - 0.17, split + 0.17, d.TRUNK)
    d.via3(sheet, delay.spine["IN"], rails["CLKE"])
    sheet.hline("met4", trunks["CLKE"] - 0.2, delay.spine["IN"] + 0.2, rails["CLKE"], 0.4)
    for node, x in strips.items():
        reach[node].append(x)
    reach["CLK"].append(-edge - 1.6)
    for net, xs in reach.items():
        sheet.hline("met4", min(xs) - 0.2, max(xs) + 0.2, TRACKS[net], 0.4)

    # the clock delay's unit, over its stage
    unit_x = delay.spine["OUT"] - 4.9
    unit_y = STRIP_EXIT + 1.0
    d.unit(sheet, unit_x, unit_y, unit_x + LINE_OFFSETS[0], True)
    sheet.rect("met4", delay.spine["OUT"] - 0.7, STRIP_EXIT - 0.3, delay.spine["OUT"] + 0.7, unit_y)
    d.via3(sheet, delay.spine["OUT"], STRIP_EXIT)
    sheet.vline("met3", delay.spine["OUT"], delay.top - 0.5, STRIP_EXIT + 0.17, d.TRUNK)
    sheet.vline("met2", unit_x + LINE_OFFSETS[0], rails["VDD"] - 0.2, unit_y + d.UNIT_Y, 0.26)

    # bias capacitors either side of the array: top plates from their rails by met3 and met4 risers,
    # bottom plates by met2 to the supply spines at the edges
    cap = ADJUSTER["adjuster.XCBN"]["w"]
    cap_y = 34.0
    spines_x = {"VSS": edge + 0.6, "VDD": edge + 1.3}
    tops = {}
    for sign, top_net, bottom_net in ((-1, "VBNL", "VSS"), (1, "VBPL", "VDD")):
        x = 24.0 if sign > 0 else -24.0 - cap
        d.mim(sheet, x, cap_y, cap, tab=0.9)
        tab = cap_y - 0.14 - 0.45
        for offset in range(1, 6):
            d.via2(sheet, x + offset * 1.0, tab)
        sheet.hline("met2", min(x + 0.84, sign * spines_x[bottom_net]), max(x + 5.16, sign * spines_x[bottom_net]), tab, 0.28)
        d.via2(sheet, sign * spines_x[bottom_net], tab)
        tops[bottom_net] = tab
        riser = bias_trunks["VBNL"] if sign < 0 else x + cap - 1.0
        low = rails["VBPL"] if sign > 0 else rails["VBNL"]
        if sign > 0:
            d.via2(sheet, riser, rails["VBPL"])
        sheet.vline("met3", riser, low - 0.17, STRIP_EXIT + 0.17, d.TRUNK)
        d.via3(sheet, riser, STRIP_EXIT)
        sheet.vline("met4", riser, STRIP_EXIT - 0.3, cap_y + 0.6, 1.0)

    vbp_mirror(sheet, -edge + 1.7, 1.0, -spines_x["VDD"], bias_trunks["VBNL"])

    # supplies at both edges
    for sign in (-1, 1):
        for net, x in spines_x.items():
            reach_up = tops[net] + 0.3 if (net == "VSS") == (sign < 0) else 1.6 if sign < 0 else array_vss + 0.4
            sheet.vline("met3", sign * x, rails["VSS"] - 0.4, reach_up, 0.4)
            d.via2(sheet, sign * x, rails[net])
    d.drop(sheet, -edge - 0.6, array_vss)
    d.drop(sheet, -edge - 1.3, codes["VDD"])

    # ports
    for net in CODE_LINES[:-1]:
        sheet.label("met1", net, -edge + 1.0, codes[net])
    sheet.label("met4", "CLK", -edge + 1.0, TRACKS["CLK"])
    sheet.label("met3", "CLKE", trunks["CLKE"], split - 1.0)
    sheet.label("met2", "VDD", 0.0, rails["VDD"])
    sheet.label("met2", "VSS", 0.0, rails["VSS"])
    for net in ("A", "B", "D1", "D2"):
        sheet.label("met4", net, strips[net], TRACKS[net])
    return sheet


def main():
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    cells = [slice_cell(), adjuster_cell()]
    d.write(cells, folder)
    for sheet in cells:
        print(f"wrote {folder / sheet.cell.name}.gds")


if __name__ == "__main__":
    sys.exit(main())
