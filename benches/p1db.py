#!/usr/bin/env python3
"""Input 1 dB compression point at 2.44 GHz, codes 0 and 15."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd() / "tools"))
import compression  # noqa: E402
import iip3 as measure  # noqa: E402
import rf  # noqa: E402

FREQUENCY = 2.44e9
CODES = (0, 15)
LEVELS_DBM = (-40.0, -36.0, -20.0, -15.0, -12.0, -10.0, -8.0, -6.0, -4.0, -2.0)


def name(code, level):
    return f"code{code:02d}_m{abs(level):g}"


def compression_of(code):
    gains = []
    for level in LEVELS_DBM:
        data = measure.read_wrdata(rf.folder() / f"{name(code, level)}.txt", min_rows=4)
        amplitude, = measure.tone_amplitudes(data.scale, data.column("v(rfout)"), [FREQUENCY])
        gains.append(compression.gain_db(amplitude, measure.emf_amplitude(level)))
    return compression.compression_point(LEVELS_DBM, gains), gains[0]


def main():
    runs = [rf.Run(name(code, level), code, True, measure.emf_amplitude(level), 0.0)
            for code in CODES for level in LEVELS_DBM]
    try:
        rf.simulate("p1db", rf.deck("single tone level sweep", rf.header(), runs, FREQUENCY, measure.F2))
        results = {code: compression_of(code) for code in CODES}
    except (rf.BenchError, measure.MeasurementError) as error:
        print(f"p1db bench failed: {error}", file=sys.stderr)
        return 1
    for code, (point, small_signal) in results.items():
        rf.print_figures({"ip1db_dbm": point, f"code_{code:02d}_ip1db_dbm": point,
                          f"code_{code:02d}_gain_db": small_signal})
    return 0


if __name__ == "__main__":
    sys.exit(main())
