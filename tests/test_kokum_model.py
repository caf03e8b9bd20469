import copy
import json
import math
import os
import sys
import time
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import extract  # noqa: E402
import kokum_model as km  # noqa: E402
import model_bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot")


# HAND-WORKED PARAMETERS
# A weak-inversion loop device (VSG = 0.5 V + n UT ln(I / 1 nA)), linear resistors, one A0 and
# one pole everywhere, a flat rail transfer and a flat noise density.

def record(n_ut=0.04, a0=1e5, p1=10.0, r1=5000.0, r2=100e3, vos=0.0, c_out=1e-12):
    current = list(np.geomspace(1e-9, 1e-4, 200))
    frequency = list(np.geomspace(1.0, 1e8, 81))
    return {
        "corner": "hand", "vdd_v": 3.3, "r1_ohm": r1, "vos_v": vos, "vos_at_v": 0.1, "c_out_f": c_out,
        "loop_device": {"current_a": current, "vsg_v": [0.5 + n_ut * math.log(i / 1e-9) for i in current]},
        "output_curve": {"current_a": current, "vout_v": [r2 * i for i in current]},
        "amplifier": {"vsense_v": [0.001, 0.1], "a0": [a0, a0], "p1_hz": [p1, p1], "p2_hz": [1e12, 1e12]},
        "rail_dc": {"vrail_v": [3.0, 3.6], "vout_v": [1.0, 1.0 + 6e-6]},
        "rail": {"vsense_v": [0.001, 0.1], "frequency_hz": frequency,
                 "vout_per_v": [[[1e-3, 0.0]] * 81, [[1e-3, 0.0]] * 81]},
        "noise": {"frequency_hz": [10.0, 1e3, 100e3], "density_v": [10e-9, 10e-9, 10e-9]},
    }


def params(**changes):
    return km.Parameters(record(**changes))


def test_transconductance_of_weak_inversion():
    p = params()
    assert km.transconductance(p, 1e-6) == pytest.approx(1e-6 / 0.04, rel=5e-3)
    assert km.transconductance(p, 4e-6) == pytest.approx(4e-6 / 0.04, rel=5e-3)


def test_feedback_factor():
    p = params()
    # gm R1 = 25 uS x 5 kOhm = 0.125
    assert km.feedback_factor(p, 1e-6) == pytest.approx(0.125 / 1.125, rel=5e-3)


def test_loop_error_against_hand_integral():
    p = params()
    # e(Vs) - e(100 mV) = -[(0.1 - Vs) + n UT ln(0.1 / Vs)] / A0, as 1/B = 1 + n UT / Vs here
    expected = -((0.1 - 0.001) + 0.04 * math.log(100)) / 1e5
    assert km.loop_error(p, 0.001) == pytest.approx(expected, rel=1e-2)
    assert km.loop_error(p, 0.1) == pytest.approx(0, abs=1e-12)
    assert km.loop_error(p, 0.001) < km.loop_error(p, 0.01) < 0


def test_vout_is_gain_times_input_less_offset_and_error():
    p = params(a0=1e12, vos=2e-6)
    assert km.vout(p, 0.05) == pytest.approx(20 * (0.05 - 2e-6), abs=2e-7)
    q = params(a0=1e5, vos=2e-6)
    assert km.vout(q, 0.001) == pytest.approx(20 * (0.001 - 2e-6 - km.loop_error(q, 0.001)), abs=2e-9)


def test_rail_shift_follows_the_rail_sweep():
    p = params()
    assert km.rail_shift(p, 3.6) - km.rail_shift(p, 3.0) == pytest.approx(6e-6, rel=1e-6)
    assert km.rail_shift(p, 3.3) == pytest.approx(0, abs=1e-15)
    assert float(km.vout(p, 0.05, 3.6) - km.vout(p, 0.05, 3.3)) == pytest.approx(3e-6, rel=1e-6)
    with pytest.raises(km.ModelError):
        km.rail_shift(p, 3.7)


def test_rejection_interpolates_in_log_frequency():
    table = record()
    table["rail"]["vout_per_v"] = [[[1e-3 * f / 1e5, 0.0] for f in table["rail"]["frequency_hz"]]] * 2
    p = km.Parameters(table)
    assert km.rejection_db(p, 0.05, 1e5) == pytest.approx(-20 * math.log10(1e-3 / 20), abs=0.01)
    assert km.rejection_db(p, 0.05, 1e4) == pytest.approx(-20 * math.log10(1e-4 / 20), abs=0.01)


def test_bandwidth_of_loop_pole_and_output_pole():
    # gm R1 = 1 at 100 mV (n UT = 100 mV), so B = 0.5, T0 = 5e4 and the loop pole is 500 kHz.
    # R2 C_out puts the output pole at 1 MHz. Two real poles at 0.5 and 1 MHz give 418.8 kHz.
    p = params(n_ut=0.1, c_out=1 / (2 * math.pi * 100e3 * 1e6), a0=1e5)
    assert km.bandwidth(p, 0.1) == pytest.approx(418.8e3, rel=5e-3)
    with pytest.raises(km.ModelError):
        km.bandwidth(p, 0.05)


def test_noise_integral():
    p = params()
    assert km.noise_rms(p) == pytest.approx(10e-9 * math.sqrt(100e3 - 10), rel=1e-6)
    with pytest.raises(km.ModelError):
        km.noise_rms(p, 1.0, 100e3)


def test_triangle_tones():
    tones = km.triangle_tones(1.0, 400e3, 7)
    assert [f for f, _ in tones] == [400e3, 1.2e6, 2e6, 2.8e6]
    assert abs(tones[0][1]) == pytest.approx(8 / math.pi ** 2)
    assert abs(tones[1][1]) == pytest.approx(8 / (3 * math.pi) ** 2)
    time = np.linspace(0, 2.5e-6, 11)
    wave = sum(np.real(c * np.exp(2j * math.pi * f * time)) for f, c in km.triangle_tones(1.0, 400e3, 99))
    assert wave[0] == pytest.approx(-1, abs=0.01)
    assert wave[5] == pytest.approx(1, abs=0.01)
    assert wave[2] == pytest.approx(-0.2, abs=0.01)


def test_transient_step_settles_with_the_closed_loop_pole():
    # A small step at 100 mV, where gm R1 = 2 (n UT = 50 mV), so B = 2/3 and the closed loop's
    # pole is p1 (1 + A0 B) = 10 Hz x 66668. C_out is negligible.
    p = params(n_ut=0.05, c_out=1e-18)
    time = np.arange(0, 4e-6, 1e-9)
    vsense = np.where(time < 1e-6, 0.099, 0.1)
    out = km.transient(p, time, vsense)
    start, end = float(km.vout(p, 0.099)), float(km.vout(p, 0.1))
    tau = 1 / (2 * math.pi * 10 * (1 + 1e5 * 2 / 3))
    k = int(round((1e-6 + tau) / 1e-9))
    assert out[999] == pytest.approx(start, abs=1e-6)
    assert (out[k] - start) / (end - start) == pytest.approx(1 - math.exp(-1), abs=0.02)
    assert out[-1] == pytest.approx(end, abs=2e-6)


def test_transient_ripple_amplitude():
    p = params(a0=1e12)
    time = np.arange(0, 20e-6, 5e-9)
    out = km.transient(p, time, np.full_like(time, 0.05), [(400e3, 0.01)])[len(time) // 2:]
    assert (out.max() - out.min()) / 2 == pytest.approx(0.01 * 1e-3, rel=1e-3)


# BROKEN PARAMETER FILES

def write(tmp_path, content):
    path = tmp_path / "parameters.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return str(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(km.ModelError, match="No such file"):
        km.load(str(tmp_path / "none.json"))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(km.ModelError, match="not JSON"):
        km.load(write(tmp_path, '{"r1_ohm": 4987.7,'))


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("r1_ohm"), "no r1_ohm"),
    (lambda r: r.update(vos_v=float("nan")), "vos_v is not a finite number"),
    (lambda r: r.update(r1_ohm="5k"), "r1_ohm is not a finite number"),
    (lambda r: r["amplifier"].update(a0=[1e5]), "a0 needs two values"),
    (lambda r: r["loop_device"].update(vsg_v=r["loop_device"]["vsg_v"][::-1]), "vsg_v is not increasing"),
    (lambda r: r["noise"].update(density_v=[1e-9, 1e-9]), "density_v has 2 values, not 3"),
    (lambda r: r["rail"].update(vout_per_v=r["rail"]["vout_per_v"][:1]), "one table for each"),
])
def test_broken_parameter_fails(tmp_path, change, message):
    broken = record()
    change(broken)
    with pytest.raises(km.ModelError, match=message):
        km.load(write(tmp_path, broken))


# EXTRACTION

def test_amplifier_poles_are_recovered():
    frequency = np.geomspace(0.01, 1e8, 101)
    gain = 1e5 / ((1 + 1j * frequency / 10) * (1 + 1j * frequency / 5e6))
    a0, p1, p2 = extract.amplifier_poles(frequency, gain, 0.2 * gain)
    assert a0 == pytest.approx(1e5, rel=1e-3)
    assert p1 == pytest.approx(10, rel=1e-2)
    assert p2 == pytest.approx(5e6, rel=5e-2)
    single = 1e5 / (1 + 1j * frequency / 10)
    assert extract.amplifier_poles(frequency, single, 0.2 * single)[2] == extract.NO_POLE_HZ


def test_output_load_is_recovered():
    frequency = np.geomspace(1.0, 1e8, 81)
    impedance = 1e5 / (1 + 2j * math.pi * frequency * 1e5 * 2e-12)
    assert extract.output_load(frequency, impedance) == pytest.approx(2e-12, rel=1e-6)


def test_missing_deck_output_fails(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.dc_sweep(str(tmp_path), 3.3)
    with pytest.raises(extract.ExtractError):
        extract.noise_deck(str(tmp_path))


# BENCH

def test_compose_puts_corner_after_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ../circuit/a.spice\nR1 a 0 1\n")
    text = model_bench.compose(str(deck), "/h.spice", "/n.spice").splitlines()
    assert text[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert text[3] == ".include " + os.path.normpath(str(tmp_path / ".." / "circuit" / "a.spice"))
    assert text[-1] == ".end"
    deck.write_text("R1 a 0 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.compose(str(deck), "/h.spice", "/n.spice")


def test_printed_values():
    log = "vout_1m = 2.0e-02\nother = 3\n"
    assert model_bench.printed(log, ["vout_1m"], "deck") == {"vout_1m": 0.02}
    with pytest.raises(model_bench.BenchError, match="did not print vsense_1m"):
        model_bench.printed(log, ["vout_1m", "vsense_1m"], "deck")


# DECKS RUN AT ONCE
# Tiny decks on no kit: one prints its figure, one stops on an error, and one would loop forever.

QUICK_DECK = "* quick\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet figure = v(a)\nprint figure\n.endc\n"
FAILING_DECK = "* failing\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"error: no solution\"\nquit 1\n.endc\n"
ENDLESS_DECK = "* endless\nR1 a 0 1k\nV1 a 0 1\n.control\nlet count = 0\nwhile count ge 0\nlet count = count + 1\nend\n.endc\n"


def deck_jobs(tmp_path, **decks):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("")
    jobs = []
    for name, text in decks.items():
        (tmp_path / f"{name}_deck.sp").write_text(text)
        jobs.append((str(tmp_path / f"{name}_deck.sp"), name))
    return jobs, str(tmp_path / "header.spice"), str(tmp_path / "netlist.spice")


def test_decks_run_at_once_and_keep_their_logs(tmp_path):
    jobs, header, netlist = deck_jobs(tmp_path, first=QUICK_DECK, second=QUICK_DECK, third=QUICK_DECK)
    model_bench.run_decks(jobs, str(tmp_path), header, netlist)
    for name in ("first", "second", "third"):
        log = (tmp_path / f"{name}.log").read_text()
        assert model_bench.printed(log, ["figure"], name) == {"figure": 1.0}


def test_failed_deck_fails_and_stops_the_others(tmp_path):
    jobs, header, netlist = deck_jobs(tmp_path, endless=ENDLESS_DECK, failing=FAILING_DECK, quick=QUICK_DECK)
    started = time.monotonic()
    with pytest.raises(model_bench.BenchError, match="failing: ngspice failed"):
        model_bench.run_decks(jobs, str(tmp_path), header, netlist)
    assert time.monotonic() - started < 30


def test_at_most_four_processes():
    assert 1 <= model_bench.processes() <= 4


def test_every_deck_is_run_once():
    names = [name for _, name in model_bench.deck_jobs()]
    assert sorted(names) == sorted(model_bench.BLOCK_DECKS + (model_bench.CHANNEL_DC,)
                                   + tuple(f"channel_{bench}" for bench in model_bench.CHANNEL_BENCHES))
    assert all(os.path.exists(deck) for deck, _ in model_bench.deck_jobs())


def test_ratio_db_in_both_orders_and_signs():
    assert model_bench.ratio_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert model_bench.ratio_db(1.0, 2.0) == pytest.approx(6.0206, abs=1e-3)
    assert model_bench.ratio_db(-1.0, 1.0) == 99.0
    assert model_bench.ratio_db(0.0, 1.0) == 99.0


# TERMS AGAINST THE TRANSISTORS
# Parameter files and channel figures written by the model bench at the four corners of the
# channel (tests/cases/model_*.json). Each term left out or wrong by a factor of 2 must exceed
# its row's tolerance, and the model as built must meet them all.

def tolerances():
    with open(os.path.join(ROOT, "signoff", "kokum_shunt.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    wanted = {"model_term_1mv": "out_1mv_diff_pct", "model_term_rail": "rail_shift_diff_db",
              "model_term_ripple": "rejection_diff_db", "model_term_bandwidth": "bandwidth_diff_pct",
              "model_term_noise": "noise_diff_pct"}
    found = {wanted[row["name"]]: row["max"] for row in rows if row["name"] in wanted}
    assert len(found) == len(wanted)
    return found


def corner_case(corner):
    p = km.load(os.path.join(CASES, f"model_parameters_{corner}.json"))
    with open(os.path.join(CASES, "model_channel.json")) as handle:
        channel = json.load(handle)[corner]
    return p, channel


def figures(p, channel):
    return dict(model_bench.compare(p, channel))


def scaled(p, **factors):
    q = copy.deepcopy(p)
    for name, factor in factors.items():
        setattr(q, name, getattr(q, name) * factor)
    return q


def without_r2_curve(p):
    q = copy.deepcopy(p)
    q.output_voltage = q.output_current * (q.output_voltage[-1] / q.output_current[-1])
    return q


def rail_scaled(p, factor):
    q = copy.deepcopy(p)
    q.rail_vout = q.rail_vout[0] + (q.rail_vout - q.rail_vout[0]) * factor
    return q


def rail_dc_only(p):
    q = copy.deepcopy(p)
    q.rail_transfer = np.repeat(q.rail_transfer[:, :1], q.rail_transfer.shape[1], axis=1)
    return q


WRONG = {
    "out_1mv_diff_pct": [("loop gain left out", lambda p: scaled(p, a0=1e6)),
                         ("A0 doubled", lambda p: scaled(p, a0=2)),
                         ("A0 halved", lambda p: scaled(p, a0=0.5)),
                         ("offset left out", lambda p: scaled(p, vos=0)),
                         ("R2 taken as linear", without_r2_curve)],
    "rail_shift_diff_db": [("rail shift doubled", lambda p: rail_scaled(p, 2)),
                           ("rail shift halved", lambda p: rail_scaled(p, 0.5)),
                           ("rail shift left out", lambda p: rail_scaled(p, 0))],
    "rejection_diff_db": [("ripple transfer doubled", lambda p: scaled(p, rail_transfer=2)),
                          ("DC rejection alone", rail_dc_only)],
    "bandwidth_diff_pct": [("amplifier pole doubled", lambda p: scaled(p, p1=2)),
                           ("amplifier pole halved", lambda p: scaled(p, p1=0.5)),
                           ("VOUT load doubled", lambda p: scaled(p, c_out=2)),
                           ("VOUT load halved", lambda p: scaled(p, c_out=0.5)),
                           ("output pole left out", lambda p: scaled(p, c_out=1e-9)),
                           ("loop dynamics left out", lambda p: scaled(p, p1=1e9))],
    "noise_diff_pct": [("noise density doubled", lambda p: scaled(p, noise_density=2)),
                       ("noise power doubled", lambda p: scaled(p, noise_density=math.sqrt(2))),
                       ("noise density halved", lambda p: scaled(p, noise_density=0.5))],
}


@pytest.mark.parametrize("corner", CORNERS)
def test_model_meets_every_term(corner):
    p, channel = corner_case(corner)
    result = figures(p, channel)
    for figure, limit in tolerances().items():
        assert result[figure] <= limit, f"{figure} = {result[figure]:.4g} at {corner}"
    assert result["error_fs_pct"] <= 0.2


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("figure, wrong", [(figure, item) for figure, items in WRONG.items() for item in items],
                         ids=lambda value: value[0] if isinstance(value, tuple) else value)
def test_wrong_term_fails_its_row(corner, figure, wrong):
    p, channel = corner_case(corner)
    label, change = wrong
    result = figures(change(p), channel)
    assert result[figure] > tolerances()[figure], f"{label} at {corner} gave {result[figure]:.4g}"


def test_ideal_gain_passes_agreement_but_not_the_terms():
    p, channel = corner_case("tt")
    ideal = scaled(p, a0=1e6, vos=0)
    ideal.output_voltage = ideal.output_current * 20 * ideal.r1
    result = figures(ideal, channel)
    assert result["error_fs_pct"] <= 0.2
    assert result["out_1mv_diff_pct"] > tolerances()["out_1mv_diff_pct"]
