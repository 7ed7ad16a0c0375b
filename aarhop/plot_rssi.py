# ----------------------------------------------------------------------------
# plot_rssi.py: indicator reading against input amplitude
# ----------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from aarhop.eye import EyeError
from aarhop.rssi_fit import read_sweep, widest_run


def plot_readings(curves, png_path, title):
    sweeps = [(label, read_sweep(path)) for label, path in curves]
    fits = [widest_run(sweep) for _, sweep in sweeps]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(4.6, 3.0), dpi=110)
    for (label, sweep), fit in zip(sweeps, fits):
        line, = axis.semilogx(sweep.amplitude, sweep.reading, marker="o", markersize=3,
                              linewidth=1.0,
                              label=f"{label}: {fit.slope:.2f} mV/dB from "
                                    f"{fit.low_end_mvppd:g} mVppd")

        # fitted line over the run it holds for
        span = np.array([fit.low_end_mvppd, fit.high_end_mvppd])
        axis.semilogx(span, fit.slope * (20 * np.log10(span) - fit.intercept_db),
                      color=line.get_color(), linewidth=0.6, linestyle=":")
    axis.set_xlabel("input, 300 MHz sine (mVppd)")
    axis.set_ylabel("VDD - V(RSSI) (mV)")
    axis.set_title(title, fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aarhop.plot_rssi")
    parser.add_argument("png")
    parser.add_argument("--curve", nargs=2, action="append", metavar=("LABEL", "FILE"),
                        required=True)
    parser.add_argument("--title", default="Signal-strength reading")
    args = parser.parse_args(argv)
    try:
        plot_readings(args.curve, args.png, args.title)
    except EyeError as error:
        print(f"aarhop.plot_rssi: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
