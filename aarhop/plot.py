# ----------------------------------------------------------------------------
# plot.py: eye diagram and response plots for the datasheet
# ----------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from aarhop import eye
from aarhop.prbs import LEAD_IN_BITS, PATTERNS, PRBS7


def plot_eye(wave_path, png_path, title, pattern=PRBS7):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = eye.read_wrdata(wave_path)
    figures = eye.measure(wave, pattern)
    ui = wave.ui

    # fold two UI per trace, crossings at 0, 1 and 2 UI
    start = (LEAD_IN_BITS + figures.latency_ui) * ui
    stop = (pattern.transmitted_bits + figures.latency_ui) * ui
    crossings = eye.in_window(eye.zero_crossings(wave.time, wave.vout), start, stop)
    phase = eye.crossing_phase(crossings, ui)
    keep = (wave.time >= start) & (wave.time <= stop)
    time = wave.time[keep] / ui - phase
    vout = wave.vout[keep] * 1e3
    trace = np.floor(time / 2)

    fig, axis = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    for index in np.unique(trace):
        select = trace == index
        axis.plot(time[select] - 2 * index, vout[select], color="tab:blue", linewidth=0.5)
    axis.set_xlim(0, 2)
    axis.set_xlabel("time (UI)")
    axis.set_ylabel("v(OUTP) - v(OUTN) (mV)")
    summary = (f"swing {figures.swing_mvppd:.0f} mVppd, opening {figures.opening_pct:.1f} %, "
               f"jitter {figures.jitter_ui:.3f} UI")
    axis.set_title(f"{title}\n{summary}", fontsize=8)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(png_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aarhop.plot")
    parser.add_argument("wave")
    parser.add_argument("png")
    parser.add_argument("--title", default="PRBS7 eye")
    parser.add_argument("--pattern", choices=sorted(PATTERNS), default="prbs7")
    args = parser.parse_args(argv)
    try:
        plot_eye(args.wave, args.png, args.title, PATTERNS[args.pattern])
    except eye.EyeError as error:
        print(f"aarhop.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
