#!/usr/bin/env python3
"""Trim search and two-tone IIP3 of the whole IP on transistors."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd() / "tools"))
import iip3 as measure  # noqa: E402
import rf  # noqa: E402

LEVEL_DBM = -30.0
CONFIRM_DBM = (-35.0, -25.0)
CODES = range(16)
LIMIT_DBM = -4.0
FLOOR_DBM = -60.0


def two_tone(name, code, lin_en, pin_dbm):
    amplitude = measure.emf_amplitude(pin_dbm)
    return rf.Run(name, code, lin_en, amplitude, amplitude)


def simulate(name, runs, trim_conditions=False):
    title = f"two-tone {name}"
    rf.simulate(name, rf.deck(title, rf.header(trim_conditions), runs, measure.F1, measure.F2))


def read(name, pin_dbm):
    return measure.read_file(rf.folder() / f"{name}.txt", pin_dbm, "v(rfout)")


def code_map(trim_conditions):
    """One two-tone per code at the stated level."""
    simulate("map", [two_tone(f"code{code:02d}", code, True, LEVEL_DBM) for code in CODES],
             trim_conditions)
    return {code: read(f"code{code:02d}", LEVEL_DBM) for code in CODES}


def best(reads):
    return max(CODES, key=lambda code: reads[code].iip3_dbm)


def search_bench():
    reads = code_map(trim_conditions=False)
    code = best(reads)

    # the chosen code at the other two levels, and the pair biased off
    names = [f"level_m{abs(level):g}" for level in CONFIRM_DBM]
    runs = [two_tone(name, code, True, level) for name, level in zip(names, CONFIRM_DBM)]
    runs.append(two_tone("off", 0, False, LEVEL_DBM))
    runs.append(two_tone("floor", code, True, FLOOR_DBM))
    simulate("confirm", runs)

    low, high = (read(name, level) for name, level in zip(names, CONFIRM_DBM))
    sweep = measure.three_level_read([low, reads[code], high])
    off = read("off", LEVEL_DBM)
    floor = floor_margin_db(reads[code])

    figures = {f"code_{each:02d}_dbm": reads[each].iip3_dbm for each in CODES}
    figures.update({
        "best_code": code,
        "best_dbm": reads[code].iip3_dbm,
        "iip3_m35_dbm": low.iip3_dbm,
        "iip3_m25_dbm": high.iip3_dbm,
        "slope": sweep.slope,
        "off_dbm": off.iip3_dbm,
        "improvement_db": reads[code].iip3_dbm - off.iip3_dbm,
        "floor_margin_db": floor,
    })
    return figures


def floor_margin_db(read_at_level):
    """How far the IM3 seen with -60 dBm tones lies below the IM3 that the limit allows at -30 dBm.

    Both are output levels. At -60 dBm the circuit's own IM3 has fallen by 90 dB,
    so the IM3 read there bounds the numerical floor from above.
    """
    data = measure.read_wrdata(rf.folder() / "floor.txt", min_rows=4)
    tones = measure.tone_amplitudes(data.scale, data.column("v(rfout)"),
                                    [measure.F1, measure.F2, 2 * measure.F1 - measure.F2,
                                     2 * measure.F2 - measure.F1])
    floor_db = measure.db(max(tones[2], tones[3]))
    fundamental_db = measure.db(min(read_at_level.fund_low, read_at_level.fund_high))
    allowed_db = fundamental_db - 2 * (LIMIT_DBM - LEVEL_DBM)
    return allowed_db - floor_db


def held_bench():
    reads = code_map(trim_conditions=True)
    code = best(reads)
    simulate("held", [two_tone("held", code, True, LEVEL_DBM)])
    return {"held_code": code, "held_dbm": read("held", LEVEL_DBM).iip3_dbm,
            "trim_dbm": reads[code].iip3_dbm}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--held", action="store_true",
                        help="choose the code at 27 C and 1.2 V of this process, then hold it at this corner")
    args = parser.parse_args(argv)
    try:
        figures = held_bench() if args.held else search_bench()
    except (rf.BenchError, measure.MeasurementError) as error:
        print(f"iip3 bench failed: {error}", file=sys.stderr)
        return 1
    rf.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
