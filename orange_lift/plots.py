# ------------------------------------------------------------------------------------------
# plots.py  datasheet plots from a startup bench run
# ------------------------------------------------------------------------------------------
"""Datasheet plots: start-up from a startup bench's raw file, the line step from a line bench's."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from orange_lift import bench, measure  # noqa: E402


def two_panel_plot(raw_file, title, out_file, t_start, top_nodes, bottom_nodes):
    """VOUT with its cycle mean and top_nodes above, bottom_nodes below; nodes as (name, label)."""
    waves = measure.read_raw(raw_file)
    t = waves["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t, waves["v(vout)"], lw=0.6, label="VOUT")
    starts, means = bench.cycles(waves, "v(vout)", t_start, waves["time"][-1])
    top.plot((starts + bench.PERIOD / 2) * 1e6, means, lw=1.2, label="cycle mean")
    for node, label in top_nodes:
        top.plot(t, waves[node], lw=0.6, label=label)
    top.set_title(title, fontsize=9)
    for node, label in bottom_nodes:
        bottom.plot(t, waves[node], lw=0.6, label=label)
    bottom.set_xlabel("time from start (us)")
    for axes, place in ((top, "lower right"), (bottom, "upper right")):
        axes.set_ylabel("V")
        axes.legend(loc=place, fontsize=8)
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_file, dpi=90)


def startup_plot(raw_file, title, out_file):
    two_panel_plot(raw_file, title, out_file, bench.EN_RISE, [("v(xdut.vboot)", "VBOOT")],
                   [("v(xdut.comp)", "COMP"), ("v(xdut.hold)", "HOLD"), ("v(xdut.cal)", "CAL")])


def line_plot(raw_file, title, out_file):
    two_panel_plot(raw_file, title, out_file, 0.0, [], [("v(vin)", "VIN at the pin")])


PLOTS = {"startup": startup_plot, "line": line_plot}


def main(argv):
    if len(argv) != 5 or argv[1] not in PLOTS:
        print("usage: python3 -m orange_lift.plots startup|line RAW TITLE OUT_PNG", file=sys.stderr)
        return 2
    PLOTS[argv[1]](Path(argv[2]), argv[3], Path(argv[4]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
