#!/usr/bin/env python3
"""Transistor two-tones at the codes given, on the iip3 bench's records, to check the model's pick against its neighbours."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd() / "tools"))
sys.path.insert(0, str(Path.cwd() / "benches"))
import iip3 as measure  # noqa: E402
import rf  # noqa: E402
from two_tone import Bench, record_ns, sideband_figures  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", type=int, nargs="+")
    args = parser.parse_args(argv)
    try:
        bench = Bench(record_ns())
        bench.read_codes(args.codes)
    except (rf.BenchError, measure.MeasurementError) as error:
        print(f"neighbours bench failed: {error}", file=sys.stderr)
        return 1
    figures = {}
    for code, settled in sorted(bench.reads.items()):
        figures[f"code_{code:02d}_dbm"] = settled.read.iip3_dbm
        figures.update(sideband_figures(f"code_{code:02d}", settled.read))
        figures[f"code_{code:02d}_settle_db"] = settled.drift_db
    rf.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
