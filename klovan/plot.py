# ----------------------------------------------------------------------------
# plot.py: output plot of a KLOVAN bench run
# ----------------------------------------------------------------------------

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from klovan import PERIOD, measure


def main(source, target):
    data = measure.read_wrdata(source, ["v(out_a)", "v(out_b)"])
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for name, label in (("v(out_a)", "out_a"), ("v(out_b)", "out_b")):
        centres, averages = measure.cycle_average(data["time"], data[name], PERIOD)
        axes.plot(centres * 1e6, averages, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("cycle-averaged output (V)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="right")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
