#!/usr/bin/env python3
"""Draw the active core of ip/active_core.sp into build/gds/active_core.gds, with its abstract in build/lef."""

import math
import re
import sys
from pathlib import Path

import draw
from draw import (ACTIV, CONT, EXTBLOCK, GATPOLY, LU_b, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, NWELL, POLYRES,
                  PSD, TM1_a, TOPMETAL1, VIA1, VIA2, Box, Cnt_a, Placed, V1_a, Vn_a, bands, capacitor, cuts, fingers,
                  floor_grid, gate_bar, gate_drop, gate_strap, kit_cell, label, microns, mos, pad_via1, pcell, place,
                  probe, read_schematic, rect, resistor, size, snap, stripe_strap, stripe_via1, tap, vias, wire)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ip"))
from trim_dac import DIODE_UNITS, SEGMENTS, SINK_DIODE, SINK_OUT  # noqa: E402

SCHEMATIC = ROOT / "ip" / "active_core.sp"


# Common-centroid pattern of the DAC's PMOS units, bottom row first: D is an input diode unit,
# S the offset sink's unit, B the base unit, 0 to 3 the units of bits t0 to t3 and x a dummy.
# S shares the centre column with bit 0. Slots beyond a segment's count in SEGMENTS are drawn
# as dummies. The x among the units is a spare slot, so the base unit can come back without
# moving the others.
DAC_PATTERN = [
    "x x x x x x x x x x x x x",
    "x 3 2 D 3 1 0 B 3 D 2 3 x",
    "x 3 2 D 3 x S 1 3 D 2 3 x",
    "x x x x x x x x x x x x x",
]

# placement (um)
ROW_GAP = 0.38
SLOT_WIDTH, SLOT_GAP = 0.80, 0.40
S_BUS = (-5.0, -1.0)
NPN_PITCH = 7.2
NPN_Y = 12.6
RESISTOR_Y = 0.3
VSS_RAIL = (15.0, 15.6)
VDD_RAIL = (16.0, 16.6)
MIM_Y = 19.0
UNIT_GAP = 0.60
DAC_ROW_GAP = 1.50
DAC_TAP_GAP = 3.00
SWITCH_GAP = 0.40
BUS_PITCH = 0.70
BUSES = ["t0_n", "t0_buf", "t1_n", "t1_buf", "t2_n", "t2_buf", "t3_n", "t3_buf", "vss", "vdd"]
DRIVER_PITCH = 2.40
SINK_GAP = 0.60
SINK_TIE_GAP = 0.80

schematic = {}


# LNA devices

def place_lna(pins):
    lna = schematic["lna_core"]
    m1_values, m2_values = lna["XM1"][2], lna["XM2"][2]
    finger = microns(m1_values["w"]) / fingers(m1_values)
    dummy = pcell("nmos", w=f"{2 * finger:g}u", l=m1_values["l"], ng=2)

    # the M1 row, MB beside M1 at M1's finger width and a dummy at each end
    m1_row, x = [], 0.0
    for cell in [dummy, mos(lna["XMB"]), mos(lna["XM1"]), dummy]:
        m1_row.append(place(cell, x, 0.0))
        x += size(cell)[0] + ROW_GAP
    dummy_left, mb, m1_fingers, dummy_right = m1_row
    pins["lna.left"], pins["lna.right"] = dummy_left.active.x0, dummy_right.active.x1

    # M2 in rows of M1's finger count, stacked over M1
    rows = math.ceil(fingers(m2_values) / fingers(m1_values))
    if fingers(m2_values) % rows:
        raise ValueError(f"M2's {fingers(m2_values)} fingers do not split into {rows} equal rows")
    per_row = fingers(m2_values) // rows
    m2_cell = pcell("nmos", w=f"{microns(m2_values['w']) * per_row / fingers(m2_values):g}u", l=m2_values["l"], ng=per_row)
    pitch = snap(m1_fingers.active.height + 1.5)
    m2_rows = [place(m2_cell, m1_fingers.active.x0, pitch * (row + 1)) for row in range(rows)]
    pins["m2.rows"] = m2_rows

    # gates
    pins["m1.gate"] = gate_strap(gate_bar(m1_fingers))
    pins["m2.gates"] = [gate_strap(gate_bar(row)) for row in m2_rows]
    gate_bar(mb, tie_stripes=[1])
    for side, device in (("left", dummy_left), ("right", dummy_right)):
        everything = range(len(device.stripes))
        gate_bar(device, tie_stripes=everything)
        pins[f"dummy_{side}.tie"] = stripe_strap(device, everything, bands(device)[0])

    # sources and drains, three Via1 a stripe on the side that carries s or casc
    lower, upper = bands(m1_fingers, lower_cuts=3)
    stripes = range(len(m1_fingers.stripes))
    pins["m1.source"] = stripe_strap(m1_fingers, stripes[0::2], lower)
    pins["m1.drain"] = stripe_strap(m1_fingers, stripes[1::2], upper)
    pins["mb.source"] = stripe_strap(mb, [0, len(mb.stripes) - 1], bands(mb)[0])
    pins["mb.drain"] = stripe_strap(mb, [1], bands(mb)[1])
    pins["m2.sources"], pins["m2.drains"] = [], []
    for row in m2_rows:
        lower, upper = bands(row, lower_cuts=3)
        stripes = range(len(row.stripes))
        pins["m2.sources"].append(stripe_strap(row, stripes[1::2], lower))
        pins["m2.drains"].append(stripe_strap(row, stripes[0::2], upper))

    # Metal3 slots across M1 and M2, A slots for s under the M1 row and out over it, B slots for casc
    span = pins["m1.source"]
    count = int((span.width + SLOT_GAP) // (SLOT_WIDTH + SLOT_GAP))
    count -= 1 - count % 2
    start = floor_grid(span.cx - (count * SLOT_WIDTH + (count - 1) * SLOT_GAP) / 2)
    slots = [snap(start + index * (SLOT_WIDTH + SLOT_GAP)) for index in range(count)]
    pins["slots.a"], pins["slots.b"] = slots[0::2], slots[1::2]


# npn pair

def place_npn_pair(pins, x):
    """QA's units and QB in one row, QA1's centre at x, each over its own R_u; RBB and RNB to the right."""
    pair = schematic["npn_pair"]
    for name in ("XQA1", "XQA2", "XQB"):
        if pair[name][1] != "npn13G2" or pair[name][2].get("Nx", "1") != "1":
            raise ValueError(f"{name} must be one npn13G2 unit, as sg13g2_pr.gds holds it")
    npn = kit_cell("npn13G2")
    for index, (transistor, emitter_resistor) in enumerate((("XQA1", "XREA1"), ("XQA2", "XREA2"), ("XQB", "XREB"))):
        centre = snap(x + index * NPN_PITCH)
        device = Placed(npn, centre, NPN_Y)
        body = resistor(pair[emitter_resistor])
        pins[f"{transistor}.resistor"] = Placed(body, centre - size(body, POLYRES)[0] / 2, RESISTOR_Y).boxes(METAL1)
        pins[f"{transistor}.emitter"] = device.box(METAL2)
        base, collector = sorted((box for box in device.boxes(METAL1) if box.width > 1.5), key=lambda box: box.y0)
        pins[f"{transistor}.base"], pins[f"{transistor}.collector"] = base, collector
        pins[f"{transistor}.ring"] = device.box(ACTIV)

    # base feed resistors upright beside QB, their ibias ends level with its collector strap
    x = pins["XQB.ring"].x1 + 1.2
    for name in ("XRBB", "XRNB"):
        body = resistor(pair[name])
        lift = NPN_Y + 1.9 - probe(body).boxes(METAL1)[-1].cy
        pins[name] = Placed(body, x + 0.2, lift).boxes(METAL1)
        x += size(body, EXTBLOCK)[0] + 1.0
    pins["pair.right"] = snap(x)


# Substrate ties and passives

def place_ties(pins):
    y0, y1 = snap(pins["m1.gate"].y0 - 0.2), snap(pins["m2.rows"][-1].active.y1 + 0.4)
    left, right, far = pins["lna.left"] - 0.6, pins["lna.right"] + 0.6, pins["pair.right"] + 0.2
    pins["tie.lna"] = Box(left - 1.0, y0, left, y1)
    pins["tie.npn_pair"] = Box(right, y0, right + 1.0, y1)
    pins["tie.far"] = Box(far, y0, far + 1.0, snap(NPN_Y + 2.2))
    tap("ptap1", pins["tie.lna"])

    # the substrate tie beside the npn pair, the only one within LU.b of the right end of the M1 and M2 rows
    tap("ptap1", pins["tie.npn_pair"])

    tap("ptap1", pins["tie.far"])


def place_passives(pins):
    lna, pair = schematic["lna_core"], schematic["npn_pair"]

    # RB upright left of the M1 row, its g end under M1's gate strap, its ilna end higher
    body = resistor(lna["XRB"])
    x = snap(pins["tie.lna"].x0 - 0.5 - size(body, EXTBLOCK)[0])
    pins["XRB"] = Placed(body, x, pins["m1.gate"].cy - probe(body).boxes(METAL1)[0].cy).boxes(METAL1)

    # XCEX under the s bus
    cell = capacitor(lna["XCEX"])
    plate = probe(cell).box(METAL5)
    pins["XCEX"] = Placed(cell, pins["slots.a"][0] - plate.x0, S_BUS[0] - plate.y1)

    # XCC centred over the gap between QA1 and QA2, where its bottom plate comes down to base_a
    pins["base_a.drop"] = snap((pins["XQA1.ring"].x1 + pins["XQA2.ring"].x0) / 2 - 0.4)
    cell = capacitor(pair["XCC"])
    plate = probe(cell).box(METAL5)
    pins["XCC"] = Placed(cell, pins["base_a.drop"] + 0.4 - plate.cx, MIM_Y - plate.y0)

    # XCF to its right, its top plate coming down right of the far tie
    cell = capacitor(pair["XCF"])
    mim, plate = probe(cell).box(MIM), probe(cell).box(METAL5)
    x = max(pins["XCC"].box(METAL5).x1 + 2.0 - plate.x0, pins["tie.far"].x1 + 0.4 - mim.x0)
    pins["XCF"] = Placed(cell, x, MIM_Y - plate.y0)
    mim = pins["XCF"].box(MIM)
    landing = snap(max(mim.x0 + 0.4, pins["tie.far"].x1 + 0.8))
    pins["XCF.landing"] = Box(landing, snap(MIM_Y - 2.0), snap(landing + 3.6), snap(MIM_Y - 0.3))
    if pins["XCF.landing"].x1 > mim.x1 - 0.4:
        raise ValueError("XCF is too narrow for its top plate's landing")


# Trim DAC

def same_size(names):
    dac = schematic["trim_dac"]
    sizes = {(dac[name][1], tuple(sorted(dac[name][2].items()))) for name in names}
    if len(sizes) != 1:
        raise ValueError(f"the DAC's {', '.join(names[:2])}... differ in size: {sizes}")
    return dac[names[0]]


def segment_units():
    """{pattern letter: [unit names in slot order]}, checked against the schematic."""
    units = {"D": [f"XMD{index + 1}" for index in range(DIODE_UNITS)],
             "S": ["XMSINK"],
             "B": [f"XMUNITB_{index}" for index in range(SEGMENTS["base"])]}
    for bit in range(4):
        units[str(bit)] = [f"XMUNIT{bit}_{index}" for index in range(SEGMENTS[f"t{bit}"])]
    drawn = {name for names in units.values() for name in names}
    listed = {name for name in schematic["trim_dac"] if re.fullmatch(r"XMD\d+|XMSINK|XMUNIT\w+", name)}
    if drawn != listed:
        raise ValueError(f"ip/trim_dac.sp and SEGMENTS disagree, so regenerate the netlist: {sorted(drawn ^ listed)}")
    slots = " ".join(DAC_PATTERN).split()
    for letter, names in units.items():
        if slots.count(letter) < len(names):
            raise ValueError(f"DAC_PATTERN has {slots.count(letter)} slots for the {len(names)} units of {letter}")
    return units


def place_dac(pins, left, y0):
    """The unit array from y0 up, its switches and bit buses under it, the bit drivers and the sink mirror under those.

    Its vss strap, left of the bit drivers, lies at x = left."""
    dac = schematic["trim_dac"]
    units = segment_units()
    unit = mos(same_size([name for names in units.values() for name in names]))
    switch = mos(same_size([name for name in dac if name.startswith(("XMOUT", "XMDUMP"))] + ["XMEN"]))
    unit_width, unit_height = size(unit)
    switch_width, switch_height = size(switch)
    pair_width = 2 * switch_width + SWITCH_GAP
    pitch = snap(max(unit_width + UNIT_GAP, 0.19 + 2 * pair_width + 1.08))
    x0 = snap(left + 4.2 + 8 * DRIVER_PITCH + 0.41 - pitch)

    # each slot of the pattern named by its unit, or None for a dummy
    queue = {letter: list(names) for letter, names in units.items()}
    grid = [[queue[letter].pop(0) if queue.get(letter) else None for letter in row.split()] for row in DAC_PATTERN]
    rows, columns = len(grid), len(grid[0])
    active_rows = [index for index, row in enumerate(grid) if any(row)]
    if active_rows != [1, 2] or rows != 4:
        raise ValueError("DAC_PATTERN must hold its units in two rows between two rows of dummies")

    row_y, y = [], y0
    for index in range(rows):
        row_y.append(snap(y))
        y += unit_height + (DAC_TAP_GAP if index + 1 == rows // 2 else DAC_ROW_GAP)
    right = snap(x0 + columns * pitch - UNIT_GAP)
    pins["dac.right"], pins["dac.top"] = right, snap(row_y[-1] + unit_height)

    # Each active unit's switch pair sits under its column, under a drain track of its own.
    pair_offsets = [0.19, snap(0.19 + pair_width + 0.58)]
    tracks = [snap(offset + switch_width + SWITCH_GAP / 2) for offset in pair_offsets]

    # A dummy slot holds only the unit's gates, on field oxide and tied to vdd. With no diffusion
    # under its poly it is no transistor, so the extracted netlist holds 64 MOS fewer, which took
    # the function run at tt from 109 s to 93 s (doc/failures.rst, "Tied dummies in every
    # transient"). Each unit has a diffusion of its own, so no unit loses diffusion to this, and
    # the edge units keep the gates beside them that the inner ones have.
    corner = probe(unit).active
    dac_units = [[place(unit, x0 + column * pitch, y) if name else
                  Placed(unit, x0 + column * pitch - corner.x0, y - corner.y0, drawn=False)
                  for column, name in enumerate(row)] for y, row in zip(row_y, grid)]
    pins["dac.vdd_rails"], pins["dac.iref_rails"], pins["dac.drains"], pins["dac.jumpers"] = [], [], {}, []
    for row_index, (y, row) in enumerate(zip(row_y, grid)):
        for device, name in zip(dac_units[row_index], row):
            lower, upper = bands(device)
            if name is None:
                for gate in device.gates:
                    rect(GATPOLY, gate.x0, gate.y0, gate.x1, gate.y1)
                gate_bar(device, tie_stripes=[0])
                tie = device.stripes[0]
                rect(METAL1, tie.x0, device.active.y0, tie.x1, lower[1])
                stripe_strap(device, [0], lower)
                continue
            stripe_strap(device, [0, len(device.stripes) - 1], lower)
            gate_strap(gate_bar(device))
            pad = stripe_strap(device, [1], upper)
            if name.startswith("XMD"):
                pins["dac.jumpers"].append(Box(pad.cx - 0.2, snap(y - 0.70), pad.cx + 0.2, pad.y1))
                continue
            track = snap(device.active.x0 + tracks[active_rows.index(row_index)])
            rect(METAL2, min(track - 0.2, pad.x0), pad.y0, max(track + 0.2, pad.x1), pad.y1)
            if name == "XMSINK":
                pins["dac.sink_drain"] = Box(track - 0.2, pad.y0, track + 0.2, pad.y1)
                sink_column = grid[row_index].index(name)
                continue
            pins["dac.drains"][name] = Box(track - 0.2, pad.y0, track + 0.2, pad.y1)
        # one pSD over the row, since the units' own would leave gaps under pSD.b
        rect(PSD, x0 - 0.18, y - 0.75, right + 0.18, y + unit_height + 0.30)
        pins["dac.vdd_rails"].append(Box(x0, lower[0], right, lower[1]))
        if row_index in active_rows:
            pins["dac.iref_rails"].append(Box(x0, snap(y - 0.70), right, snap(y - 0.36)))

    # switches
    switch_y = snap(row_y[0] - 4.6 - switch_height)
    pins["dac.switch_top"] = snap(switch_y + switch_height)
    pins["dac.switches"] = {}
    for column in range(columns):
        for pair, row_index in zip(pair_offsets, active_rows):
            name = grid[row_index][column]
            if name is None or not name.startswith("XMUNIT"):
                continue
            x = x0 + column * pitch + pair
            pins["dac.switches"][name[len("XMUNIT"):]] = (place(switch, x, switch_y), place(switch, x + switch_width + SWITCH_GAP, switch_y))
    enable = place(switch, x0 + (columns - 1) * pitch + pair_offsets[1], switch_y)
    pins["dac.enable"] = enable
    rect(PSD, x0, switch_y - 0.30, enable.active.x1 + 0.18, switch_y + switch_height + 0.30)

    # bit drivers, an inverter and a buffer a bit, left of the first switch's gate
    inverter_n = mos(same_size([f"X{stage}{bit}N" for stage in ("INV", "BUF") for bit in range(4)]))
    inverter_p = mos(same_size([f"X{stage}{bit}P" for stage in ("INV", "BUF") for bit in range(4)]))
    pins["dac.bus_top"] = snap(switch_y - 1.0)
    pmos_y = snap(pins["dac.bus_top"] - len(BUSES) * BUS_PITCH - 1.8 - size(inverter_p)[1])
    nmos_y = snap(pmos_y - 1.7 - size(inverter_n)[1])
    first = snap(x0 + pitch - 0.41 - 8 * DRIVER_PITCH)
    bit_drivers = [(place(inverter_p, first + index * DRIVER_PITCH, pmos_y), place(inverter_n, first + index * DRIVER_PITCH, nmos_y))
                   for index in range(8)]
    pins["dac.drivers"], pins["dac.driver_left"] = bit_drivers, first
    pins["dac.driver_rail"] = (snap(pmos_y + size(inverter_p)[1] + 0.5), snap(pmos_y + size(inverter_p)[1] + 0.9))

    # The sink mirror goes under the middle of the array, below the ptap. Its iout riser runs up
    # between the sink unit's column and the next, clear of every switch and gate drop.
    pins["dac.sink_riser"] = snap(x0 + sink_column * pitch + (pair_offsets[1] + pair_width + pitch + pair_offsets[0]) / 2)
    place_sink(pins, (x0 + right) / 2, snap(nmos_y - 1.8 - SINK_TIE_GAP))
    sink_right = max(device.active.x1 for device in pins["sink.row"])

    # well ties: ntap strips under, across the middle of and over the array, a ptap under the drivers and the sink
    pins["dac.ntaps"] = [Box(snap(first - 0.3), snap(row_y[0] - 2.4), snap(right + 0.3), snap(row_y[0] - 1.4)),
                         Box(snap(x0 - 0.3), snap(row_y[rows // 2] - 2.4), snap(right + 0.3), snap(row_y[rows // 2] - 1.4)),
                         Box(snap(x0 - 0.3), snap(pins["dac.top"] + 0.8), snap(right + 0.3), snap(pins["dac.top"] + 1.8))]
    for strip in pins["dac.ntaps"]:
        tap("ntap1", strip)
    pins["dac.ptap"] = Box(snap(first - 0.5), snap(nmos_y - 1.8), snap(max(bit_drivers[-1][0].active.x1, sink_right) + 0.5), snap(nmos_y - 0.8))
    tap("ptap1", pins["dac.ptap"])
    rect(NWELL, first - 0.8, pmos_y - 0.5, right + 0.6, pins["dac.top"] + 2.3)


def sink_row():
    """The sink mirror's devices left to right, its outputs spread among its diodes, a dummy (None) at each end."""
    diodes = [f"XMSD{index + 1}" for index in range(SINK_DIODE)]
    outputs = [f"XMSO{index + 1}" for index in range(SINK_OUT)]
    listed = {name for name in schematic["trim_dac"] if re.fullmatch(r"XMS[DO]\d+", name)}
    if listed != set(diodes + outputs):
        raise ValueError(f"ip/trim_dac.sp and SINK_DIODE, SINK_OUT disagree, so regenerate the netlist: {sorted(listed ^ set(diodes + outputs))}")
    count = len(diodes) + len(outputs)
    spots = {math.floor((index + 0.5) * count / len(outputs)) for index in range(len(outputs))}
    row = [outputs.pop(0) if index in spots else diodes.pop(0) for index in range(count)]
    return [None, *row, None]


def place_sink(pins, centre, top):
    """The NMOS sink mirror in one row centred at centre, its actives' tops at top, every device the same way round."""
    names = sink_row()
    device = mos(same_size([name for name in names if name]))
    width, height = size(device)
    x = snap(centre - (len(names) * width + (len(names) - 1) * SINK_GAP) / 2)
    row = []
    for name in names:
        row.append(place(device, x, top - height))
        x += width + SINK_GAP
    pins["sink.row"] = row

    # gates, with the diodes' drains run down into their gate bars and the dummies tied off
    bars = []
    for device, name in zip(row, names):
        if name is None:
            gate_bar(device, tie_stripes=range(len(device.stripes)))
        else:
            bars.append(gate_bar(device, tie_stripes=[1] if name.startswith("XMSD") else []))
    pins["sink.gate"] = rect(METAL1, bars[0].x0, bars[0].y0, bars[-1].x1, bars[0].y1)

    # sources straight up into the ptap over the row
    for device in row:
        source = device.stripes[0]
        rect(METAL1, source.x0, source.y1 - 0.01, source.x1, top + SINK_TIE_GAP + 0.2)

    outputs = [stripe_strap(device, [1], bands(device)[0]) for device, name in zip(row, names) if name and name.startswith("XMSO")]
    pins["sink.outputs"] = outputs


# Nets

def draw_s(pins):
    # s takes M1's 8.5 mA to Ls, and its resistance adds to Ls's own 0.6 ohm as degeneration.
    # So s is a 25 um wide Metal3 plate from M1's source strap down into a 4 um bus of Metal3
    # and Metal4, fed by three Via1 on every source stripe and Via2 all along the strap. That
    # is about 0.2 ohm from the fingers to the port, most of it in the 81 Via1, and at most
    # 0.5 mA per um of width past the kit's source stripes.
    source, slots = pins["m1.source"], pins["slots.a"]
    rect(METAL3, slots[0], S_BUS[1] - 0.1, slots[-1] + SLOT_WIDTH, source.y1)
    cuts(2, slots[0], source.y0, slots[-1] + SLOT_WIDTH, source.y1)
    bus = vias(3, 4, slots[0], S_BUS[0], slots[-1] + SLOT_WIDTH, S_BUS[1])
    if bus.x1 + 1.0 > pins["XQA1.resistor"][0].x0 - 0.5:
        raise ValueError("the s bus runs into the tap's bus under the npn pair")

    plate = pins["XCEX"].box(METAL5)
    rect(METAL5, plate.x0, plate.y1 - 0.1, plate.x1, S_BUS[1])
    cuts(4, max(plate.x0, bus.x0), S_BUS[0], min(plate.x1, bus.x1), S_BUS[1])
    label(4, "s", (slots[0] + slots[-1]) / 2, bus.cy)


def draw_tap(pins):
    # QA's and QB's emitter resistors return to the tap on Ls through a bus of their own, in line
    # with s's and 1 um or more from its end.
    pads = [pins[f"{name}.resistor"][0] for name in ("XQA1", "XQA2", "XQB")]
    bus = vias(3, 4, pads[0].x0 - 0.5, S_BUS[0], pads[-1].x1 + 0.5, S_BUS[1])
    for pad in pads:
        vias(1, 3, pad.x0, S_BUS[1] - 0.5, pad.x1, pad.y1)
    label(4, "tap", bus.cx, bus.cy)


def draw_casc(pins):
    # Ten B slots of 0.8 um Metal3 carry casc's 8.5 mA from M1's drains to M2's sources, about
    # 1 mA per um of width.
    drain, sources = pins["m1.drain"], pins["m2.sources"]
    link = (snap(drain.y1 + 0.4), snap(drain.y1 + 1.0))
    for x in pins["slots.b"]:
        rect(METAL3, x, drain.y0, x + SLOT_WIDTH, sources[-1].y1)
        for band in [drain, *sources]:
            cuts(2, x, band.y0, x + SLOT_WIDTH, band.y1)
        cuts(3, x, link[0], x + SLOT_WIDTH, link[1])

    # to QA's collectors, which carry at most a tenth of a milliampere
    riser = snap(pins["tie.npn_pair"].x1 + 1.5)
    rect(METAL4, pins["slots.b"][0], link[0], riser + 0.8, link[1])
    strap = (snap(NPN_Y + 1.7), snap(NPN_Y + 2.1))
    rect(METAL3, riser, link[0], riser + 0.8, strap[1])
    cuts(3, riser, link[0], riser + 0.8, link[1])
    cuts(2, riser, strap[0], riser + 0.8, strap[1])
    for name in ("XQA1", "XQA2"):
        collector = pins[f"{name}.collector"]
        rect(METAL1, collector.cx - 0.3, collector.y0, collector.cx + 0.3, strap[1])
        cuts(1, collector.cx - 0.3, strap[0], collector.cx + 0.3, strap[1])
    rect(METAL2, riser, strap[0], pins["XQA2.collector"].cx + 0.5, strap[1])
    label(3, "casc", riser + 0.4, (link[1] + strap[0]) / 2)


def draw_out(pins):
    # out leaves the lower M2 row through the A slots and the upper one through a Metal3 plate,
    # into a 3 um bus of Metal3 and Metal4, at most about 0.5 mA per um of width.
    drains, slots = pins["m2.drains"], pins["slots.a"]
    bus = (snap(pins["m2.rows"][-1].active.y1 + 0.7), snap(pins["m2.rows"][-1].active.y1 + 3.7))
    for x in slots:
        rect(METAL3, x, drains[0].y0, x + SLOT_WIDTH, bus[0] + 0.1)
        for band in drains[:-1]:
            cuts(2, x, band.y0, x + SLOT_WIDTH, band.y1)
    rect(METAL3, slots[0], drains[-1].y0, slots[-1] + SLOT_WIDTH, bus[0] + 0.1)
    cuts(2, slots[0], drains[-1].y0, slots[-1] + SLOT_WIDTH, drains[-1].y1)
    wide = vias(3, 4, slots[0], bus[0], slots[-1] + SLOT_WIDTH, bus[1])
    label(4, "out", wide.cx, wide.cy)


def draw_g(pins):
    gate, rb = pins["m1.gate"], pins["XRB"][0]
    hub = Box(snap(rb.x0 - 5.0), snap(gate.cy - 1.5), snap(rb.x0 - 2.0), snap(gate.cy + 1.5))
    rect(METAL2, hub.x1 - 0.5, gate.y0, gate.x0 + 0.5, gate.y1)
    vias(2, 6, hub.x0, hub.y0, hub.x1, hub.y1)
    pad_via1(rb, gate.y0, gate.y1)

    for name in ("XCEX", "XCC"):
        plate = pins[name].box(TOPMETAL1)
        wire(6, 2 * TM1_a, (hub.cx, hub.cy), (hub.cx, plate.cy), (plate.x0 + TM1_a, plate.cy))
    label(6, "g", hub.cx, hub.cy)


def draw_ilna(pins):
    drain = pins["mb.drain"]
    pad = pad_via1(pins["XRB"][1])
    wire(2, 0.4, (drain.cx, drain.cy), (drain.cx, pad.cy), (pad.cx, pad.cy))
    label(2, "ilna", pad.cx, pad.cy)


def draw_emitters(pins):
    for name in ("XQA1", "XQA2", "XQB"):
        emitter, pad = pins[f"{name}.emitter"], pins[f"{name}.resistor"][1]
        landing = vias(1, 3, pad.x0, pad.y0, pad.x1, snap(pad.y1 + 0.4))
        rect(METAL3, emitter.cx - 0.4, landing.y0, emitter.cx + 0.4, emitter.cy + 0.4)
        cuts(2, emitter.cx - 0.4, emitter.cy - 0.4, emitter.cx + 0.4, emitter.cy + 0.4)


def draw_base_a(pins):
    strap = (snap(NPN_Y - 2.6), snap(NPN_Y - 2.2))
    for name in ("XQA1", "XQA2"):
        base = pins[f"{name}.base"]
        rect(METAL1, base.cx - 0.3, strap[0], base.cx + 0.3, base.y1)
        cuts(1, base.cx - 0.3, strap[0], base.cx + 0.3, strap[1])
    rbb = pins["XRBB"][0]
    turn = snap(rbb.x0 - 0.6)
    rect(METAL2, pins["XQA1.base"].cx - 0.3, strap[0], turn + 0.2, strap[1])
    label(2, "base_a", (pins["XQA1.base"].cx + turn) / 2, (strap[0] + strap[1]) / 2)
    landing = pad_via1(rbb, snap(rbb.y0 - 0.7), snap(rbb.y0 - 0.3))
    wire(2, 0.4, (turn, strap[1] - 0.2), (turn, landing.cy), (landing.cx, landing.cy))

    # XCC's bottom plate comes down between QA1 and QA2
    plate, drop = pins["XCC"].box(METAL5), pins["base_a.drop"]
    rect(METAL5, drop - 0.2, MIM_Y - 2.0, drop + 1.0, plate.y0 + 0.1)
    vias(3, 5, drop - 0.2, MIM_Y - 2.0, drop + 1.0, MIM_Y - 0.3)
    rect(METAL3, drop, strap[0], drop + 0.8, MIM_Y - 1.0)
    cuts(2, drop, strap[0], drop + 0.8, strap[1])


def draw_base_b(pins):
    base, rnb = pins["XQB.base"], pins["XRNB"][0]
    pad = (snap(NPN_Y - 1.9), snap(NPN_Y - 1.5))
    rect(METAL1, base.cx - 0.3, pad[0], base.cx + 0.3, base.y1)
    cuts(1, base.cx - 0.3, pad[0], base.cx + 0.3, pad[1])
    turn = snap(rnb.x0 - 0.6)
    landing = pad_via1(rnb, snap(rnb.y0 - 0.7), snap(rnb.y0 - 0.3))
    middle = snap((pad[0] + pad[1]) / 2)
    wire(2, 0.4, (base.cx, middle), (turn, middle), (turn, landing.cy), (landing.cx, landing.cy))


def draw_ibias(pins):
    line = (snap(NPN_Y + 1.7), snap(NPN_Y + 2.1))
    rail = (snap(pins["dac.switch_top"] + 0.5), snap(pins["dac.switch_top"] + 0.9))
    if line != rail:
        raise ValueError(f"the DAC's iout rail {rail} must line up with QB's collector strap {line}")
    collector = pins["XQB.collector"]
    rect(METAL1, collector.cx - 0.3, collector.y0, collector.cx + 0.3, line[1])
    cuts(1, collector.cx - 0.3, line[0], collector.cx + 0.3, line[1])
    for name in ("XRBB", "XRNB"):
        pad_via1(pins[name][1], *line)
    outs = [out for out, dump in pins["dac.switches"].values()]
    for out in outs:
        stripe_via1(out.stripes[0], *rail)
    rect(METAL2, collector.cx - 0.5, line[0], max([out.stripes[0].x1 for out in outs] + [pins["dac.sink_riser"] + 0.2]) + 0.3, line[1])

    # XCF's top plate comes down left of the DAC
    plate, landing = pins["XCF"].box(TOPMETAL1), pins["XCF.landing"]
    rect(TOPMETAL1, landing.x0, landing.y0, landing.x1, plate.y0 + 1.0)
    vias(3, 6, landing.x0, landing.y0, landing.x1, landing.y1)
    rect(METAL3, landing.cx - 0.4, line[0], landing.cx + 0.4, landing.y0 + 0.5)
    cuts(2, landing.cx - 0.4, line[0], landing.cx + 0.4, line[1])
    label(2, "ibias", collector.cx + 2.0, (line[0] + line[1]) / 2)


def dac_straps(pins):
    """x of the DAC's vss and vdd straps, left of the bit drivers."""
    vdd = snap(pins["dac.driver_left"] - 3.0)
    return snap(vdd - 1.2), vdd


def bus_line(pins, name):
    top_edge = snap(pins["dac.bus_top"] - BUSES.index(name) * BUS_PITCH)
    return snap(top_edge - 0.3), top_edge


def draw_dac_drains(pins):
    for name, track in pins["dac.drains"].items():
        out, dump = pins["dac.switches"][name[len("XMUNIT"):]]
        y0, y1 = snap(out.active.y0 + 0.2), snap(out.active.y1 - 0.2)
        bridge = rect(METAL1, out.stripes[1].x0, y0, dump.stripes[0].x1, y1)
        if abs(bridge.cx - track.cx) > 0.01:
            raise ValueError(f"the drain track of {name} misses its switches by {bridge.cx - track.cx:.3f} um")
        vias(1, 3, track.x0, y0, track.x1, y1)
        rect(METAL3, track.x0, y0, track.x1, track.y1)
        cuts(2, track.x0, track.y0, track.x1, track.y1)


def draw_sink(pins):
    # sink unit's drain down to the mirror's gates
    track, gate = pins["dac.sink_drain"], pins["sink.gate"]
    if not (gate.x0 < track.x0 and track.x1 < gate.x1):
        raise ValueError(f"the sink unit's track at {track.cx:.3f} um misses the sink mirror's gate line")
    cuts(2, track.x0, track.y0, track.x1, track.y1)
    rect(METAL3, track.x0, gate.y0 - 0.2, track.x1, track.y1)
    vias(1, 3, track.x0, gate.y0 - 0.2, track.x1, gate.y1)

    # outputs up to the iout rail
    outputs, riser = pins["sink.outputs"], pins["dac.sink_riser"]
    band = outputs[0]
    rect(METAL2, min(outputs[0].x0, riser - 0.2), band.y0, max(outputs[-1].x1, riser + 0.2), band.y1)
    rail = (snap(pins["dac.switch_top"] + 0.5), snap(pins["dac.switch_top"] + 0.9))
    rect(METAL3, riser - 0.2, band.y0, riser + 0.2, rail[1])
    cuts(2, riser - 0.2, band.y0, riser + 0.2, band.y1)
    cuts(2, riser - 0.2, rail[0], riser + 0.2, rail[1])


def draw_bits(pins):
    drivers, switches = pins["dac.drivers"], pins["dac.switches"]
    right = max(dump.active.x1 for out, dump in switches.values()) + 0.3
    for name in BUSES[:8]:
        y0, y1 = bus_line(pins, name)
        rect(METAL2, pins["dac.driver_left"] - 0.3, y0, right, y1)
    for suffix, (out, dump) in switches.items():
        bit = suffix.split("_")[0]
        gate_drop(out, bus_line(pins, "vss" if bit == "B" else f"t{bit}_n"))
        gate_drop(dump, bus_line(pins, "vdd" if bit == "B" else f"t{bit}_buf"))

    for index, (pmos, nmos) in enumerate(drivers):
        bit, buffer = divmod(index, 2)
        gate = pmos.gates[0]
        rect(GATPOLY, gate.x0, nmos.gates[0].y1 - 0.01, gate.x1, gate.y0 + 0.01)
        middle = snap((pmos.active.y0 + nmos.active.y1) / 2)
        rect(GATPOLY, gate.x0 - 0.44, middle - 0.15, gate.x1, middle + 0.15)
        rect(CONT, gate.x0 - 0.37, middle - Cnt_a / 2, gate.x0 - 0.37 + Cnt_a, middle + Cnt_a / 2)
        pad = rect(METAL1, gate.x0 - 0.46, middle - 0.15, gate.x0 - 0.12, middle + 0.15)
        drain = pmos.stripes[1]
        rect(METAL1, drain.x0, nmos.active.y1 - 0.01, drain.x1, pmos.active.y0 + 0.01)
        if buffer:
            rect(METAL1, drivers[index - 1][0].stripes[1].x0, middle - 0.15, pad.x1, middle + 0.15)
        else:
            label(1, f"t{bit}", pad.cx, pad.cy)

        # output up to its bus line
        bus = bus_line(pins, f"t{bit}_buf" if buffer else f"t{bit}_n")
        y = snap(pmos.active.cy)
        rect(METAL1, drain.cx - 0.105, y - 0.145, drain.cx + 0.105, y + 0.145)
        rect(VIA1, drain.cx - V1_a / 2, y - V1_a / 2, drain.cx + V1_a / 2, y + V1_a / 2)
        rect(METAL2, drain.cx - 0.2, y - 0.25, drain.cx + 0.2, y + 0.25)
        rect(VIA2, drain.cx - Vn_a / 2, y - Vn_a / 2, drain.cx + Vn_a / 2, y + Vn_a / 2)
        rect(METAL3, drain.cx - 0.2, y - 0.25, drain.cx + 0.2, bus[1])
        cuts(2, drain.cx - 0.2, bus[0], drain.cx + 0.2, bus[1])


def draw_lin_en(pins):
    end = snap(pins["dac.bus_top"] - 2.0)
    x = gate_drop(pins["dac.enable"], (end,))
    label(3, "lin_en", x, end + 0.2)


def draw_iref(pins):
    strap = snap(pins["dac.right"] + 0.6)
    rails = pins["dac.iref_rails"]
    for rail in rails:
        rect(METAL2, rail.x0, rail.y0, strap + 0.8, rail.y1)
        cuts(2, strap, rail.y0, strap + 0.8, rail.y1)
    for jumper in pins["dac.jumpers"]:
        rect(METAL3, jumper.x0, jumper.y0, jumper.x1, jumper.y1)
        cuts(2, jumper.x0, jumper.y0, jumper.x1, snap(jumper.y0 + 0.34))
        cuts(2, jumper.x0, snap(jumper.y1 - 0.7), jumper.x1, jumper.y1)

    enable = pins["dac.enable"].stripes[1]
    level = (snap(pins["dac.switch_top"] + 0.5), snap(pins["dac.switch_top"] + 0.9))
    stripe_via1(enable, *level)
    rect(METAL2, enable.cx - 0.2, level[0], strap + 0.8, level[1])
    rect(METAL3, strap, level[0], strap + 0.8, max(rail.y1 for rail in rails))
    cuts(2, strap, level[0], strap + 0.8, level[1])
    label(3, "idac", strap + 0.4, (rails[0].y0 + level[1]) / 2)


def draw_vdd(pins):
    gates = pins["m2.gates"]
    x = snap(max(gate.x1 for gate in gates) + 0.5)
    for gate in gates:
        rect(METAL2, gate.x1 - 0.3, gate.y0, x + 0.8, gate.y1)
        cuts(2, x, gate.y0, x + 0.8, gate.y1)
    rect(METAL3, x, gates[0].y0, x + 0.8, VDD_RAIL[1])
    cuts(3, x, VDD_RAIL[0], x + 0.8, VDD_RAIL[1])
    strap = dac_straps(pins)[1]
    rail = rect(METAL4, x, VDD_RAIL[0], strap + 0.6, VDD_RAIL[1])
    cuts(3, strap, VDD_RAIL[0], strap + 0.6, VDD_RAIL[1])
    label(4, "vdd", rail.x0 + 1.0, rail.cy)

    # DAC: unit rows, well ties, drivers and the base unit's dump switch
    driver_rail = pins["dac.driver_rail"]
    rect(METAL3, strap, driver_rail[0], strap + 0.6, pins["dac.ntaps"][-1].y1)
    for row in pins["dac.vdd_rails"]:
        rect(METAL2, strap, row.y0, row.x1, row.y1)
        cuts(2, strap, row.y0, strap + 0.6, row.y1)
    for strip in pins["dac.ntaps"]:
        rect(METAL1, strap, strip.y0 + 0.2, strip.x0 + 0.6, strip.y1 - 0.2)
        vias(1, 3, strap, strip.y0 + 0.2, strap + 0.6, strip.y1 - 0.2)
    drivers = pins["dac.drivers"]
    rect(METAL1, strap, driver_rail[0], drivers[-1][0].active.x1, driver_rail[1])
    vias(1, 3, strap, driver_rail[0], strap + 0.6, driver_rail[1])
    for pmos, nmos in drivers:
        source = pmos.stripes[0]
        rect(METAL1, source.x0, source.y1 - 0.01, source.x1, driver_rail[0] + 0.01)
    y0, y1 = bus_line(pins, "vdd")
    rect(METAL2, strap, y0, max(dump.active.x1 for out, dump in pins["dac.switches"].values()) + 0.3, y1)
    cuts(2, strap, y0, strap + 0.6, y1)
    enable = pins["dac.enable"].stripes[0]
    rect(METAL1, enable.x0, enable.y1 - 0.01, enable.x1, pins["dac.ntaps"][0].y0 + 0.3)


def draw_vss(pins):
    # vss carries MB's 0.36 mA and the DAC's; M1's current returns through Ls off the core.
    for tie in (pins["tie.lna"], pins["tie.npn_pair"], pins["tie.far"]):
        rect(METAL1, tie.x0, tie.y0, tie.x1, VSS_RAIL[1])
        vias(1, 4, tie.x0, VSS_RAIL[0], tie.x1, VSS_RAIL[1])

    # the M1 row's dummies and MB's sources, to the ties beside them
    band, lna_tie = pins["dummy_left.tie"], pins["tie.lna"]
    rect(METAL2, lna_tie.x0, band.y0, pins["mb.source"].x1, band.y1)
    cuts(1, lna_tie.x0, band.y0, lna_tie.x1, band.y1)
    band, pair_tie = pins["dummy_right.tie"], pins["tie.npn_pair"]
    rect(METAL2, band.x0, band.y0, pair_tie.x1, band.y1)
    cuts(1, pair_tie.x0, band.y0, pair_tie.x1, band.y1)

    # XCF's bottom plate down onto the rail
    plate = pins["XCF"].box(METAL5)
    reach = Box(snap(pins["XCF.landing"].x1 + 1.0), VSS_RAIL[0], snap(min(pins["XCF.landing"].x1 + 13.0, plate.x1 - 0.5)), plate.y0 + 0.1)
    rect(METAL5, reach.x0, reach.y0, reach.x1, reach.y1)
    cuts(4, reach.x0, VSS_RAIL[0], reach.x1, VSS_RAIL[1])
    strap = dac_straps(pins)[0]
    rail = rect(METAL4, lna_tie.x0, VSS_RAIL[0], reach.x1, VSS_RAIL[1])
    cuts(3, strap, VSS_RAIL[0], strap + 0.6, VSS_RAIL[1])
    label(4, "vss", rail.x0 + 0.5, rail.cy)

    # DAC: dump switches, the base unit's out switch and the drivers
    ptap = pins["dac.ptap"]
    rect(METAL3, strap, ptap.y0 + 0.2, strap + 0.6, VSS_RAIL[1])
    level = (snap(pins["dac.switch_top"] + 1.3), snap(pins["dac.switch_top"] + 1.7))
    dumps = [dump for out, dump in pins["dac.switches"].values()]
    for dump in dumps:
        stripe_via1(dump.stripes[1], *level)
    rect(METAL2, strap, level[0], max(dump.stripes[1].x1 for dump in dumps) + 0.3, level[1])
    cuts(2, strap, level[0], strap + 0.6, level[1])
    y0, y1 = bus_line(pins, "vss")
    rect(METAL2, strap, y0, max(dump.active.x1 for dump in dumps) + 0.3, y1)
    cuts(2, strap, y0, strap + 0.6, y1)
    rect(METAL1, strap, ptap.y0 + 0.2, ptap.x0 + 0.6, ptap.y1 - 0.2)
    vias(1, 3, strap, ptap.y0 + 0.2, strap + 0.6, ptap.y1 - 0.2)
    for pmos, nmos in pins["dac.drivers"]:
        source = nmos.stripes[0]
        rect(METAL1, source.x0, ptap.y1 - 0.2, source.x1, source.y0 + 0.01)


# Whole core

def main():
    draw.begin("active_core", "layout/core.py")
    schematic.update(read_schematic(SCHEMATIC))
    pins = {}
    place_lna(pins)

    # The kit's deck counts the npn13G2's uncontacted P+ ring as a substrate tie. QA1's ring
    # stays more than LU.b from the middle of the M1 and M2 rows, so that their own contacted
    # ties, and not that ring, must cover them.
    ring = pins["lna.left"] - 0.6 + 2 * LU_b + 1.0
    place_npn_pair(pins, snap(ring + probe(kit_cell("npn13G2")).active.width / 2))
    place_ties(pins)
    place_passives(pins)

    # The DAC's iout rail, 0.5 um over its switches and 4.6 um under its array, lines up with
    # QB's collector strap.
    place_dac(pins, snap(pins["XCF.landing"].x1 + 0.8), snap(NPN_Y + 1.7 - 0.5 + 4.6))

    draw_s(pins)
    draw_tap(pins)
    draw_casc(pins)
    draw_out(pins)
    draw_g(pins)
    draw_ilna(pins)
    draw_emitters(pins)
    draw_base_a(pins)
    draw_base_b(pins)
    draw_ibias(pins)
    draw_dac_drains(pins)
    draw_sink(pins)
    draw_bits(pins)
    draw_lin_en(pins)
    draw_iref(pins)
    draw_vdd(pins)
    draw_vss(pins)

    draw.write(SCHEMATIC)


if __name__ == "__main__":
    main()
