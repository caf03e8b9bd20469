import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402

NS = 1e-9
TAU = 0.4e-6

# The post of bench lshift, less the file
POST = ["--signal", "v(vout)", "--trigger", "vloss", "--level", "0.5", "--band", "0.005",
        "--window", "1e-6", "--min-final", "0.1", "--name", "t_reset_us"]


def record(tmp_path, vout, vloss, name="lshift.txt"):
    time = np.arange(0, 20001) * NS
    columns = {"time": time, "v(vout)": vout(time), "vloss": vloss(time)}
    lines = ["".join(f" {column:<23}" for column in columns)]
    lines += ["".join(f" {value:<23.16e}" for value in row) for row in np.column_stack(list(columns.values()))]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def post(capsys, path):
    code = measure.main(["settle", str(path), *POST])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# VDDL falls from 5 to 6 us, so the loss trigger crosses 0.5 at 5.5 us.
def loss(time):
    return np.clip((time - 5e-6) / 1e-6, 0.0, 1.0)


# VOUT leaves gain 100 (1.0 V) at 5.8 us and decays to gain 20 (0.2 V).
def reset_output(final=0.2):
    def vout(time):
        return np.where(time < 5.8e-6, 1.0, final + (1.0 - final) * np.exp(-(time - 5.8e-6) / TAU))
    return vout


def test_reset_time_from_the_half_level_of_vddl(tmp_path, capsys):
    code, out, err = post(capsys, record(tmp_path, reset_output(), loss))
    assert code == 0, err
    match = re.fullmatch(r"t_reset_us = (\S+)\n", out)
    assert match, out
    expected = 0.3 + TAU * math.log(0.8 / (0.005 * 0.2)) * 1e6
    assert float(match[1]) == pytest.approx(expected, rel=1e-3)


def test_vddl_rising_instead_of_falling_fails(tmp_path, capsys):
    code, out, err = post(capsys, record(tmp_path, reset_output(), lambda time: 1 - loss(time)))
    assert code != 0 and out == "" and err.strip()


# The deck withholds the trigger when the channel stayed in range 1.
def test_withheld_trigger_fails(tmp_path, capsys):
    code, out, err = post(capsys, record(tmp_path, lambda time: np.ones_like(time), lambda time: 0 * time))
    assert code != 0 and out == "" and err.strip()


def test_dead_output_below_the_floor_fails(tmp_path, capsys):
    code, out, err = post(capsys, record(tmp_path, reset_output(final=0.01), loss))
    assert code != 0 and out == "" and err.strip()


def test_missing_or_garbled_record_fails(tmp_path, capsys):
    code, out, err = post(capsys, tmp_path / "absent.txt")
    assert code != 0 and out == "" and err.strip()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(vout) vloss\n 0 1.0 0\n 1e-9 x 0\n 2e-9 1.0 0\n")
    code, out, err = post(capsys, garbled)
    assert code != 0 and out == "" and err.strip()
