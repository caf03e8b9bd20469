#!/usr/bin/env python3
"""Kokum-Shunt channel model, with every parameter taken from block decks at one corner."""

import argparse
import json
import math
import sys

import numpy as np

GAIN = 20.0
FULL_SCALE = 2.0
NOISE_BAND = (10.0, 100e3)


class ModelError(Exception):
    pass


# PARAMETERS

def _array(record, key, where, length=None, positive=False, increasing=False):
    if key not in record:
        raise ModelError(f"{where}: no {key}")
    try:
        values = np.array(record[key], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {key} is not a list of numbers") from None
    if values.ndim != 1 or len(values) < 2:
        raise ModelError(f"{where}: {key} needs two values or more")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{where}: {key} holds nan or inf")
    if length is not None and len(values) != length:
        raise ModelError(f"{where}: {key} has {len(values)} values, not {length}")
    if positive and np.any(values <= 0):
        raise ModelError(f"{where}: {key} must be positive")
    if increasing and np.any(np.diff(values) <= 0):
        raise ModelError(f"{where}: {key} is not increasing")
    return values


def _complex(record, key, where, length):
    if key not in record:
        raise ModelError(f"{where}: no {key}")
    try:
        pairs = np.array(record[key], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {key} is not a list of [real, imaginary] pairs") from None
    if pairs.shape != (length, 2) or not np.all(np.isfinite(pairs)):
        raise ModelError(f"{where}: {key} is not {length} finite [real, imaginary] pairs")
    return pairs[:, 0] + 1j * pairs[:, 1]


def _number(record, key, where, positive=False):
    if key not in record:
        raise ModelError(f"{where}: no {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is not a finite number")
    if positive and value <= 0:
        raise ModelError(f"{where}: {key} must be positive")
    return float(value)


class Parameters:
    """The block figures at one corner, as written by model/extract.py."""

    def __init__(self, record):
        if not isinstance(record, dict):
            raise ModelError("parameters are not a JSON object")
        self.corner = str(record.get("corner", "?"))
        self.vdd = _number(record, "vdd_v", "parameters", positive=True)
        self.r1 = _number(record, "r1_ohm", "parameters", positive=True)
        self.vos = _number(record, "vos_v", "parameters")
        self.vos_at = _number(record, "vos_at_v", "parameters", positive=True)
        self.c_out = _number(record, "c_out_f", "parameters", positive=True)

        output = record.get("output_curve", {})
        self.output_current = _array(output, "current_a", "output_curve", positive=True, increasing=True)
        self.output_voltage = _array(output, "vout_v", "output_curve", len(self.output_current), positive=True, increasing=True)

        device = record.get("loop_device", {})
        self.device_current = _array(device, "current_a", "loop_device", positive=True, increasing=True)
        self.device_vsg = _array(device, "vsg_v", "loop_device", len(self.device_current), positive=True, increasing=True)

        amplifier = record.get("amplifier", {})
        self.amp_vsense = _array(amplifier, "vsense_v", "amplifier", positive=True, increasing=True)
        count = len(self.amp_vsense)
        self.a0 = _array(amplifier, "a0", "amplifier", count, positive=True)
        self.p1 = _array(amplifier, "p1_hz", "amplifier", count, positive=True)
        self.p2 = _array(amplifier, "p2_hz", "amplifier", count, positive=True)

        rail_dc = record.get("rail_dc", {})
        self.rail_points = _array(rail_dc, "vrail_v", "rail_dc", positive=True, increasing=True)
        self.rail_vout = _array(rail_dc, "vout_v", "rail_dc", len(self.rail_points), positive=True)

        rail = record.get("rail", {})
        self.rail_vsense = _array(rail, "vsense_v", "rail", positive=True, increasing=True)
        self.rail_frequency = _array(rail, "frequency_hz", "rail", positive=True, increasing=True)
        tables = rail.get("vout_per_v")
        if not isinstance(tables, list) or len(tables) != len(self.rail_vsense):
            raise ModelError(f"rail: vout_per_v needs one table for each of {len(self.rail_vsense)} points")
        self.rail_transfer = np.array([_complex({"t": table}, "t", "rail: vout_per_v", len(self.rail_frequency))
                                       for table in tables])

        noise = record.get("noise", {})
        self.noise_frequency = _array(noise, "frequency_hz", "noise", positive=True, increasing=True)
        self.noise_density = _array(noise, "density_v", "noise", len(self.noise_frequency), positive=True)


def load(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    return Parameters(record)


# LOOP DEVICE

def transconductance(p, current):
    """gm of MP_L at a drain current, from the slope of its VSG against current."""
    log_current = np.log(p.device_current)
    slope = np.gradient(p.device_vsg, log_current)
    # gm = I / (dVSG / dln I); below the table the device stays in weak inversion
    local = np.interp(np.log(np.maximum(current, 1e-30)), log_current, slope)
    return np.asarray(current) / local


def feedback_factor(p, current):
    """B, from the gate of MP_L to SENSE: gm R1 / (1 + gm R1), gm of MP_L with its force switch."""
    gm_r1 = transconductance(p, current) * p.r1
    return gm_r1 / (1 + gm_r1)


# AMPLIFIER

def amplifier_gain(p, vsense):
    """A0 between the measured points, linear in dB against log Vsense, held at the ends."""
    where = np.log(np.clip(vsense, p.amp_vsense[0], p.amp_vsense[-1]))
    return 10 ** np.interp(where, np.log(p.amp_vsense), np.log10(p.a0))


def loop_gain(p, vsense):
    """T = A0 B at the operating point that Vsense sets."""
    return amplifier_gain(p, vsense) * feedback_factor(p, np.maximum(vsense, 0) / p.r1)


def loop_error(p, vsense):
    """Input error from the finite loop gain, against the error at the offset's own point.

    de/dVsense = 1/T, so e(Vs) - e(Vos point) = -integral from Vs to that point of dv / T(v).
    """
    vsense = np.asarray(vsense, dtype=float)
    low = max(1e-9, min(np.min(vsense), p.vos_at) / 10)
    high = max(np.max(vsense), p.vos_at)
    grid = np.unique(np.concatenate([np.geomspace(low, high, 4000), [p.vos_at]]))
    inverse = 1 / loop_gain(p, grid)
    integral = np.concatenate([[0], np.cumsum(np.diff(grid) * (inverse[1:] + inverse[:-1]) / 2)])
    at_offset = np.interp(p.vos_at, grid, integral)
    return np.interp(np.maximum(vsense, low), grid, integral) - at_offset


# RAIL

def rail_shift(p, vrail):
    """Output shift from the corner's own rail, on the block's DC rail sweep at 50 mV."""
    vrail = np.asarray(vrail, dtype=float)
    if np.any(vrail < p.rail_points[0] - 1e-9) or np.any(vrail > p.rail_points[-1] + 1e-9):
        raise ModelError(f"rail outside the swept {p.rail_points[0]:g} to {p.rail_points[-1]:g} V")
    return np.interp(vrail, p.rail_points, p.rail_vout) - np.interp(p.vdd, p.rail_points, p.rail_vout)


def rail_transfer(p, vsense, frequency):
    """VOUT per volt of rail ripple, between the measured shunt voltages and frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < p.rail_frequency[0]) or np.any(frequency > p.rail_frequency[-1]):
        raise ModelError(f"rail transfer asked outside {p.rail_frequency[0]:g} to {p.rail_frequency[-1]:g} Hz")
    where = np.log(frequency)
    grid = np.log(p.rail_frequency)
    curves = []
    for table in p.rail_transfer:
        magnitude = np.interp(where, grid, np.log(np.abs(table)))
        phase = np.interp(where, grid, np.unwrap(np.angle(table)))
        curves.append(np.exp(magnitude + 1j * phase))
    curves = np.array(curves)
    position = np.clip(np.log(max(vsense, p.rail_vsense[0])), np.log(p.rail_vsense[0]), np.log(p.rail_vsense[-1]))
    index = min(np.searchsorted(np.log(p.rail_vsense), position, side="right") - 1, len(p.rail_vsense) - 2)
    share = (position - np.log(p.rail_vsense[index])) / (np.log(p.rail_vsense[index + 1]) - np.log(p.rail_vsense[index]))
    return (1 - share) * curves[index] + share * curves[index + 1]


def rejection_db(p, vsense, frequency):
    """Rail rejection referred to the input by the nominal gain, as the benches print it."""
    return -20 * np.log10(np.abs(rail_transfer(p, vsense, frequency)) / GAIN)


# TRANSFER

def output_voltage(p, current):
    """VOUT for an MP_L drain current, on R2's own V-I curve (rppd falls with its voltage)."""
    current = np.asarray(current, dtype=float)
    low = p.output_voltage[0] / p.output_current[0]
    high = p.output_voltage[-1] / p.output_current[-1]
    inside = np.interp(current, p.output_current, p.output_voltage)
    inside = np.where(current < p.output_current[0], current * low, inside)
    return np.where(current > p.output_current[-1], current * high, inside)


def loop_current(p, vsense):
    """MP_L current, (Vsense - Vos - e) / R1, with e from the loop gain."""
    vsense = np.asarray(vsense, dtype=float)
    error = loop_error(p, vsense)
    return np.maximum(vsense - p.vos - error, 0) / p.r1


def vout(p, vsense, vrail=None):
    """Vout = R2 (Vsense - Vos - e) / R1, plus the rail's shift from the corner's rail."""
    result = output_voltage(p, loop_current(p, vsense))
    if vrail is not None:
        result = result + rail_shift(p, vrail)
    return result


# DYNAMICS

def closed_loop(p, vsense, frequency):
    """VOUT over Vsense: G T / (1 + T), then the output pole of R2 and the VOUT load."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(np.log(p.amp_vsense / vsense))))
    if abs(p.amp_vsense[index] / vsense - 1) > 1e-6:
        raise ModelError(f"no amplifier poles at {vsense * 1e3:g} mV")
    current = float(loop_current(p, vsense))
    ratio = 1j * frequency
    amplifier = p.a0[index] / ((1 + ratio / p.p1[index]) * (1 + ratio / p.p2[index]))
    loop = amplifier * feedback_factor(p, current)
    r2 = float(output_voltage(p, current)) / current
    return r2 / p.r1 * loop / (1 + loop) / (1 + 2j * math.pi * frequency * r2 * p.c_out)


def bandwidth(p, vsense):
    """-3 dB frequency of the closed loop and output pole."""
    frequency = np.geomspace(1.0, 1e9, 2001)
    response = np.abs(closed_loop(p, vsense, frequency))
    relative = response / response[0]
    below = np.nonzero(relative < 1 / math.sqrt(2))[0]
    if not len(below):
        raise ModelError("the model's response stays within 3 dB up to 1 GHz")
    k = below[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = relative[k - 1], relative[k]
    return float(np.exp(x0 + (1 / math.sqrt(2) - y0) * (x1 - x0) / (y1 - y0)))


# NOISE

def noise_rms(p, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """Input noise in V rms, the density integrated over the band."""
    if low < p.noise_frequency[0] * (1 - 1e-9) or high > p.noise_frequency[-1] * (1 + 1e-9):
        raise ModelError(f"noise band {low:g} to {high:g} Hz is outside the density's range")
    keep = (p.noise_frequency >= low * (1 - 1e-9)) & (p.noise_frequency <= high * (1 + 1e-9))
    frequency, power = p.noise_frequency[keep], p.noise_density[keep] ** 2
    return float(math.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


# LOAD PROFILE

def triangle_tones(amplitude, frequency, harmonics):
    """Fourier tones of a triangle of peak amplitude that starts at its minimum at t = 0.

    Each tone is (frequency, complex amplitude c), the ripple being the sum of Re(c exp(j w t)).
    """
    tones = []
    for order in range(1, harmonics + 1, 2):
        tones.append((order * frequency, complex(-8 * amplitude / (math.pi * order) ** 2)))
    return tones


def gate_drive(p, current):
    """How far the gate sits below the rail for a loop-device current: I R1 + VSG(I).

    Below the measured currents VSG falls on in weak inversion, at the slope of the lowest points.
    """
    current = np.asarray(current, dtype=float)
    log_current = np.log(p.device_current)
    slope = (p.device_vsg[1] - p.device_vsg[0]) / (log_current[1] - log_current[0])
    where = np.log(np.maximum(current, 1e-30))
    vsg = np.where(where < log_current[0], p.device_vsg[0] + slope * (where - log_current[0]),
                   np.interp(where, log_current, p.device_vsg))
    return current * p.r1 + vsg


def transient(p, time, vsense, tones=()):
    """VOUT against time for a shunt voltage record and rail ripple tones.

    The amplifier is one pole, p1, under A0 at the present shunt voltage, and drives the gate
    against the rail. The loop device then passes the current that puts the gate there
    (gate_drive), VOUT follows it through R2 and the VOUT load, and the ripple adds through the
    rail transfer at the present shunt voltage. The gate's slewing is not modelled.
    """
    time = np.asarray(time, dtype=float)
    vsense = np.asarray(vsense, dtype=float)
    if time.shape != vsense.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ModelError("time must increase and match the shunt voltage record")

    # GATE DRIVE
    grid = np.geomspace(1e-15, 2 * max(p.device_current[-1], np.max(vsense) / p.r1), 4000)
    drive_grid = gate_drive(p, grid)
    if np.any(np.diff(drive_grid) <= 0):
        raise ModelError("gate drive does not rise with the loop-device current")
    reference = float(gate_drive(p, p.vos_at / p.r1))
    where = np.log(np.clip(vsense, p.amp_vsense[0], p.amp_vsense[-1]))
    a0 = 10 ** np.interp(where, np.log(p.amp_vsense), np.log10(p.a0))
    p1 = np.exp(np.interp(where, np.log(p.amp_vsense), np.log(p.p1)))

    # LOOP
    # At rest the drive u settles where u - u(100 mV) = A0 (Vsense - Vos - I R1), so the input
    # error is Vos plus the loop-gain term.
    current = np.empty_like(time)
    current[0] = float(loop_current(p, vsense[0]))
    drive = float(gate_drive(p, current[0]))
    # Each step relaxes the drive at the loop's own rate, 2 pi p1 (1 + A0 B), so a stiff loop
    # stays stable at any time step.
    feedback = np.gradient(grid * p.r1, drive_grid)
    for k in range(1, len(time)):
        step = time[k] - time[k - 1]
        rate = 2 * math.pi * p1[k] * (a0[k] * (vsense[k] - p.vos - current[k - 1] * p.r1) - (drive - reference))
        relax = 2 * math.pi * p1[k] * (1 + a0[k] * float(np.interp(drive, drive_grid, feedback)))
        drive += rate / relax * -math.expm1(-relax * step)
        current[k] = 0.0 if drive <= drive_grid[0] else float(np.interp(drive, drive_grid, grid))

    load = output_voltage(p, current)
    r2 = np.where(current > 0, load / np.maximum(current, 1e-30), p.output_voltage[0] / p.output_current[0])
    output = np.empty_like(time)
    output[0] = load[0]
    for k in range(1, len(time)):
        settle = math.exp(-(time[k] - time[k - 1]) / (r2[k] * p.c_out))
        output[k] = load[k] + (output[k - 1] - load[k]) * settle

    ripple = np.zeros_like(time)
    for frequency, amplitude in tones:
        levels = np.unique(np.round(vsense, 5))
        transfer = {level: rail_transfer(p, max(level, 1e-6), frequency) for level in levels}
        gain = np.array([transfer[level] for level in np.round(vsense, 5)])
        ripple += np.real(gain * amplitude * np.exp(2j * math.pi * frequency * time))
    return output + ripple


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters")
    parser.add_argument("--vsense", type=float, nargs="+", default=[0.001, 0.01, 0.05, 0.1])
    args = parser.parse_args(argv)
    try:
        p = load(args.parameters)
        for level in args.vsense:
            value = float(vout(p, level))
            print(f"vsense {level * 1e3:g} mV: vout {value:.6f} V, error {100 * (value - GAIN * level) / FULL_SCALE:+.4f} %FS")
        print(f"noise {noise_rms(p) * 1e6:.2f} uVrms")
    except ModelError as error:
        print(f"kokum_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
