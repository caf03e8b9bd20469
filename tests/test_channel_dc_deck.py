from pathlib import Path

import pytest

import control_decks

ROOT = Path(__file__).resolve().parents[1]
TOY = ROOT / "tests/cases/channel_dc_toy.sp"
FIGURES = ["vout_1m", "vsense_1m", "vrail_1m", "vout_50m", "vsense_50m", "vrail_50m",
           "vout_rail_low", "vrail_low", "vout_rail_high", "vrail_high"]


def run(folder, vdd):
    """The channel DC deck's control section on the toy at one corner rail. Returns (rc, figures)."""
    control = control_decks.control(ROOT / "bench/model/channel_dc.sp")
    toy = TOY.read_text().replace(".param vdd=3.3", f".param vdd={vdd}")
    return control_decks.run(folder, "channel_dc", f"{toy}\n{control}\n.end\n", timeout=120)


@pytest.mark.parametrize("vdd", [3.0, 3.3, 3.6])
def test_known_answer_at_each_corner_rail(tmp_path, vdd):
    code, figures = run(tmp_path, vdd)
    assert code == 0
    assert set(FIGURES) <= set(figures)
    shift = 10e-3 * (vdd - 3.3)
    assert figures["vout_1m"] == pytest.approx(20e-3 + shift, abs=1e-9)
    assert figures["vsense_1m"] == pytest.approx(0.9999e-3, abs=1e-10)
    assert figures["vrail_1m"] == pytest.approx(vdd - 2.5e-3, abs=1e-9)
    assert figures["vout_50m"] == pytest.approx(1.0 + shift, abs=1e-9)
    assert figures["vsense_50m"] == pytest.approx(49.995e-3, abs=1e-9)
    assert figures["vrail_50m"] == pytest.approx(vdd - 2.5e-3, abs=1e-9)
    assert figures["vout_rail_low"] == pytest.approx(0.997, abs=1e-9)
    assert figures["vrail_low"] == pytest.approx(2.9975, abs=1e-9)
    assert figures["vout_rail_high"] == pytest.approx(1.003, abs=1e-9)
    assert figures["vrail_high"] == pytest.approx(3.5975, abs=1e-9)


def test_rail_off_the_sweep_fails(tmp_path):
    code, figures = run(tmp_path, 3.25)
    assert code != 0
    assert "vout_1m" not in figures
