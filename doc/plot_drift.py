# ----------------------------------------------------------------------------
# plot_drift.py  datasheet plot of frequency over temperature and supply
# ----------------------------------------------------------------------------
"""Writes doc/drift.png from the '# point' lines that bench drift leaves in
its command.log at each corner of a signoff run folder.

    python3 doc/plot_drift.py build/signoff/pintail/spec/drift doc/drift.png
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT = re.compile(r"^# point code (\d+) (\S+) C (\S+) V: (\S+) MHz$")
CORNERS = ("slow", "tt", "fast")


def points(log):
    found = {}
    for line in log.read_text().splitlines():
        match = POINT.match(line.strip())
        if match:
            code, temp, vdd, frequency = match.groups()
            found[(int(code), float(temp), float(vdd))] = float(frequency)
    if not found:
        raise SystemExit(f"{log}: no '# point' lines")
    return found


def main(folder, output):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        found = points(pathlib.Path(folder) / corner / "command.log")
        trimmed = [key for key in found if key[1:] == (27.0, 1.2)]
        code = min(trimmed, key=lambda key: abs(found[key] - 4.0))[0]
        for vdd in (1.08, 1.2, 1.32):
            temps = sorted(key[1] for key in found if key[0] == code and key[2] == vdd)
            axis.plot(temps, [found[(code, temp, vdd)] for temp in temps], marker="o", label=f"{vdd:g} V")
        # the specification's band, 4.00 MHz +- 2%
        axis.axhspan(3.92, 4.08, color="0.92", zorder=0)
        axis.set_title(f"{corner}, code {code}")
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
    low, high = axes[0].get_ylim()
    axes[0].set_ylim(min(low, 3.90), max(high, 4.10))
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_drift.py RUN_FOLDER/spec/drift OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
