#-------------------------------------------------------------------------------
# plots.py  Draws the datasheet plots from a signoff run folder
#-------------------------------------------------------------------------------
import argparse
import csv
import json
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

OUT = Path(__file__).resolve().parent / "plots"
ROOT = Path(__file__).resolve().parents[1]


def lock_transient(loop_folder, settle_folder, label):
    def cycles(folder, name):
        rows = list(csv.DictReader(open(folder / name)))
        return rows, [int(row["edge"]) for row in rows], [float(row["offset_ps"]) for row in rows]

    def fine_codes(axes, edges, rows):
        codes = axes.twinx()
        codes.step(edges, [int(row["fine"]) for row in rows], where="post", color="tab:gray", linewidth=0.8)
        codes.set_ylabel("fine code", color="tab:gray")

    lock, lock_edge, lock_offset = cycles(loop_folder, "loop_cycles.csv")
    settle, edge, offset = cycles(settle_folder, "settle_cycles.csv")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 5.5))
    top.plot(lock_edge, lock_offset, ".-", label="transistor run")
    top.plot(lock_edge, [float(row["model_ps"]) for row in lock], "--", label="model from the run's state")
    top.set_ylabel("div - ref (ps)")
    top.set_title(f"Transistor run in lock and a reference step of 16 TDC steps ({label})", fontsize=9)
    top.legend(fontsize=8, loc="lower left")
    top.grid(True)
    fine_codes(top, lock_edge, lock)
    bottom.plot(edge, offset, ".-", label="settling run")
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_xlabel("reference edge")
    bottom.set_title(f"Settling run from a 1 ns phase error, DCO and divider behavioural ({label})", fontsize=9)
    bottom.grid(True)
    fine_codes(bottom, edge, settle)
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient.png", dpi=90)


def tuning(folders, label):
    figure, axis = plt.subplots(figsize=(6, 4))
    styles = ("-", "--", ":")
    for folder, style in zip(folders, styles):
        rows = list(csv.DictReader(open(folder / "dco_bands.csv")))
        for fine in sorted({row["fine"] for row in rows}, key=int):
            picked = [row for row in rows if row["fine"] == fine]
            axis.plot([int(row["band"]) for row in picked], [float(row["mhz"]) for row in picked], style,
                      marker=".", label=f"{folder.name}, fine {fine}")
    axis.axhspan(480, 600, color="0.9")
    axis.set_xlabel("band code")
    axis.set_ylabel("DCO frequency (MHz)")
    axis.set_title(f"Band tuning curves ({label})", fontsize=9)
    axis.grid(True)
    axis.legend(fontsize=7, ncol=len(folders))
    figure.tight_layout()
    figure.savefig(OUT / "tuning.png", dpi=90)


def dvfs(folder, label):
    rows = list(csv.DictReader(open(folder / "hop_vdco.csv")))
    if len(rows) < 2:
        raise SystemExit(f"plots: {folder / 'hop_vdco.csv'} holds no waveform")
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot([float(row["time_ns"]) for row in rows], [float(row["vdco_v"]) * 1e3 for row in rows], lw=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("vdco (mV)")
    axis.set_title(f"vdco through a hop from N = 12 to 15 ({label})", fontsize=9)
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(OUT / "dvfs_vdco.png", dpi=90)


def phase_noise(recorded, label):
    sys.path.insert(0, str(ROOT))
    from loopmodel import measured, noise, run

    found = json.loads(Path(recorded).read_text())
    figures = run.run({**measured.model_parameters(found), **measured.noise_spectra(found),
                       **measured.dco_response(found["dco_response"])})
    offset = np.asarray(figures["noise_offset_hz"])
    scale = (2 * math.pi * noise.RING_NOISE_HZ) ** 2 / 2
    figure, axis = plt.subplots(figsize=(6, 4))
    total = sum(figures["noise_density_s2_hz"][name] for name in noise.RANDOM_SOURCES)
    for name in noise.RANDOM_SOURCES:
        axis.semilogx(offset, 10 * np.log10(figures["noise_density_s2_hz"][name] * scale), label=name)
    for name in noise.ESTIMATES:
        axis.semilogx(offset, 10 * np.log10(figures["noise_density_s2_hz"][name] * scale), "--",
                      label=f"{name} quantisation (not in total)")
    axis.semilogx(offset, 10 * np.log10(total * scale), "k:", linewidth=2,
                  label=f"random total, {figures['jitter_random_ps']:.1f} ps rms")
    axis.set_xlabel("offset from 600 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz), estimate")
    axis.set_title(f"Phase noise by source at 600 MHz, estimate\n{label}", fontsize=9)
    axis.grid(True, which="both", alpha=0.4)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "phase_noise.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", type=Path, help="run folder of the loop bench")
    parser.add_argument("--settle", type=Path, help="run folder of the settle bench, with --loop")
    parser.add_argument("--dco", type=Path, nargs="+", help="run folders of the dco bench, up to three corners")
    parser.add_argument("--hop", type=Path, help="run folder of the hop bench")
    parser.add_argument("--noise", type=Path, help="model_parameters.json of a model bench run")
    parser.add_argument("--label", required=True, help="the run, as named in the datasheet")
    args = parser.parse_args()
    OUT.mkdir(exist_ok=True)
    if bool(args.loop) != bool(args.settle):
        parser.error("--loop and --settle go together")
    if args.loop:
        lock_transient(args.loop, args.settle, args.label)
    if args.dco:
        tuning(args.dco, args.label)
    if args.hop:
        dvfs(args.hop, args.label)
    if args.noise:
        phase_noise(args.noise, args.label)


if __name__ == "__main__":
    main()
