import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import kokum_model as km  # noqa: E402
import records  # noqa: E402
from test_kokum_model import record  # noqa: E402


def test_window_deck_is_the_generators_output():
    with open(os.path.join(ROOT, "bench", "ripple_window.sp")) as handle:
        assert handle.read() == records.window_deck()


def test_load_breakpoints_of_one_cycle():
    points = records.load_breakpoints(1)
    assert points[:5] == [(0.0, 0.01), (30e-6, 0.01), (31e-6, 0.09), (60e-6, 0.09), (61e-6, 0.001)]
    assert points[-1] == (160e-6, 0.01)
    assert all(b[0] >= a[0] for a, b in zip(points, points[1:]))


def test_profile_levels():
    time, vsense = records.profile(records.CYCLE)
    assert vsense[np.searchsorted(time, 20e-6)] == pytest.approx(0.01)
    assert vsense[np.searchsorted(time, 45e-6)] == pytest.approx(0.09)
    assert vsense[np.searchsorted(time, 30.5e-6)] == pytest.approx(0.05, rel=1e-3)


def test_dwell_ripple_reads_each_tail():
    time = np.arange(0, records.CYCLE, 5e-9)
    output = np.where(time < 30e-6, 1e-3, 3e-3) * np.sin(2 * math.pi * 400e3 * time)
    ripple = dict(records.dwell_ripple(time, output, records.CYCLE))
    assert ripple[30e-6] == pytest.approx(2e-3, rel=1e-3)
    assert ripple[60e-6] == pytest.approx(6e-3, rel=1e-3)
    assert len(ripple) == 5


def test_linearity_of_a_hand_model():
    p = km.Parameters(record(a0=1e12, vos=1e-6))
    vsense, output, slope, inl, error = records.linearity(p)
    assert len(vsense) == 1001 and vsense[0] == 0 and vsense[-1] == pytest.approx(0.1)
    assert slope == pytest.approx(20, rel=1e-6)
    assert error == pytest.approx(100 * 20e-6 / 2, rel=1e-3)
    # The 0 mV point alone sits off the line: the loop device carries no negative current, so VOUT
    # stays at 0 there rather than at -20 Vos.
    assert output[0] == 0
    assert inl == pytest.approx(100 * 20e-6 / 2, rel=1e-2)


def test_windows_against_the_model(tmp_path):
    p = km.Parameters(record(a0=1e12, vos=0))
    path = tmp_path / "window.txt"
    vsense = np.arange(0, 0.0101, 0.001)
    shifted = km.vout(p, vsense) + np.where(vsense > 0.005, 1e-4, 0)
    path.write_text("v-sweep v(vin) v(vout)\n" + "".join(f"{k} {x} {y}\n" for k, (x, y) in enumerate(zip(vsense, shifted))))
    assert records.linearity_window(p, str(path))[2] == pytest.approx(100 * 1e-4 / 2, rel=1e-6)


def test_missing_or_garbled_window_fails(tmp_path):
    runs = tmp_path / "runs"
    (runs / "tt").mkdir(parents=True)
    import json
    (runs / "tt" / "model_parameters.json").write_text(json.dumps(record()))
    for corner in records.CORNERS[1:]:
        (runs / corner).mkdir()
        (runs / corner / "model_parameters.json").write_text(json.dumps(record()))
    out = tmp_path / "out"
    assert records.main(["linearity", "--runs", str(runs), "--window", str(tmp_path / "none.txt"), "--out", str(out)]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("v-sweep v(vin) v(vout)\n0 0 x\n1 1 1\n")
    assert records.main(["linearity", "--runs", str(runs), "--window", str(garbled), "--out", str(out)]) == 1
    assert records.main(["ripple", "--runs", str(runs), "--window", str(garbled), "--out", str(out)]) == 1
    (runs / "ff_hot" / "model_parameters.json").write_text("{")
    assert records.main(["linearity", "--runs", str(runs), "--window", str(garbled), "--out", str(out)]) == 1


def test_ripple_window_difference_and_dwells():
    time = np.arange(0, records.WINDOW + 1e-12, records.TIME_STEP)
    model_output = 1.0 + 1e-3 * np.sin(2 * math.pi * 400e3 * time)
    window_time = time[::7]
    window_output = 2.0 * (model_output[::7] - 1.0) + 1.0 + np.where(window_time > 50e-6, 2e-3, 0)
    largest, dwells = records.ripple_window(window_time, window_output, time, model_output)
    assert largest == pytest.approx(100 * 3e-3 / 2, rel=0.02)
    assert [end for end, *_ in dwells] == [30e-6, 60e-6, 100e-6]
    assert all(apart == pytest.approx(6.02, abs=0.05) for *_, apart in dwells)
