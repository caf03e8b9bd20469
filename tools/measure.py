#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_wrdata(path, names, either_direction=False):
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [name.lower() for name in lines[0][1]]
    if is_number(header[0]):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} values for {len(header)} vectors")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    table = np.array(rows)

    steps = np.diff(table[:, 0])
    if not (np.all(steps > 0) or (either_direction and np.all(steps < 0))):
        order = "monotonic" if either_direction else "strictly increasing"
        raise MeasureError(f"{path}: scale {header[0]} is not {order}")

    columns = []
    for name in names:
        found = [index for index, vector in enumerate(header) if vector == name.lower()]
        if not found:
            raise MeasureError(f"{path}: no column {name} among {' '.join(header)}")
        if len(found) > 1:
            raise MeasureError(f"{path}: column {name} appears {len(found)} times")
        columns.append(table[:, found[0]])
    return table[:, 0], columns


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# SETTLING

def cross(x0, y0, x1, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def rising_crossing(time, trace, level):
    hits = np.flatnonzero((trace[:-1] < level) & (trace[1:] >= level))
    if hits.size == 0:
        raise MeasureError(f"trigger never rises through {level}")
    index = hits[0]
    return cross(time[index], trace[index], time[index + 1], trace[index + 1], level)


def window_mean(time, signal, window, end=None):
    end = time[-1] if end is None else end
    start = end - window
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / window


def settle_time(time, signal, start, band, window, magnitude=False):
    if band <= 0 or window <= 0:
        raise MeasureError("band and window must be positive")
    if not time[0] <= start < time[-1] - window:
        raise MeasureError(f"final window of {window} s does not lie after the start at {start} s")

    final = window_mean(time, signal, window)
    # Pin currents come in either sign convention, so a negative final value is flipped.
    if magnitude and final < 0:
        signal, final = -signal, -final
    if final <= 0:
        raise MeasureError(f"final value {final:.6g} is not positive, so a relative band is undefined")
    low, high = final * (1 - band), final * (1 + band)

    tail = signal[time >= time[-1] - window]
    if np.any((tail < low) | (tail > high)):
        raise MeasureError(f"not settled: the final {window} s leave the band {low:.6g} to {high:.6g}")

    # A slow creep stays inside the band over one window, so the window before must agree too.
    if time[0] > time[-1] - 2 * window:
        raise MeasureError(f"record shorter than two final windows of {window} s")
    before = window_mean(time, signal, window, end=time[-1] - window)
    if abs(before - final) > band * final / 4:
        raise MeasureError(f"still creeping: the last two windows differ by {100 * abs(before - final) / final:.3g} %")

    later = time > start
    t = np.concatenate(([start], time[later]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[later]))
    outside = np.flatnonzero((y < low) | (y > high))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = high if y[last] > high else low
    return cross(t[last], y[last], t[last + 1], y[last + 1], edge) - start


# EXCURSIONS

def excursion(time, signal, start, window, full_scale):
    if full_scale <= 0 or window <= 0:
        raise MeasureError("full scale and window must be positive")
    if not time[0] + window <= start < time[-1] - window:
        raise MeasureError(f"a window of {window} s does not fit before and after the start at {start} s")
    before = window_mean(time, signal, window, end=start)
    final = window_mean(time, signal, window)
    later = signal[time >= start]
    return before, final, later.max(), later.min()


def kick(time, signal, start, window, full_scale):
    before, final, peak, dip = excursion(time, signal, start, window, full_scale)
    beyond = max(peak - max(before, final), min(before, final) - dip, 0.0)
    return 100 * beyond / full_scale


def overshoot(time, signal, start, window, full_scale):
    _, final, peak, _ = excursion(time, signal, start, window, full_scale)
    return 100 * (peak - final) / full_scale


# LINE FIT

def line_fit(x, y, xmin, xmax, full_scale):
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    keep = (x >= xmin) & (x <= xmax)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"{np.count_nonzero(keep)} points between {xmin} and {xmax}, need 3")
    x, y = x[keep], y[keep]

    dx = x - x.mean()
    slope = dx @ (y - y.mean()) / (dx @ dx)
    residual = y - y.mean() - slope * dx
    return 100 * np.max(np.abs(residual)) / full_scale, slope


# COMMAND LINE

def figure_name(text):
    if not re.fullmatch(r"[A-Za-z_]\w*", text):
        raise argparse.ArgumentTypeError(f"bad figure name {text!r}")
    return text


def parser():
    top = argparse.ArgumentParser(prog="measure")
    commands = top.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("settle")
    settle.add_argument("--signal", required=True)
    settle.add_argument("--trigger", required=True)
    settle.add_argument("--level", type=float, required=True)
    settle.add_argument("--band", type=float, required=True)

    startup = commands.add_parser("startup")
    startup.add_argument("--signal", required=True)
    startup.add_argument("--tolerance", type=float, required=True)
    startup.add_argument("--trigger")
    startup.add_argument("--level", type=float)
    startup.add_argument("--start", type=float)

    excursions = {name: commands.add_parser(name) for name in ("kick", "overshoot")}
    for command in excursions.values():
        command.add_argument("--signal", required=True)
        command.add_argument("--trigger", required=True)
        command.add_argument("--level", type=float, required=True)
        command.add_argument("--full-scale", type=float, required=True)

    worst = commands.add_parser("worst")
    worst.add_argument("figures", nargs="+", help="lines of the form 'name = number'")
    worst.add_argument("--take", choices=("max", "min"), required=True)
    worst.add_argument("--name", type=figure_name, required=True)

    linefit = commands.add_parser("linefit")
    linefit.add_argument("--x", required=True)
    linefit.add_argument("--y", required=True)
    linefit.add_argument("--full-scale", type=float, required=True)
    linefit.add_argument("--xmin", type=float, required=True)
    linefit.add_argument("--xmax", type=float, required=True)
    linefit.add_argument("--slope-name", type=figure_name)

    for command in (settle, startup, linefit, *excursions.values()):
        command.add_argument("file")
        command.add_argument("--name", type=figure_name, required=True)
    for command in (settle, startup, *excursions.values()):
        command.add_argument("--window", type=float, required=True)
        command.add_argument("--min-final", type=float, default=0.0)
    # The floor may instead be a share of a reference trace, the ideal output of the deck.
    for command in (settle, *excursions.values()):
        command.add_argument("--reference")
        command.add_argument("--min-share", type=float)
    return top


def pick_worst(lines, take):
    values = []
    for line in lines:
        match = re.fullmatch(r"\s*[A-Za-z_]\w*\s*=\s*(\S+)\s*", line)
        if not match or not is_number(match[1]) or not math.isfinite(float(match[1])):
            raise MeasureError(f"not a figure line: {line!r}")
        values.append(float(match[1]))
    return max(values) if take == "max" else min(values)


def check_floor(time, signal, args, reference=None):
    # A circuit that never started settles too, on its leakage, so the final value has a floor.
    floor = args.min_final
    if reference is not None:
        floor = max(floor, args.min_share * abs(window_mean(time, reference, args.window)))
    final = abs(window_mean(time, signal, args.window))
    if final < floor:
        raise MeasureError(f"final value {final:.6g} is below the floor {floor:.6g}")


def read_with_reference(args, names):
    if (args.reference is None) != (args.min_share is None):
        raise MeasureError("--reference and --min-share go together")
    if args.reference is None:
        time, columns = read_wrdata(args.file, names)
        return time, columns, None
    if args.min_share <= 0:
        raise MeasureError("--min-share must be positive")
    time, columns = read_wrdata(args.file, names + [args.reference])
    return time, columns[:-1], columns[-1]


def measure(args):
    if args.command == "worst":
        return [(args.name, pick_worst(args.figures, args.take))]

    if args.command == "linefit":
        # DC sweeps may run downwards
        _, (x, y) = read_wrdata(args.file, [args.x, args.y], either_direction=True)
        inl, slope = line_fit(x, y, args.xmin, args.xmax, args.full_scale)
        figures = [(args.name, inl)]
        if args.slope_name:
            figures.append((args.slope_name, slope))
        return figures

    if args.command in ("settle", "kick", "overshoot"):
        time, (signal, trigger), reference = read_with_reference(args, [args.signal, args.trigger])
        start = rising_crossing(time, trigger, args.level)
        check_floor(time, signal, args, reference)
        if args.command == "settle":
            return [(args.name, settle_time(time, signal, start, args.band, args.window) * 1e6)]
        figure = kick if args.command == "kick" else overshoot
        return [(args.name, figure(time, signal, start, args.window, args.full_scale))]

    if (args.start is None) == (args.trigger is None) or (args.trigger is None) != (args.level is None):
        raise MeasureError("startup needs either --start or both --trigger and --level")
    if args.start is None:
        time, (signal, trigger) = read_wrdata(args.file, [args.signal, args.trigger])
        start = rising_crossing(time, trigger, args.level)
    else:
        time, (signal,) = read_wrdata(args.file, [args.signal])
        start = args.start
    check_floor(time, signal, args)
    delay = settle_time(time, signal, start, args.tolerance, args.window, magnitude=True)
    return [(args.name, delay * 1e6)]


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = measure(args)
        if not all(math.isfinite(value) for _, value in figures):
            raise MeasureError("figure is not finite")
    except MeasureError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
