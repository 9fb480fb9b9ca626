#!/usr/bin/env python3
"""The cost of one 60 ns two-tone of the whole IP at code 8: wall seconds and devices simulated."""

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path.cwd() / "benches"))
sys.path.insert(0, str(Path.cwd() / "tools"))
import iip3 as measure  # noqa: E402
import rf  # noqa: E402

LEVEL_DBM = -30.0
RECORD_NS = 60
CODE = 8


def devices(path):
    """Device lines of the netlist that signoff wrote, each extracted finger one line."""
    lines = Path(path).read_text().splitlines()
    return sum(1 for line in lines if re.match(r"^[xXmMqQrRcC]", line))


def main():
    amplitude = measure.emf_amplitude(LEVEL_DBM)
    run = rf.Run("tone", CODE, True, amplitude, amplitude, RECORD_NS)
    text = rf.deck("two-tone cost", rf.header(), [run], measure.F1, measure.F2)
    start = time.monotonic()
    rf.simulate("tone", text)
    seconds = time.monotonic() - start
    read = measure.read_wrdata(rf.folder() / "tone.txt", min_rows=4)
    if read.scale[-1] < RECORD_NS * 1e-9 * 0.999:
        raise rf.BenchError(f"the transient stopped at {read.scale[-1]:.3g} s")
    rf.print_figures({"seconds": seconds, "devices": devices(rf.environment("SIGNOFF_NETLIST"))})


if __name__ == "__main__":
    try:
        main()
    except (rf.BenchError, measure.MeasurementError) as error:
        sys.exit(f"tone_cost: {error}")
