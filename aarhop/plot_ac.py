# ----------------------------------------------------------------------------
# plot_ac.py: AC magnitude plot of both modes
# ----------------------------------------------------------------------------
import argparse
import sys

from aarhop.model_fit import FitError, read_table


class ResponseError(FitError):
    """The response file cannot be read."""


def read_response(path):
    """Frequency and gain (dB) from an ngspice wrdata file with vector names."""
    try:
        header, data = read_table(path)
    except FitError as exc:
        raise ResponseError(str(exc)) from None
    if header != ["frequency", "gain"]:
        raise ResponseError(f"{path}: header {' '.join(header)!r}, not 'frequency gain'")
    return data[:, 0], data[:, 1]


def plot_response(curves, png_path, title):
    responses = [(label, read_response(path)) for label, path in curves]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(4.6, 3.0), dpi=110)
    for label, (frequency, gain) in responses:
        axis.semilogx(frequency, gain, linewidth=1.0, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(title, fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aarhop.plot_ac")
    parser.add_argument("png")
    parser.add_argument("--curve", nargs=2, action="append", metavar=("LABEL", "FILE"),
                        required=True)
    parser.add_argument("--title", default="AC magnitude")
    args = parser.parse_args(argv)
    try:
        plot_response(args.curve, args.png, args.title)
    except ResponseError as error:
        print(f"aarhop.plot_ac: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
