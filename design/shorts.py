#!/usr/bin/env python3
"""Transistor two-tones with ideal shorts at 2f0 or at the beat on one node of the core at a time, for the IM3 sidebands record.

The shorts are ideal parts that no design can use. A short at 2f0 is three series L-C branches,
one resonant on each product (2 f1, f1 + f2, 2 f2), each with a small resistor that damps its
start within the record. A short at the beat is one lossless series L-C at f2 - f1, open at DC
so that the bias stays, with a capacitor that cancels its inductive susceptance at the band
centre. The bench prints the loading that each short leaves at the tones.
"""

import argparse
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path.cwd() / "tools"))
sys.path.insert(0, str(Path.cwd() / "benches"))
import dc_sweep  # noqa: E402
import iip3 as measure  # noqa: E402
import rf  # noqa: E402
import settling  # noqa: E402
from two_tone import LEVEL_DBM  # noqa: E402

# the transistors' best code at tt before the tap on Ls (iip3 bench, commit 23cb838)
CODE = 10
RECORD_NS = 400
WORKERS = 2
CENTRE = (measure.F1 + measure.F2) / 2
PRODUCTS = {"2f0": (2 * measure.F1, measure.F1 + measure.F2, 2 * measure.F2), "beat": (measure.F2 - measure.F1,)}

# Each short's inductance. A larger one loads the node less away from its frequency and takes longer to
# build up its current, about 2 L over the resistance in its loop.
INDUCTANCE = {
    "2f0": {"g": 100e-9, "s": 100e-9, "casc": 100e-9, "base": 100e-9, "out": 100e-9},
    "beat": {"g": 1e-6, "s": 5e-9, "casc": 100e-9, "base": 1e-6, "out": 5e-9},
}
# The 2f0 branches are capacitive at the tones. A negative capacitor could cancel that, but it
# would leave base and s with a negative capacitance above 2f0, so they are left uncompensated.
DAMPING_OHMS = {"2f0": 5.0, "beat": 0.0}
COMPENSATED = {"2f0": False, "beat": True}
NODES = ("g", "s", "casc", "base", "out")


def node_names(netlist_text):
    names = {"g": "xip.g", "s": "xip.s", "out": "xip.out", "casc": "xip.xcore.casc"}
    names["base"] = dc_sweep.base_node(netlist_text, instance="xip.xcore")
    return names


def branches(kind, inductance):
    """Series L-C branches as (L, C), one resonant on each product."""
    return [(inductance, 1 / ((2 * math.pi * frequency) ** 2 * inductance)) for frequency in PRODUCTS[kind]]


def admittance(kind, inductance, frequency):
    """The short's admittance at one frequency, its compensation included."""
    omega = 2 * math.pi * frequency
    branch = sum(1 / complex(DAMPING_OHMS[kind], omega * each - 1 / (omega * capacitance))
                 for each, capacitance in branches(kind, inductance))
    return branch + complex(0, omega * compensation(kind, inductance))


def compensation(kind, inductance):
    """The capacitor that cancels the branches' susceptance at the band centre, where the short has one."""
    if not COMPENSATED[kind]:
        return 0.0
    omega = 2 * math.pi * CENTRE
    branch = sum(1 / complex(DAMPING_OHMS[kind], omega * each - 1 / (omega * capacitance))
                 for each, capacitance in branches(kind, inductance))
    return -branch.imag / omega


def short_lines(name, kind, node, inductance):
    lines = [f"* {name}: ideal short at {kind}"]
    for index, (each, capacitance) in enumerate(branches(kind, inductance)):
        if DAMPING_OHMS[kind]:
            lines += [f"Lsh{index} {node} nsh{index} {each:.6g}",
                      f"Rsh{index} nsh{index} msh{index} {DAMPING_OHMS[kind]:.6g}",
                      f"Csh{index} msh{index} 0 {capacitance:.6g}"]
        else:
            lines += [f"Lsh{index} {node} nsh{index} {each:.6g}", f"Csh{index} nsh{index} 0 {capacitance:.6g}"]
    if COMPENSATED[kind]:
        lines.append(f"Csh_comp {node} 0 {compensation(kind, inductance):.6g}")
    return lines


def run_deck(head, names, experiment):
    name, kind, key = experiment
    amplitude = measure.emf_amplitude(LEVEL_DBM)
    run = rf.Run(name, CODE, True, amplitude, amplitude, RECORD_NS)
    text = rf.deck(f"two-tone with shorts, {name}", head, [run], measure.F1, measure.F2)
    extra = short_lines(name, kind, names[key], INDUCTANCE[kind][key]) if kind else []
    probes = " ".join(f"v({names[each]})" for each in NODES)
    for old, new in ((".control\n", "\n".join(extra) + "\n.control\n"),
                     ("save v(rfout)\n", f"save v(rfout) {probes}\n"),
                     (f"wrdata {name}.txt v(rfout)\n", f"wrdata {name}.txt v(rfout) {probes}\n")):
        if text.count(old) != 1:
            raise rf.BenchError(f"the deck of {name} holds '{old.strip()}' {text.count(old)} times, once expected")
        text = text.replace(old, new)
    rf.simulate(name, text)
    path = rf.folder() / f"{name}.txt"
    # A short that rings up slower than the record is reported with its drift, not dropped.
    try:
        settled = settling.read_settled_file(path, LEVEL_DBM, "v(rfout)", tolerance_db=math.inf)
    except measure.MeasurementError as error:
        raise rf.BenchError(f"{name}: {error}") from None
    data = measure.read_wrdata(path, min_rows=4)
    spectra = {each: measure.tone_amplitudes(data.scale, data.column(f"v({names[each]})"),
                                             PRODUCTS["2f0"] + PRODUCTS["beat"]) for each in NODES}
    return settled, spectra


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(PRODUCTS), help="the products that the shorts take away")
    args = parser.parse_args(argv)
    try:
        netlist = rf.environment("SIGNOFF_NETLIST")
        names = node_names(Path(netlist).read_text())
        head = rf.header(False)
        experiments = [("none", None, None)]
        experiments += [(f"{args.kind}_{key}", args.kind, key) for key in NODES]
        with ThreadPoolExecutor(WORKERS) as pool:
            results = dict(zip((name for name, _, _ in experiments),
                               pool.map(lambda each: run_deck(head, names, each), experiments)))
    except (rf.BenchError, measure.MeasurementError) as error:
        print(f"shorts bench failed: {error}", file=sys.stderr)
        return 1

    emf_db = measure.db(measure.emf_amplitude(LEVEL_DBM))
    figures = {"code": CODE}
    for name, kind, key in experiments:
        settled, spectra = results[name]
        read = settled.read
        figures.update({
            f"{name}_low_dbm": read.iip3_low_dbm,
            f"{name}_high_dbm": read.iip3_high_dbm,
            f"{name}_im3_low_uv": read.im3_low * 1e6,
            f"{name}_im3_high_uv": read.im3_high * 1e6,
            f"{name}_low_phase_deg": math.degrees(cmath.phase(read.ratio_low)),
            f"{name}_high_phase_deg": math.degrees(cmath.phase(read.ratio_high)),
            f"{name}_gain_db": measure.db((read.fund_low + read.fund_high) / 2) - emf_db,
            f"{name}_settle_db": settled.drift_db,
            f"{name}_settled": int(abs(settled.drift_db) <= settling.TOLERANCE_DB),
        })
        shown = NODES if kind is None else (key,)
        for each in shown:
            stem = f"{name}_{each}" if kind is None else name
            figures[f"{stem}_2f0_uv"] = max(spectra[each][:3]) * 1e6
            figures[f"{stem}_beat_uv"] = spectra[each][3] * 1e6
        if kind:
            inductance = INDUCTANCE[kind][key]
            for label, frequency in (("f1", measure.F1), ("f2", measure.F2)):
                load = 1 / admittance(kind, inductance, frequency)
                figures[f"{name}_load_{label}_ohm"] = f"{load.real:.4g}{load.imag:+.4g}j"
            figures[f"{name}_compensation_ff"] = compensation(kind, inductance) * 1e15
    rf.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
