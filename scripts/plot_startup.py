#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_startup.py  vout and phase toggles through start-up
# ---------------------------------------------------------------------------
"""Usage: plot_startup.py TABLE PNG  (TABLE: the regulation bench's wrdata)."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import measure  # noqa: E402


def main(table_path, png_path):
    table = measure.read_table(table_path, measure.COMMON)
    time = table["time"] * 1e6
    vin = float(np.median(table["v(vin)"]))
    toggles = measure.plate_transitions(table["time"], table["v(xdut.pa)"], vin) * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, table["v(vout)"], linewidth=0.8)
    upper.axhspan(1.125, 1.275, color="tab:green", alpha=0.12, label="1.2 V +-75 mV")
    upper.set_ylabel("vout (V)")
    upper.legend(loc="lower right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.eventplot(toggles, lineoffsets=0.5, linelengths=0.8, linewidths=0.4)
    lower.set_yticks([])
    lower.set_ylabel("toggles")
    lower.set_xlabel("time (us)")
    figure.suptitle("Start-up at 5 uA, 200 pF, typical (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_startup.py TABLE PNG")
    main(sys.argv[1], sys.argv[2])
