import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402

TAU = 250e-9
NS = 1e-9


# HELPERS

def write_wrdata(path, columns):
    table = np.column_stack(list(columns.values()))
    lines = ["".join(f" {name:<23}" for name in columns)]
    lines += ["".join(f" {value:<23.16e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *args):
    try:
        code = measure.main([str(arg) for arg in args])
    except SystemExit as error:
        code = error.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    lines = out.splitlines()
    matches = [re.fullmatch(r"(\w+) = (\S+)", line) for line in lines]
    assert lines and all(matches), out
    return {match[1]: float(match[2]) for match in matches}


def assert_fails(code, out, err):
    assert code != 0
    assert out == ""
    assert err.strip()


def edge(time, start):
    return np.interp(time, [start, start + 10 * NS], [0.0, 3.3])


def settle(capsys, path):
    return run(capsys, "settle", path, "--signal", "v(vout)", "--trigger", "v(en)", "--level", 1.65,
               "--band", 0.005, "--window", 1e-6, "--name", "t_settle_us")


def startup(capsys, path, *trigger):
    return run(capsys, "startup", path, "--signal", "i(vpin)", "--tolerance", 0.10, "--window", 1e-6,
               *trigger, "--name", "t_start_us")


# SETTLE

def test_settle_first_order_step(tmp_path, capsys):
    time = np.arange(0, 8001) * NS
    trigger = 1e-6 + 5 * NS
    vout = np.where(time > trigger, 1 - np.exp(-(time - trigger) / TAU), 0.0)
    path = write_wrdata(tmp_path / "step.txt", {"time": time, "v(vout)": vout, "v(en)": edge(time, 1e-6)})
    code, out, err = settle(capsys, path)
    assert code == 0, err
    assert figures(out)["t_settle_us"] == pytest.approx(TAU * math.log(200) * 1e6, rel=1e-3)


def test_settle_offset_trigger_after_falling_edge(tmp_path, capsys):
    time = np.arange(0, 10001) * NS
    en = np.where(time < 2e-6, 3.3 - edge(time, 0.5e-6), edge(time, 3e-6))
    trigger = 3e-6 + 5 * NS
    vout = 0.4 + np.where(time > trigger, 1.2 * (1 - np.exp(-(time - trigger) / TAU)), 0.0)
    path = write_wrdata(tmp_path / "offset.txt", {"time": time, "v(vout)": vout, "v(en)": en})
    code, out, err = settle(capsys, path)
    assert code == 0, err
    expected = TAU * math.log(1.2 / (0.005 * 1.6)) * 1e6
    assert figures(out)["t_settle_us"] == pytest.approx(expected, rel=1e-3)


def test_settle_underdamped_exits_upper_edge(tmp_path, capsys):
    zeta, omega = 0.3, 2 * math.pi * 1e6
    damped = omega * math.sqrt(1 - zeta**2)

    def response(t):
        ring = np.exp(-zeta * omega * t) / math.sqrt(1 - zeta**2) * np.sin(damped * t + math.acos(zeta))
        return np.where(t > 0, 1 - ring, 0.0)

    trigger = 1e-6 + 5 * NS
    fine = np.arange(0, 100001) * 0.1 * NS
    outside = np.flatnonzero(np.abs(response(fine) - 1) > 0.005)
    assert response(fine[outside[-1]]) > 1
    expected = fine[outside[-1] + 1] * 1e6

    time = np.arange(0, 12001) * NS
    columns = {"time": time, "v(vout)": response(time - trigger), "v(en)": edge(time, 1e-6)}
    path = write_wrdata(tmp_path / "ring.txt", columns)
    code, out, err = settle(capsys, path)
    assert code == 0, err
    assert figures(out)["t_settle_us"] == pytest.approx(expected, abs=0.005)


def test_window_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 2.0])
    signal = np.array([0.0, 1.0, 1.0, 1.0, 1.0, 3.0])
    assert measure.window_mean(time, signal, 1.0) == pytest.approx(1.7)
    assert measure.window_mean(time, signal, 0.35) == pytest.approx(2.5)


# An ngspice transient of 1 kOhm and 250 pF driven by a 10 ns EN edge at 1 us.
def test_settle_ngspice_rc_wakeup(capsys):
    code, out, err = run(capsys, "settle", CASES / "measure_rc_wakeup.txt", "--signal", "V(OUT)",
                         "--trigger", "v(en)", "--level", 1.65, "--band", 0.005, "--window", 1e-6,
                         "--name", "t_settle_us")
    assert code == 0, err
    assert figures(out)["t_settle_us"] == pytest.approx(TAU * math.log(200) * 1e6, rel=0.01)


def test_settle_already_settled_is_zero(tmp_path, capsys):
    time = np.arange(0, 5001) * NS
    columns = {"time": time, "v(vout)": np.full_like(time, 1.2), "v(en)": edge(time, 1e-6)}
    path = write_wrdata(tmp_path / "flat.txt", columns)
    code, out, err = settle(capsys, path)
    assert code == 0, err
    assert figures(out) == {"t_settle_us": 0.0}


def test_settle_truncated_waveform_fails(tmp_path, capsys):
    time = np.arange(0, 2501) * NS
    trigger = 1e-6 + 5 * NS
    vout = np.where(time > trigger, 1 - np.exp(-(time - trigger) / TAU), 0.0)
    path = write_wrdata(tmp_path / "cut.txt", {"time": time, "v(vout)": vout, "v(en)": edge(time, 1e-6)})
    assert_fails(*settle(capsys, path))


@pytest.mark.parametrize("tau", [10e-6, 4e-6])
def test_settle_creeping_record_fails(tmp_path, capsys, tau):
    time = np.arange(0, 22001) * NS
    trigger = 1e-6 + 5 * NS
    vout = np.where(time > trigger, 1 - np.exp(-(time - trigger) / tau), 0.0)
    path = write_wrdata(tmp_path / "creep.txt", {"time": time, "v(vout)": vout, "v(en)": edge(time, 1e-6)})
    assert_fails(*settle(capsys, path))


def test_settle_slow_but_flat_record_passes(tmp_path, capsys):
    time = np.arange(0, 22001) * NS
    trigger = 1e-6 + 5 * NS
    tau = 1.5e-6
    vout = np.where(time > trigger, 1 - np.exp(-(time - trigger) / tau), 0.0)
    path = write_wrdata(tmp_path / "slow.txt", {"time": time, "v(vout)": vout, "v(en)": edge(time, 1e-6)})
    code, out, err = settle(capsys, path)
    assert code == 0, err
    assert figures(out)["t_settle_us"] == pytest.approx(tau * math.log(200) * 1e6, rel=1e-2)


def test_settle_record_shorter_than_two_windows_fails(tmp_path, capsys):
    time = np.arange(0, 1801) * NS
    columns = {"time": time, "v(vout)": np.full_like(time, 1.2), "v(en)": edge(time, 0.2e-6)}
    path = write_wrdata(tmp_path / "short.txt", columns)
    assert_fails(*settle(capsys, path))


def test_settle_without_trigger_fails(tmp_path, capsys):
    time = np.arange(0, 5001) * NS
    columns = {"time": time, "v(vout)": np.ones_like(time), "v(en)": np.zeros_like(time)}
    path = write_wrdata(tmp_path / "low.txt", columns)
    assert_fails(*settle(capsys, path))


@pytest.mark.parametrize("final", [0.0, -1.0])
def test_settle_zero_or_negative_final_fails(tmp_path, capsys, final):
    time = np.arange(0, 5001) * NS
    columns = {"time": time, "v(vout)": np.full_like(time, final), "v(en)": edge(time, 1e-6)}
    path = write_wrdata(tmp_path / "sign.txt", columns)
    assert_fails(*settle(capsys, path))


# STARTUP

@pytest.mark.parametrize("sign", [1, -1])
def test_startup_known_delay(tmp_path, capsys, sign):
    time = np.arange(0, 12001) * NS
    vpin = np.where(np.arange(time.size) >= 7000, sign * 20e-6, 0.0)
    path = write_wrdata(tmp_path / "delay.txt", {"time": time, "i(vpin)": vpin})
    code, out, err = startup(capsys, path, "--start", 5e-6)
    assert code == 0, err
    assert figures(out)["t_start_us"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_startup_from_rising_trigger(tmp_path, capsys, sign):
    time = np.arange(0, 8001) * NS
    en = np.where(time < 0.8e-6, 3.3 - edge(time, 0.5e-6), edge(time, 1e-6))
    vpin = sign * 20e-6 * (1 - np.exp(-np.clip(time - 3.005e-6, 0, None) / (10 * NS)))
    path = write_wrdata(tmp_path / "trigger.txt", {"time": time, "v(en)": en, "i(vpin)": vpin})
    code, out, err = startup(capsys, path, "--trigger", "v(en)", "--level", 1.65)
    assert code == 0, err
    expected = 2.0 + 10 * NS * math.log(10) * 1e6
    assert figures(out)["t_start_us"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_startup_already_settled_is_zero(tmp_path, capsys, sign):
    time = np.arange(0, 8001) * NS
    path = write_wrdata(tmp_path / "flat.txt", {"time": time, "i(vpin)": np.full_like(time, sign * 20e-6)})
    code, out, err = startup(capsys, path, "--start", 5e-6)
    assert code == 0, err
    assert figures(out) == {"t_start_us": 0.0}


def test_startup_never_settling_fails(tmp_path, capsys):
    time = np.arange(0, 12001) * NS
    vpin = -20e-6 * (1 + 0.5 * np.sin(2 * math.pi * time / 0.7e-6))
    path = write_wrdata(tmp_path / "ring.txt", {"time": time, "i(vpin)": vpin})
    assert_fails(*startup(capsys, path, "--start", 5e-6))


def test_startup_dead_bias_fails(tmp_path, capsys):
    time = np.arange(0, 12001) * NS
    path = write_wrdata(tmp_path / "dead.txt", {"time": time, "i(vpin)": np.zeros_like(time)})
    assert_fails(*startup(capsys, path, "--start", 5e-6))


@pytest.mark.parametrize("trigger", [
    (),
    ("--start", 1e-6, "--trigger", "v(en)", "--level", 1.65),
    ("--trigger", "v(en)"),
    ("--start", 11.5e-6),
    ("--start", -1e-6),
])
def test_startup_bad_start_fails(tmp_path, capsys, trigger):
    time = np.arange(0, 12001) * NS
    columns = {"time": time, "v(en)": edge(time, 1e-6), "i(vpin)": np.full_like(time, 1e-6)}
    path = write_wrdata(tmp_path / "flat.txt", columns)
    assert_fails(*startup(capsys, path, *trigger))


# LINEFIT

def linefit(capsys, path, *extra, xmin=0.001, xmax=0.1):
    return run(capsys, "linefit", path, "--x", "v-sweep", "--y", "v(vout)", "--full-scale", 2.0,
               "--xmin", xmin, "--xmax", xmax, "--name", "inl_fs_pct", *extra)


def test_linefit_straight_line(tmp_path, capsys):
    sweep = np.linspace(0.001, 0.1, 100)
    path = write_wrdata(tmp_path / "line.txt", {"v-sweep": sweep, "v(vout)": 20 * sweep + 0.003})
    code, out, err = linefit(capsys, path, "--slope-name", "gain")
    assert code == 0, err
    assert out.splitlines()[1] == "gain = 20"
    result = figures(out)
    assert result["inl_fs_pct"] == pytest.approx(0, abs=1e-9)
    assert result["gain"] == pytest.approx(20, rel=1e-9)


@pytest.mark.parametrize("descending", [False, True])
def test_linefit_log_error(tmp_path, capsys, descending):
    inside = np.linspace(0.001, 0.1, 100)
    curve = 20 * inside + 0.002 * np.log(inside / 0.001)
    slope, intercept = np.polyfit(inside, curve, 1)
    expected = 100 * np.max(np.abs(curve - (slope * inside + intercept))) / 2.0
    assert expected > 0.05

    sweep = np.concatenate(([0.0005], inside, [0.12]))
    vout = np.concatenate(([5.0], curve, [-5.0]))
    if descending:
        sweep, vout = sweep[::-1], vout[::-1]
    path = write_wrdata(tmp_path / "log.txt", {"v-sweep": sweep, "v(vout)": vout})
    code, out, err = linefit(capsys, path, "--slope-name", "gain")
    assert code == 0, err
    result = figures(out)
    assert result["inl_fs_pct"] == pytest.approx(expected, rel=1e-5)
    assert result["gain"] == pytest.approx(slope, rel=1e-5)


def test_linefit_three_points_inclusive(tmp_path, capsys):
    sweep, vout = np.array([0.001, 0.05, 0.1, 0.2]), np.array([0.02, 1.03, 2.0, 9.0])
    slope, intercept = np.polyfit(sweep[:3], vout[:3], 1)
    expected = 100 * np.max(np.abs(vout[:3] - slope * sweep[:3] - intercept)) / 2.0
    path = write_wrdata(tmp_path / "three.txt", {"v-sweep": sweep, "v(vout)": vout})
    code, out, err = linefit(capsys, path)
    assert code == 0, err
    assert figures(out)["inl_fs_pct"] == pytest.approx(expected, rel=1e-5)


def test_linefit_two_points_fail(tmp_path, capsys):
    sweep, vout = np.array([0.001, 0.05, 0.1, 0.2]), np.array([0.02, 1.0, 2.0, 4.0])
    path = write_wrdata(tmp_path / "two.txt", {"v-sweep": sweep, "v(vout)": vout})
    assert_fails(*linefit(capsys, path, xmin=0.05))


def test_linefit_bad_full_scale_fails(tmp_path, capsys):
    sweep = np.linspace(0.001, 0.1, 100)
    path = write_wrdata(tmp_path / "line.txt", {"v-sweep": sweep, "v(vout)": 20 * sweep})
    code, out, err = run(capsys, "linefit", path, "--x", "v-sweep", "--y", "v(vout)", "--full-scale", 0,
                         "--xmin", 0.001, "--xmax", 0.1, "--name", "inl_fs_pct")
    assert_fails(code, out, err)


# INPUT FILES

COMMANDS = {
    "settle": ("settle", "--signal", "v(vout)", "--trigger", "v(en)", "--level", 1.65, "--band", 0.005,
               "--window", 1e-6, "--name", "t_settle_us"),
    "startup": ("startup", "--signal", "v(vout)", "--tolerance", 0.1, "--window", 1e-6, "--start", 0.5e-6,
                "--name", "t_start_us"),
    "linefit": ("linefit", "--x", "time", "--y", "v(vout)", "--full-scale", 2.0, "--xmin", 0,
                "--xmax", 1, "--name", "inl_fs_pct"),
}


@pytest.mark.parametrize("command", COMMANDS)
def test_clean_case_passes(capsys, command):
    code, out, err = run(capsys, *COMMANDS[command], CASES / "measure_clean.txt")
    assert code == 0, err
    assert list(figures(out).values()) == [0.0]


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("case", ["missing", "empty", "header_only", "no_header", "short_row", "garbled",
                                  "nan", "time_repeat"])
def test_bad_case_fails(capsys, command, case):
    assert_fails(*run(capsys, *COMMANDS[command], CASES / f"measure_{case}.txt"))


@pytest.mark.parametrize("command", COMMANDS)
def test_missing_column_fails(capsys, command):
    args = [arg.replace("v(vout)", "v(out)") if isinstance(arg, str) else arg for arg in COMMANDS[command]]
    assert_fails(*run(capsys, *args, CASES / "measure_clean.txt"))


def test_bad_figure_name_fails(capsys):
    args = [arg if arg != "t_settle_us" else "t settle" for arg in COMMANDS["settle"]]
    assert_fails(*run(capsys, *args, CASES / "measure_clean.txt"))


# COMMAND LINE

def test_command_line(tmp_path):
    args = ["settle", "--signal", "v(out)", "--trigger", "v(en)", "--level", "1.65", "--band", "0.005",
            "--window", "1e-6", "--name", "t_settle_us"]
    script = [sys.executable, ROOT / "tools" / "measure.py"]
    good = subprocess.run([*script, *args, CASES / "measure_rc_wakeup.txt"], capture_output=True, text=True)
    bad = subprocess.run([*script, *args, tmp_path / "absent.txt"], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert re.fullmatch(r"t_settle_us = 1\.32\d*\n", good.stdout)
    assert bad.returncode != 0 and bad.stdout == "" and "absent.txt" in bad.stderr


# FLOOR AND WORST

@pytest.mark.parametrize("sign", [1, -1])
def test_startup_floor_refuses_leakage(tmp_path, capsys, sign):
    time = np.linspace(0, 10e-6, 2001)
    path = write_wrdata(tmp_path / "leak.txt", {"time": time, "i(vpin)": sign * np.full_like(time, 3e-9)})
    common = ["startup", path, "--signal", "i(vpin)", "--tolerance", 0.1, "--window", 1e-6, "--start", 1e-6, "--name", "t_start_us"]
    assert run(capsys, *common)[0] == 0
    assert_fails(*run(capsys, *common, "--min-final", 1e-6))


def test_settle_floor_refuses_a_dead_output(tmp_path, capsys):
    time = np.arange(0, 12001) * NS
    path = write_wrdata(tmp_path / "dead.txt", {"time": time, "v(en)": edge(time, 1e-6), "v(vout)": np.full_like(time, 50e-9)})
    assert settle(capsys, path)[0] == 0
    assert_fails(*run(capsys, "settle", path, "--signal", "v(vout)", "--trigger", "v(en)", "--level", 1.65,
                      "--band", 0.005, "--window", 1e-6, "--min-final", 0.5, "--name", "t_settle_us"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_right_end_in_both_orders(capsys, order):
    lines = ["t_start_en_us = 1.25", "t_start_ramp_us = 3.5"][::order]
    code, out, _ = run(capsys, "worst", *lines, "--take", "max", "--name", "t_start_us")
    assert code == 0 and figures(out) == {"t_start_us": 3.5}
    code, out, _ = run(capsys, "worst", *lines, "--take", "min", "--name", "pm_deg")
    assert code == 0 and figures(out) == {"pm_deg": 1.25}


@pytest.mark.parametrize("line", ["", "t_start_us =", "t_start_us = nan", "t_start_us = 1.2 us", "1.2"])
def test_worst_garbled_line_fails(capsys, line):
    assert_fails(*run(capsys, "worst", "t_start_en_us = 1.25", line, "--take", "max", "--name", "t_start_us"))


# KICK AND OVERSHOOT

def range_edge(tmp_path, before, after, bump, bump_at=4e-6, width=0.5e-6):
    time = np.arange(0, 20001) * NS
    start = 2e-6
    settled = before + (after - before) * (1 - np.exp(-np.clip(time - start, 0, None) / TAU))
    vout = np.where(time < start, before, settled) + bump * np.exp(-(((time - bump_at) / width) ** 2))
    columns = {"time": time, "v(vout)": vout, "v(edge)": edge(time, start), "v(ideal)": np.full_like(time, after)}
    return write_wrdata(tmp_path / "edge.txt", columns)


def excursion(capsys, command, path, *floor):
    return run(capsys, command, path, "--signal", "v(vout)", "--trigger", "v(edge)", "--level", 1.65,
               "--full-scale", 2, "--window", 1e-6, *floor, "--name", "figure_pct")


@pytest.mark.parametrize("before, after", [(0.02, 0.1), (0.1, 0.02)])
def test_kick_above_the_span_in_both_directions(tmp_path, capsys, before, after):
    bump = max(before, after) - after + 0.04
    code, out, err = excursion(capsys, "kick", range_edge(tmp_path, before, after, bump, bump_at=8e-6))
    assert code == 0, err
    assert figures(out)["figure_pct"] == pytest.approx(100 * 0.04 / 2, rel=1e-3)


@pytest.mark.parametrize("before, after", [(0.02, 0.1), (0.1, 0.02)])
def test_kick_below_the_span_counts_too(tmp_path, capsys, before, after):
    dip = min(before, after) - after - 0.05
    code, out, err = excursion(capsys, "kick", range_edge(tmp_path, before, after, dip, bump_at=8e-6))
    assert code == 0, err
    assert figures(out)["figure_pct"] == pytest.approx(100 * 0.05 / 2, rel=1e-3)


def test_kick_of_a_clean_edge_is_zero(tmp_path, capsys):
    code, out, err = excursion(capsys, "kick", range_edge(tmp_path, 0.1, 0.02, 0.0))
    assert code == 0, err
    assert figures(out)["figure_pct"] == pytest.approx(0.0, abs=1e-9)


def test_kick_scales_with_the_bump(tmp_path, capsys):
    results = []
    for bump in (0.02, 0.04):
        code, out, err = excursion(capsys, "kick", range_edge(tmp_path, 0.1, 0.02, bump, bump_at=8e-6))
        assert code == 0, err
        results.append(figures(out)["figure_pct"])
    assert results[1] == pytest.approx(2 * results[0], rel=1e-3)


def test_overshoot_is_the_peak_above_final(tmp_path, capsys):
    code, out, err = excursion(capsys, "overshoot", range_edge(tmp_path, 0.0, 0.02, 0.06, bump_at=8e-6))
    assert code == 0, err
    assert figures(out)["figure_pct"] == pytest.approx(100 * 0.06 / 2, rel=1e-3)


def test_overshoot_ignores_a_dip(tmp_path, capsys):
    code, out, err = excursion(capsys, "overshoot", range_edge(tmp_path, 0.0, 0.02, -0.01, bump_at=8e-6))
    assert code == 0, err
    assert figures(out)["figure_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("command", ["kick", "overshoot", "settle"])
def test_reference_floor_refuses_a_dead_output(tmp_path, capsys, command):
    path = range_edge(tmp_path, 0.0, 1e-4, 0.0)
    columns = dict(zip(["time", "v(vout)", "v(edge)", "v(ideal)"],
                       np.loadtxt(path, skiprows=1).T))
    columns["v(ideal)"][:] = 0.02
    write_wrdata(path, columns)
    extra = ("--band", 0.005) if command == "settle" else ("--full-scale", 2)
    args = [command, path, "--signal", "v(vout)", "--trigger", "v(edge)", "--level", 1.65, *extra,
            "--window", 1e-6, "--reference", "v(ideal)", "--min-share", 0.5, "--name", "figure"]
    assert_fails(*run(capsys, *args))


def test_reference_floor_passes_a_live_output(tmp_path, capsys):
    code, out, err = excursion(capsys, "kick", range_edge(tmp_path, 0.1, 0.02, 0.0), "--reference", "v(ideal)",
                               "--min-share", 0.5)
    assert code == 0, err


@pytest.mark.parametrize("floor", [("--reference", "v(ideal)"), ("--min-share", "0.5"),
                                   ("--reference", "v(none)", "--min-share", "0.5")])
def test_reference_floor_needs_both_options_and_the_column(tmp_path, capsys, floor):
    assert_fails(*excursion(capsys, "kick", range_edge(tmp_path, 0.1, 0.02, 0.0), *floor))


@pytest.mark.parametrize("command", ["kick", "overshoot"])
def test_excursion_without_room_before_the_edge_fails(tmp_path, capsys, command):
    time = np.arange(0, 20001) * NS
    path = write_wrdata(tmp_path / "early.txt", {"time": time, "v(vout)": np.full_like(time, 0.1),
                                                 "v(edge)": edge(time, 0.5e-6)})
    assert_fails(*excursion(capsys, command, path))


@pytest.mark.parametrize("command", ["kick", "overshoot"])
def test_excursion_garbled_file_fails(tmp_path, capsys, command):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(vout) v(edge)\n 0 0.1 0\n 1e-9 abc 0\n 2e-9 0.1 0\n")
    assert_fails(*excursion(capsys, command, path))
