"""Loop gain and phase margin from a Tian double-injection probe."""

import argparse
import math
import sys

import numpy


def read_complex(path):
    """Scale and complex columns of a wrdata file written from an AC plot."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if len(names) < 3 or len(names) % 2 == 0 or any(names[k] != names[k + 1] for k in range(1, len(names), 2)):
        raise ValueError(f"{path}: header is not a scale and complex columns: {' '.join(names)}")
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: empty, or a row does not have {len(names)} columns")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: holds nan or inf")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: frequency is not increasing")
    columns = {names[k].lower(): table[:, k] + 1j * table[:, k + 1] for k in range(1, len(names), 2)}
    return table[:, 0], columns


def tian(voltage_run, current_run, node, probe):
    """Return ratio from the two runs: voltage injection, then current injection.

    The probe is a voltage source from the driving node to the driven one, and a current
    source into the driving node.
    """
    frequency, first = voltage_run
    other, second = current_run
    if len(frequency) != len(other) or numpy.any(numpy.abs(frequency / other - 1) > 1e-9):
        raise ValueError("the two runs have different frequencies")
    for name in (node, probe):
        if name not in first or name not in second:
            raise ValueError(f"column {name} missing")
    vx1, ix1, vx2, ix2 = first[node], first[probe], second[node], second[probe]
    return frequency, -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


def margin(frequency, gain):
    """(DC gain in dB, unity-gain frequency in Hz, phase margin in degrees)."""
    magnitude = 20 * numpy.log10(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if magnitude[0] <= 0:
        raise ValueError(f"loop gain is {magnitude[0]:.1f} dB at the lowest frequency")
    below = numpy.nonzero(magnitude <= 0)[0]
    if not len(below):
        raise ValueError("loop gain never falls to 0 dB in the swept range")
    k = below[0]
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    log_f = math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1]))
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return magnitude[0], 10 ** log_f, 180 + crossing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="pairs of files: voltage-injection run, current-injection run")
    parser.add_argument("--node", default="v(amp)")
    parser.add_argument("--probe", default="i(vprobe)")
    parser.add_argument("--name", default="pm_deg")
    args = parser.parse_args(argv)
    if len(args.runs) % 2:
        parser.error("files come in pairs")
    try:
        worst = []
        for k in range(0, len(args.runs), 2):
            frequency, gain = tian(read_complex(args.runs[k]), read_complex(args.runs[k + 1]), args.node.lower(), args.probe.lower())
            dc, unity, phase = margin(frequency, gain)
            worst.append(phase)
            print(f"point {k // 2 + 1}: loop gain {dc:.1f} dB, unity gain at {unity / 1e6:.3f} MHz, phase margin {phase:.1f} deg")
    except ValueError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {min(worst):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
