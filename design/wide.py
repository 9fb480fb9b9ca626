#!/usr/bin/env python3
"""Where the tanks resonate: peaks of the wide ac sweep of 'make wide' (design/wide.toml), and its plot."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from iip3 import MeasurementError, print_figures  # noqa: E402
from sparams import BAND, read_band  # noqa: E402

CODES = (0, 15)
CORNERS = ("ss_cold", "tt", "ff_cold", "ff_hot", "ss_hot")


def extremum(freq, values, largest):
    """Frequency and value of the sweep's largest (or least) point, refined by a parabola
    through it and its neighbours. An extremum at either end of the sweep is an error,
    because the tank may then lie outside it."""
    index = int(np.argmax(values) if largest else np.argmin(values))
    if index in (0, len(values) - 1):
        raise MeasurementError(f"the {'peak' if largest else 'minimum'} lies at the sweep's end "
                               f"({freq[index] / 1e9:.4g} GHz)")
    left, middle, right = values[index - 1:index + 2]
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend else 0.0
    step = freq[index + 1] - freq[index]
    return freq[index] + shift * step, middle - 0.25 * (left - right) * shift


def read_sweep(path):
    freq, transfer, reflection = read_band(path, gain="gain", zin="zin")
    return freq, 20 * np.log10(np.abs(transfer)), 20 * np.log10(np.abs(reflection))


def sweep_figures(path):
    freq, gain, s11 = read_sweep(path)
    peak_freq, peak = extremum(freq, gain, largest=True)
    dip_freq, dip = extremum(freq, s11, largest=False)
    return {"gain_peak_ghz": peak_freq / 1e9, "gain_peak_db": peak,
            "s11_min_ghz": dip_freq / 1e9, "s11_min_db": dip}


# one run of the deck: figures of both codes

def figures(args):
    found = {}
    for code in CODES:
        path = Path(args.folder) / f"ac_code{code}.txt"
        try:
            sweep = sweep_figures(path)
        except MeasurementError as error:
            print(f"wide.py: error: {path}: {error}", file=sys.stderr)
            return 1
        found.update({f"code{code}_{name}": value for name, value in sweep.items()})
    print_figures(found)
    return 0


# every corner's run: a table and the plot

def corner_of(folder):
    """The corner of a run folder, named like 'ss_cold_fpoints_281_fstart_...' by the rows' parameters."""
    corner = folder.name.split("_fpoints_")[0]
    if not corner or corner == folder.name:
        raise MeasurementError(f"{folder}: the folder's name gives no corner ahead of its sweep")
    return corner


def read_runs(spec):
    runs = {}
    for folder in sorted(Path(spec).glob("wide/*/")):
        corner = corner_of(folder)
        runs[corner] = {code: read_sweep(folder / f"ac_code{code}.txt") for code in CODES}
    if not runs:
        raise MeasurementError(f"{spec}: no run of the wide bench")
    return dict(sorted(runs.items(), key=lambda item: CORNERS.index(item[0]) if item[0] in CORNERS else 99))


def plot(runs, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 5.2), dpi=100)
    for corner, sweeps in runs.items():
        colour = None
        for code, style in zip(CODES, ("-", "--")):
            freq, gain, s11 = sweeps[code]
            line, = top.plot(freq / 1e9, gain, style, color=colour, label=f"{corner}, code {code}")
            colour = line.get_color()
            bottom.plot(freq / 1e9, s11, style, color=colour)
    for axes in (top, bottom):
        axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="grey", alpha=0.2)
        axes.grid(True, alpha=0.3)
    top.set_ylabel("gain, EMF to mixer gate, dB")
    bottom.set_ylabel("S11, dB")
    bottom.set_xlabel("frequency, GHz")
    top.legend(fontsize=7, ncol=2)
    top.set_title("extracted core, band shaded", fontsize=9)
    figure.text(0.01, 0.005, caption, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def summary(args):
    try:
        runs = read_runs(args.spec)
        print(f"{'corner':8} {'code':>4} {'gain peak GHz':>14} {'dB':>6} {'S11 min GHz':>12} {'dB':>7}")
        for corner, sweeps in runs.items():
            for code in CODES:
                freq, gain, s11 = sweeps[code]
                peak_freq, peak = extremum(freq, gain, largest=True)
                dip_freq, dip = extremum(freq, s11, largest=False)
                print(f"{corner:8} {code:4d} {peak_freq / 1e9:14.3f} {peak:6.2f} {dip_freq / 1e9:12.3f} {dip:7.2f}")
    except (MeasurementError, OSError) as error:
        print(f"wide.py: error: {error}", file=sys.stderr)
        return 1
    caption = f"{args.command}, commit {args.commit}; codes 0 solid, 15 dashed"
    plot(runs, args.png, caption)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command_name", required=True)
    one = commands.add_parser("figures", help="peaks of one run, as the bench's post")
    one.add_argument("folder", help="the run's folder, $SIGNOFF_DIR")
    every = commands.add_parser("plot", help="table and plot of every corner's run")
    every.add_argument("spec", help="the spec folder of the run, e.g. build/wide/spec")
    every.add_argument("--png", required=True)
    every.add_argument("--commit", required=True, help="the commit that the run simulated")
    every.add_argument("--command", required=True, help="the command that made the run")
    args = parser.parse_args(argv)
    return figures(args) if args.command_name == "figures" else summary(args)


if __name__ == "__main__":
    sys.exit(main())
