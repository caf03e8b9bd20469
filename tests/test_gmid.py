import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "gmid.py"
sys.path.insert(0, str(ROOT / "tools"))

import gmid  # noqa: E402

L_UM = 10.0
TEMPS = (-40.0, 27.0, 125.0)
GRID = np.array([0.0, 0.01, 0.02])

VGS, VDS, VSB, ID, GM, GDS, GMB, GM_ID, ID_W, VTH, VDSAT, CGG = range(12)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def build_args(out, *extra):
    return ["--out", out, "-j", 2, "--l", L_UM, "--vsb", 0, 2.2, *extra]


def sweep(table, vds):
    rows = table[np.isclose(table[:, VDS], vds)]
    assert len(rows) == len(gmid.vgs_grid())
    return rows


def threshold(rows):
    """VGS at which the overdrive against the model's own VTH crosses zero."""
    return float(np.interp(0.0, rows[:, VGS] - rows[:, VTH], rows[:, VGS]))


# REDUCED TABLES
@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    out = tmp_path_factory.mktemp("gmid")
    result = run(*build_args(out, "--temp", *TEMPS))
    assert result.returncode == 0, result.stderr
    return out


def load(out, device, temp=27.0, vsb=0.0):
    return gmid.read_table(out / gmid.table_name(device, "tt", L_UM, temp, vsb), device)


def lookup(out, *args):
    return run("lookup", out, "--l", L_UM, *args)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, rest = line.partition(" = ")
        values[name] = float(rest.split()[0])
    return values


def test_build_writes_every_table_and_index(tables):
    names = sorted(path.name for path in tables.glob("*.csv"))
    expected = sorted(
        [gmid.table_name("nmos", "tt", L_UM, temp, vsb) for temp in TEMPS for vsb in (0, 2.2)]
        + [gmid.table_name("pmos", "tt", L_UM, temp, 0) for temp in TEMPS]
        + ["index_tt.csv"]
    )
    assert names == expected
    table = load(tables, "nmos")
    assert table.shape == (len(gmid.VDS_V) * len(gmid.vgs_grid()), 12)
    assert np.allclose(np.unique(table[:, VDS]), gmid.VDS_V)
    assert np.allclose(np.unique(table[:, VGS]), gmid.vgs_grid())


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_columns_agree_with_each_other(tables, device):
    table = load(tables, device)
    assert np.allclose(table[:, ID_W], table[:, ID] / 10e-6, rtol=1e-5)
    assert np.allclose(table[:, GM_ID], table[:, GM] / table[:, ID], rtol=1e-5)

    # gm against the slope of ln(ID) and gds against neighbouring VDS sweeps
    rows = sweep(table, 0.5)
    vth = threshold(rows)
    slope = np.gradient(np.log(rows[:, ID]), rows[:, VGS])
    window = (rows[:, VGS] > vth - 0.2) & (rows[:, VGS] < vth + 1.0)
    assert np.allclose(slope[window], rows[window, GM_ID], rtol=0.03)

    below, here, above = sweep(table, 0.45), rows, sweep(table, 0.55)
    index = int(np.argmin(np.abs(rows[:, VGS] - (vth + 0.2))))
    numeric = (above[index, ID] - below[index, ID]) / 0.1
    assert numeric == pytest.approx(here[index, GDS], rel=0.1)


def test_nmos_weak_inversion(tables):
    rows = sweep(load(tables, "nmos"), 0.5)
    value = np.interp(threshold(rows) - 0.15, rows[:, VGS], rows[:, GM_ID])
    assert 20.0 < value < 35.0


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_strong_inversion_near_square_law(tables, device):
    rows = sweep(load(tables, device), 0.5)
    index = int(np.argmin(np.abs(rows[:, VGS] - (threshold(rows) + 0.3))))
    overdrive = rows[index, VGS] - rows[index, VTH]
    assert 0.25 < overdrive < 0.35
    assert rows[index, GM_ID] == pytest.approx(2.0 / overdrive, rel=0.25)
    assert rows[index, VDSAT] == pytest.approx(overdrive, rel=0.5)


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("vds", [0.1, 0.3, 0.6, 1.5])
def test_gmid_falls_above_threshold(tables, device, vds):
    rows = sweep(load(tables, device), vds)
    above = rows[rows[:, VGS] >= rows[:, VTH]]
    assert len(above) > 100
    assert np.all(np.diff(above[:, GM_ID]) < 0)
    assert np.all(np.diff(rows[:, ID]) > 0)


def test_pmos_table_in_magnitudes(tables):
    table = load(tables, "pmos")
    assert np.all(table >= 0)
    rows = sweep(table, 0.5)
    assert 0.4 < threshold(rows) < 1.0
    electrons = sweep(load(tables, "nmos"), 0.5)
    assert 2.0 < electrons[-1, ID_W] / rows[-1, ID_W] < 8.0


def test_body_effect_raises_nmos_threshold(tables):
    plain = sweep(load(tables, "nmos", vsb=0.0), 0.5)
    raised = sweep(load(tables, "nmos", vsb=2.2), 0.5)
    assert np.all(raised[:, VSB] == pytest.approx(2.2))
    assert threshold(raised) - threshold(plain) > 0.2
    at_same_vgs = np.isclose(plain[:, VGS], 1.2)
    assert raised[at_same_vgs, ID][0] < 0.5 * plain[at_same_vgs, ID][0]


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_threshold_falls_with_temperature(tables, device):
    cold, room, hot = (threshold(sweep(load(tables, device, temp=temp), 0.5)) for temp in TEMPS)
    assert cold - room > 0.03
    assert room - hot > 0.05


# LOOKUP
def test_lookup_on_grid_point_returns_table_row(tables):
    rows = sweep(load(tables, "nmos"), 0.5)
    row = rows[np.isclose(rows[:, VGS], 0.8)][0]
    values = figures(lookup(tables, "--device", "nmos", "--vds", 0.5, "--vgs", 0.8))
    assert values["vgs"] == pytest.approx(0.8)
    assert values["id_w"] == pytest.approx(row[ID_W], rel=1e-4)
    assert values["gm_id"] == pytest.approx(row[GM_ID], rel=1e-4)
    assert values["gds_id"] == pytest.approx(row[GDS] / row[ID], rel=1e-4)
    assert values["vth"] == pytest.approx(row[VTH], rel=1e-4)
    assert values["vdsat"] == pytest.approx(row[VDSAT], rel=1e-4)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_lookup_ways_in_agree(tables, device):
    by_gmid = figures(lookup(tables, "--device", device, "--vds", 0.5, "--gmid", 12))
    assert by_gmid["gm_id"] == pytest.approx(12, rel=1e-3)
    by_idw = figures(lookup(tables, "--device", device, "--vds", 0.5, "--idw", by_gmid["id_w"]))
    name = gmid.COLUMNS[device][0]
    assert by_idw[name] == pytest.approx(by_gmid[name], abs=2e-3)
    assert by_idw["gm_id"] == pytest.approx(12, rel=0.02)


def test_lookup_orders_gmid_and_body_bias(tables):
    weak = figures(lookup(tables, "--device", "nmos", "--vds", 0.5, "--gmid", 20))
    strong = figures(lookup(tables, "--device", "nmos", "--vds", 0.5, "--gmid", 8))
    assert weak["vgs"] < strong["vgs"]
    assert weak["id_w"] < 0.3 * strong["id_w"]
    raised = figures(lookup(tables, "--device", "nmos", "--vds", 0.5, "--vsb", 2.2, "--gmid", 8))
    assert raised["vgs"] > strong["vgs"] + 0.2


def test_lookup_interpolates_between_vds_sweeps(tables):
    args = ("--device", "nmos", "--vgs", 0.9)
    low, middle, high = (figures(lookup(tables, *args, "--vds", vds)) for vds in (0.5, 0.52, 0.55))
    assert low["id_w"] < middle["id_w"] < high["id_w"]
    assert middle["id_w"] == pytest.approx(0.6 * low["id_w"] + 0.4 * high["id_w"], rel=1e-4)


@pytest.mark.parametrize("args", [
    ("--device", "nmos", "--vds", 0.5, "--gmid", 60),
    ("--device", "nmos", "--vds", 0.5, "--gmid", 0.1),
    ("--device", "nmos", "--vds", 2.0, "--gmid", 12),
    ("--device", "nmos", "--vds", 0.5, "--vsb", 1.8, "--gmid", 12),
    ("--device", "pmos", "--vds", 0.5, "--temp", 60, "--gmid", 12),
])
def test_lookup_outside_table_fails(tables, args):
    result = lookup(tables, *args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "gmid:" in result.stderr


def test_lookup_of_garbled_table_fails(tmp_path):
    name = gmid.table_name("nmos", "tt", L_UM, 27, 0)
    shutil.copy(CASES / "gmid_table_garbled.csv", tmp_path / name)
    result = lookup(tmp_path, "--device", "nmos", "--vds", 0.5, "--gmid", 12)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a number" in result.stderr


# NGSPICE OUTPUT PARSING
def test_parser_reads_sample():
    data = gmid.parse_wrdata(CASES / "gmid_sweep_good.data", gmid.op_vectors("nmos"), GRID)
    assert data.shape == (3, 8)
    assert data[2, 0] == pytest.approx(1.09146168e-13)
    assert data[0, 4] == pytest.approx(0.565127173)


@pytest.mark.parametrize("case, message", [
    ("gmid_sweep_missing.data", "missing"),
    ("gmid_sweep_empty.data", "empty"),
    ("gmid_sweep_garbled.data", "not a number"),
    ("gmid_sweep_ragged.data", "fields"),
    ("gmid_sweep_nan.data", "non-finite"),
    ("gmid_sweep_short.data", "2 sweep points, expected 3"),
    ("gmid_sweep_grid.data", "grid"),
    ("gmid_sweep_wrong_columns.data", "unexpected columns"),
])
def test_parser_rejects_bad_output(case, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.parse_wrdata(CASES / case, gmid.op_vectors("nmos"), GRID)


def test_log_check():
    good = (CASES / "gmid_log_good.txt").read_text()
    gmid.check_log(good, 27.0)
    with pytest.raises(gmid.GmidError, match="ran at 27"):
        gmid.check_log(good, -40.0)
    with pytest.raises(gmid.GmidError, match="expected 12"):
        gmid.check_log(good.replace("Doing analysis", "Analysis", 1), 27.0)
    with pytest.raises(gmid.GmidError, match="Unknown model type"):
        gmid.check_log((CASES / "gmid_log_model_error.txt").read_text(), 27.0)


# BUILD FAILURES
FAKE_NGSPICE = """#!{python}
import re, shutil, sys
from pathlib import Path
mode = "{mode}"
cases = Path("{cases}")
deck = Path(sys.argv[-1]).read_text()
if mode == "exit":
    print("ERROR: fatal error in ngspice, exit(1)")
    sys.exit(1)
if mode == "error":
    print((cases / "gmid_log_model_error.txt").read_text())
    sys.exit(0)
for name in re.findall(r"^wrdata (\\S+)", deck, re.M):
    shutil.copy(cases / "gmid_sweep_{mode}.data", name)
print((cases / "gmid_log_good.txt").read_text())
"""


@pytest.mark.parametrize("mode, message", [
    ("exit", "exited with 1"),
    ("error", "Unknown model type"),
    ("garbled", "not a number"),
    ("short", "sweep points"),
])
def test_build_fails_on_bad_ngspice_run(tmp_path, mode, message):
    fake = tmp_path / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode, cases=CASES))
    fake.chmod(0o755)
    out = tmp_path / "out"
    result = run(*build_args(out, "--temp", 27, "--ngspice", fake))
    assert result.returncode != 0
    assert message in result.stderr
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("extra, message", [
    (["--ngspice", "/nonexistent/ngspice"], "ngspice not found"),
    (["--pdk", "nokit"], "model files not found"),
    (["--pdk-root", "/nonexistent"], "model files not found"),
    (["--l", 0.3], "outside the model range"),
])
def test_build_fails_without_tools_or_models(tmp_path, extra, message):
    out = tmp_path / "out"
    result = run("--out", out, "--temp", 27, "--device", "nmos", *extra)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists() or list(out.iterdir()) == []


def test_failed_rebuild_removes_old_tables(tables, tmp_path):
    out = tmp_path / "out"
    shutil.copytree(tables, out)
    fake = tmp_path / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, mode="garbled", cases=CASES))
    fake.chmod(0o755)
    result = run(*build_args(out, "--temp", *TEMPS, "--ngspice", fake))
    assert result.returncode != 0
    assert list(out.iterdir()) == []
