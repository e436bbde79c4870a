# ------------------------------------------------------------------------------------------
# plots.py  datasheet plots from a startup bench run
# ------------------------------------------------------------------------------------------
"""Plot the start-up of the converter from a startup bench's raw file."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from orange_lift import bench, measure  # noqa: E402


def startup_plot(raw_file, title, out_file):
    waves = measure.read_raw(raw_file)
    t = waves["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t, waves["v(vout)"], lw=0.6, label="VOUT")
    starts, means = bench.cycles(waves, "v(vout)", bench.EN_RISE, waves["time"][-1])
    top.plot((starts + bench.PERIOD / 2) * 1e6, means, lw=1.2, label="cycle mean")
    top.plot(t, waves["v(xdut.vboot)"], lw=0.6, label="VBOOT")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(t, waves["v(xdut.comp)"], lw=0.6, label="COMP")
    bottom.plot(t, waves["v(xdut.hold)"], lw=0.6, label="HOLD")
    bottom.plot(t, waves["v(xdut.cal)"], lw=0.6, label="CAL")
    bottom.set_xlabel("time from start (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_file, dpi=90)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m orange_lift.plots STARTUP_RAW TITLE OUT_PNG", file=sys.stderr)
        return 2
    startup_plot(Path(argv[1]), argv[2], Path(argv[3]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
