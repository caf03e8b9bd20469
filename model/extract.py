"""Model parameters from the block decks' output files."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

from loopgain import read_complex  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

AMPLIFIER_POINTS = ("0.001", "0.01", "0.05", "0.1")
OUTPUT_POLE_BAND = (10e3, 1e6)
NO_POLE_HZ = 1e12
FULL_SCALE_POINT = 0.1


class ExtractError(Exception):
    pass


def _read_real(path, names):
    try:
        return read_wrdata(path, names)
    except MeasureError as error:
        raise ExtractError(str(error)) from None


def _read_complex(path, names):
    try:
        frequency, columns = read_complex(path)
    except ValueError as error:
        raise ExtractError(str(error)) from None
    missing = [name for name in names if name not in columns]
    if missing:
        raise ExtractError(f"{path}: no column {', '.join(missing)}")
    return frequency, [columns[name] for name in names]


# DC TRANSFER

def dc_sweep(folder, vdd):
    """Loop-device curve, R1, R2's V-I curve and the offset at full scale from core_dc."""
    try:
        vsense, columns = read_wrdata(os.path.join(folder, "dc_sweep.txt"),
                                      ["i(vrsp)", "v(xcore.sense)", "v(amp)", "v(vout)"], either_direction=True)
    except MeasureError as error:
        raise ExtractError(str(error)) from None
    order = np.argsort(vsense)
    vsense = vsense[order]
    current, node_sense, gate, output = (column[order] for column in columns)
    if not np.any(np.isclose(vsense, FULL_SCALE_POINT, rtol=1e-9)):
        raise ExtractError(f"core_dc: no point at {FULL_SCALE_POINT * 1e3:g} mV")
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise ExtractError("core_dc: the R1 current does not rise with the shunt voltage")

    error = node_sense - (vdd - vsense)
    full = int(np.argmin(np.abs(vsense - FULL_SCALE_POINT)))
    r1 = (vsense[full] - error[full]) / current[full]
    return {
        "r1_ohm": float(r1),
        "vos_v": float(error[full]),
        "vos_at_v": FULL_SCALE_POINT,
        "loop_device": {"current_a": current.tolist(), "vsg_v": (node_sense - gate).tolist()},
        "output_curve": {"current_a": current.tolist(), "vout_v": output.tolist()},
    }


# AMPLIFIER AND OUTPUT POLE

def amplifier_poles(frequency, gain, loop):
    """A0, first pole and second pole of the amplifier from its response.

    p1 is the -3 dB frequency of A. p2 comes from the phase of A beyond 90 degrees at the loop's
    unity-gain frequency; where Rz leaves no such excess, p2 is NO_POLE_HZ.
    """
    magnitude = np.abs(gain)
    a0 = magnitude[0]
    if np.abs(np.angle(gain[0], deg=True)) > 1:
        raise ExtractError(f"amplifier phase is {np.angle(gain[0], deg=True):.1f} deg at {frequency[0]:g} Hz, not flat")
    below = np.nonzero(magnitude < a0 / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise ExtractError("amplifier gain never falls 3 dB")
    k = below[0]
    p1 = _cross_log(frequency[k - 1], frequency[k], magnitude[k - 1], magnitude[k], a0 / math.sqrt(2))

    unity = np.nonzero(np.abs(loop) < 1)[0]
    if not len(unity) or unity[0] == 0:
        raise ExtractError("loop gain never falls to 1")
    k = unity[0]
    crossover = _cross_log(frequency[k - 1], frequency[k], abs(loop[k - 1]), abs(loop[k]), 1.0)
    phase = np.interp(np.log(crossover), np.log(frequency), np.unwrap(np.angle(gain)))
    excess = -phase - math.atan(crossover / p1)
    p2 = crossover / math.tan(excess) if excess > math.radians(0.5) else NO_POLE_HZ
    return float(a0), float(p1), float(p2)


def _cross_log(f0, f1, y0, y1, level):
    share = (math.log(y0) - math.log(level)) / (math.log(y0) - math.log(y1))
    return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))


def loop_decks(folder):
    """A0 and poles at each point, and the VOUT load from the 50 mV point."""
    result = {"vsense_v": [], "a0": [], "p1_hz": [], "p2_hz": []}
    c_out = None
    for point in AMPLIFIER_POINTS:
        frequency, (amp, gate, node_sense, output, current) = _read_complex(
            os.path.join(folder, f"loop_{point}.txt"), ["v(amp)", "v(gate)", "v(xcore.sense)", "v(vout)", "i(vrsp)"])
        gain = -amp / node_sense
        loop = -amp / gate
        a0, p1, p2 = amplifier_poles(frequency, gain, loop)
        for key, value in zip(("vsense_v", "a0", "p1_hz", "p2_hz"), (float(point), a0, p1, p2)):
            result[key].append(value)
        if point == "0.05":
            c_out = output_load(frequency, output / current)
    return result, c_out


def output_load(frequency, impedance):
    """Capacitance at VOUT from Im(1/Z) / (2 pi f) over the band where the pole shows."""
    keep = (frequency >= OUTPUT_POLE_BAND[0]) & (frequency <= OUTPUT_POLE_BAND[1])
    if np.count_nonzero(keep) < 3:
        raise ExtractError("too few points in the output pole's band")
    capacitance = np.imag(1 / impedance[keep]) / (2 * math.pi * frequency[keep])
    if np.any(capacitance <= 0):
        raise ExtractError("VOUT does not look capacitive")
    return float(np.median(capacitance))


# RAIL

def rail_decks(folder):
    tables, frequency = [], None
    for point in AMPLIFIER_POINTS:
        scale, (output,) = _read_complex(os.path.join(folder, f"rail_{point}.txt"), ["v(vout)"])
        if frequency is not None and (len(scale) != len(frequency) or np.any(np.abs(scale / frequency - 1) > 1e-9)):
            raise ExtractError(f"rail_{point}.txt: frequencies differ from the other points")
        frequency = scale
        tables.append([[float(value.real), float(value.imag)] for value in output])
    vrail, (output,) = _read_real(os.path.join(folder, "dc_rail.txt"), ["v(vout)"])
    return (
        {"vsense_v": [float(point) for point in AMPLIFIER_POINTS], "frequency_hz": frequency.tolist(), "vout_per_v": tables},
        {"vrail_v": vrail.tolist(), "vout_v": output.tolist()},
    )


# NOISE

def noise_deck(folder):
    frequency, (density,) = _read_real(os.path.join(folder, "noise.txt"), ["inoise_spectrum"])
    return {"frequency_hz": frequency.tolist(), "density_v": density.tolist()}


def parameters(folder, corner, vdd):
    record = {"corner": corner, "vdd_v": vdd}
    record.update(dc_sweep(folder, vdd))
    record["amplifier"], record["c_out_f"] = loop_decks(folder)
    record["rail"], record["rail_dc"] = rail_decks(folder)
    record["noise"] = noise_deck(folder)
    return record
