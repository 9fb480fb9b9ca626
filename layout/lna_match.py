#!/usr/bin/env python3
"""Draw the matching network of ip/lna_match.sp into build/gds/lna_match.gds, with its abstract in build/lef."""

from pathlib import Path

import draw
from draw import MIM, METAL1, METAL5, POLYRES, TM1_a, TOPMETAL1, Box, Placed, capacitor, label, probe, read_schematic, rect, resistor, snap, tap, vias

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "ip" / "lna_match.sp"

# placement (um)
EDGE = 1.0
RAIL = 4.0
PLATE_GAP = 0.8
# A vss shield on Metal5 and TopMetal1 runs between C_IN and the out column: with the columns
# 0.8 um apart, rfin's plate saw out's across 2.5 um of TopMetal1 gap (3.3 fF extracted) and
# Rollett's K fell from 26 to 1.8. The strip is TM1_a wide and clears the plates by M5.f on
# Metal5 and by more than TM1_b on TopMetal1 (C_T's TopMetal1 sits 0.59 um inside its plate).
SHIELD = 2.0
SHIELD_LEFT = 1.0
SHIELD_RIGHT = 1.2
TAB = 12.0
STACK = 2.0


def place_mim(element, x, y):
    """Place a MIM with the lower left corner of its MIM layer at (x, y)."""
    cell = capacitor(element)
    corner = probe(cell).box(MIM)
    return Placed(cell, x - corner.x0, y - corner.y0)


def nets(devices, name, count=2):
    found = devices[name][0]
    if len(found) != count:
        raise ValueError(f"{name} has {len(found)} nodes, the drawing wires {count}")
    return found


def main():
    draw.begin("lna_match", "layout/lna_match.py")
    devices = read_schematic(SCHEMATIC)["lna_match"]

    # Each MIM's top plate (TopMetal1) takes its first node and its Metal5 plate its second.
    rfin, gin = nets(devices, "XCIN")
    out, vss = nets(devices, "XCT")
    rq_out, vdd, rq_bulk = nets(devices, "XRQ", 3)
    co_out, rfout = nets(devices, "XCO")
    bypass = [nets(devices, name) for name in ("XCB1", "XCB2")]
    if rq_out != out or co_out != out or rq_bulk != vss or any(pair != [vdd, vss] for pair in bypass):
        raise ValueError("ip/lna_match.sp joins its devices otherwise than this drawing does")

    # bypass row on the vdd rail, its Metal5 plates joined into the vss rail over it
    shape = probe(capacitor(devices["XCB1"]))
    enclosure = snap(shape.box(MIM).x0 - shape.box(METAL5).x0)
    first = place_mim(devices["XCB1"], EDGE + enclosure, RAIL + enclosure)
    second = place_mim(devices["XCB2"], first.box(METAL5).x1 + PLATE_GAP + enclosure, RAIL + enclosure)
    width = snap(second.box(METAL5).x1 + EDGE)
    vdd_rail = rect(TOPMETAL1, 0, 0, width, RAIL)
    for cap in (first, second):
        plate = cap.box(TOPMETAL1)
        rect(TOPMETAL1, plate.x0, RAIL - 1.0, plate.x1, plate.y0 + 1.0)
    plates = first.box(METAL5)
    vss_rail = rect(METAL5, 0, plates.y1 - 0.2, width, plates.y1 - 0.2 + RAIL)
    rect(METAL5, plates.x0, plates.y0, second.box(METAL5).x1, vss_rail.y0 + 0.1)

    # C_IN at the left edge, the shield, C_T on the vss rail beside it and C_O over C_T
    cin = place_mim(devices["XCIN"], EDGE + enclosure, vss_rail.y1 + PLATE_GAP + enclosure)
    shield_x0 = snap(cin.box(METAL5).x1 + SHIELD_LEFT)
    ct = place_mim(devices["XCT"], shield_x0 + SHIELD + SHIELD_RIGHT + enclosure, vss_rail.y1 - 0.2 + enclosure)
    co = place_mim(devices["XCO"], ct.box(MIM).x0, ct.box(METAL5).y1 + PLATE_GAP + enclosure)
    height = snap(max(cin.box(METAL5).y1, co.box(METAL5).y1) + EDGE)
    rect(METAL5, shield_x0, vss_rail.y0, shield_x0 + SHIELD, height)
    vias(5, 6, shield_x0, vss_rail.y1, shield_x0 + SHIELD, height)

    # R_Q right of C_T, its out end under the join of C_T's and C_O's top plates, and its vdd end
    # dropping on TopMetal1 to C_B2's top plate
    ct_top, co_top = ct.box(TOPMETAL1), co.box(TOPMETAL1)
    join = (snap(ct_top.y1 - 1.0), snap(co_top.y0 + 1.0))
    column = Box(snap(ct_top.x1 + TM1_a + 0.4), 0, snap(ct_top.x1 + TM1_a + 0.4 + 3.0), 0)
    out_stack = Box(snap(column.cx - STACK / 2), snap(join[0] + 0.6 - STACK), snap(column.cx + STACK / 2), snap(join[0] + 0.6))
    body = resistor(devices["XRQ"])
    shape = probe(body)
    rq = Placed(body, column.cx - shape.box(POLYRES).cx, out_stack.y0 - shape.boxes(METAL1)[-1].y0)
    lower, upper = rq.boxes(METAL1)
    rect(TOPMETAL1, ct_top.x0, join[0], out_stack.x1, join[1])
    out_tab = rect(TOPMETAL1, co_top.cx - TAB / 2, co_top.y1 - 1.0, co_top.cx + TAB / 2, height)
    vias(1, 6, out_stack.x0, out_stack.y0, out_stack.x1, out_stack.y1)
    vdd_stack = vias(1, 6, column.x0, out_stack.y0 - TM1_a - 0.4 - 2.5, column.x1, out_stack.y0 - TM1_a - 0.4)
    rect(METAL1, lower.x0, vdd_stack.y1 - 0.1, lower.x1, lower.y1)
    landing = second.box(TOPMETAL1)
    if not (landing.x0 < column.x0 and column.x1 < landing.x1):
        raise ValueError("R_Q's vdd column misses C_B2's top plate")
    rect(TOPMETAL1, column.x0, landing.y1 - 1.0, column.x1, vdd_stack.y1)

    # R_Q's substrate tie on the vss rail
    tie = Box(snap(column.x1 + 3.0), snap(vss_rail.cy - 0.75), snap(column.x1 + 4.5), snap(vss_rail.cy + 0.75))
    tap("ptap1", tie)
    vias(1, 5, tie.x0, tie.y0, tie.x1, tie.y1)

    # ports: rfin from the pad on the left, gin up to Lg, out up to Ld and the core, rfout right to the mixer
    cin_top, cin_plate = cin.box(TOPMETAL1), cin.box(METAL5)
    rect(TOPMETAL1, 0, cin_top.cy - TAB / 2, cin_top.x0 + 1.0, cin_top.cy + TAB / 2)
    gin_tab = rect(METAL5, cin_plate.cx - TAB / 2, cin_plate.y1 - 0.1, cin_plate.cx + TAB / 2, height)
    co_plate = co.box(METAL5)
    rfout_tab = rect(METAL5, co_plate.x1 - 0.1, co_plate.cy - TAB / 2, width, co_plate.cy + TAB / 2)
    label(6, rfin, 0.5, cin_top.cy)
    label(5, gin, gin_tab.cx, height - 0.5)
    label(6, out, out_tab.cx, height - 0.5)
    label(5, rfout, width - 6.0, rfout_tab.cy)
    label(6, vdd, 0.5, vdd_rail.cy)
    label(5, vss, 0.5, vss_rail.cy)

    draw.write(SCHEMATIC)


if __name__ == "__main__":
    main()
