import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import loopgain  # noqa: E402


def analytic_margin(pole2):
    frequency = np.logspace(1, 8, 200001)
    gain = 1000 * (10 / 11) / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / pole2))
    k = np.nonzero(np.abs(gain) <= 1)[0][0]
    return frequency[k], 180 + np.degrees(np.angle(gain[k]))


def toy_runs(folder, pole2):
    """The toy loop through ngspice, in a folder of its own."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "tests/cases/tian_toy.sp").read_text().replace("pole2=1meg", f"pole2={pole2:g}")
    (folder / "toy.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    renamed = []
    for kind in "vi":
        target = folder / f"tian_{kind}_{pole2:g}.txt"
        (folder / f"tian_{kind}.txt").rename(target)
        renamed.append(str(target))
    return renamed


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tian")
    return {pole2: toy_runs(folder, pole2) for pole2 in (1e6, 3e5)}


# KNOWN LOOPS

@pytest.mark.parametrize("pole2", [1e6, 3e5])
def test_margin_matches_the_analytic_loop(runs, pole2):
    frequency, gain = loopgain.tian(*(loopgain.read_complex(path) for path in runs[pole2]), "v(amp)", "i(vprobe)")
    dc, unity, phase = loopgain.margin(frequency, gain)
    expected_unity, expected_phase = analytic_margin(pole2)
    assert dc == pytest.approx(20 * np.log10(1000 * 10 / 11), abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert phase == pytest.approx(expected_phase, abs=1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(runs, capsys, order):
    files = (runs[1e6] + runs[3e5])[:: 1 if order == 1 else -1]
    if order == -1:
        files = [files[1], files[0], files[3], files[2]]
    assert loopgain.main([*files, "--name", "pm_deg"]) == 0
    name, value = capsys.readouterr().out.splitlines()[-1].split(" = ")
    assert name == "pm_deg"
    assert float(value) == pytest.approx(analytic_margin(3e5)[1], abs=1.0)
    assert analytic_margin(1e6)[1] - analytic_margin(3e5)[1] > 10


def test_swapped_runs_do_not_pass_as_stable(runs):
    voltage, current = runs[1e6]
    frequency, gain = loopgain.tian(loopgain.read_complex(current), loopgain.read_complex(voltage), "v(amp)", "i(vprobe)")
    with pytest.raises(ValueError):
        loopgain.margin(frequency, gain)


# BAD INPUT

def test_missing_file_fails(tmp_path, capsys):
    assert loopgain.main([str(tmp_path / "none_v.txt"), str(tmp_path / "none_i.txt")]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", [
    "",
    " frequency v(amp) v(amp)\n 1 2 3\n",
    " frequency v(amp) v(amp) i(vprobe) i(vprobe)\n 1 2 3 4\n",
    " frequency v(amp) v(amp) i(vprobe) i(vprobe)\n 1 2 x 4 5\n",
    " frequency v(amp) v(amp) i(vprobe) i(vprobe)\n 1 2 nan 4 5\n",
    " frequency v(amp) v(amp) i(vprobe) i(vprobe)\n 2 2 3 4 5\n 1 2 3 4 5\n",
])
def test_garbled_file_fails(tmp_path, capsys, runs, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    assert loopgain.main([str(bad), runs[1e6][1], "--probe", "i(vprobe)"]) == 1
    assert capsys.readouterr().out == ""


def test_odd_file_count_fails(runs):
    with pytest.raises(SystemExit):
        loopgain.main([runs[1e6][0]])
