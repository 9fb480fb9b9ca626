"""Transient decks of the whole IP for the RF command benches."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path.cwd()
FILES = ["ip/coil.sp", "ip/arete_lna.sp", "benches/mixer_load.sp"]
# the model keeps the linear cells of the IP and the mixer load
MODEL_FILES = ["ip/coil.sp", "ip/lna_match.sp", "benches/mixer_load.sp", "model/arete_lna.sp"]
MODEL_OSDI = "build/model/arete_lna.osdi"
# Gear damps the tones at coarse steps, so the two-tone runs take trapezoidal steps
# of at most 8 ps. At tt and code 8 that reads IIP3 0.03 dB above 5 ps steps and
# 0.03 dB below 10 ps ones, which save a sixth of the time.
METHOD = "trap"
STEP = "4p"
MAX_STEP = "8p"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    code: int
    lin_en: bool
    tone1: float
    tone2: float
    record_ns: float


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; this bench runs under signoff")
    return value


def folder():
    return Path(environment("SIGNOFF_DIR"))


def corner():
    return environment("SIGNOFF_CORNER")


def header(trim_conditions=False):
    """The corner's header, or for the trim search the same process at 27 C and 1.2 V."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    if not trim_conditions:
        return text
    text, temps = re.subn(r"(?mi)^\.temp\s+\S+", ".temp 27", text)
    text, supplies = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*\S+", ".param vdd=1.2", text)
    if temps != 1 or supplies != 1:
        raise BenchError("the header has no single .temp and .param vdd line to replace")
    return text


def source_lines(f1, f2):
    """The supply, the two tones in series with the 50 ohm source, and the integration method."""
    return [
        "Vdd vdd 0 {vdd}",
        f"Vtone1 emf 0 dc 0 sin(0 0 {f1:.9g})",
        f"Vtone2 emf2 emf dc 0 sin(0 0 {f2:.9g})",
        "Rsrc emf2 rfin 50",
        f".options method={METHOD}",
    ]


def tone_lines(run, f1, f2, destroy, max_step=MAX_STEP):
    """One run's tone amplitudes, its transient and its record, then the plots that go."""
    return [
        f"alter @Vtone1[sin] = [ 0 {run.tone1:.9g} {f1:.9g} ]",
        f"alter @Vtone2[sin] = [ 0 {run.tone2:.9g} {f2:.9g} ]",
        "save v(rfout)",
        f"tran {STEP} {run.record_ns:g}n 0 {max_step}",
        f"wrdata {run.name}.txt v(rfout)",
        f"destroy {destroy}",
    ]


def deck(title, head, runs, f1, f2, max_step=MAX_STEP):
    """One deck with a transient from the operating point for each run, of steps up to max_step."""
    lines = [title, head, f".include {environment('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT / name}" for name in FILES]
    lines += source_lines(f1, f2)
    for pin in ("t0", "t1", "t2", "t3", "lin_en"):
        lines += [f"V{pin} {pin}s 0 0", f"R{pin} {pin}s {pin} 1k"]
    lines += [
        "Renable vdd en 1k", "XIP rfin rfout t0 t1 t2 t3 lin_en en vdd 0 arete_lna",
        "XMIX rfout vdd 0 mixer_load",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let supply = v(vdd)",
    ]
    for run in runs:
        lines.append("setplot op1")
        for bit in range(4):
            lines.append(f"alter Vt{bit} dc = {'supply' if (run.code >> bit) & 1 else '0'}")
        lines.append(f"alter Vlin_en dc = {'supply' if run.lin_en else '0'}")
        lines += tone_lines(run, f1, f2, "tran1", max_step)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def model_deck(title, head, params_file, runs, code_params, f1, f2):
    """One deck of the model with a transient for each run, the run's code set by its parameters.

    The polynomials hold only about the operating point, so every transient starts from
    a nodeset at the voltages that the sweeps found.
    """
    osdi = ROOT / MODEL_OSDI
    if not osdi.exists():
        raise BenchError(f"{MODEL_OSDI} is missing; 'make model' compiles model/arete_lna.va with OpenVAF")
    lines = [title, head, f".include {params_file}"]
    lines += [f".include {ROOT / name}" for name in MODEL_FILES]
    lines += [f".param {name}={value:.10g}" for name, value in code_params[runs[0].code].items()]
    lines += [
        ".nodeset v(xlna.g)={vilna} v(xlna.casc)={m1_w0} v(xlna.base)={qa_v0} v(xlna.baseb)={qa_v0} "
        "v(xlna.ibias)={ibias0}",
        *source_lines(f1, f2),
        "XLNA rfin rfout vdd 0 arete_lna_model",
        "XMIX rfout vdd 0 mixer_load",
        ".control",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for run in runs:
        lines += [f"alterparam {name}={value:.10g}" for name, value in code_params[run.code].items()]
        lines.append("reset")
        lines += tone_lines(run, f1, f2, "all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, text):
    path = folder() / f"{name}.sp"
    path.write_text(text)
    log = folder() / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder(),
                                stdout=stream, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path.name}: {errors[:3] or result.returncode}")


def simulate_side_by_side(decks):
    """Each deck in its own single-threaded ngspice, all at once; the first failure is raised once all have ended."""
    if len(decks) == 1:
        simulate(*next(iter(decks.items())))
        return
    with ThreadPoolExecutor(len(decks)) as pool:
        done = [pool.submit(simulate, name, text) for name, text in decks.items()]
    for each in done:
        each.result()


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
