#!/usr/bin/env python3
"""Input 1 dB compression point at 2.44 GHz, codes 0 and 15."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd() / "tools"))
import compression  # noqa: E402
import iip3 as measure  # noqa: E402
import rf  # noqa: E402
import settling  # noqa: E402

FREQUENCY = 2.44e9
CODES = (0, 15)
# two small-signal levels, then three around the compression point (-11 dBm on the schematic)
LEVELS_DBM = (-40.0, -36.0, -14.0, -11.0, -8.0)
SMALL_DBM = -30.0
# the small-signal levels barely move the bias: two 25 ns windows and 10 ns to spare
SMALL_RECORD_NS = 60
# Record lengths in ns for the large levels, from the long run of design/long.toml
RECORD_NS = {"tt": 80, "ss_cold": 110, "ss_hot": 90, "ff_cold": 80, "ff_hot": 60}
LONG_LEVELS_DBM = (-40.0, -36.0, -20.0, -14.0, -12.0, -11.0, -10.0, -8.0, -6.0)
# Each code's levels are shared between two decks of about equal record, and all four decks run
# side by side, each in its own single-threaded ngspice. This bench is the longest of a corner
# once the iip3 bench's tones run apart, and would otherwise end the sign-off run alone.
DECKS_PER_CODE = 2
LONG_TOLERANCE_DB = 0.02
# A gain read wants fewer steps a period than an IM3 read 80 dB down, so the single tones take
# trapezoidal steps of at most 16 ps, twice the two-tones' 8 ps. At tt the compression point of
# each code moved by 0.002 dB against 8 ps steps, and by 0.05 dB at 25 ps (signoff sim of p1db at
# tt on the tree of commit 08721d4 with this change).
MAX_STEP = "16p"
# The configuration's reltol of 1e-4 serves the two-tones, whose IM3 lies 80 dB under the tones.
# A gain read near compression needs less: at 1e-3 the compression points moved by 0.008 dB at tt
# and by 0.03 dB at ss_cold, for 57 % and 58 % of the CPU time, since the large levels take
# steps of the truncation error and not of MAX_STEP (signoff sim of p1db at both corners, tree of
# commit 24fe946).
RELTOL = "1e-3"
LONG_STEP_S = 5e-9


def name(code, level):
    return f"code{code:02d}_m{abs(level):g}"


def record_ns(level):
    if level <= SMALL_DBM:
        return SMALL_RECORD_NS
    corner = rf.corner()
    if corner in RECORD_NS:
        return RECORD_NS[corner]
    longest = max(RECORD_NS.values())
    print(f"no record length for '{corner}', taking the longest, {longest} ns", file=sys.stderr)
    return longest


def shares(levels, record):
    """The levels in DECKS_PER_CODE groups of about equal total record, the longest placed first."""
    groups = [[] for _ in range(DECKS_PER_CODE)]
    for level in sorted(levels, key=record, reverse=True):
        min(groups, key=lambda group: sum(record(each) for each in group)).append(level)
    return [sorted(group) for group in groups if group]


def tone(code, level):
    data = measure.read_wrdata(rf.folder() / f"{name(code, level)}.txt", min_rows=4)
    return data.scale, data.column("v(rfout)")


def compression_of(code, levels):
    gains, drifts = [], []
    for level in levels:
        try:
            amplitude, drift = settling.settled_tone(*tone(code, level), FREQUENCY)
        except measure.MeasurementError as error:
            raise type(error)(f"{name(code, level)}.txt: {error}") from None
        gains.append(compression.gain_db(amplitude, measure.emf_amplitude(level)))
        drifts.append(drift)
    return compression.compression_point(levels, gains), gains[0], drifts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--long", type=float, metavar="NS",
                        help="outside CI: more levels on records of NS ns, and where each gain settles")
    args = parser.parse_args(argv)
    levels = LONG_LEVELS_DBM if args.long else LEVELS_DBM
    records = {level: args.long or record_ns(level) for level in levels}
    head = rf.header() + f"\n.options reltol={RELTOL}"
    decks = {}
    for code in CODES:
        for index, group in enumerate(shares(levels, records.get)):
            runs = [rf.Run(name(code, level), code, True, measure.emf_amplitude(level), 0.0, records[level])
                    for level in group]
            decks[f"p1db_code{code:02d}_{index + 1}"] = rf.deck("single tone level sweep", head, runs,
                                                                FREQUENCY, measure.F2, MAX_STEP)
    try:
        rf.simulate_side_by_side(decks)
        results = {code: compression_of(code, levels) for code in CODES}
        figures = {"ip1db_dbm": min(point for point, _, _ in results.values())}
        for code, (point, small_signal, _) in results.items():
            figures.update({f"code_{code:02d}_ip1db_dbm": point, f"code_{code:02d}_gain_db": small_signal})
        figures["settle_db"] = max(abs(drift) for _, _, drifts in results.values() for drift in drifts)
        if args.long:
            settles = {}
            for code in CODES:
                for level in levels:
                    found = settling.tone_settling(*tone(code, level), FREQUENCY, LONG_TOLERANCE_DB, LONG_STEP_S)
                    settles[(code, level)] = found.settle_s
                    figures[f"{name(code, level)}_settle_ns"] = found.settle_s * 1e9
            large = [settle for (code, level), settle in settles.items() if level > SMALL_DBM]
            figures["record_ns"] = settling.record_length(max(large), settling.TONE_WINDOW) * 1e9
    except (rf.BenchError, measure.MeasurementError) as error:
        print(f"p1db bench failed: {error}", file=sys.stderr)
        return 1
    rf.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
