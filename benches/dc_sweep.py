"""Sweeps of the drawn core about its operating point, the data that tools/model_params.py fits the model to."""

import re
from pathlib import Path

import iip3 as measure
import rf

CODES = range(16)
# the core's devices are swept at the reset code, QA at every code
RESET_CODE = 8
BASE = "base_a"

# M1: gate and drain, with QA's base held
M1_GATE = (0.1, 0.01)
M1_DRAIN = (0.1, 0.0125)
# M2: its source at casc and its drain at out, with the gate held
M2_SOURCE = (0.075, 0.0075)
M2_DRAIN = (0.3, 0.03)
# QA: its base at every code, gate and casc held
QA_BASE = (0.12, 0.004)
# small-signal capacitances over a grid of the same voltages, 20 mV steps
CV_M1 = ((-80, 81, 20), (-80, 81, 20))
CV_M2 = ((-80, 81, 20), (-240, 241, 40))
FREQUENCIES = {"rf": 2.44e9, "beat": 2e7}
# The sweeps run in four decks side by side: the admittances and the M1 and M2 grids, QA at every
# code, and each capacitance grid. The two capacitance grids take 396 AC runs, each with its own
# operating point, and took three fifths of one deck's time.
PARTS = ("ports", "qa", "cv_m1", "cv_m2")

# the core's nets as this deck names them, and how each is driven in the AC runs
NETS = ("g", "s", "casc", "out", "base", "ibias", "baseb", "ilna")
PORT_SOURCES = {"g": "vgate", "s": "vs", "out": "vout"}
DRIVES = {"vgate": ["vgate"], "vout": ["vout"], "vcasc": ["vac_casc"]}


def base_node(netlist_text, top="active_core", instance="xsweep"):
    """Flattened name of QA's base net inside the core, as ngspice names it."""
    cells = {}
    for match in re.finditer(r"(?ims)^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends", netlist_text):
        ports = [token.lower() for token in match.group(2).split() if "=" not in token]
        cells[match.group(1).lower()] = (ports, match.group(3))
    if top not in cells:
        raise rf.BenchError(f"the netlist has no subcircuit {top}")

    def search(cell, path, seen):
        ports, body = cells[cell]
        lines = [line.split() for line in body.splitlines() if line.strip() and line.strip()[0] not in "*+."]
        # the extracted core is flat, and names the net xpair_base_a
        for tokens in lines:
            for token in (token.lower() for token in tokens[1:]):
                if token == BASE or token.endswith(f"_{BASE}"):
                    return path + token
        for tokens in lines:
            if tokens[0][0].lower() != "x":
                continue
            nodes = [token for token in tokens[1:] if "=" not in token]
            child = nodes[-1].lower() if nodes else ""
            if child in cells and child not in seen:
                found = search(child, f"{path}{tokens[0].lower()}.", seen | {child})
                if found:
                    return found
        return None

    found = search(top, f"{instance}.", {top})
    if not found:
        raise rf.BenchError(f"no net {BASE} (QA's base) in {top} or the cells it places; "
                            "the extracted core must keep that label")
    return found


def npn_instances(netlist_text, top="active_core", instance="xsweep"):
    """Flattened names of the npn13G2 instances inside the core, for their thermal nodes."""
    cells = {}
    for match in re.finditer(r"(?ims)^\s*\.subckt\s+(\S+)[^\n]*\n(.*?)^\s*\.ends", netlist_text):
        cells[match.group(1).lower()] = match.group(2)
    if top not in cells:
        raise rf.BenchError(f"the netlist has no subcircuit {top}")

    def search(cell, path):
        found = []
        for line in cells[cell].splitlines():
            tokens = [token for token in line.split() if "=" not in token]
            if len(tokens) < 2 or tokens[0][0].lower() != "x":
                continue
            child = tokens[-1].lower()
            if child == "npn13g2":
                found.append(path + tokens[0].lower())
            elif child in cells:
                found += search(child, f"{path}{tokens[0].lower()}.")
        return found

    found = search(top, f"{instance}.")
    if not found:
        raise rf.BenchError(f"no npn13G2 in {top}")
    return found


def code_bits(code):
    return [f"alter Vst{bit} dc = {'$supply' if (code >> bit) & 1 else '0'}" for bit in range(4)]


def operating_point(base):
    """The core's own operating point with the forcing sources released, then each source set to it.

    The gate follows MB's voltage, as RB carries no current. ngspice keeps a vector
    only in the plot that made it, so each voltage is kept as a variable.
    """
    lines = ["alter Rcasc = 1e12", "alter Rbase = 1e12", "op"]
    for _ in range(2):
        lines += ["let vg = v(silna)", 'set vg = "$&vg"', "alter Vgate dc = $vg", "op"]
    lines += ["let vc = v(xsweep.casc)", 'set vc = "$&vc"', f"let vb = v({base})", 'set vb = "$&vb"',
              "alter Vcasc dc = $vc", "alter Vbase dc = $vb"]
    return lines


def shifted(name, reference, offset):
    """Set variable `name` to a reference variable plus an offset in volts."""
    sign = "-" if offset < 0 else "+"
    return [f"let {name} = ${reference} {sign} {abs(offset):.6g}", f'set {name} = "$&{name}"']


def deck(head, netlist, base, npns, part):
    """One part of the sweeps (one of PARTS), each from the core's own operating point at the reset code."""
    nets = {"g": "sg", "s": "ss", "casc": "xsweep.casc", "out": "sout", "base": base,
            "ibias": "xsweep.ibias", "baseb": base.replace(BASE, "base_b"), "ilna": "silna"}
    lines = [f"sweeps of the drawn core, {part}", head, f".include {netlist}"]
    lines += [
        # tighter than the header, because the third-order terms sit 1e-5 below the drain current
        ".options reltol=1e-6",
        "Vdd vdd 0 {vdd}",
        "Vout sout 0 dc {vdd} ac 0",
        "Vgate sg 0 dc 0.7 ac 0",
        "Vs ss 0 dc 0 ac 0",
        # the npn pair's tap is held with s, so QA's polynomials are in v_be about the same point
        "XSWEEP sg ss ss sout silna sidac st0 st1 st2 st3 slin vdd 0 active_core",
        "XSWREF silna sidac sen vdd 0 bias_ref",
        "Vsen sen 0 {vdd}",
        "Vslin slin 0 {vdd}",
        # casc and QA's base are held through 1 mohm, or released at 1 Tohm, and through
        # 1 H, so that the AC runs drive them through their 1 uF alone
        "Rcasc xsweep.casc lcasc 1e12",
        "Lcasc lcasc fcasc 1",
        "Vcasc fcasc 0 dc 0",
        f"Rbase {base} lbase 1e12",
        "Lbase lbase fbase 1",
        "Vbase fbase 0 dc 0",
    ]
    lines += [f"Vst{bit} st{bit} 0 0" for bit in range(4)]
    # The npn's self-heating follows a DC sweep but not the tones, whose thermal time
    # constant is 5 ns, so every npn is swept at the ambient temperature.
    lines += [f"Vheat{index} {npn}.t 0 0" for index, npn in enumerate(npns)]
    # Inner nets are driven in the AC runs through 1 uF, which a DC run does not see. A larger
    # capacitor leaves too few digits in the difference that gives its current.
    for net in NETS:
        if net not in PORT_SOURCES:
            lines += [f"Vac_{net} ac_{net} 0 dc 0 ac 0", f"Cac_{net} {nets[net]} ac_{net} 1u"]
    sources = {net: PORT_SOURCES.get(net, f"vac_{net}") for net in NETS}
    currents = " ".join(f"i({source})" for source in sources.values())
    held = ["alter Rcasc = 1e-3", "alter Rbase = 1e-3"]
    released = ["alter Rcasc = 1e12", "alter Rbase = 1e12"]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              "let supply = v(vdd)", 'set supply = "$&supply"']

    lines += code_bits(RESET_CODE) + operating_point(base)

    # admittances at the reset code
    if part == "ports":
        for label, frequency in FREQUENCIES.items():
            for net in NETS:
                lines += [f"alter @{source}[acmag] = {1 if other == net else 0}" for other, source in sources.items()]
                lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"wrdata y_{label}_{net}.txt {currents}"]
        lines += [f"alter @{source}[acmag] = 0" for source in sources.values()]

    # M1, then M2, on grids
    if part == "ports":
        lines += held
        lines += shifted("gl", "vg", -M1_GATE[0]) + shifted("gh", "vg", M1_GATE[0])
        lines += shifted("cl", "vc", -M1_DRAIN[0]) + shifted("ch", "vc", M1_DRAIN[0])
        lines += [f"dc Vgate $gl $gh {M1_GATE[1]:g} Vcasc $cl $ch {M1_DRAIN[1]:g}",
                  "wrdata m1_iv.txt v(sg) v(xsweep.casc) i(vcasc) i(vout)",
                  "alter Vgate dc = $vg", "alter Vcasc dc = $vc"]
        lines += shifted("sl", "vc", -M2_SOURCE[0]) + shifted("sh", "vc", M2_SOURCE[0])
        lines += shifted("dl", "supply", -M2_DRAIN[0]) + shifted("dh", "supply", M2_DRAIN[0])
        lines += [f"dc Vcasc $sl $sh {M2_SOURCE[1]:g} Vout $dl $dh {M2_DRAIN[1]:g}",
                  "wrdata m2_iv.txt v(sout) v(xsweep.casc) i(vout)", "alter Vcasc dc = $vc", "alter Vout dc = $supply"]
        lines += released

    # capacitances over the same voltages, at 2.44 GHz
    grids = (("m1", ("vgate", "vg"), ("vcasc", "vc"), CV_M1), ("m2", ("vcasc", "vc"), ("vout", "supply"), CV_M2))
    for name, (first, first_ref), (second, second_ref), (steps1, steps2) in grids:
        if part != f"cv_{name}":
            continue
        lines += held
        for step1 in range(*steps1):
            for step2 in range(*steps2):
                lines += shifted("x1", first_ref, step1 / 1000) + shifted("x2", second_ref, step2 / 1000)
                lines += [f"alter {first} dc = $x1", f"alter {second} dc = $x2"]
                for drive in (first, second):
                    lines += [f"alter @{source}[acmag] = {1 if source in DRIVES[drive] else 0}"
                              for source in DRIVES[first] + DRIVES[second]]
                    lines += [f"ac lin 1 {FREQUENCIES['rf']:g} {FREQUENCIES['rf']:g}",
                              f"wrdata cv_{name}_{step1}_{step2}_{drive}.txt {currents}"]
        lines += [f"alter @{source}[acmag] = 0" for source in DRIVES[first] + DRIVES[second]]
        lines += [f"alter {first} dc = ${first_ref}", f"alter {second} dc = ${second_ref}"]
        lines += released

    # QA at every code
    for code in CODES if part == "qa" else ():
        lines += code_bits(code) + operating_point(base)
        lines += [f"wrdata op_code{code:02d}.txt v(vdd) v(silna) v(xsweep.casc) v({base}) v(xsweep.ibias) v({nets['baseb']})"]
        lines += held + shifted("bl", "vb", -QA_BASE[0]) + shifted("bh", "vb", QA_BASE[0])
        lines += [f"dc Vbase $bl $bh {QA_BASE[1]:g}",
                  f"wrdata qa_code{code:02d}.txt i(vcasc) i(vout) i(vbase) v(xsweep.ibias)"] + released
    lines += [".endc", ".end", ""]

    # Every analysis keeps all of the extracted core's vectors, and some 900 of them took one
    # run to 6.6 GB, so each plot goes once its file is written.
    freed = []
    for line in lines:
        freed.append(line)
        if line.startswith("wrdata "):
            freed.append("destroy all")
    return "\n".join(freed)


def run(head):
    """Run the sweeps through $SIGNOFF_NETLIST into $SIGNOFF_DIR, their parts side by side."""
    netlist = rf.environment("SIGNOFF_NETLIST")
    text = Path(netlist).read_text()
    base, npns = base_node(text), npn_instances(text)
    rf.simulate_side_by_side({f"sweep_{part}": deck(head, netlist, base, npns, part) for part in PARTS})
    return rf.folder()


def read_table(path, min_rows=1):
    """One wrdata file of the sweeps; a missing or garbled file is a MeasurementError."""
    return measure.read_wrdata(path, min_rows=min_rows)
