#!/usr/bin/env python3
"""Draw the bias reference of ip/bias_ref.sp into build/gds/bias_ref.gds, with its abstract in build/lef."""

from collections import Counter, defaultdict
from pathlib import Path

import draw
from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, POLYRES, PSD, VIA1, Box, Cnt_a, Cnt_b,
                  Cnt_b1, Cnt_d, Placed, V1_a, V1_b, V1_b1, V1_c1, cut_array, cuts, fingers, label, microns, pcell, place,
                  probe, read_schematic, rect, snap, subckt_ports, tap, vias)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "ip" / "bias_ref.sp"

# Rows of each column, top to bottom. On the left the start-up stack sits over the DAC reference
# and the core, with the LNA output beside the core's PMOS mirror; on the right the rest of the
# start-up and power-down sits over the resistors. A device listed once is drawn whole, one listed
# as often as it has fingers is drawn finger by finger in the listed places. T is a tie, and D a
# dummy gate the size of the nearest device between the same ties.
LEFT = [
    ["T", "XMPD1", "XMPD2", "XMPD3", "XMPD4", "T"],
    ["T", "XMPD5", "XMPD6", "XMPD7", "XMPD8", "T"],
    ["T", "D", "XMDIFF", "XMDAC", "D", "T"],
    ["T", "D", "XMP3", "XMP4", "T", "XMP4", "XMP3", "D", "T"],
    ["T", "D", "XMSUB1", "XMN4A", "XMN4B", "XMN3", "XMN4C", "XMN4D", "XMSUB2", "D", "T"],
    ["T", "D", "XMADD1", "XMADD2", "XMADD3", "XMP5", "XMP6", "T", "XMP6", "XMP5", "XMADD3", "XMADD2", "XMADD1", "D", "T"],
    ["T", "D", "XMN6A", "XMN6B", "XMN5", "XMN6C", "XMN6D", "D", "T"],
    ["T", "D", "XMP1", "XMP2", "D", "T", "XMOUT", "T"],
    ["T", "D", "XMN2A", "XMN2B", "XMN1", "XMN2C", "XMN2D", "D", "T"],
]
RIGHT = [
    ["T", "XMSTART", "XMSENSE", "XMSTART2", "XMSTART3", "XMSENSE2", "XMSENSE3", "T"],
    ["T", "XINVP", "XMOFFP", "XMHOLD", "XMOFFRP", "XMOFFFP", "XMHOLD2", "T"],
    ["T", "XINVN", "XMOFFN", "XMCLAMP", "XMOFFRN", "XMOFFFN", "XMPULL2", "T"],
    ["XR1", "XR3", "XR2"],
]

# ports and the edges they leave by; ilna and idac face the core
RAILS = {"vdd": "top", "vss": "bottom"}
PORT_EDGES = {"ilna": "right", "idac": "right", "en": "left"}

# XMOUT's 360 uA runs in wider tracks, trunks and lanes
HEAVY = {"vdd", "ilna"}

MOS = {"sg13_lv_nmos": ("nmos", "vss"), "sg13_lv_pmos": ("pmos", "vdd")}
RESISTORS = ("rppd", "rsil")

# rsil in the kit's model: a bend adds 2 weff / kappa + ps of length, a head rzspec / w of resistance
RSIL_SHEET = 7.0
RSIL_KAPPA = 1.85
RSIL_PS = 0.18
RSIL_RZ = 4.5

# placement (um)
WIRE = 0.38
WIDE = 1.0
PITCH = 0.7
TRACK_GAP = 0.32
DROP_SPACING = 7.0
SLOT_GAP = 0.6
TIE_GAP = 0.8
TIE_WIDTH = 1.0
RESISTOR_GAP = 1.2
TALL = 3.0
BAND_SPAN = 15.0
STRIP_GAP = 0.8
COLUMN_GAP = 1.0
TRUNK_GAP = 0.42
TRUNK_WIDE = 1.2
LANE = 0.6
LANE_GAP = 0.6
RAIL = 2.0
EDGE = 1.0


def track_width(net):
    return WIDE if net in HEAVY else WIRE


def trunk_width(net):
    return TRUNK_WIDE if net in HEAVY or net in RAILS else WIRE


def lane_width(net):
    return WIDE if net in HEAVY else LANE


class Slot:
    def __init__(self, kind, name=None, cell=None, nets=None):
        self.kind, self.name, self.cell, self.nets = kind, name, cell, nets or {}
        self.left = self.right = self.x = 0.0


# Cells from the schematic

def rsil_segment(values):
    """The l of each straight segment that gives a bent rsil's resistance, its bends replaced by Metal1 links.

    Each segment brings two heads of its own, so the segments are shorter than the schematic's l."""
    width, length, bends = microns(values["w"]), microns(values["l"]), int(values["b"])
    effective = width + 0.01
    total = (bends + 1) * length + (2 / RSIL_KAPPA * effective + RSIL_PS) * bends
    head = 2 * RSIL_RZ / width / (RSIL_SHEET / effective)
    return snap((total - bends * head) / (bends + 1))


def resistor_cell(model, values):
    bends = int(values.get("b", 0))
    if not bends:
        return pcell(model, w=values["w"], l=values["l"])
    if model != "rsil":
        raise ValueError(f"a bent {model} is not drawn here")
    return pcell(model, w=values["w"], l=f"{rsil_segment(values):g}u", NumberOfSegments=bends + 1, SegmentConnection="Serial")


def unit_cells(devices):
    """The cell each listed name is drawn with, checked against the schematic."""
    listed = Counter(name for column in (LEFT, RIGHT) for row in column for name in row if name not in ("T", "D"))
    if set(listed) != set(devices):
        raise ValueError(f"the rows and ip/bias_ref.sp list different devices: {sorted(set(listed) ^ set(devices))}")
    found = {}
    for name, times in listed.items():
        nodes, model, values = devices[name]
        if model in MOS:
            kind, bulk = MOS[model]
            if nodes[3] != bulk:
                raise ValueError(f"{name}'s bulk is {nodes[3]}, the drawing ties every {kind} to {bulk}")
            count = fingers(values)
            if times == 1:
                found[name] = pcell(kind, w=values["w"], l=values["l"], ng=count)
            elif times == count:
                found[name] = pcell(kind, w=f"{microns(values['w']) / count:g}u", l=values["l"], ng=1)
            else:
                raise ValueError(f"{name} has {count} fingers and is listed {times} times")
        elif model in RESISTORS:
            if times != 1 or nodes[2] != "vss":
                raise ValueError(f"{name} must be listed once with its body on vss")
            found[name] = resistor_cell(model, values)
        else:
            raise ValueError(f"{name} is a {model}, which this drawing does not place")
    return found


# Where each terminal drops to its track

def mos_drops(device):
    """x of the source drops, the gate drop and the drain drops of a placed transistor.

    A single finger gets one drop a terminal, pushed 0.7 um apart. A wide one gets a source and
    a drain drop about every DROP_SPACING, to share out its current."""
    active, stripes = device.active, device.stripes
    gate = snap(active.cx)
    if len(stripes) == 2:
        return [snap(min(stripes[0].cx, gate - PITCH))], gate, [snap(max(stripes[1].cx, gate + PITCH))]
    every = max(1, round(DROP_SPACING / (stripes[2].cx - stripes[0].cx)))
    sources = [snap(stripe.cx) for stripe in stripes[0::2][::every]]
    drains = [snap(stripe.cx) for stripe in stripes[1::2][every // 2::every]] or [snap(stripes[1].cx)]
    sources = [x for x in sources if abs(x - gate) >= PITCH]
    drains = [x for x in drains if abs(x - gate) >= PITCH and all(abs(x - other) >= PITCH for other in sources)]
    return sources, gate, drains


def gate_span(device):
    active, gates = device.active, device.gates
    return snap(min(gates[0].x0 - 0.09, active.cx - 0.35)), snap(max(gates[-1].x1 + 0.09, active.cx + 0.35))


def resistor_heads(placed, values):
    """The two Metal1 heads that end the resistor, each with the x of its drop."""
    body = placed.box(POLYRES)
    width = microns(values["w"])
    heads = [box for box in placed.boxes(METAL1) if box.width < width + 0.2]
    if len(heads) != 2:
        raise ValueError(f"a resistor with {len(heads)} free heads")
    ends = []
    for head in heads:
        if head.cy < body.cy:
            ends.append((head, snap(head.cx)))
        elif head.cx < body.cx:
            ends.append((head, snap(body.x0 - 0.8)))
        else:
            ends.append((head, snap(body.x1 + 0.8)))
    return ends


def plan_slot(slot, devices):
    """The slot's extent around its origin (the active's or the body's lower left corner)."""
    if slot.kind == "tie":
        slot.left, slot.right = 0.0, TIE_WIDTH
        return
    shape = probe(slot.cell)
    if slot.kind == "res":
        body = shape.box(POLYRES)
        drops = [x for _, x in resistor_heads(shape, devices[slot.name][2])]
        slot.left = snap(min(body.x0 - 0.2, *drops) - WIRE / 2 - body.x0)
        slot.right = snap(max(body.x1 + 0.2, *drops) + WIRE / 2 - body.x0)
        return
    active = shape.active
    sources, _, drains = mos_drops(shape)
    span = gate_span(shape)
    slot.left = snap(min(active.x0, min(sources + drains) - WIRE / 2, span[0]) - active.x0)
    slot.right = snap(max(active.x1, max(sources + drains) + WIRE / 2, span[1]) - active.x0)


def guarded(row, index):
    """The device that the dummy at index stands beside: the nearest one on its right before a
    tie, or else on its left."""
    for side in (row[index + 1:], row[:index][::-1]):
        for name in side:
            if name == "T":
                break
            if name != "D":
                return name
    raise ValueError(f"the dummy at {index} in {row} stands beside no device")


def build_slots(row, devices, cells):
    slots = []
    for index, name in enumerate(row):
        if name == "T":
            slots.append(Slot("tie"))
        elif name == "D":
            slots.append(Slot("dummy", cell=cells[guarded(row, index)]))
        else:
            nodes, model, values = devices[name]
            if model in MOS:
                slots.append(Slot("mos", name, cells[name], dict(zip("dgs", nodes[:3]))))
            else:
                slots.append(Slot("res", name, cells[name], {"a": nodes[0], "b": nodes[1]}))
    for slot in slots:
        plan_slot(slot, devices)
    return slots


# Rows

def mirror_gates(devices):
    """{net: 0 for an NMOS mirror's gate, 2 for a PMOS one's}, read from the diode-connected devices."""
    found = {}
    for nodes, model, values in devices.values():
        if model in MOS and nodes[0] == nodes[1]:
            found[nodes[1]] = 0 if MOS[model][0] == "nmos" else 2
    return found


def arrange(nets, devices):
    """Nets in the order of tracks, trunks and lanes: each NMOS mirror gate followed by a quiet net
    (vss, a resistor's node, ilna or idac), the other nets, the PMOS mirror gates, then vdd.

    While the supply ramps, a PMOS gate follows vdd and the DAC reference's gates swing as it
    starts. Beside nbias they started the main core without its start-up circuit."""
    gates = mirror_gates(devices)
    ends = {net for nodes, model, _ in devices.values() if model in RESISTORS for net in nodes[:2]}

    def quiet(net):
        return net == "vss" or net in ends or net in ("ilna", "idac")

    low = sorted(net for net in nets if gates.get(net) == 0)
    high = sorted(net for net in nets if gates.get(net) == 2)
    rest = sorted((net for net in nets if net not in gates and net != "vdd"), key=lambda net: (not quiet(net), net))
    order = []
    for net in low:
        order.append(net)
        if rest and quiet(rest[0]):
            order.append(rest.pop(0))
    return order + rest + high + (["vdd"] if "vdd" in nets else [])


class Row:
    """Devices in a line over a channel of tracks, one a net, into which every terminal drops on Metal3."""

    def __init__(self, slots, devices):
        self.slots = slots
        kinds = {MOS[devices[slot.name][1]][0] for slot in slots if slot.kind == "mos"}
        if len(kinds) > 1:
            raise ValueError(f"a row holds {sorted(kinds)}, the drawing needs one well a row")
        self.kind = kinds.pop() if kinds else "res"
        if self.kind == "res" and any(slot.kind != "res" for slot in slots):
            raise ValueError("a row of resistors holds other slots")
        self.rail = "vdd" if self.kind == "pmos" else "vss"
        for slot in slots:
            if slot.kind == "dummy":
                slot.nets = {"g": self.rail}
        # A row with an NMOS mirror gate and no vss gets a vss track with no drop, as a shield.
        nets = {net for slot in slots for net in slot.nets.values()} | {self.rail}
        low = any(mirror_gates(devices).get(net) == 0 for net in nets)
        self.shield = "vss" if low and "vss" not in nets else None
        self.nets = arrange(nets | ({"vss"} if low else set()), devices)
        self.drops = defaultdict(list)
        self.tracks = {}

    def width(self):
        x, previous = 0.0, None
        for slot in self.slots:
            if previous is not None:
                kinds = {slot.kind, previous.kind}
                x += TIE_GAP if "tie" in kinds else RESISTOR_GAP if "res" in kinds else SLOT_GAP
            slot.x = snap(x - slot.left)
            x = slot.x + slot.right
            previous = slot
        return snap(x)

    def place_tracks(self, y0):
        y = y0
        for net in self.nets:
            half = track_width(net) / 2
            self.tracks[net] = snap(y + TRACK_GAP + half)
            y = self.tracks[net] + half
        return snap(y)

    def drop(self, net, x, bands):
        """Metal3 from the highest band down to the net's track, with Via2 on each band and on the track."""
        centre, half = self.tracks[net], track_width(net) / 2
        rect(METAL3, x - WIRE / 2, centre - half, x + WIRE / 2, max(band[1] for band in bands))
        for band in bands:
            cuts(2, x - WIRE / 2, band[0], x + WIRE / 2, band[1])
        cuts(2, x - WIRE / 2, centre - half, x + WIRE / 2, centre + half)
        self.drops[net].append(x)


def tie(kind, box):
    """A substrate tie from the kit's cell, or a well tie drawn here: the kit's ntap1 brings nBuLay,
    whose 1.5 um spacing (NBL.b) the ties of one row cannot keep."""
    if kind != "pmos":
        tap("ptap1", box)
        return
    rect(ACTIV, box.x0, box.y0, box.x1, box.y1)
    cut_array(CONT, Cnt_a, Cnt_b, Cnt_b1, box.x0 + 0.08, box.y0 + 0.08, box.x1 - 0.08, box.y1 - 0.08)
    rect(METAL1, box.x0 + 0.03, box.y0 + 0.03, box.x1 - 0.03, box.y1 - 0.03)


def gate_contact(device):
    """A contacted poly bar under the active joining every gate, with Metal1 and Metal2 over it."""
    active = device.active
    upper = snap(active.y0 - 0.38)
    lower = snap(upper - 0.30)
    x0, x1 = gate_span(device)
    for gate in device.gates:
        rect(GATPOLY, gate.x0, upper, gate.x1, gate.y0)
    rect(GATPOLY, x0, lower, x1, upper)
    cut_array(CONT, Cnt_a, Cnt_b, Cnt_b1, x0 + Cnt_d, lower + Cnt_d, x1 - Cnt_d, upper - Cnt_d)
    bar = rect(METAL1, x0 + 0.02, lower - 0.02, x1 - 0.02, upper + 0.02)
    cut_array(VIA1, V1_a, V1_b, V1_b1, bar.x0 + V1_c1, bar.y0 + 0.01, bar.x1 - V1_c1, bar.y1 - 0.01)
    return rect(METAL2, bar.x0, bar.y0, bar.x1, bar.y1)


def stripe_bands(device):
    """(source bands, drain bands, short): in the active for a tall device, a pair of them every
    BAND_SPAN; over the active for a short one, whose stripes run up to them."""
    active = device.active
    if active.height < TALL:
        top = active.y1
        return [(snap(top + 0.30), snap(top + 0.70))], [(snap(top + 1.00), snap(top + 1.40))], True
    pairs = max(1, int(active.height // BAND_SPAN))
    step = active.height / pairs
    sources = [(snap(active.y0 + index * step + 0.25), snap(active.y0 + index * step + 0.95)) for index in range(pairs)]
    drains = [(snap(active.y0 + (index + 1) * step - 0.95), snap(active.y0 + (index + 1) * step - 0.25)) for index in range(pairs)]
    return sources, drains, False


def strap(stripes, band, xs, short):
    for stripe in stripes:
        if short:
            rect(METAL1, stripe.x0, stripe.y1 - 0.01, stripe.x1, band[1])
        rect(METAL1, stripe.cx - 0.105, band[0], stripe.cx + 0.105, band[1])
        cut_array(VIA1, V1_a, V1_b, V1_b1, stripe.cx - 0.095, band[0] + V1_c1, stripe.cx + 0.095, band[1] - V1_c1)
    rect(METAL2, min(stripes[0].cx - 0.2, min(xs) - WIRE / 2), band[0], max(stripes[-1].cx + 0.2, max(xs) + WIRE / 2), band[1])


def draw_mos(row, slot, base):
    device = place(slot.cell, slot.x, base)
    source_xs, gate_x, drain_xs = mos_drops(device)
    gate = gate_contact(device)
    row.drop(slot.nets["g"], gate_x, [(gate.y0, gate.y1)])
    sources, drains, short = stripe_bands(device)
    for net, stripes, xs, bands in ((slot.nets["s"], device.stripes[0::2], source_xs, sources),
                                    (slot.nets["d"], device.stripes[1::2], drain_xs, drains)):
        for band in bands:
            strap(stripes, band, xs, short)
        for x in xs:
            row.drop(net, x, bands)
    active = device.active
    return active, snap(active.y1 + (1.40 if short else 0.0))


def draw_dummy(row, slot, base):
    """The gates of the device beside it, in the same place on field oxide and tied to the rail.

    With no diffusion under its poly the dummy is no transistor, so the extracted netlist holds one
    MOS fewer for each. The end device keeps the poly beside it that the inner ones have. It loses
    the dummy's diffusion beyond the slot gap, which matters little here, because every device
    already has a diffusion of its own with the same edges."""
    shape = probe(slot.cell)
    device = Placed(slot.cell, slot.x - shape.active.x0, base - shape.active.y0, drawn=False)
    for gate in device.gates:
        rect(GATPOLY, gate.x0, gate.y0, gate.x1, gate.y1)
    bar = gate_contact(device)
    row.drop(slot.nets["g"], snap(device.active.cx), [(bar.y0, bar.y1)])
    x0, x1 = gate_span(device)
    return Box(x0, device.active.y0, x1, device.active.y1)


def draw_resistor(row, slot, base, values):
    body = probe(slot.cell).box(POLYRES)
    placed = Placed(slot.cell, slot.x - body.x0, base - body.y0)
    for net, (head, x) in zip((slot.nets["a"], slot.nets["b"]), resistor_heads(placed, values)):
        rect(METAL1, head.x0, head.cy - 0.2, head.x1, head.cy + 0.2)
        cuts(1, head.x0, head.cy - 0.2, head.x1, head.cy + 0.2)
        rect(METAL2, min(head.x0, x - WIRE / 2), head.cy - 0.2, max(head.x1, x + WIRE / 2), head.cy + 0.2)
        row.drop(net, x, [(snap(head.cy - 0.2), snap(head.cy + 0.2))])
    return max(box.y1 for box in placed.boxes(METAL1))


def draw_row(row, x0, y0, devices):
    """Tracks at the bottom, the gate bars over them, then the devices, and a tie strip on top
    joined to the ties in the row. Returns the row's top."""
    base = snap(row.place_tracks(y0) + 0.5 + 0.70)
    height = max((probe(slot.cell).active.height for slot in row.slots if slot.kind in ("mos", "dummy")), default=1.0)
    tie_height = snap(max(height, 1.0))
    for slot in row.slots:
        slot.x = snap(slot.x + x0)

    top, actives, ties, well_end = base, {}, [], x0
    for slot in row.slots:
        if slot.kind == "tie":
            box = Box(slot.x, base, snap(slot.x + TIE_WIDTH), snap(base + tie_height))
            tie(row.kind, box)
            vias(1, 3, box.cx - WIRE / 2, base + 0.2, box.cx + WIRE / 2, base + 0.8)
            row.drop(row.rail, snap(box.cx), [(snap(base + 0.2), snap(base + 0.8))])
            ties.append(box)
            top, well_end = max(top, box.y1), box.x1
        elif slot.kind == "res":
            top = max(top, draw_resistor(row, slot, base, devices[slot.name][2]))
        elif slot.kind == "dummy":
            actives[id(slot)] = draw_dummy(row, slot, base)
            top, well_end = max(top, actives[id(slot)].y1), max(well_end, snap(slot.x + slot.right))
        else:
            active, reach = draw_mos(row, slot, base)
            actives[id(slot)] = active
            top, well_end = max(top, reach), max(well_end, snap(slot.x + slot.right))
    top = snap(top)
    if not ties:
        return top

    strip = Box(x0, snap(top + STRIP_GAP), well_end, snap(top + STRIP_GAP + 1.0))
    tie(row.kind, strip)
    for box in ties:
        rect(METAL1, box.x0 + 0.2, box.y1 - 0.3, box.x1 - 0.2, strip.y0 + 0.3)

    if row.kind == "pmos":
        rect(NWELL, x0 - 0.5, base - 0.5, well_end + 0.5, strip.y1 + 0.4)
        # One pSD over each run of transistors and dummies between ties, since their own would
        # leave gaps. It dopes the dummies' poly as the gates beside them.
        runs = [[]]
        for slot in row.slots:
            if id(slot) in actives:
                runs[-1].append(actives[id(slot)])
            elif runs[-1]:
                runs.append([])
        for run in filter(None, runs):
            rect(PSD, run[0].x0 - 0.18, base - 0.30, run[-1].x1 + 0.18, max(active.y1 for active in run) + 0.30)
    return snap(strip.y1 + 0.4)


# Whole cell

def main():
    draw.begin("bias_ref", "layout/bias_ref.py")
    devices = read_schematic(SCHEMATIC)["bias_ref"]
    ports = subckt_ports(SCHEMATIC, "bias_ref")
    if sorted(ports) != sorted([*RAILS, *PORT_EDGES]):
        raise ValueError(f"ip/bias_ref.sp has the ports {ports}, the drawing places {sorted([*RAILS, *PORT_EDGES])}")
    cells = unit_cells(devices)
    columns = {side: [Row(build_slots(names, devices, cells), devices) for names in rows]
               for side, rows in (("left", LEFT), ("right", RIGHT))}

    # Every net in more than one row, and every port, gets a trunk on Metal4 beside each column it
    # reaches. A net in both columns, and a port, also gets a lane on Metal5 joining its trunks or
    # running to its edge.
    sides_of = defaultdict(list)
    for side, rows in columns.items():
        for row in rows:
            for net in row.nets:
                sides_of[net].append(side)
    for port in ports:
        if port not in sides_of:
            raise ValueError(f"the port {port} reaches no device")
    trunked = {net for net, sides in sides_of.items() if len(sides) > 1 or net in ports}
    trunks = {side: arrange({net for net in trunked if side in sides_of[net]}, devices) for side in columns}
    lanes = arrange({net for net in trunked if net not in RAILS and (len(set(sides_of[net])) > 1 or net in PORT_EDGES)}, devices)[::-1]

    # x: left column, its trunks, the right column's trunks, the right column
    widths = {side: max(row.width() for row in rows) for side, rows in columns.items()}
    trunk_x = {}
    x = snap(EDGE + widths["left"] + COLUMN_GAP)
    for side, order in (("left", reversed(trunks["left"])), ("right", trunks["right"])):
        for net in order:
            trunk_x[side, net] = snap(x + trunk_width(net) / 2)
            x = snap(x + trunk_width(net) + TRUNK_GAP)
        x = snap(x + COLUMN_GAP)
    right_x0 = x

    # y: each column's rows from the vss rail up, bottom row first
    tops = {}
    for side, x0 in (("left", EDGE), ("right", right_x0)):
        y = snap(RAIL + 0.3)
        for row in reversed(columns[side]):
            y = snap(draw_row(row, x0, y, devices) + 0.3)
        tops[side] = y

    # tracks, each to its trunk where it has one
    gates = mirror_gates(devices)
    junctions = defaultdict(list)
    for side, rows in columns.items():
        for row in rows:
            for net, y in row.tracks.items():
                xs, half = row.drops[net], track_width(net) / 2
                if net == row.shield:
                    xs = [x for name in row.nets if gates.get(name) == 0 for x in row.drops[name]]
                if not xs:
                    raise ValueError(f"{net} has a track and no drop")
                x0, x1 = min(xs) - WIRE / 2, max(xs) + WIRE / 2
                if net in trunked:
                    joint, across = trunk_x[side, net], trunk_width(net) / 2
                    x0, x1 = min(x0, joint - across), max(x1, joint + across)
                    vias(2, 4, joint - across, y - half - 0.04, joint + across, y + half + 0.04)
                    junctions[side, net].append((y - half - 0.04, y + half + 0.04))
                rect(METAL2, x0, y - half, x1, y + half)

    # Lanes run on Metal5, which the columns leave free, under the vdd rail.
    rail_y = snap(max(tops.values()) + 0.4)
    lane_y, y = {}, rail_y - 0.4
    for net in lanes:
        lane_y[net] = snap(y - lane_width(net) / 2)
        y = lane_y[net] - lane_width(net) / 2 - LANE_GAP
    width = snap(right_x0 + widths["right"] + EDGE)
    height = snap(rail_y + RAIL)

    for (side, net), x in trunk_x.items():
        spans = junctions[side, net]
        if not spans:
            raise ValueError(f"the {side} trunk of {net} meets no track")
        half = trunk_width(net) / 2
        low, high = min(span[0] for span in spans), max(span[1] for span in spans)
        if net in lane_y:
            across = lane_width(net) / 2
            low, high = min(low, lane_y[net] - across), max(high, lane_y[net] + across)
            vias(4, 5, x - half, lane_y[net] - across, x + half, lane_y[net] + across)
        if net == "vdd":
            high = height
            cuts(4, x - half, rail_y, x + half, height)
        if net == "vss":
            low = 0.0
            cuts(4, x - half, 0.0, x + half, RAIL)
        rect(METAL4, x - half, low, x + half, high)

    for net, y in lane_y.items():
        xs = [x for (side, name), x in trunk_x.items() if name == net]
        edge, across = PORT_EDGES.get(net), lane_width(net) / 2
        x0 = 0.0 if edge == "left" else min(xs) - trunk_width(net) / 2
        x1 = width if edge == "right" else max(xs) + trunk_width(net) / 2
        rect(METAL5, x0, y - across, x1, y + across)
        if edge:
            label(5, net, 0.5 if edge == "left" else width - 0.5, y)

    rect(METAL5, 0.0, 0.0, width, RAIL)
    rect(METAL5, 0.0, rail_y, width, height)
    label(5, "vss", 1.0, RAIL / 2)
    label(5, "vdd", 1.0, (rail_y + height) / 2)

    # every inner net named on its first track, for probes of the extracted netlist
    for net in sorted(sides_of):
        if net not in ports:
            row = next(row for row in columns[sides_of[net][0]] if net in row.tracks)
            label(2, net, min(row.drops[net]), row.tracks[net])

    # Each net's pieces are joined: a net in two rows has a trunk beside each column it reaches,
    # and one in both columns a lane between the two.
    for net, sides in sides_of.items():
        if len(sides) > 1 and any((side, net) not in trunk_x for side in sides):
            raise ValueError(f"{net} spans rows without a trunk")
        if len(set(sides)) > 1 and net not in RAILS and net not in lane_y:
            raise ValueError(f"{net} spans both columns without a lane")

    draw.write(SCHEMATIC)


if __name__ == "__main__":
    main()
