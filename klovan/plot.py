# ----------------------------------------------------------------------------
# plot.py: output plot of a KLOVAN bench run
# ----------------------------------------------------------------------------

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from klovan import PERIOD, measure, post

# Regulation band around the target
BAND = 40e-3


def main(source, target):
    data = post.Table(source)
    time = data["time"]
    swapped = post.edge(data, "v(sel)", rising=True)

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.axhspan(post.TARGET - BAND, post.TARGET + BAND, color="tab:green", alpha=0.2,
                 linewidth=0, label=f"{post.TARGET:.3f} V within {BAND * 1e3:.0f} mV")
    for name, label in (("v(out_a)", "out_a"), ("v(out_b)", "out_b")):
        centres, averages = measure.cycle_average(time, data[name], PERIOD)
        axes.plot(centres * 1e6, averages, label=label)
    axes.axvline(swapped * 1e6, color="black", linestyle="--", linewidth=1, label="sel rises")

    axes.set_xlabel("time (us)")
    axes.set_ylabel("cycle-averaged output (V)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="center right", fontsize="small")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m klovan.plot TABLE PNG", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except measure.MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)
