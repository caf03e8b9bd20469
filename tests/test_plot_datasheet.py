import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import plot_datasheet  # noqa: E402
from test_measure import write_wrdata  # noqa: E402

# Wake-up time constants, unequal so that a swapped pair of records shows
WAKEUP_TAU = {"1": 1.6e-6, "10": 0.5e-6, "50": 0.3e-6, "100": 0.2e-6}


# HELPERS

def write_complex(path, frequency, columns):
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    parts = [frequency]
    for values in columns.values():
        parts += [values.real, values.imag]
    table = np.column_stack(parts)
    lines = ["".join(f" {name:<23}" for name in names)]
    lines += ["".join(f" {value:<23.16e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def two_pole_loop(frequency):
    return 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))


def analytic_margin():
    frequency = np.logspace(4, 8, 400001)
    gain = two_pole_loop(frequency)
    k = np.nonzero(np.abs(gain) <= 1)[0][0]
    return frequency[k], 180 + np.degrees(np.angle(gain[k]))


def write_stability(folder, point):
    # An ideal driver into a gate that draws no current: the voltage run sees T/(1+T) at the
    # driving node and the current run sees nothing.
    frequency = np.logspace(1, 9, 161)
    gain = two_pole_loop(frequency)
    zero = np.zeros_like(frequency, dtype=complex)
    write_complex(folder / f"stability_v_{point}.txt", frequency, {"v(amp)": gain / (1 + gain), "i(vprobe)": zero})
    write_complex(folder / f"stability_i_{point}.txt", frequency, {"v(amp)": zero, "i(vprobe)": zero})


def write_wakeup(path, vsense, tau):
    time = np.arange(0, 20e-6 + 1e-12, 20e-9)
    start = 2e-6
    enable = np.clip((time - start) / 10e-9 + 0.5, 0, 1)
    vout = np.where(time > start, 20 * vsense * (1 - np.exp(-(time - start) / tau)), 0.0)
    write_wrdata(path, {"time": time, "v(enn)": enable, "v(vout)": vout})


def noise_record(low=10.0, high=100e3):
    frequency = np.logspace(math.log10(low), math.log10(high), int(round(20 * math.log10(high / low))) + 1)
    return frequency, 20e-9 * np.sqrt(1 + 100 / frequency)


def build_inputs(base):
    cells = CASES / "datasheet_cells_extracted.spice"
    model = base / "model"
    model.mkdir()
    for corner in plot_datasheet.MODEL_CORNERS:
        shutil.copy(CASES / "datasheet_linearity_parabola.csv", model / f"linearity_{corner}.csv")
    shutil.copy(CASES / "datasheet_linearity_line.csv", model / "linearity_window_tt.csv")

    wakeup = base / "wakeup"
    for label, value in plot_datasheet.WAKEUP_POINTS:
        folder = wakeup / f"tt_pct_{label}.0_tend_22u"
        folder.mkdir(parents=True)
        write_wakeup(folder / "wakeup.txt", value, WAKEUP_TAU[label])
        shutil.copy(cells, folder / "cells.spice")

    stability = base / "stability"
    stability.mkdir()
    for point, _ in plot_datasheet.LOOP_POINTS:
        write_stability(stability, point)
    shutil.copy(cells, stability / "cells.spice")

    rejection = base / "rejection"
    rejection.mkdir()
    frequency = np.logspace(1, 7, 121)
    write_wrdata(rejection / "rejection_sweep.txt", {"frequency": frequency, "rejection_db": 120 - 20 * np.log10(1 + frequency / 1e3)})
    shutil.copy(cells, rejection / "cells.spice")

    noise = base / "noise"
    noise.mkdir()
    frequency, density = noise_record()
    write_wrdata(noise / "noise_density.txt", {"frequency": frequency, "inoise_spectrum": density, "onoise_spectrum": 20 * density})
    shutil.copy(cells, noise / "cells.spice")
    return ["--model", model, "--window-netlist", "transistors, ks_core extracted, ks_bias schematic", "--wakeup", wakeup, "--wakeup-corners", "tt", "--stability", stability,
            "--rejection", rejection, "--noise", noise, "--out", base / "doc"]


def run(capsys, args):
    code = plot_datasheet.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# GAIN ERROR AND NONLINEARITY

def test_gain_error_of_a_known_line():
    vsense, vout = plot_datasheet.read_linearity(CASES / "datasheet_linearity_line.csv")
    error = plot_datasheet.gain_error_pct(vsense, vout)
    # 20.1 V/V and 1 mV of offset: 0.05 %FS at zero, 0.55 %FS at 100 mV
    assert error[0] == pytest.approx(0.05, abs=1e-9)
    assert error[-1] == pytest.approx(0.55, abs=1e-9)


def test_parabola_has_the_known_residual():
    vsense, vout = plot_datasheet.read_linearity(CASES / "datasheet_linearity_parabola.csv")
    residual, peak = plot_datasheet.nonlinearity_pct(vsense, vout)
    # 10 V/V^2 over eleven points 10 mV apart: k^2 - 10 k + 15 times 1 mV
    expected = 100 * 1e-3 * (np.arange(11) ** 2 - 10 * np.arange(11) + 15) / 2
    assert residual == pytest.approx(expected, abs=1e-9)
    assert peak == pytest.approx(0.75, abs=1e-9)
    assert residual[5] == pytest.approx(-0.5, abs=1e-9)


def test_a_line_has_no_nonlinearity():
    vsense, vout = plot_datasheet.read_linearity(CASES / "datasheet_linearity_line.csv")
    residual, peak = plot_datasheet.nonlinearity_pct(vsense, vout)
    assert np.max(np.abs(residual)) < 1e-9
    assert peak < 1e-9


@pytest.mark.parametrize("case", ["empty", "garbled", "swapped", "ragged", "short", "nan", "unsorted", "missing"])
def test_bad_linearity_file_fails(case):
    with pytest.raises(plot_datasheet.DatasheetError):
        plot_datasheet.read_linearity(CASES / f"datasheet_linearity_{case}.csv")


# RECORDS READ BACK

def test_noise_density_integrates_to_the_known_total(tmp_path):
    frequency, density = noise_record()
    path = write_wrdata(tmp_path / "noise_density.txt", {"frequency": frequency, "inoise_spectrum": density})
    frequency, (density,) = plot_datasheet.read_columns(path, ["inoise_spectrum"])
    expected = 20e-9 * math.sqrt((100e3 - 10) + 100 * math.log(1e4))
    assert plot_datasheet.integrated_noise(frequency, density) == pytest.approx(expected, rel=0.01)


def test_noise_record_short_of_the_band_fails():
    frequency, density = noise_record(low=100.0)
    with pytest.raises(plot_datasheet.DatasheetError):
        plot_datasheet.integrated_noise(frequency, density)


def test_loop_gain_read_back(tmp_path):
    write_stability(tmp_path, "0.05")
    _, _, dc, unity, phase = plot_datasheet.loop_gain(tmp_path, "0.05")
    expected_unity, expected_phase = analytic_margin()
    assert dc == pytest.approx(60, abs=0.01)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert phase == pytest.approx(expected_phase, abs=1.0)


def test_wakeup_read_back_keeps_each_record_apart(tmp_path):
    delays = {}
    for label, tau in (("1m", 1.6e-6), ("100m", 0.2e-6)):
        path = tmp_path / f"wakeup_{label}.txt"
        write_wakeup(path, 1e-3 if label == "1" else 0.1, tau)
        time, vout, delays[label] = plot_datasheet.wakeup(path)
        assert time[np.argmax(vout > 0)] > 0
    assert delays["1m"] == pytest.approx(1.6e-6 * math.log(200), rel=0.02)
    assert delays["100m"] == pytest.approx(0.2e-6 * math.log(200), rel=0.05)


def test_wakeup_below_the_floor_fails(tmp_path):
    path = tmp_path / "wakeup.txt"
    write_wakeup(path, 1e-4, 0.2e-6)
    with pytest.raises(plot_datasheet.DatasheetError):
        plot_datasheet.wakeup(path)


def test_netlist_is_read_from_the_run():
    extracted = plot_datasheet.read_netlist_file(CASES / "datasheet_cells_extracted.spice")
    schematic = plot_datasheet.read_netlist_file(CASES / "datasheet_cells_schematic.spice")
    assert extracted == "transistors, ks_core extracted, ks_bias schematic"
    assert schematic == "transistors, ks_core schematic, ks_bias schematic"
    with pytest.raises(plot_datasheet.DatasheetError):
        plot_datasheet.read_netlist_file(CASES / "datasheet_cells_no_bias.spice")


# WHOLE SET

def test_five_small_pngs(tmp_path, capsys):
    code, out, err = run(capsys, build_inputs(tmp_path))
    assert code == 0, err
    for name in plot_datasheet.PLOTS:
        image = tmp_path / "doc" / f"datasheet_{name}.png"
        assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert image.stat().st_size < plot_datasheet.PNG_LIMIT
    line = next(text for text in out.splitlines() if text.startswith("wake-up tt"))
    times = [float(part.split()[2]) for part in line.split(": ")[1].split(", ")]
    expected = [WAKEUP_TAU[label] * math.log(200) * 1e6 for label, _ in plot_datasheet.WAKEUP_POINTS]
    assert times == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("victim", [
    "model/linearity_ss_cold.csv",
    "model/linearity_window_tt.csv",
    "wakeup/tt_pct_50.0_tend_22u/wakeup.txt",
    "wakeup/tt_pct_10.0_tend_22u/cells.spice",
    "stability/stability_i_0.1.txt",
    "rejection/rejection_sweep.txt",
    "noise/noise_density.txt",
    "noise/cells.spice",
])
def test_missing_input_fails_and_writes_nothing(tmp_path, capsys, victim):
    args = build_inputs(tmp_path)
    (tmp_path / victim).unlink()
    code, out, err = run(capsys, args)
    assert code == 1
    assert err.startswith("plot_datasheet:")
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("victim", [
    "model/linearity_ff_hot.csv",
    "wakeup/tt_pct_1.0_tend_22u/wakeup.txt",
    "stability/stability_v_0.001.txt",
    "rejection/rejection_sweep.txt",
    "noise/noise_density.txt",
])
def test_garbled_input_fails_and_writes_nothing(tmp_path, capsys, victim):
    args = build_inputs(tmp_path)
    path = tmp_path / victim
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1) if "e" in lines[3] else lines[3] + ",0.1x"
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(capsys, args)
    assert code == 1
    assert err.startswith("plot_datasheet:")
    assert not (tmp_path / "doc").exists()


def test_second_wakeup_run_for_one_point_fails(tmp_path, capsys):
    args = build_inputs(tmp_path)
    shutil.copytree(tmp_path / "wakeup/tt_pct_1.0_tend_22u", tmp_path / "wakeup/tt_pct_1_tend_102u")
    code, _, err = run(capsys, args)
    assert code == 1
    assert "2 run folders" in err


def test_runs_on_mixed_netlists_fail(tmp_path, capsys):
    args = build_inputs(tmp_path)
    shutil.copy(CASES / "datasheet_cells_schematic.spice", tmp_path / "wakeup/tt_pct_100.0_tend_22u/cells.spice")
    code, _, err = run(capsys, args)
    assert code == 1
    assert "mix" in err


def test_only_draws_the_named_figures(tmp_path, capsys):
    args = build_inputs(tmp_path)
    shutil.rmtree(tmp_path / "model")
    code, _, err = run(capsys, args + ["--only", "wakeup,noise"])
    assert code == 0, err
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == ["datasheet_noise.png", "datasheet_wakeup.png"]


def test_unknown_figure_name_is_refused():
    with pytest.raises(SystemExit) as stop:
        plot_datasheet.main(["--only", "wakeup,bode"])
    assert stop.value.code == 2


def test_window_without_its_netlist_fails(tmp_path, capsys):
    args = build_inputs(tmp_path)
    at = args.index("--window-netlist")
    code, _, err = run(capsys, args[:at] + args[at + 2:])
    assert code == 1
    assert "--window-netlist" in err


def test_zero_noise_density_fails(tmp_path, capsys):
    args = build_inputs(tmp_path)
    frequency, density = noise_record()
    density[5] = 0
    write_wrdata(tmp_path / "noise/noise_density.txt", {"frequency": frequency, "inoise_spectrum": density, "onoise_spectrum": density})
    code, _, err = run(capsys, args)
    assert code == 1
    assert "not positive" in err


def test_rejection_record_short_of_the_band_fails(tmp_path, capsys):
    args = build_inputs(tmp_path)
    frequency = np.logspace(1, 6, 101)
    write_wrdata(tmp_path / "rejection/rejection_sweep.txt", {"frequency": frequency, "rejection_db": 100 - 20 * np.log10(frequency)})
    code, _, err = run(capsys, args)
    assert code == 1
    assert "does not span" in err
