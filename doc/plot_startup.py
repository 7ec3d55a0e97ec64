# ----------------------------------------------------------------------------
# plot_startup.py  datasheet plot of start-up after en rising
# ----------------------------------------------------------------------------
"""Writes a start-up plot from the 'enable' runs of bench startup in a
signoff run folder (clk.txt: time and value of clk, outp, q, vth, run, vdd).

    python3 doc/plot_startup.py build/signoff/pintail/spec/startup doc/startup.png
"""
import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("slow", "tt", "fast")
EN_RISE_US = 0.2
COLUMNS = 6


def waves(path):
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 * COLUMNS:
        raise SystemExit(f"{path}: expected {COLUMNS} time and value pairs")
    return data[:, 0] * 1e6, data[:, 1::2]


def main(folder, output):
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(8, 5.4), sharex=True)
    for axis, corner in zip(axes, CORNERS):
        times, traces = waves(pathlib.Path(folder) / corner / "enable" / "clk.txt")
        clk, outp, run, vdd = traces[:, 0], traces[:, 1], traces[:, 4], traces[:, 5]
        axis.plot(times, clk, linewidth=0.6, label="clk")
        axis.plot(times, run, linewidth=0.8, label="run")
        axis.plot(times, outp, linewidth=0.8, label="outp")
        axis.axvline(EN_RISE_US, color="0.5", linewidth=0.6, linestyle="--")
        axis.set_ylabel(f"{corner} (V)")
        axis.set_ylim(-0.1, max(vdd) + 0.1)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(loc="upper left", ncol=3, fontsize=8)
    axes[-1].set_xlabel("time (us); en rises at the dashed line")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_startup.py STARTUP_RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
