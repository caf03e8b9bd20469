#!/usr/bin/env python3
import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loopgain  # noqa: E402
import measure  # noqa: E402

GAIN = 20.0
FULL_SCALE = 2.0
MODEL_CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot")
# Range 0 wake-ups, labelled by the share of full scale (pct) that the wakeup bench takes
WAKEUP_POINTS = (("1", 1e-3), ("10", 10e-3), ("50", 50e-3), ("100", 100e-3))
LOOP_POINTS = (("0.001", 1e-3), ("0.05", 50e-3), ("0.1", 100e-3))
NOISE_BAND = (10.0, 100e3)
REJECTION_BAND = (10.0, 10e6)
PNG_LIMIT = 200_000
DPI = 100

# Wake-up is timed exactly as the wakeup_sweep bench times it
EN_LEVEL = 0.5
SETTLE_BAND = 0.005
FINAL_WINDOW = 1e-6
MIN_FINAL = 0.01


class DatasheetError(Exception):
    pass


# INPUT FILES

def read_linearity(path):
    try:
        with open(path, newline="") as handle:
            rows = [(number, row) for number, row in enumerate(csv.reader(handle), 1) if row]
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if not rows or [name.strip() for name in rows[0][1]] != ["vsense_v", "vout_v"]:
        raise DatasheetError(f"{path}: header is not vsense_v,vout_v")
    if len(rows) < 4:
        raise DatasheetError(f"{path}: fewer than three data rows")
    for number, row in rows[1:]:
        if len(row) != 2:
            raise DatasheetError(f"{path}:{number}: {len(row)} values, need two")
    try:
        table = np.array([[float(field) for field in row] for _, row in rows[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: a value is not a number")
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: holds nan or inf")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: vsense_v is not increasing")
    return table[:, 0], table[:, 1]


def read_columns(path, names):
    try:
        scale, columns = measure.read_wrdata(path, names)
    except measure.MeasureError as error:
        raise DatasheetError(str(error))
    return scale, columns


def read_netlist(folder):
    return read_netlist_file(Path(folder) / "cells.spice")


def read_netlist_file(path):
    """Which cells of a run were extracted, from the cells that signoff handed its deck."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    kinds = []
    for cell in ("ks_core", "ks_bias"):
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
            raise DatasheetError(f"{path}: no subcircuit {cell}")
        extracted = re.search(rf"^\*\s*{cell}, extracted by", text, re.M | re.I)
        kinds.append(f"{cell} {'extracted' if extracted else 'schematic'}")
    return "transistors, " + ", ".join(kinds)


def one_netlist(folders):
    kinds = {read_netlist(folder) for folder in folders}
    if len(kinds) != 1:
        raise DatasheetError(f"runs mix netlists: {'; '.join(sorted(kinds))}")
    return kinds.pop()


# COMPUTATIONS

def gain_error_pct(vsense, vout):
    return 100 * (vout - GAIN * vsense) / FULL_SCALE


def nonlinearity_pct(vsense, vout):
    """Residual from the least-squares line over the whole sweep, and its peak, in %FS."""
    try:
        peak, slope = measure.line_fit(vsense, vout, vsense.min(), vsense.max(), FULL_SCALE)
    except measure.MeasureError as error:
        raise DatasheetError(str(error))
    residual = vout - vout.mean() - slope * (vsense - vsense.mean())
    return 100 * residual / FULL_SCALE, peak


def integrated_noise(frequency, density, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(keep) < 2 or frequency[keep][0] > low * 1.001 or frequency[keep][-1] < high * 0.999:
        raise DatasheetError(f"noise record does not span {low:g} to {high:g} Hz")
    f, power = frequency[keep], density[keep] ** 2
    return math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f)))


def wakeup(path):
    time, (vout, enable) = read_columns(path, ["v(vout)", "v(enn)"])
    try:
        start = measure.rising_crossing(time, enable, EN_LEVEL)
        final = measure.window_mean(time, vout, FINAL_WINDOW)
        if abs(final) < MIN_FINAL:
            raise measure.MeasureError(f"final value {final:.6g} V is below the floor {MIN_FINAL} V")
        delay = measure.settle_time(time, vout, start, SETTLE_BAND, FINAL_WINDOW)
    except measure.MeasureError as error:
        raise DatasheetError(f"{path}: {error}")
    return time - start, vout, delay


def loop_gain(folder, point):
    files = [Path(folder) / f"stability_{kind}_{point}.txt" for kind in "vi"]
    try:
        frequency, gain = loopgain.tian(*(loopgain.read_complex(path) for path in files), "v(amp)", "i(vprobe)")
        dc, unity, phase = loopgain.margin(frequency, gain)
    except ValueError as error:
        raise DatasheetError(f"{files[0]}: {error}")
    return frequency, gain, dc, unity, phase


# LOADING

def wakeup_folder(base, corner, label):
    found = []
    for folder in sorted(Path(base).glob(f"{corner}_*")):
        share = re.search(r"(?:^|_)pct_([0-9.]+)(?:_|$)", folder.name[len(corner):])
        if folder.is_dir() and share and float(share[1]) == float(label):
            found.append(folder)
    if len(found) != 1:
        raise DatasheetError(f"{base}: {len(found)} run folders for {corner} at {label} % of full scale, need one")
    return found[0]


def load_gain_error(args):
    if not args.window_netlist:
        raise DatasheetError("--window-netlist must say what the transistor window was simulated on")
    model = {}
    for corner in MODEL_CORNERS:
        vsense, vout = read_linearity(Path(args.model) / f"linearity_{corner}.csv")
        model[corner] = (vsense, gain_error_pct(vsense, vout), *nonlinearity_pct(vsense, vout))
    vsense, vout = read_linearity(Path(args.model) / "linearity_window_tt.csv")
    return model, (vsense, gain_error_pct(vsense, vout))


def load_wakeup(args):
    records, folders = {}, []
    for corner in args.wakeup_corners:
        for label, value in WAKEUP_POINTS:
            folder = wakeup_folder(args.wakeup, corner, label)
            folders.append(folder)
            records[corner, value] = wakeup(folder / "wakeup.txt")
    return records, one_netlist(folders)


def load_loop_gain(args):
    loops = {value: loop_gain(args.stability, point) for point, value in LOOP_POINTS}
    return loops, read_netlist(args.stability)


def load_rejection(args):
    path = Path(args.rejection) / "rejection_sweep.txt"
    frequency, (rejection,) = read_columns(path, ["rejection_db"])
    low, high = REJECTION_BAND
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise DatasheetError(f"{path}: record does not span {low:g} to {high:g} Hz")
    return frequency, rejection, read_netlist(args.rejection)


def load_noise(args):
    path = Path(args.noise) / "noise_density.txt"
    frequency, (density,) = read_columns(path, ["inoise_spectrum"])
    if np.any(density <= 0):
        raise DatasheetError(f"{path}: a density is not positive")
    return frequency, density, integrated_noise(frequency, density), read_netlist(args.noise)


# FIGURES

def footer(figure, source, kind):
    figure.text(0.01, 0.012, f"Generated by tools/plot_datasheet.py from {source}\n{kind}",
                fontsize=6, color="0.35", va="bottom")


def vsense_label(value):
    return f"{value * 1e3:g} mV"


def plot_gain_error(data, args, summary):
    model, (window_vsense, window_error) = data
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner, (vsense, error, residual, peak) in model.items():
        top.plot(vsense * 1e3, error, label=corner)
        bottom.plot(vsense * 1e3, residual, label=f"{corner}, peak {peak:.2g} %FS")
        summary.append(f"model {corner}: gain error {error.min():.4g} to {error.max():.4g} %FS, nonlinearity {peak:.3g} %FS")
    top.plot(window_vsense * 1e3, window_error, "k.", label="transistors, tt")
    summary.append(f"window tt: gain error {window_error.min():.4g} to {window_error.max():.4g} %FS")
    top.set_ylabel("Gain error (%FS)")
    bottom.set_ylabel("Nonlinearity (%FS)")
    bottom.set_xlabel("Vsense (mV)")
    top.legend(fontsize=7)
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.subplots_adjust(left=0.15, bottom=0.16, top=0.97, hspace=0.08)
    footer(figure, f"{args.model} (linearity_CORNER.csv and linearity_window_tt.csv)",
           f"Curves: Python model. Dots: {args.window_netlist}.")
    return figure


def plot_wakeup(data, args, summary):
    records, kind = data
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.6))
    corner = args.wakeup_corners[0]
    for _, value in WAKEUP_POINTS:
        time, vout, _ = records[corner, value]
        later = time >= -1e-6
        left.plot(time[later] * 1e6, vout[later], label=vsense_label(value))
    left.set_xlim(-1, 12)
    left.set_xlabel(f"Time from EN (us), {corner}")
    left.set_ylabel("VOUT (V)")
    left.legend(fontsize=7, loc="center right")
    for name in args.wakeup_corners:
        delays = [records[name, value][2] * 1e6 for _, value in WAKEUP_POINTS]
        right.plot([value * 1e3 for _, value in WAKEUP_POINTS], delays, "o-", label=name)
        summary.append(f"wake-up {name}: " + ", ".join(
            f"{vsense_label(value)} {delay:.3g} us" for (_, value), delay in zip(WAKEUP_POINTS, delays)))
    right.set_xscale("log")
    right.set_xlabel("Vsense (mV)")
    right.set_ylabel("Wake-up to 0.5 % (us)")
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
    figure.subplots_adjust(bottom=0.24, top=0.96, wspace=0.3)
    footer(figure, args.wakeup, kind)
    return figure


def plot_loop_gain(data, args, summary):
    loops, kind = data
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for value, (frequency, gain, dc, unity, phase) in loops.items():
        label = f"{vsense_label(value)}, PM {phase:.1f} deg at {unity / 1e6:.2f} MHz"
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
        summary.append(f"loop {vsense_label(value)}: {dc:.1f} dB at DC, unity gain {unity / 1e6:.3f} MHz, phase margin {phase:.1f} deg")
    top.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("Loop gain (dB)")
    bottom.set_ylabel("Loop phase (deg)")
    bottom.set_xlabel("Frequency (Hz), tt")
    top.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    figure.subplots_adjust(bottom=0.16, top=0.97, hspace=0.08)
    footer(figure, args.stability, kind)
    return figure


def plot_rejection(data, args, summary):
    frequency, rejection, kind = data
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.semilogx(frequency, rejection)
    axis.set_xlabel("Ripple frequency (Hz), tt, 50 mV")
    axis.set_ylabel("Rail rejection, input-referred (dB)")
    axis.grid(True, which="both", alpha=0.3)
    figure.subplots_adjust(bottom=0.24, top=0.96)
    footer(figure, args.rejection, kind)
    at = float(np.interp(math.log10(1e5), np.log10(frequency), rejection))
    summary.append(f"rejection: {rejection[0]:.1f} dB at {frequency[0]:g} Hz, {at:.1f} dB at 100 kHz, {rejection[-1]:.1f} dB at {frequency[-1]:g} Hz")
    return figure


def minor_label(value, _):
    return f"{value:g}" if value > 0 and f"{value:.0e}"[0] in "235" else ""


def plot_noise(data, args, summary):
    frequency, density, total, kind = data
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.loglog(frequency, density * 1e9, label=f"{total * 1e6:.2f} uVrms from 10 Hz to 100 kHz")
    axis.set_xlabel("Frequency (Hz), tt, 50 mV")
    axis.set_ylabel("Input noise (nV/rtHz)")
    axis.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.FuncFormatter(minor_label))
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.3)
    figure.subplots_adjust(bottom=0.24, top=0.96)
    footer(figure, args.noise, kind + ", from .noise")
    summary.append(f"noise: {density[0] * 1e9:.1f} nV/rtHz at {frequency[0]:g} Hz, {density[-1] * 1e9:.1f} nV/rtHz at {frequency[-1]:g} Hz, {total * 1e6:.3f} uVrms")
    return figure


PLOTS = {
    "gain_error": (load_gain_error, plot_gain_error),
    "wakeup": (load_wakeup, plot_wakeup),
    "loop_gain": (load_loop_gain, plot_loop_gain),
    "rejection": (load_rejection, plot_rejection),
    "noise": (load_noise, plot_noise),
}


def render(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return buffer.getvalue()


# COMMAND LINE

def plot_names(text):
    names = text.split(",")
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise argparse.ArgumentTypeError(f"no figure {', '.join(unknown)}, only {', '.join(PLOTS)}")
    return names


def parser():
    top = argparse.ArgumentParser(prog="plot_datasheet")
    top.add_argument("--model", default="build/model")
    top.add_argument("--window-netlist", help="what the model run's transistor window was simulated on")
    top.add_argument("--wakeup", default="build/signoff/wakeup_sweep/spec/wakeup_sweep")
    top.add_argument("--wakeup-corners", type=lambda text: text.split(","), default=["tt", "ss_cold"])
    top.add_argument("--stability", default="build/signoff/datasheet_stability/spec/stability/tt")
    top.add_argument("--rejection", default="build/signoff/datasheet_rejection/spec/rejection_sweep/tt")
    top.add_argument("--noise", default="build/signoff/datasheet_noise/spec/noise_density/tt")
    top.add_argument("--out", default="doc")
    top.add_argument("--only", type=plot_names, default=list(PLOTS), help="figures to draw, comma-separated")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    summary = []
    try:
        data = {name: PLOTS[name][0](args) for name in args.only}
        images = {name: render(PLOTS[name][1](data[name], args, summary)) for name in args.only}
        for name, image in images.items():
            if len(image) >= PNG_LIMIT:
                raise DatasheetError(f"datasheet_{name}.png would be {len(image)} bytes, limit {PNG_LIMIT}")
    except DatasheetError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    # Nothing is written until every figure has been drawn, so a bad input leaves the old set whole.
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, image in images.items():
        (out / f"datasheet_{name}.png").write_bytes(image)
    for line in summary:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
