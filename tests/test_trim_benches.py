import re
from pathlib import Path

import pytest

import control_decks

ROOT = Path(__file__).resolve().parents[1]
TOY = ROOT / "tests/cases/trim_toy.sp"

TEMPERATURES = {"27": "offset_uv", "cold": "offset_cold_uv", "hot": "offset_hot_uv"}
STEP_FIGURES = ["step_uv", "dnl_min_lsb", "dnl_max_lsb", "reach_up_mv", "reach_down_mv", "vos_code0_uv"]
END_FIGURES = ["step_cold_uv", "step_cold_pct", "step_hot_uv", "step_hot_pct"]


# HELPERS

def control(bench):
    return control_decks.control(ROOT / "bench" / f"{bench}.sp")


def trim_figures(name):
    return [f"{kind}_range{range_}_{name}_uv" for range_ in (1, 0) for kind in ("trimmed", "untrimmed")]


def run(folder, bench, output="vout", **params):
    """The bench's own control section on the toy, with some parameters changed. Returns (rc, figures)."""
    toy = TOY.read_text()
    for name, value in params.items():
        toy, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", toy)
        assert count == 1, name
    toy = re.sub(r"\bvout\b", output, toy)
    return control_decks.run(folder, bench, f"{toy}\n{control(bench)}\n.end\n")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim")
    return {bench: run(folder, bench) for bench in ("trimstep", "trim")}


# KNOWN ANSWER

def test_trimstep_known_answer(typical):
    code, figures = typical["trimstep"]
    assert code == 0
    assert set(figures) == set(STEP_FIGURES + END_FIGURES)
    assert figures["step_uv"] == pytest.approx(30, abs=1e-3)
    assert figures["dnl_min_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["reach_up_mv"] == pytest.approx(1.89, abs=1e-5)
    assert figures["reach_down_mv"] == pytest.approx(1.92, abs=1e-5)
    assert figures["vos_code0_uv"] == pytest.approx(-1234, abs=0.01)
    assert figures["step_cold_uv"] == pytest.approx(27.99, abs=1e-3)
    assert figures["step_cold_pct"] == pytest.approx(-6.7, abs=1e-3)
    assert figures["step_hot_uv"] == pytest.approx(32.94, abs=1e-3)
    assert figures["step_hot_pct"] == pytest.approx(9.8, abs=1e-3)


# Offsets in uV as (trimmed, untrimmed) per range, with code 41 from the search.
TYPICAL_TRIM = {
    "27": {1: (-4, -1234), 0: (296, -934)},
    "cold": {1: (-113.21, -1260.8), 0: (226.99, -920.6)},
    "hot": {1: (155.74, -1194.8), 0: (396.94, -953.6)},
}


def test_trim_known_answer(typical):
    code, figures = typical["trim"]
    assert code == 0
    assert set(figures) == {"trim_code", *TEMPERATURES.values(), *(f for name in TEMPERATURES for f in trim_figures(name))}
    assert figures["trim_code"] == 41
    for name, ranges in TYPICAL_TRIM.items():
        for range_, (trimmed, untrimmed) in ranges.items():
            assert figures[f"trimmed_range{range_}_{name}_uv"] == pytest.approx(trimmed, abs=0.01)
            assert figures[f"untrimmed_range{range_}_{name}_uv"] == pytest.approx(untrimmed, abs=0.01)


# PLANTED DNL
# One step made kinkstep + 1 steps wide, at the first, a middle and the last code.

@pytest.mark.parametrize("kink, kinkstep, dnl_min, dnl_max", [
    (-63, 1, -1 / 128, 2 * 127 / 128 - 1),
    (10, 1, -1 / 128, 2 * 127 / 128 - 1),
    (63, 1, -1 / 128, 2 * 127 / 128 - 1),
    (10, -2, -127 / 125 - 1, 127 / 125 - 1),
    (-30, -2, -127 / 125 - 1, 127 / 125 - 1),
])
def test_planted_dnl(tmp_path, kink, kinkstep, dnl_min, dnl_max):
    code, figures = run(tmp_path, "trimstep", kink=kink, kinkstep=kinkstep)
    assert code == 0
    assert figures["step_uv"] == pytest.approx(30 * (127 + kinkstep) / 127, abs=1e-3)
    assert figures["dnl_min_lsb"] == pytest.approx(dnl_min, abs=1e-5)
    assert figures["dnl_max_lsb"] == pytest.approx(dnl_max, abs=1e-5)
    assert figures["reach_up_mv"] == pytest.approx(0.03 * (63 + kinkstep * (0 < kink <= 63)), abs=1e-5)
    assert figures["reach_down_mv"] == pytest.approx(0.03 * (64 + kinkstep * (-64 < kink <= 0)), abs=1e-5)


# WORST OF THE TWO RANGES
# Trimmed offsets in uV as (range 1, range 0), and the range whose offset the row must carry.

WORST = {
    "range 0": ({}, {"27": (-4, 296), "cold": (-113.21, 226.99), "hot": (155.74, 396.94)}, 0),
    "range 1": (dict(offset0="-1.228m", drift1="-1u", drift0="0.5u", tcstep=0),
                {"27": (-4, 2), "cold": (63, -31.5), "hot": (-102, 51)}, 1),
}


@pytest.mark.parametrize("worse", WORST)
def test_row_takes_the_worse_range(tmp_path, worse):
    params, rows, picked = WORST[worse]
    code, figures = run(tmp_path, "trim", **params)
    assert code == 0
    assert figures["trim_code"] == 41
    for name, row in TEMPERATURES.items():
        range1, range0 = rows[name]
        assert figures[f"trimmed_range1_{name}_uv"] == pytest.approx(range1, abs=0.01)
        assert figures[f"trimmed_range0_{name}_uv"] == pytest.approx(range0, abs=0.01)
        worse, better = (range1, range0) if picked == 1 else (range0, range1)
        assert abs(worse) > abs(better)
        assert figures[row] == pytest.approx(worse, abs=0.01)


# SEARCH

@pytest.mark.parametrize("offset1, trim_code, residual", [
    ("3m", -64, 1080),
    ("-3m", 63, -1110),
    ("1.9m", -63, 10),
    ("-1.87m", 62, -10),
    ("9u", 0, 9),
    ("-12u", 0, -12),
    ("21u", -1, -9),
])
def test_search_finds_the_nearest_code(tmp_path, offset1, trim_code, residual):
    code, figures = run(tmp_path, "trim", offset1=offset1)
    assert code == 0
    assert figures["trim_code"] == trim_code
    assert figures["trimmed_range1_27_uv"] == pytest.approx(residual, abs=0.01)


# FAILED SOLVES

@pytest.mark.parametrize("bench", ["trimstep", "trim"])
def test_missing_output_prints_nothing(tmp_path, bench):
    code, figures = run(tmp_path, bench, output="sense")
    assert figures == {}


@pytest.mark.parametrize("bench, stuckcode", [("trimstep", 10), ("trimstep", -64), ("trim", 47), ("trim", 0)])
def test_stuck_code_prints_nothing(tmp_path, bench, stuckcode):
    code, figures = run(tmp_path, bench, stuckcode=stuckcode)
    assert figures == {}


def test_trimstep_stuck_hot_prints_no_hot_step(tmp_path):
    code, figures = run(tmp_path, "trimstep", stucktemp=100)
    assert set(figures) == set(STEP_FIGURES + ["step_cold_uv", "step_cold_pct"])
    assert figures["step_cold_pct"] == pytest.approx(-6.7, abs=1e-3)


def test_trim_stuck_hot_prints_no_hot_row(tmp_path):
    code, figures = run(tmp_path, "trim", stucktemp=100)
    assert set(figures) == {"trim_code", "offset_uv", "offset_cold_uv", *trim_figures("27"), *trim_figures("cold")}
    assert figures["offset_cold_uv"] == pytest.approx(226.99, abs=0.01)


def test_trim_short_sweep_prints_nothing_after_it(tmp_path):
    code, figures = run(tmp_path, "trim", stuckload="50m")
    assert set(figures) == {"trim_code", "trimmed_range1_27_uv", "untrimmed_range1_27_uv"}
