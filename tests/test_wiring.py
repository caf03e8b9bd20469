import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "wiring.py"
sys.path.insert(0, str(ROOT / "tools"))

import wiring  # noqa: E402

POLYRES, EXTBLOCK, PSD, SALBLOCK, GATPOLY, CONT = (128, 0), (111, 0), (14, 0), (28, 0), (5, 0), (6, 0)
METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
VIA = {"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}

M1_SHEET, M2_SHEET = 0.145, 0.110
VIA_CUT = 20.0
W, LENGTH = 0.5, 10.0
UNIT = 260.0 * LENGTH / (W + 0.006) + 2 * 35.0 / W
CONTACT_DEPTH = 0.16      # along the current, each head


# HELPERS

class Drawing:
    def __init__(self, mirror=None):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("ks_core")
        self.mirror = mirror

    def x(self, x1, x2):
        return (x1, x2) if self.mirror is None else (self.mirror - x2, self.mirror - x1)

    def box(self, gds, x1, y1, x2, y2):
        x1, x2 = self.x(x1, x2)
        self.cell.shapes(self.layout.layer(*gds)).insert(db.DBox(x1, y1, x2, y2))

    def text(self, gds, name, x, y):
        x = x if self.mirror is None else self.mirror - x
        self.cell.shapes(self.layout.layer(*gds)).insert(db.DText(name, db.DTrans(x, y)))

    def metal(self, name, x1, y1, x2, y2):
        self.box((METAL[name], 0), x1, y1, x2, y2)

    def pin(self, name, metal, x1, y1, x2, y2, datatype=25, pin_shape=True):
        self.metal(metal, x1, y1, x2, y2)
        if pin_shape:
            self.box((METAL[metal], 2), x1, y1, x2, y2)
        self.text((METAL[metal], datatype), name, (x1 + x2) / 2, (y1 + y2) / 2)

    def via(self, name, x, y, size=0.19):
        self.box((VIA[name], 0), x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def unit(self, x, y, body=True):
        """An rppd unit on the layers the kit's PCell draws, heads below y and above y + LENGTH.

        The contacts span the heads' whole width, so the metal over them is a plain strip.
        """
        top = y + LENGTH
        if body:
            self.box(POLYRES, x, y, x + W, top)
        self.box(SALBLOCK, x - 0.2, y, x + W + 0.2, top)
        for gds in (PSD, EXTBLOCK):
            self.box(gds, x - 0.18, y - 0.61, x + W + 0.18, top + 0.61)
        self.box(GATPOLY, x, y - 0.43, x + W, y)
        self.box(GATPOLY, x, top, x + W, top + 0.43)
        self.box(CONT, x, y - 0.36, x + W, y - 0.20)
        self.box(CONT, x, top + 0.20, x + W, top + 0.36)
        self.metal("Metal1", x, y - 0.43, x + W, y - 0.13)
        self.metal("Metal1", x, top + 0.13, x + W, top + 0.43)
        return y - 0.36, top + 0.36   # outer edges of the contacts

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(capsys, *args):
    code = wiring.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    lines = out.splitlines()
    matches = [re.fullmatch(r"(\w+) = (\S+)", line) for line in lines]
    assert lines and all(matches), out
    return {match[1]: float(match[2]) for match in matches}


def assert_fails(result, words):
    code, out, err = result
    assert code != 0
    assert out == ""
    assert words in err


def contact_squares():
    # Uniform leakage into a contact under metal adds a third of the metal over it.
    return 2 * CONTACT_DEPTH / 3 / W


def strip(tmp_path, up, down, name="strip", pin_datatype=25, tap_shape=True, label="SA"):
    """Metal1 strips of up and down squares from the unit's contacts to a pin and a tap pad."""
    drawing = Drawing()
    low, high = drawing.unit(0, 0)
    top = high + up * W
    drawing.metal("Metal1", 0, LENGTH + 0.13, W, top)
    drawing.pin("RSP", "Metal1", 0, top, W, top + W, pin_datatype)
    bottom = low - down * W
    drawing.metal("Metal1", 0, bottom - W, W, -0.13)
    if label:
        drawing.pin(label, "Metal1", 0, bottom - W, W, bottom, pin_shape=tap_shape)
    return drawing.write(tmp_path / f"{name}.gds")


def reopen(path):
    drawing = Drawing()
    drawing.layout = db.Layout()
    drawing.layout.read(str(path))
    drawing.cell = drawing.layout.cell("ks_core")
    return drawing


def chain(drawing, x, y, cuts, end):
    """Via1 cuts one um apart from a Metal1 stub at y, alternating Metal2 and Metal1 links, to y = end."""
    centres = [y + 0.5 + k for k in range(cuts)]
    drawing.metal("Metal1", x, y, x + W, centres[0] + W / 2)
    for k, centre in enumerate(centres):
        drawing.via("Via1", x + W / 2, centre)
        layer = "Metal2" if k % 2 == 0 else "Metal1"
        drawing.metal(layer, x, centre - W / 2, x + W, (centres[k + 1] if k + 1 < cuts else end) + W / 2)
    return "Metal2" if (cuts - 1) % 2 == 0 else "Metal1"


# STRAIGHT STRIP

@pytest.mark.parametrize("up, down", [(60, 40), (10, 90)])
def test_strip_is_squares_times_the_worst_sheet(tmp_path, capsys, up, down):
    path = strip(tmp_path, up, down)
    code, out, err = run(capsys, path, "--path", "r1a=SA:1")
    assert code == 0, err
    expected = M1_SHEET * (up + down + contact_squares())
    assert figures(out)["r1a_path_ohm"] == pytest.approx(expected, rel=5e-4)


def test_strip_scales_with_its_length(tmp_path, capsys):
    short = figures(run(capsys, strip(tmp_path, 20, 20, "short"), "--path", "r1a=SA:1")[1])["r1a_path_ohm"]
    long = figures(run(capsys, strip(tmp_path, 40, 40, "long"), "--path", "r1a=SA:1")[1])["r1a_path_ohm"]
    assert long - short == pytest.approx(M1_SHEET * 40, rel=5e-4)


def test_pin_text_on_the_pin_datatype(tmp_path, capsys):
    on_text = figures(run(capsys, strip(tmp_path, 30, 30, "text"), "--path", "r1a=SA:1")[1])
    on_pin = figures(run(capsys, strip(tmp_path, 30, 30, "pin", pin_datatype=2), "--path", "r1a=SA:1")[1])
    assert on_pin == on_text


def test_tap_without_a_pin_shape_is_a_minimum_wire(tmp_path, capsys):
    # The 0.16 um square at the end of a 0.5 um strip adds a little spreading, never a square.
    path = strip(tmp_path, 30, 30, tap_shape=False)
    value = figures(run(capsys, path, "--path", "r1a=SA:1")[1])["r1a_path_ohm"]
    exact = M1_SHEET * (30 + 30 + contact_squares())
    assert exact < value < exact + M1_SHEET


def test_pin_shape_inside_a_subcell_is_not_a_terminal(tmp_path, capsys):
    # The kit's PCells mark their own terminals on the pin datatype, so only the top cell's count.
    plain = figures(run(capsys, strip(tmp_path, 30, 30, "plain", tap_shape=False), "--path", "r1a=SA:1")[1])
    drawing = reopen(strip(tmp_path, 30, 30, "marked", tap_shape=False))
    device = drawing.layout.create_cell("device")
    device.shapes(drawing.layout.layer(8, 2)).insert(db.DBox(0, -0.36 - 31 * W, W, -0.13))
    drawing.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    marked = figures(run(capsys, drawing.write(tmp_path / "marked.gds"), "--path", "r1a=SA:1")[1])
    assert marked == plain


# CUTS

@pytest.mark.parametrize("cuts", [3, 7])
def test_via_chain_is_cuts_in_series(tmp_path, capsys, cuts):
    drawing = Drawing()
    low, high = drawing.unit(0, 0)
    end = high + 0.5 + cuts + 1.0
    metal = chain(drawing, 0, LENGTH + 0.13, cuts, end)
    drawing.pin("RSP", metal, 0, end - W / 2, W, end + W / 2)
    drawing.metal("Metal1", 0, low - 10 * W, W, -0.13)
    drawing.pin("SA", "Metal1", 0, low - 11 * W, W, low - 10 * W)
    path = drawing.write(tmp_path / "chain.gds")

    code, out, err = run(capsys, path, "--path", "r1a=SA:1")
    assert code == 0, err
    # Metal from the contact to the first cut centre, links between cut centres, the last link to
    # the pin pad, and the tap strip.
    first, last = LENGTH + 0.63, LENGTH + 0.63 + cuts - 1
    links = [M2_SHEET if k % 2 == 0 else M1_SHEET for k in range(cuts)]
    metal_ohm = (M1_SHEET * (first - high) / W + sum(sheet * 1.0 / W for sheet in links[:-1])
                 + links[-1] * (end - W / 2 - last) / W + M1_SHEET * (10 + contact_squares()))
    assert figures(out)["r1a_path_ohm"] == pytest.approx(cuts * VIA_CUT + metal_ohm, rel=1e-3)


def test_stack_to_top_metal_uses_every_cut(tmp_path, capsys):
    drawing = Drawing()
    low, high = drawing.unit(0, 0)
    x, y = W / 2, high + 2.0
    drawing.metal("Metal1", 0, LENGTH + 0.13, W, y + W / 2)
    stack = (("Via1", "Metal2", 0.19, 0.5), ("Via2", "Metal3", 0.19, 0.5), ("Via3", "Metal4", 0.19, 0.5),
             ("Via4", "Metal5", 0.19, 0.7), ("TopVia1", "TopMetal1", 0.42, 2.0), ("TopVia2", "TopMetal2", 0.9, 2.0))
    for name, upper, size, pad in stack:
        drawing.via(name, x, y, size)
        drawing.metal(upper, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    drawing.pin("RSP", "TopMetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    drawing.metal("Metal1", 0, low - 10 * W, W, -0.13)
    drawing.pin("SA", "Metal1", 0, low - 11 * W, W, low - 10 * W)
    path = drawing.write(tmp_path / "stack.gds")

    code, out, err = run(capsys, path, "--path", "r1a=SA:1")
    assert code == 0, err
    cuts_ohm = 4 * VIA_CUT + 4.0 + 2.2
    metal_ohm = M1_SHEET * ((y - high) / W + 10 + contact_squares())
    assert figures(out)["r1a_path_ohm"] == pytest.approx(cuts_ohm + metal_ohm, rel=1e-3)


# BRANCHES

def branches(tmp_path, mirror, bodies=(True, True), name="branches"):
    """Unit A reaches the Metal1 bar through two cuts, unit B through four, pin and tap at the bars' centres."""
    drawing = Drawing(mirror)
    xs = (0.0, 6.0)
    bar = LENGTH + 6.0
    for x, cuts, body in zip(xs, (2, 4), bodies):
        low, _ = drawing.unit(x, 0, body)
        chain(drawing, x, LENGTH + 0.13, cuts, bar)
        drawing.metal("Metal1", x, -1.5, x + W, -0.13)
    drawing.metal("Metal1", 0, bar - W / 2, xs[1] + W, bar + W / 2)
    centre = (xs[1] + W) / 2
    drawing.pin("RSP", "Metal1", centre - W / 2, bar - W / 2, centre + W / 2, bar + W / 2)
    drawing.metal("Metal1", 0, -1.5 - W, xs[1] + W, -1.5)
    drawing.pin("SB", "Metal1", centre - W / 2, -1.5 - W, centre + W / 2, -1.5)
    return drawing.write(tmp_path / f"{name}.gds")


def test_parallel_units_combine_their_branches_in_either_order(tmp_path, capsys):
    mirror = 6.0 + W
    single = {}
    for label, bodies in (("a", (True, False)), ("b", (False, True))):
        path = branches(tmp_path, None, bodies, f"only_{label}")
        code, out, err = run(capsys, path, "--path", "r1b=SB:1")
        assert code == 0, err
        single[label] = figures(out)["r1b_path_ohm"]
    assert single["b"] > single["a"] + 1.5 * VIA_CUT

    both = []
    for name, reflection in (("ab", None), ("ba", mirror)):
        code, out, err = run(capsys, branches(tmp_path, reflection, name=name), "--path", "r1b=SB:2")
        assert code == 0, err
        both.append(figures(out)["r1b_path_ohm"])
    assert both[0] == pytest.approx(both[1], rel=1e-5)

    combined = 1 / (1 / (UNIT + single["a"]) + 1 / (UNIT + single["b"])) - UNIT / 2
    assert both[0] == pytest.approx(combined, abs=2e-3)
    # Two cuts against four: about 40 and 80 Ohm alone, 30 together, which no pick of one branch gives.
    assert both[0] < min(single.values()) * 0.8


# FAILURES

def test_missing_file_fails(tmp_path, capsys):
    assert_fails(run(capsys, tmp_path / "absent.gds"), "no such file")


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("ks_core drawn elsewhere\n")
    assert_fails(run(capsys, path), "not a GDS")


def test_truncated_file_fails(tmp_path, capsys):
    path = strip(tmp_path, 10, 10)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert_fails(run(capsys, path, "--path", "r1a=SA:1"), "cannot be read")


def test_missing_cell_fails(tmp_path, capsys):
    assert_fails(run(capsys, strip(tmp_path, 10, 10), "--cell", "nokit_core", "--path", "r1a=SA:1"), "no cell")


def test_missing_label_fails(tmp_path, capsys):
    assert_fails(run(capsys, strip(tmp_path, 10, 10, label=None), "--path", "r1a=SA:1"), "no label SA")


def test_default_paths_need_both_taps(tmp_path, capsys):
    assert_fails(run(capsys, strip(tmp_path, 10, 10)), "no label SB")


def test_doubled_label_fails(tmp_path, capsys):
    drawing = reopen(strip(tmp_path, 10, 10))
    drawing.text((8, 25), "SA", W / 2, -0.3 - 5 * W)
    path = drawing.write(tmp_path / "doubled.gds")
    assert_fails(run(capsys, path, "--path", "r1a=SA:1"), "doubled")


def test_tap_off_the_resistor_fails(tmp_path, capsys):
    drawing = reopen(strip(tmp_path, 10, 10, label=None))
    drawing.pin("SA", "Metal1", 5.0, -3.0, 5.5, -2.5)
    path = drawing.write(tmp_path / "island.gds")
    assert_fails(run(capsys, path, "--path", "r1a=SA:1"), "does not reach")


def test_tap_shorted_to_the_pin_fails(tmp_path, capsys):
    drawing = reopen(strip(tmp_path, 10, 10, label=None))
    drawing.text((8, 25), "SA", W / 2, LENGTH + 2.0)
    path = drawing.write(tmp_path / "short.gds")
    assert_fails(run(capsys, path, "--path", "r1a=SA:1"), "one net")


def test_wrong_unit_count_fails(tmp_path, capsys):
    assert_fails(run(capsys, strip(tmp_path, 10, 10), "--path", "r1b=SA:5"), "5 expected")


def test_label_off_its_metal_fails(tmp_path, capsys):
    drawing = reopen(strip(tmp_path, 10, 10, label=None))
    drawing.text((10, 25), "SA", W / 2, -3.0)
    path = drawing.write(tmp_path / "off.gds")
    assert_fails(run(capsys, path, "--path", "r1a=SA:1"), "lies on no Metal2")


def test_extra_label_stands_in_for_a_missing_tap(tmp_path, capsys):
    tapped = figures(run(capsys, strip(tmp_path, 20, 20, "tapped", tap_shape=False), "--path", "r1a=SA:1")[1])
    bare = strip(tmp_path, 20, 20, "bare", label=None)
    bottom = -0.36 - 20 * W
    code, out, err = run(capsys, bare, "--path", "r1a=SUM:1", "--extra-label", f"SUM=Metal1:{W / 2},{bottom - W / 2}")
    assert code == 0, err
    assert figures(out)["r1a_path_ohm"] == pytest.approx(tapped["r1a_path_ohm"], rel=1e-9)


# COMMAND LINE

def test_command_prints_figures_and_exits_nonzero_on_failure(tmp_path):
    path = strip(tmp_path, 10, 10)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), "--path", "r1a=SA:1"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert re.fullmatch(r"r1a_path_ohm = \S+\n", done.stdout)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and done.stdout == "" and "no such file" in done.stderr
