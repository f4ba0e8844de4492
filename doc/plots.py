#!/usr/bin/env python3
# ==========================================================================================
# plots.py  datasheet plots from the ring and loop runs
# ==========================================================================================
"""Writes doc/tuning_tt.png and doc/lock_tt.png from the runs of make ring and make loop at
the typical corner, or from the CSV and settling folder given, and with --noise only
doc/phase_noise_ss.png from a noise bench CSV. The PNG files are generated and committed
with this script."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import loop_settling, spicelib  # noqa: E402
from model import measure, plan  # noqa: E402

RING = ROOT / "build" / "work" / "vco_ring" / "tt_27C" / "ring_tuning.csv"
SETTLING = ROOT / "build" / "work" / "loop" / "tt_27C" / "settling"
SETTLING_COLUMNS = ["ref", "fb", "vctrl", "nc1", "vreg", "wck", "divrstb_s", "gear_s", "lock_s", "err_s"]


def tuning(path, run):
    table = np.genfromtxt(path, delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    vdd = 0.70
    volts = [plan.VLO_RATIO * vdd, plan.VPRESET_RATIO * vdd, plan.VHI_RATIO * vdd]
    for code in range(0, 32, 1):
        row = table[table["code"] == code][0]
        axis.plot(volts, [row["f_vlo_hz"] / 1e9, row["f_vpreset_hz"] / 1e9, row["f_vhi_hz"] / 1e9],
                  color=plt.cm.viridis(code / 31), linewidth=0.8)
    axis.axhspan(3.5, 6.0, color="0.9", zorder=0)
    axis.axvline(volts[1], color="0.5", linestyle=":")
    axis.set_xlabel("VCTRL at the ldo input (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Ring tuning, codes 0 to 31, tt 27 °C\n(schematic, {run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_tt.png")


def lock(folder, run):
    settle = spicelib.read_wrdata(Path(folder) / "settling.txt", SETTLING_COLUMNS)
    half = 0.35
    ref = measure.edge_times(settle["time"], settle["ref"], half)
    fb = measure.edge_times(settle["time"], settle["fb"], half)
    times, errors = measure.nearest_phase_error(ref[ref > loop_settling.settle_release()], fb)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(settle["time"] * 1e9, settle["vctrl"], linewidth=0.8)
    top.set_ylabel("VCTRL (V)")
    top.set_title("Lock from the preset, N = 24, tt 27 °C, loop bench settling run\n"
                  f"(behavioural ring and dividers, the rest schematic; {run})", fontsize=8)
    bottom.plot(times * 1e9, errors * 1e12, marker=".", markersize=2, linewidth=0.6)
    bottom.axhspan(-10, 10, color="0.9", zorder=0)
    low, high = float(np.min(errors)) * 1e12, float(np.max(errors)) * 1e12
    bottom.set_ylim(low - 0.1 * (high - low) - 20, high + 0.1 * (high - low) + 20)
    for axis in (top, bottom):
        axis.axvline((loop_settling.settle_release() + plan.GEAR_NS * 1e-9) * 1e9, color="0.5", linestyle=":",
                     linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("FB - REF (ps)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_tt.png")


def phase_noise(path, point, run):
    table = np.genfromtxt(path, delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=(6, 4.2), dpi=90)
    frequency = table["frequency_hz"]
    for name in table.dtype.names[2:]:
        axis.semilogx(frequency, table[name], linewidth=0.9, label=name)
    axis.semilogx(frequency, table["total"], color="black", linewidth=1.4, label="total")
    axis.set_xlim(frequency[0], frequency[-1])
    low = np.floor(np.min(table["total"]) / 10) * 10 - 40
    axis.set_ylim(low, np.ceil(np.max(table["total"]) / 10) * 10 + 5)
    axis.grid(True, which="both", color="0.9", linewidth=0.5)
    axis.legend(fontsize=7, ncol=2)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Output phase noise by source, {point}\n"
                   f"estimate from schematic ISF and .noise through the sampled model\n({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "phase_noise_ss.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--ring", default=RING)
    parser.add_argument("--settling", default=SETTLING)
    parser.add_argument("--run", default="make ring and make loop, CORNER=tt")
    parser.add_argument("--noise", help="noise bench CSV; draws only the phase-noise plot")
    parser.add_argument("--point", default="ss 125 °C, N = 24")
    arguments = parser.parse_args()
    if arguments.noise:
        phase_noise(arguments.noise, arguments.point, arguments.run)
    else:
        tuning(arguments.ring, arguments.run)
        lock(arguments.settling, arguments.run)
