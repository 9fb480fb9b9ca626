#!/usr/bin/env python3
"""Size the Arete-Linear LNA from the sweep tables, print the arithmetic and write sizes.txt."""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TABLES = HERE / "tables"
SIZES = HERE / "sizes.txt"

# band, source and coils
FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
BAND_EDGES = (2.40e9, 2.48e9)
SOURCE_OHMS = 50.0
COIL_Q = 10.0

# physics at 27 C
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 300.15
REFERENCE_KELVIN = 290.0

# choices
M1_CURRENT = 8.5e-3
FINGER_UM = 2.5
DENSITY_MARGIN = 1.10
Q_IN = 1.15
# 1.5 dB over the 13 dB budget: the first cut lost 2.4 dB from tt to ss_hot and missed 10 dB there
GAIN_DB = 14.5
# 2 nH halves the loaded tank Q of a 1 nH coil, so the resonance can move 5 % at the
# wcs capacitors and slow corner without 2 dB of droop at the band edge
LD = 2e-9
DIVIDER_LOSS_DB = 0.2
DAC_UNIT = 2.5e-6
CODES = np.arange(16)
CODE_WINDOW = (2, 13)
# a third of the way up: hot corners raise M1's |g3| and lower the npn's g3 per uA, cold ones the reverse
TARGET_CODE = 5
G3_COVER = 1.3
PLANNED_QA_UNITS = 4
GM_RE_MAX = 0.14
DAC_REFERENCE = 10e-6

# whole-circuit code map at tt from the iip3 bench, schematic, in the clean-clone CI run of
# commit 6faf0ea on 2026-12-23 (1.25 uA unit)
# IIP3 still rose at code 15, and its falling steps extrapolate to a peak near code 16.5.
# The estimate above leaves out the coils, the tank and the mixer load, so the DAC unit
# is set from this map and the estimate is printed beside it.
MAP_UNIT = 1.25e-6
MAP_PEAK_CODE = 16.5

# kit and neighbour facts
NPN_RE = 28.52
MIXER_WIDTH_UM = 40.0
WIRE_GATE = 15e-15
WIRE_OUT = 20e-15


# tables

def fail(message):
    sys.exit(f"size.py: {message}")


def read_table(name, columns, min_rows=101):
    path = TABLES / name
    if not path.is_file():
        fail(f"{path} is missing, run 'make -C sizing tables'")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# generated"):
        fail(f"{path} does not start with its generated line and a header")
    names = lines[1].split()
    rows = [line.split() for line in lines[2:]]
    short = [number for number, row in enumerate(rows, start=3) if len(row) != len(names)]
    if short:
        fail(f"{path} is garbled: line {short[0]} does not have {len(names)} cells")
    if len(rows) < min_rows:
        fail(f"{path} has {len(rows)} rows, fewer than {min_rows}")
    try:
        data = np.array([[float(cell) for cell in row] for row in rows])
    except ValueError as error:
        fail(f"{path} is garbled ({error})")
    if not np.isfinite(data).all():
        fail(f"{path} holds a value that is not finite")
    missing = [column for column in columns if column not in names]
    if missing:
        fail(f"{path} lacks the columns {', '.join(missing)}")
    if len(data) > 1 and not (np.diff(data[:, 0]) > 0).all():
        fail(f"{path} has a sweep that does not rise")
    return {column: data[:, names.index(column)] for column in names}


NMOS_COLUMNS = ["vgs", "id", "gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "cgd", "cdd", "cjd", "sid"]
nmos = {(length, vds): read_table(f"nmos_l{length}_vds{vds}.txt", NMOS_COLUMNS)
        for length in (130, 200) for vds in (400, 500, 600)}
corners = {corner: read_table(f"nmos_corner_{corner}.txt", ["vgs", "id_minus40", "id_27", "id_85"])
           for corner in ("tt", "ss", "ff")}
npn = read_table("npn_unit.txt", ["vbe", "ic", "gm", "cbe", "cbc", "cbep", "ic_degenerated", "gm_degenerated"])
passives = {name: column[0] for name, column in read_table(
    "passives.txt", ["rsil_w1_l8", "rhigh_w05_l3", "rhigh_w05_l7", "rppd_w2_l1", "rppd_w2_l4",
                     "cmim_10x10", "cmim_40x40"], min_rows=1).items()}

report = []


def say(text=""):
    print(text)
    report.append(text)


# local polynomial fits

def taylor(x, y, half=15, degree=6):
    """Column k holds g_k = (1/k!) d^k y / dx^k, fitted over 2 half + 1 points about each x."""
    coefficients = np.full((len(x), degree + 1), np.nan)
    for index in range(half, len(x) - half):
        window = slice(index - half, index + half + 1)
        coefficients[index] = np.polynomial.polynomial.polyfit(x[window] - x[index], y[window], degree)
    return coefficients


def at(x, table, value):
    """Every column of a table (dict or coefficient array) interpolated at x = value."""
    if isinstance(table, dict):
        return {name: float(np.interp(value, x, column)) for name, column in table.items()}
    return np.array([np.interp(value, x, column) for column in table.T])


def first_falling_zero(x, y):
    index = np.flatnonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    return x[index] + (x[index + 1] - x[index]) * y[index] / (y[index] - y[index + 1])


def gate_capacitance(point):
    return point["cgg"] + point["cgsol"] + point["cgdol"]


# M1 per unit width

m1_table = nmos[(130, 500)]
vgs = m1_table["vgs"]
m1_taylor = taylor(vgs, m1_table["id"])

say("M1 per um of width, sg13_lv_nmos L 0.13 um, V_DS 0.5 V, tt 27 C, g_k = (1/k!) d^k I_D / dV_GS^k")
say(f"{'V_GS':>6} {'J uA':>7} {'gm/ID':>6} {'fT GHz':>7} {'g1 mS':>7} {'g2 mA/V2':>9} {'g3 mA/V3':>9}"
    f" {'g4 mA/V4':>9} {'g5 mA/V5':>9}")
for volts in np.arange(0.60, 0.905, 0.02):
    point = at(vgs, m1_table, volts)
    g = at(vgs, m1_taylor, volts) * 1e3
    transit = point["gm"] / (2 * math.pi * gate_capacitance(point))
    say(f"{volts:6.2f} {point['id'] * 1e6:7.1f} {point['gm'] / point['id']:6.2f} {transit / 1e9:7.1f}"
        f" {g[1]:7.3f} {g[2]:9.3f} {g[3]:9.3f} {g[4]:9.3f} {g[5]:9.3f}")
fit_error = np.nanmax(np.abs(m1_taylor[:, 1] / m1_table["gm"] - 1))
say(f"g1 of the fits against the model's gm: worst {fit_error * 100:.2g} %")
say()


# bias point

# The mirror holds M1's current density rather than its V_GS, so the g3 zero is read as a density.
say("g3 zero crossing as current density, V_DS 0.5 V")
zero_densities = {}
for corner, table in corners.items():
    for column in ("id_minus40", "id_27", "id_85"):
        g3 = taylor(table["vgs"], table[column])[:, 3]
        # the unfitted ends count as positive
        zero_volts = first_falling_zero(table["vgs"], np.nan_to_num(g3, nan=1.0))
        label = f"{corner} {column[3:].replace('minus', '-')} C"
        zero_densities[label] = np.interp(zero_volts, table["vgs"], table[column])
        say(f"  {label:9s} V_GS {zero_volts:.3f} V, {zero_densities[label] * 1e6:.1f} uA/um")
worst = max(zero_densities, key=zero_densities.get)
density_floor = DENSITY_MARGIN * zero_densities[worst]
bias_vgs = next(volts for volts in np.arange(0.60, 0.90, 0.01)
                if np.interp(volts, vgs, m1_table["id"]) >= density_floor)
m1 = at(vgs, m1_table, bias_vgs)
density = m1["id"]
say(f"highest {zero_densities[worst] * 1e6:.1f} uA/um at {worst}, x {DENSITY_MARGIN} = {density_floor * 1e6:.1f} uA/um")
say(f"V_GS = {bias_vgs:.2f} V, the lowest 10 mV step at tt above it: {density * 1e6:.1f} uA/um,"
    f" g3 {at(vgs, m1_taylor, bias_vgs)[3] * 1e3:.3f} mA/V3 per um")
say()


# M1, M2 and MB

fingers = 2 * round(M1_CURRENT / density / FINGER_UM / 2)
width_um = fingers * FINGER_UM
m1_current = density * width_um

m2_table = nmos[(130, 600)]
m2 = at(m2_table["id"], m2_table, density / 2)
cascode_ohms = 1 / (2 * width_um * (m2["gm"] + m2["gmb"]))

# MB sits at V_DS = V_GS, beyond the 0.6 V table, so gds carries it the rest of the way
replica = at(vgs, m2_table, bias_vgs)
replica_density = replica["id"] + replica["gds"] * (bias_vgs - 0.6)
mirror_ratio = fingers // 2
reference_current = m1_current / mirror_ratio * replica_density / density

say(f"M1: {M1_CURRENT * 1e3:.2f} mA / {density * 1e6:.1f} uA/um -> {fingers} fingers of 2.5 um,"
    f" W {width_um:.1f} um, {m1_current * 1e3:.2f} mA")
say(f"M2: 2 x M1 = {2 * fingers} fingers, W {2 * width_um:.1f} um, at half the density V_GS {m2['vgs']:.3f} V,"
    f" 1 / (gm + gmb) = {cascode_ohms:.1f} ohm")
say(f"MB: 2 fingers, W 5 um, 1:{mirror_ratio}, {(replica_density / density - 1) * 100:.1f} % denser than M1"
    f" at V_DS = V_GS, so I_ref = {reference_current * 1e6:.0f} uA")
say()


# M1 under its cascode

# casc = -i_D / (gm2 + gmb2) folds M1's V_DS terms into a1..a3, which then stand for g1..g3 with Z3 ~ 0
by_vds = {vds: at(vgs, taylor(vgs, nmos[(130, vds)]["id"]), bias_vgs) * width_um for vds in (400, 500, 600)}
first = (by_vds[600] - by_vds[400]) / 0.2
second = (by_vds[600] - 2 * by_vds[500] + by_vds[400]) / 0.1 ** 2
g1, g2, g3 = by_vds[500][1:4]
gds, c11, c21 = first[0], first[1], first[2]
c02, c12 = second[0] / 2, second[1] / 2

loop = 1 + gds * cascode_ohms
a1 = g1 / loop
swing = a1 * cascode_ohms
a2 = (g2 - c11 * swing + c02 * swing ** 2) / loop
a3 = (g3 - c11 * cascode_ohms * a2 + 2 * c02 * cascode_ohms * swing * a2 - c21 * swing + c12 * swing ** 2) / loop

say(f"M1 at W {width_um:.0f} um: g1 {g1 * 1e3:.1f} mS, g2 {g2:.4f} A/V2, g3 {g3:.4f} A/V3 with V_DS held")
say(f"  V_DS terms: gds {gds * 1e3:.2f} mS, dg1/dV_DS {c11:.4f}, dg2/dV_DS {c21:.4f},"
    f" (1/2) d2I/dV_DS2 {c02:.4f}, (1/2) d2g1/dV_DS2 {c12:.4f}")
say(f"  under the cascode: casc = -{swing:.2f} v_gs, a1 {a1 * 1e3:.1f} mS, a2 {a2:.4f} A/V2, a3 {a3:.4f} A/V3")
say()


# npn unit

rsil_unit = passives["rsil_w1_l8"]
degenerated_re = NPN_RE + rsil_unit
vbe = npn["vbe"]
unit_columns = {"bare": (npn["ic"], npn["gm"]), "degenerated": (npn["ic_degenerated"], npn["gm_degenerated"])}
unit_taylor = {kind: taylor(vbe, collector) for kind, (collector, _) in unit_columns.items()}


def unit(kind, current):
    """g1..g3 of one npn unit from the table, its intrinsic gm and capacitances, at a collector current."""
    collector, gm = unit_columns[kind]
    volts = np.interp(np.log(current), np.log(collector), vbe)
    g = at(vbe, unit_taylor[kind], volts)
    return dict(g1=g[1], g2=g[2], g3=g[3], gm=np.interp(volts, vbe, gm),
                cbe=np.interp(volts, vbe, npn["cbe"]), cbc=np.interp(volts, vbe, npn["cbc"] + npn["cbep"]))


def equation_5_73(gm, current, emitter_ohms):
    degeneration = gm * emitter_ohms
    return gm ** 3 * (1 - 2 * degeneration) / (6 * current ** 2 * (1 + degeneration) ** 5)


say(f"npn13G2 unit g3 in A/V3, internal R_E {NPN_RE} ohm, then with the rsil unit of {rsil_unit:.1f} ohm")
say(f"{'code':>4} {'I uA':>6} {'bare':>7} {'eq 5.73':>8} {'degen.':>7} {'eq 5.73':>8} {'gm R_E':>7}")
for code in CODES:
    current = DAC_UNIT * (1 + code)
    bare, degenerated = unit("bare", current), unit("degenerated", current)
    say(f"{code:4d} {current * 1e6:6.1f} {bare['g3']:7.4f} {equation_5_73(bare['gm'], current, NPN_RE):8.4f}"
        f" {degenerated['g3']:7.4f} {equation_5_73(degenerated['gm'], current, degenerated_re):8.4f}"
        f" {degenerated['gm'] * degenerated_re:7.3f}")
say()


# input match and epsilon

# eps and g_oB follow Xin, "Radio Frequency Circuits for Wireless Receiver Front-ends",
# chapter V.A.5, eqs. 5.42 to 5.46; the npn check above is eq. 5.73 of the same work.
input_block = 4 / (OMEGA * SOURCE_OHMS)


def coil_ohms(inductance):
    return OMEGA * inductance / COIL_Q


def match(qa_capacitance, qa_gm):
    total = 1 / (2 * SOURCE_OHMS * OMEGA * Q_IN)
    own = width_um * gate_capacitance(m1)
    miller = width_um * swing * (m1["cgd"] + m1["cgdol"])
    extra = total - own - miller - qa_capacitance - WIRE_GATE
    series = 1 / (OMEGA ** 2 * total) + 1 / (OMEGA ** 2 * input_block)
    transit = (a1 + qa_gm) / total
    source = (SOURCE_OHMS - coil_ohms(series)) / transit
    return dict(total=total, own=own, miller=miller, qa=qa_capacitance, extra=extra, series=series,
                transit=transit, ls=source, lg=series - source, gm=a1 + qa_gm)


def feedback(network, omega):
    """g(w) of eq. 5.44, Cgd neglected and Z3 ~ 0: (1 + j w Ct (Z1 + Z2)) / Z2."""
    z1 = (SOURCE_OHMS + coil_ohms(network["lg"]) + 1j * omega * network["lg"]
          + 1 / (1j * omega * input_block))
    z2 = coil_ohms(network["ls"]) + 1j * omega * network["ls"]
    return (1 + 1j * omega * network["total"] * (z1 + z2)) / z2


def epsilon(network, g1, g2, g3):
    """g3 - g_oB with g_oB = (2/3) g2^2 / (g1 + g(2w)); Ls shorts the Delta-w term."""
    return g3 - (2 / 3) * g2 ** 2 / (g1 + feedback(network, 2 * OMEGA))


def iip3_dbm(network, eps):
    """Available power at the intercept: i_IM3 = (3/4) eps v^3 g(w) / (g1 + g(w)), v_gs = Q_in x EMF."""
    share = abs(feedback(network, OMEGA) / (network["gm"] + feedback(network, OMEGA)))
    amplitude_squared = (4 / 3) * network["gm"] / (abs(eps) * Q_IN ** 2 * share)
    return 10 * math.log10(amplitude_squared / (8 * SOURCE_OHMS) / 1e-3)


def size_npn(eps_real, dac_unit):
    """N for the g3 cover at the top code, the per-unit current that cancels Re(eps), and its code."""
    if eps_real >= 0:
        fail(f"Re(eps) = {eps_real:.4f} is not negative, so the npn cannot cancel it")
    top = dac_unit * CODES.size
    count = max(1, math.ceil(G3_COVER * -eps_real / unit("degenerated", top)["g3"]))
    grid = np.geomspace(dac_unit / 4, top, 400)
    g3_grid = count * np.array([unit("degenerated", current)["g3"] for current in grid])
    optimum = float(np.interp(-eps_real, g3_grid, grid))
    return count, optimum, optimum / dac_unit - 1


def choose_npn(eps_real):
    """The planned DAC unit if it puts the optimum inside the code window, else one that sets it at TARGET_CODE."""
    count, optimum, code = size_npn(eps_real, DAC_UNIT)
    if CODE_WINDOW[0] <= code <= CODE_WINDOW[1]:
        return DAC_UNIT, count, optimum, code
    dac_unit = 0.25e-6 * max(1, round(optimum / (1 + TARGET_CODE) / 0.25e-6))
    return (dac_unit, *size_npn(eps_real, dac_unit))


# the npn moves Ct and gm by a few percent, so the match is solved twice
network = match(0, 0)
for _ in range(2):
    eps = epsilon(network, a1, a2, a3)
    dac_unit, count, unit_optimum, code_optimum = choose_npn(eps.real)
    qa = unit("degenerated", unit_optimum)
    network = match(count * (qa["cbe"] + (1 + swing) * qa["cbc"]), count * qa["g1"])
eps = epsilon(network, a1, a2, a3)
eps_held = epsilon(network, g1, g2, g3)
estimate_unit, estimate_optimum, estimate_code = dac_unit, unit_optimum, code_optimum


def choose_from_map():
    """The largest unit of DAC_REFERENCE / n that keeps gm R_E under GM_RE_MAX at the top code and covers the map."""
    optimum = MAP_UNIT * (1 + MAP_PEAK_CODE)
    for divider in range(1, 33):
        unit_current = DAC_REFERENCE / divider
        top = unit_current * CODES.size
        if unit("degenerated", top)["gm"] * degenerated_re <= GM_RE_MAX:
            break
    else:
        fail("no DAC unit keeps gm R_E under the limit at the top code")
    if top < G3_COVER * optimum:
        fail(f"the top code's {top * 1e6:.1f} uA is under {G3_COVER} x the map's optimum of {optimum * 1e6:.1f} uA")
    return unit_current, divider, optimum, optimum / unit_current - 1


dac_unit, dac_divider, unit_optimum, code_optimum = choose_from_map()

cmim_area = (passives["cmim_40x40"] / 40 - passives["cmim_10x10"] / 10) / 30
cmim_edge = (passives["cmim_10x10"] - 100 * cmim_area) / 40


def cmim_side(capacitance):
    """Side in um of a square cap_cmim, C = area x s^2 + edge x 4 s."""
    return (-4 * cmim_edge + math.sqrt(16 * cmim_edge ** 2 + 4 * cmim_area * capacitance)) / (2 * cmim_area)


say(f"input match for Q_in {Q_IN}: Ct = 1 / (2 Rs w Q_in) = {network['total'] * 1e15:.0f} fF")
say(f"  M1 {network['own'] * 1e15:.0f} fF, Cgd Miller x {swing:.2f} {network['miller'] * 1e15:.0f} fF,"
    f" QA {network['qa'] * 1e15:.1f} fF, wire {WIRE_GATE * 1e15:.0f} fF -> C_EX {network['extra'] * 1e15:.0f} fF")
say(f"  C_IN = 4 / (w Rs) = {input_block * 1e12:.2f} pF, a reactance of Rs / 4")
say(f"  Lg + Ls = 1 / (w^2 Ct) + 1 / (w^2 C_IN) = {network['series'] * 1e9:.2f} nH,"
    f" coil loss {coil_ohms(network['series']):.1f} ohm")
say(f"  w_T = (a1 + gm_QA) / Ct = 2 pi x {network['transit'] / 2 / math.pi / 1e9:.1f} GHz,"
    f" Ls = (Rs - coil loss) / w_T = {network['ls'] * 1e9:.3f} nH, Lg = {network['lg'] * 1e9:.2f} nH")
say()

g_2w = feedback(network, 2 * OMEGA)
say(f"epsilon in A/V3, g(2w) = {g_2w.real:.4f} {g_2w.imag:+.4f}j S")
say(f"  V_DS held:          eps = {eps_held.real:.4f} {eps_held.imag:+.4f}j, IIP3 {iip3_dbm(network, eps_held):+.1f} dBm")
say(f"  under the cascode:  eps = {eps.real:.4f} {eps.imag:+.4f}j, IIP3 {iip3_dbm(network, eps):+.1f} dBm,"
    f" {iip3_dbm(network, eps.imag):+.1f} dBm with Re(eps) cancelled")
say("  the npn's real g3 cancels Re(eps) alone, Im(eps) stays")
say()


# QA, QB and the trim range

def composite(current):
    """Re(eps) of M1 and QA together, the npn's g1 and g2 joining g_oB."""
    point = unit("degenerated", current)
    total = a3 + count * point["g3"] - (2 / 3) * (a2 + count * point["g2"]) ** 2 / (a1 + count * point["g1"] + g_2w)
    return total.real


top = dac_unit * CODES.size
g3_code0 = count * unit("degenerated", dac_unit)["g3"]
g3_code15 = count * unit("degenerated", top)["g3"]
top_gm_re = unit("degenerated", top)["gm"] * degenerated_re
grid = np.geomspace(dac_unit / 4, top, 400)
composite_optimum = grid[np.argmin([abs(composite(current)) for current in grid])]

planned = size_npn(eps.real, DAC_UNIT)
held = size_npn(eps_held.real, DAC_UNIT)
say(f"QA at the planned DAC unit of {DAC_UNIT * 1e6:.1f} uA: N {planned[0]}, I_opt {planned[1] * 1e6:.1f} uA"
    f" per unit, code {planned[2]:.1f} (V_DS held: N {held[0]}, code {held[2]:.1f})")
if estimate_unit != DAC_UNIT:
    say(f"  code {planned[2]:.1f} is outside codes {CODE_WINDOW[0]} to {CODE_WINDOW[1]},"
        f" so the estimate moves the DAC unit from {DAC_UNIT * 1e6:.2f} to {estimate_unit * 1e6:.2f} uA")
if count != PLANNED_QA_UNITS:
    say(f"  N moves from the planned {PLANNED_QA_UNITS} units to {count}")
say(f"whole-circuit map at tt: peak near code {MAP_PEAK_CODE} at {MAP_UNIT * 1e6:.2f} uA,"
    f" so {unit_optimum * 1e6:.1f} uA per QA unit, {unit_optimum / estimate_optimum:.1f} x the estimate of"
    f" {estimate_optimum * 1e6:.1f} uA (code {estimate_code:.1f} at {estimate_unit * 1e6:.2f} uA)")
say(f"  DAC unit {DAC_REFERENCE * 1e6:.0f} uA / {dac_divider} = {dac_unit * 1e6:.2f} uA, the largest that keeps"
    f" gm R_E at most {GM_RE_MAX} at code 15, top code {CODES.size * dac_unit / unit_optimum:.2f} x the optimum")
say(f"QA: N = ceil({G3_COVER} |Re eps| / g3_unit(top)) = {count} units at the estimate's top code of"
    f" {estimate_unit * CODES.size * 1e6:.1f} uA; with the map's unit, top code {top * 1e6:.1f} uA per unit,"
    f" gm R_E {top_gm_re:.3f} (g3 peaks at gm R_E = {GM_RE_MAX})")
say(f"  I_opt {unit_optimum * 1e6:.1f} uA per unit, {count * unit_optimum * 1e6:.1f} uA in QA, code {code_optimum:.1f}")
say(f"  QA g3 {g3_code0:.4f} A/V3 at code 0, {g3_code15:.4f} A/V3 at code 15 ({g3_code15 / -eps.real:.2f} x |Re eps|)")
say(f"  with the npn's g1 and g2 in g_oB: I_opt {composite_optimum * 1e6:.1f} uA per unit,"
    f" code {composite_optimum / dac_unit - 1:.1f}")
say(f"QB: 1 unit, so I_QA = {count} x I_DAC")
say()


# output tank and gain

m2_drain = 2 * width_um * (m2["cdd"] + m2["cgdol"] + m2["cjd"])
# one gate of the mixer's differential pair, whose tail follows half of the input
mixer = MIXER_WIDTH_UM * gate_capacitance(m1) / 2
kept = 10 ** (-DIVIDER_LOSS_DB / 20)
coupling = mixer * kept / (1 - kept)
load = coupling * mixer / (coupling + mixer)
parasitic = m2_drain + load + WIRE_OUT
resonance = 1 / (OMEGA ** 2 * LD * (1 + 1 / COIL_Q ** 2))
tank = resonance - parasitic

transconductance = network["gm"] * Q_IN
load_ohms = 10 ** (GAIN_DB / 20) / (transconductance * kept)
coil_parallel = COIL_Q * OMEGA * LD
damping = 1 / (1 / load_ohms - 1 / coil_parallel)
tank_q = load_ohms / (OMEGA * LD)
rppd_per_um = (passives["rppd_w2_l4"] - passives["rppd_w2_l1"]) / 3
rppd_heads = passives["rppd_w2_l1"] - rppd_per_um


def edge_droop_db(shift):
    """Worst band-edge gain drop of the output tank with its capacitance scaled by 1 + shift."""
    centre = FREQUENCY / math.sqrt(1 + shift)
    detuning = max(abs(edge / centre - centre / edge) for edge in BAND_EDGES)
    return 10 * math.log10(1 + (tank_q * detuning) ** 2)


say(f"output: Ld {LD * 1e9:.1f} nH with Q {COIL_Q:.0f} resonates with {resonance * 1e12:.2f} pF")
say(f"  M2 drain {m2_drain * 1e15:.0f} fF, mixer gate {mixer * 1e15:.0f} fF behind C_O, wire {WIRE_OUT * 1e15:.0f} fF"
    f" -> C_T {tank * 1e12:.2f} pF")
say(f"  C_O = {coupling * 1e12:.2f} pF for {DIVIDER_LOSS_DB} dB of divider loss")
say(f"  Gm = (a1 + gm_QA) Q_in = {transconductance * 1e3:.1f} mS, R_load = 10^({GAIN_DB:g}/20) / Gm"
    f" = {load_ohms:.1f} ohm")
say(f"  coil Q w Ld = {coil_parallel:.1f} ohm in parallel, so R_Q = {damping:.0f} ohm, loaded tank Q {tank_q:.2f}")
say(f"  band-edge droop {edge_droop_db(0):.2f} dB, {edge_droop_db(0.1):.2f} dB with the tank capacitance"
    f" 10 % high, {edge_droop_db(-0.1):.2f} dB with it 10 % low")
say()


# noise factor shares

hot = KELVIN / REFERENCE_KELVIN
gamma = m1["sid"] / (4 * BOLTZMANN * KELVIN * m1["gm"])
source_side = abs(SOURCE_OHMS + coil_ohms(network["lg"]) + 1j * OMEGA * network["lg"]
                  + 1 / (1j * OMEGA * input_block)) ** 2 / SOURCE_OHMS
shares = {
    "coils, w (Lg + Ls) / (Q Rs)": coil_ohms(network["series"]) / SOURCE_OHMS * hot,
    "M1, gamma 2 w / (Q_in w_T)": gamma * hot * 2 * OMEGA / (Q_IN * network["transit"]),
    "QA, 2 q I_QA / (4 k T Rs Gm^2)": 2 * CHARGE * count * unit_optimum
    / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * transconductance ** 2),
    "RB (rhigh 0.5 x 3 um)": source_side / passives["rhigh_w05_l3"] * hot,
    "RBB (rhigh 0.5 x 7 um)": source_side / passives["rhigh_w05_l7"] * hot,
}
factor = 1 + sum(shares.values())
say(f"noise factor shares at {KELVIN - 273.15:.0f} C, gamma {gamma:.2f} from the model's sid,"
    f" a gate resistor R adds {source_side:.0f} ohm / R")
for name, share in shares.items():
    say(f"  {name:32s} {share:.3f}")
say(f"  F = {factor:.3f}, NF = {10 * math.log10(factor):.2f} dB")
say()


# the longer channel

other = nmos[(200, 500)]
other_point = at(other["id"], other, density)
other_g3 = at(other["vgs"], taylor(other["vgs"], other["id"]), other_point["vgs"])[3]
say(f"L 0.2 um at the same density: V_GS {other_point['vgs']:.3f} V,"
    f" fT {other_point['gm'] / (2 * math.pi * gate_capacitance(other_point)) / 1e9:.1f} GHz"
    f" against {m1['gm'] / (2 * math.pi * gate_capacitance(m1)) / 1e9:.1f} GHz,"
    f" g3 {other_g3 * 1e3:.3f} mA/V3 per um")
say()


# sizes

sizes = [
    ("V_GS", f"{bias_vgs:.2f} V", f"{density * 1e6:.1f} uA/um, 10 % above the g3 zero at {worst}"),
    ("M1", f"W {width_um:.1f} um, {fingers} x 2.5 um, L 0.13 um", f"{m1_current * 1e3:.2f} mA"),
    ("M2", f"W {2 * width_um:.1f} um, {2 * fingers} x 2.5 um, L 0.13 um", "2 x M1"),
    ("MB", "W 5 um, 2 x 2.5 um, L 0.13 um", f"1:{mirror_ratio}, I_ref {reference_current * 1e6:.0f} uA"),
    ("Ct", f"{network['total'] * 1e15:.0f} fF", f"Q_in {Q_IN}"),
    ("C_EX", f"{network['extra'] * 1e15:.0f} fF", f"cap_cmim {cmim_side(network['extra']):.1f} um square"),
    ("C_IN", f"{input_block * 1e12:.2f} pF", f"cap_cmim {cmim_side(input_block):.1f} um square"),
    ("Lg", f"{network['lg'] * 1e9:.2f} nH", "absorbs C_IN"),
    ("Ls", f"{network['ls'] * 1e9:.3f} nH", ""),
    ("Ld", f"{LD * 1e9:.2f} nH", f"loaded tank Q {tank_q:.2f}"),
    ("C_T", f"{tank * 1e12:.2f} pF", f"cap_cmim {cmim_side(tank):.1f} um square"),
    ("R_Q", f"{damping:.0f} ohm", f"rppd w 2 um, l {(damping - rppd_heads) / rppd_per_um:.2f} um"),
    ("C_O", f"{coupling * 1e12:.2f} pF", f"cap_cmim {cmim_side(coupling):.1f} um square"),
    ("eps", f"{eps.real:.4f} {eps.imag:+.4f}j A/V3", "M1 under its cascode"),
    ("QA", f"{count} units, R_u {rsil_unit:.1f} ohm each", "rsil w 1 um, l 8 um"),
    ("QB", "1 unit", f"1:{count}"),
    ("DAC", f"{dac_unit * 1e6:.2f} uA x (1 + code) per unit",
     f"{dac_divider}-unit input diode, gm R_E {top_gm_re:.3f} at code 15"),
    ("I_opt", f"{unit_optimum * 1e6:.1f} uA per unit, {count * unit_optimum * 1e6:.1f} uA in QA",
     f"code {code_optimum:.1f}"),
    ("QA g3", f"{g3_code0:.4f} to {g3_code15:.4f} A/V3", "codes 0 and 15"),
    ("R_load", f"{load_ohms:.1f} ohm", f"{GAIN_DB:g} dB from the EMF"),
    ("NF", f"{10 * math.log10(factor):.2f} dB", "estimate"),
]
say("sizes")
for name, value, note in sizes:
    say(f"  {name:6s} {value:44s} {note}")

SIZES.write_text("# generated by python3 sizing/size.py from sizing/tables, do not edit\n" + "\n".join(report) + "\n")
