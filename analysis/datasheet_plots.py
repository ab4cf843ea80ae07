"""Curves of the datasheet, from the recorded results."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from analysis.datasheet import CHARACTERIZATION, CORNERS, RESULTS, ROOT, Figures, ResultError  # noqa: E402
from model import blocks, linearity  # noqa: E402

STYLE = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def model_sweep(corner):
    path = os.path.join(RESULTS, f"model_sweep_{corner}.csv")
    with open(path) as table:
        rows = list(csv.DictReader(line for line in table if not line.startswith("#")))
    if len(rows) < 2:
        raise ResultError(f"{path} holds no sweep")
    inputs = np.array([float(row["iin_a"]) for row in rows])
    codes = np.array([int(row["code"]) for row in rows])
    ovf = np.array([row["ovf"] == "1" for row in rows])
    return inputs, codes, ovf


def transfer_plot(path):
    figure, axes = plt.subplots(2, 3, figsize=(9.6, 5.4), sharex="row", sharey="row")
    for column, corner in enumerate(CORNERS):
        inputs, codes, ovf = model_sweep(corner)
        dnl, inl = linearity.profile(inputs, codes, ovf)
        top = axes[0, column]
        top.step(inputs * 1e9, np.where(ovf, 32, codes), where="post", color=STYLE[corner])
        top.plot([0, 32], [0, 32], color="0.6", linewidth=0.8)
        top.set_title(corner)
        top.set_xlabel("iin (nA)")
        bottom = axes[1, column]
        bottom.plot(np.arange(1, 31), dnl, "o-", markersize=3, label="DNL, codes 1 to 30")
        bottom.plot(np.arange(1, 32), inl, "s-", markersize=3, label="INL, transitions 1 to 31")
        bottom.axhline(0.5, color="0.6", linewidth=0.8, linestyle="--")
        bottom.axhline(-0.5, color="0.6", linewidth=0.8, linestyle="--")
        bottom.set_xlabel("code")
    axes[0, 0].set_ylabel("code (32 = ovf)")
    axes[1, 0].set_ylabel("LSB")
    axes[1, 0].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"model, 0 to 32 nA in 0.1 nA steps, trim {blocks.trim_code()}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def ratio_plot(path):
    measured = Figures(CHARACTERIZATION)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        points = measured.points("convert", corner, "ratio_error_lsb")
        inputs = [float(point.split("=")[1]) * 1e9 for point in points]
        errors = [measured.get("convert", corner, "ratio_error_lsb", point) for point in points]
        axis.plot(inputs, errors, "o-", color=STYLE[corner], label=corner)
    measured.check()
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_xlabel("iin (nA)")
    axis.set_ylabel("32 T_R / T_I - 32 i_I / I_R (LSB)")
    axis.set_title(f"ratio error, extracted core, trim {blocks.trim_code()}", fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    transfer_plot(os.path.join(ROOT, "doc", "model_transfer.png"))
    ratio_plot(os.path.join(ROOT, "doc", "ratio_error.png"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, ResultError, linearity.SweepError, blocks.FigureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
