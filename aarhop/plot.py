# ----------------------------------------------------------------------------
# plot.py: eye diagram and response plots for the datasheet
# ----------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from aarhop import eye, toggle
from aarhop.prbs import LEAD_IN_BITS, PATTERNS, PRBS7


def plot_eye(wave_path, png_path, title, pattern=PRBS7, ylabel="v(OUTP) - v(OUTN) (mV)"):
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
    axis.set_ylabel(ylabel)
    summary = (f"swing {figures.swing_mvppd:.0f} mVppd, opening {figures.opening_pct:.1f} %, "
               f"jitter {figures.jitter_ui:.3f} UI")
    axis.set_title(f"{title}\n{summary}", fontsize=8)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(png_path)


def plot_toggle(wave_path, png_path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = toggle.read_record(wave_path)
    run = toggle.Run(record)
    results = {edge.direction: run.settling(number) for number, edge in enumerate(run.toggles)}
    centre_vcm = run.at_centres("vcm", 0, run.samples.size - 1)

    # whole run in us on the left, the change to the fast mode in ns on the right
    rising = next(edge for edge in run.toggles if edge.direction == "slow_to_fast")
    views = [(0.0, 1e6, "time (us)", None),
             (rising.time, 1e9, "time from the slow-to-fast edge (ns)", (-20, 150))]

    fig, axes = plt.subplots(3, 2, figsize=(8.0, 5.6), dpi=110, sharex="col",
                             gridspec_kw={"width_ratios": [2, 1]})
    for column, (origin, scale, label, limits) in enumerate(views):
        time = (record.time - origin) * scale
        centres = (run.samples - origin) * scale
        top, middle, bottom = axes[:, column]
        top.plot(time, record.vout * 1e3, color="tab:blue", linewidth=0.2)
        middle.plot(centres, centre_vcm, color="tab:green", linewidth=0.8)
        bottom.plot(time, record.fbp, color="tab:red", linewidth=0.8, label="fbp")
        bottom.plot(time, record.fbn, color="tab:purple", linewidth=0.8, linestyle="--",
                    label="fbn")
        bottom.set_xlabel(label)
        for edge in run.toggles:
            settled = edge.time + results[edge.direction].settle
            for axis in axes[:, column]:
                axis.axvline((edge.time - origin) * scale, color="black", linewidth=0.6)
                axis.axvline((settled - origin) * scale, color="gray", linewidth=0.6,
                             linestyle=":")
        for axis in axes[:, column]:
            axis.grid(True, linewidth=0.3)
            if limits:
                axis.set_xlim(*limits)

    axes[0, 0].set_ylabel("OUTP - OUTN (mV)")
    axes[1, 0].set_ylabel("output CM (V)")
    axes[2, 0].set_ylabel("fbp, fbn (V)")
    axes[2, 0].legend(fontsize=7, loc="lower right")
    summary = ", ".join(f"{name.replace('_', ' ')} {results[name].settle * 1e9:.0f} ns"
                        for name in toggle.DIRECTIONS)
    fig.suptitle(f"{title}\nswing within 10 % (dotted): {summary}", fontsize=8)
    fig.tight_layout()
    fig.savefig(png_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aarhop.plot")
    parser.add_argument("wave")
    parser.add_argument("png")
    parser.add_argument("--title", default="PRBS7 eye")
    parser.add_argument("--pattern", choices=sorted(PATTERNS), default="prbs7")
    parser.add_argument("--ylabel", default="v(OUTP) - v(OUTN) (mV)",
                        help="the eye's vertical axis")
    parser.add_argument("--toggle", action="store_true",
                        help="plot a SPEED toggle record instead of an eye")
    args = parser.parse_args(argv)
    try:
        if args.toggle:
            plot_toggle(args.wave, args.png, args.title)
        else:
            plot_eye(args.wave, args.png, args.title, PATTERNS[args.pattern], args.ylabel)
    except eye.EyeError as error:
        print(f"aarhop.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
