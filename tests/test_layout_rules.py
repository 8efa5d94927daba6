"""Short tests of scripts/layout_rules.py on small GDS files drawn here."""

import os
import pathlib
import re
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import layout_rules  # noqa: E402

# SG13G2 stream layers
ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


# Drawing

def mirrored(x, y):
    return -x, y


def rotated(x, y):
    return -y, x


def unchanged(x, y):
    return x, y


# Every geometric case is drawn four ways: as written, with its shapes in the
# reverse order, mirrored, and turned by 90 degrees with the order reversed.
VIEWS = {"drawn": (unchanged, False), "reversed": (unchanged, True),
         "mirrored": (mirrored, False), "rotated": (rotated, True)}


def draw(path, shapes, view="drawn", cells=1):
    transform, reverse = VIEWS[view]
    library = gdstk.Library()
    for number in range(cells):
        cell = library.new_cell(f"block{number}" if number else "block")
        for (layer, datatype), (x0, y0, x1, y1) in (reversed(shapes) if reverse else shapes):
            cell.add(gdstk.rectangle(transform(x0, y0), transform(x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def layers():
    return layout_rules.kit_layers()


def counts(path, layers):
    top, results = layout_rules.measure(path, layers)
    assert [rule for rule, _, _ in results] == RULES
    return {rule: count for rule, count, _ in results}


def expect(**violations):
    found = dict.fromkeys(RULES, 0)
    found.update({rule.replace("_", "."): count for rule, count in violations.items()})
    return found


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=120)


# Wide-line spacing

def beside(metal, width, space, run, neighbour=0.2):
    """A wide line from x = 0 to width, and a line of the given run at space to its right."""
    layer = METALS[metal]
    return [(layer, (0, 0, width, run + 2)),
            (layer, (width + space, 1, width + space + neighbour, 1 + run))]


SPACING_CASES = [
    # metal, width, space, run, neighbour, violations
    ("Metal1", 0.32, 0.21, 1.1, 0.2, {"M1_e": 1}),
    ("Metal1", 0.32, 0.22, 1.1, 0.2, {}),
    ("Metal1", 0.30, 0.21, 1.1, 0.2, {}),
    ("Metal1", 0.32, 0.21, 1.0, 0.2, {}),
    ("Metal1", 0.32, 0.21, 1.01, 0.2, {"M1_e": 1}),
    ("Metal1", 0.32, 0.23, 1.1, 0.2, {}),
    ("Metal1", 10.1, 0.59, 10.1, 0.3, {"M1_f": 1}),
    ("Metal1", 10.1, 0.60, 10.1, 0.3, {}),
    ("Metal1", 10.0, 0.59, 10.1, 0.3, {}),
    ("Metal1", 10.1, 0.59, 10.0, 0.3, {}),
    ("Metal1", 10.1, 0.21, 10.1, 0.3, {"M1_e": 1, "M1_f": 1}),
    *[case for n in range(2, 6) for case in [
        (f"Metal{n}", 0.40, 0.23, 1.1, 0.2, {f"M{n}_e": 1}),
        (f"Metal{n}", 0.40, 0.24, 1.1, 0.2, {}),
        (f"Metal{n}", 0.38, 0.23, 1.1, 0.2, {}),
        (f"Metal{n}", 0.39, 0.23, 1.1, 0.2, {}),
        (f"Metal{n}", 0.40, 0.23, 1.0, 0.2, {}),
        (f"Metal{n}", 10.1, 0.59, 10.1, 0.3, {f"M{n}_f": 1}),
        (f"Metal{n}", 10.1, 0.60, 10.1, 0.3, {}),
        (f"Metal{n}", 10.0, 0.59, 10.1, 0.3, {}),
        (f"Metal{n}", 10.1, 0.59, 10.0, 0.3, {}),
    ]],
    ("TopMetal2", 5.1, 4.9, 50.1, 2.0, {"TM2_bR": 1}),
    ("TopMetal2", 5.1, 5.0, 50.1, 2.0, {}),
    ("TopMetal2", 5.0, 4.9, 50.1, 2.0, {}),
    ("TopMetal2", 5.1, 4.9, 50.0, 2.0, {}),
]


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("metal, width, space, run, neighbour, violations", SPACING_CASES,
                         ids=[f"{c[0]}-w{c[1]}-s{c[2]}-r{c[3]}" for c in SPACING_CASES])
def test_spacing_bounds(tmp_path, layers, view, metal, width, space, run, neighbour, violations):
    path = draw(tmp_path / "block.gds", beside(metal, width, space, run, neighbour), view)
    assert counts(path, layers) == expect(**violations)


@pytest.mark.parametrize("view", VIEWS)
def test_two_wide_lines_count_once(tmp_path, layers, view):
    metal = METALS["Metal3"]
    shapes = [(metal, (0, 0, 0.5, 3)), (metal, (0.73, 0, 1.23, 3))]
    assert counts(draw(tmp_path / "pair.gds", shapes, view), layers) == expect(M3_e=1)


@pytest.mark.parametrize("view", VIEWS)
def test_neighbours_on_both_sides_count_twice(tmp_path, layers, view):
    metal = METALS["Metal2"]
    shapes = [(metal, (0, 0, 0.4, 5)), (metal, (0.63, 1, 0.83, 2.2)), (metal, (-0.43, 2, -0.23, 4))]
    assert counts(draw(tmp_path / "both.gds", shapes, view), layers) == expect(M2_e=2)


@pytest.mark.parametrize("view", VIEWS)
def test_notch_in_one_shape(tmp_path, layers, view):
    # A U of Metal4 whose arms are 0.40 um wide with 0.23 um between them over 1.1 um.
    metal = METALS["Metal4"]
    shapes = [(metal, (0, 0, 1.03, 0.5)), (metal, (0, 0.5, 0.4, 1.6)), (metal, (0.63, 0.5, 1.03, 1.6))]
    assert counts(draw(tmp_path / "notch.gds", shapes, view), layers) == expect(M4_e=1)


@pytest.mark.parametrize("view", VIEWS)
def test_narrow_branch_of_wide_line_is_not_wide(tmp_path, layers, view):
    # Only the 0.2 um branch runs beside the neighbour, the 0.5 um body ends before it.
    metal = METALS["Metal5"]
    shapes = [(metal, (0, 0, 0.5, 1)), (metal, (0, 1, 0.2, 3)), (metal, (0.43, 1.2, 0.63, 2.8))]
    assert counts(draw(tmp_path / "branch.gds", shapes, view), layers) == expect()


@pytest.mark.parametrize("view", VIEWS)
def test_topmetal2_inside_inductor_is_left_out(tmp_path, layers, view):
    shapes = beside("TopMetal2", 5.1, 4.9, 50.1, 2.0) + [(IND, (-1, -1, 13, 54))]
    assert counts(draw(tmp_path / "inductor.gds", shapes, view), layers) == expect()


@pytest.mark.parametrize("view", VIEWS)
def test_island_in_a_hole(tmp_path, layers, view):
    # A Metal2 ring 0.5 um wide with an island 0.23 um from its inner left side.
    metal = METALS["Metal2"]
    shapes = [(metal, (0, 0, 4, 0.5)), (metal, (0, 3.5, 4, 4)), (metal, (0, 0.5, 0.5, 3.5)),
              (metal, (3.5, 0.5, 4, 3.5)), (metal, (0.73, 1, 1.5, 3))]
    assert counts(draw(tmp_path / "ring.gds", shapes, view), layers) == expect(M2_e=1)


def test_hierarchy_is_flattened(tmp_path, layers):
    library = gdstk.Library()
    line = library.new_cell("line")
    line.add(gdstk.rectangle((0, 0), (0.4, 3), layer=METALS["Metal3"][0]))
    top = library.new_cell("block")
    top.add(gdstk.Reference(line), gdstk.Reference(line, (5, 0)))
    top.add(gdstk.rectangle((5.63, 1), (5.83, 2.1), layer=METALS["Metal3"][0]))
    library.write_gds(str(tmp_path / "hierarchy.gds"))
    assert counts(tmp_path / "hierarchy.gds", layers) == expect(M3_e=1)


def test_rules_apply_to_their_own_metal(tmp_path, layers):
    # 0.23 um beside a 0.40 um line breaks the Metal2 rule but passes Metal1's 0.22 um.
    path = draw(tmp_path / "both.gds", beside("Metal1", 0.40, 0.23, 1.1) + beside("Metal2", 0.40, 0.23, 1.1))
    assert counts(path, layers) == expect(M2_e=1)


# LU.b

TIE = [(ACTIV, (-1, -1, 0, 0)), (PSD, (-1.2, -1.2, 0.2, 0.2))]


def n_plus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


LATCHUP_CASES = [
    # name, shapes, violations
    ("far part at 19 um", TIE + n_plus(18, -1, 19, 0), 0),
    ("far part at 20 um", TIE + n_plus(19, -1, 20, 0), 0),
    ("far part at 20.01 um", TIE + n_plus(19.01, -1, 20.01, 0), 1),
    ("far part at 21 um", TIE + n_plus(20, -1, 21, 0), 1),
    ("near part at 15 um, far part at 21 um", TIE + n_plus(15, -1, 21, 0), 1),
    ("diagonal 19.94 um", TIE + n_plus(13.1, 13.1, 14.1, 14.1), 0),
    ("diagonal 20.08 um", TIE + n_plus(13.2, 13.2, 14.2, 14.2), 1),
    ("no tie", n_plus(0, 0, 1, 1), 1),
    ("one near and one far", TIE + n_plus(5, -1, 6, 0) + n_plus(30, -1, 31, 0), 1),
    ("tie in an n-well", [(NWELL, (-3, -3, 2, 2))] + TIE + n_plus(5, -1, 6, 0), 1),
    ("N+ in an n-well", TIE + [(NWELL, (28, -3, 33, 2))] + n_plus(30, -1, 31, 0), 0),
]


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("shapes, violations", [case[1:] for case in LATCHUP_CASES],
                         ids=[case[0] for case in LATCHUP_CASES])
def test_latchup_distance(tmp_path, layers, view, shapes, violations):
    assert counts(draw(tmp_path / "latchup.gds", shapes, view), layers) == expect(LU_b=violations)


def test_latchup_with_no_n_plus_says_so(tmp_path):
    path = draw(tmp_path / "metal.gds", TIE + beside("Metal3", 0.40, 0.30, 1.1))
    result = run(path)
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if " LU.b: " in line)
    assert "0 violations" in line and "nothing to measure" in line
    assert result.stdout.splitlines()[-1] == "violations = 0"


# Command line

def test_report_of_two_files_in_both_orders(tmp_path):
    bad = draw(tmp_path / "bad.gds", beside("Metal2", 0.40, 0.23, 1.1) + n_plus(0, 5, 1, 6))
    good = draw(tmp_path / "good.gds", beside("Metal2", 0.40, 0.24, 1.1))
    for order in ([bad, good], [good, bad]):
        result = run(*order)
        assert result.returncode == 0, result.stderr
        lines = result.stdout.splitlines()
        assert lines[-1] == "violations = 2"
        found = {}
        for line in lines:
            match = re.match(r"(\S+) \(block\) (\S+): (\d+) violations?, ", line)
            if match:
                found[(pathlib.Path(match.group(1)).name, match.group(2))] = int(match.group(3))
        assert found == {**{("good.gds", rule): 0 for rule in RULES},
                         **{("bad.gds", rule): 0 for rule in RULES},
                         ("bad.gds", "M2.e"): 1, ("bad.gds", "LU.b"): 1}


def test_no_file_named(tmp_path):
    result = run()
    assert result.returncode != 0 and "usage" in result.stderr


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    (b"", "the file is empty"),
    (b"this is not a layout\n", "not a readable GDS"),
    (bytes(range(256)) * 8, "not a readable GDS"),
])
def test_unreadable_file_fails(tmp_path, content, message):
    path = tmp_path / "block.gds"
    if content is not None:
        path.write_bytes(content)
    result = run(path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "violations =" not in result.stdout


def test_truncated_gds_fails(tmp_path):
    path = draw(tmp_path / "block.gds", beside("Metal2", 0.40, 0.23, 1.1))
    path.write_bytes(path.read_bytes()[:-40])
    result = run(path)
    assert result.returncode != 0 and "not a readable GDS" in result.stderr


def test_gds_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    result = run(path)
    assert result.returncode != 0 and "no top cell" in result.stderr


def test_empty_top_cell_fails(tmp_path):
    path = draw(tmp_path / "empty.gds", [])
    result = run(path)
    assert result.returncode != 0 and "holds no shapes" in result.stderr


def test_two_top_cells_fail(tmp_path):
    path = draw(tmp_path / "two.gds", beside("Metal2", 0.40, 0.24, 1.1), cells=2)
    result = run(path)
    assert result.returncode != 0 and "2 top cells" in result.stderr


def test_one_bad_file_fails_the_run(tmp_path):
    good = draw(tmp_path / "good.gds", beside("Metal2", 0.40, 0.24, 1.1))
    result = run(good, tmp_path / "missing.gds")
    assert result.returncode != 0
    assert "violations =" not in result.stdout


def test_missing_kit_fails(tmp_path):
    path = draw(tmp_path / "block.gds", beside("Metal2", 0.40, 0.24, 1.1))
    environment = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    result = run(path, environment=environment)
    assert result.returncode != 0 and "sg13g2.lyt is missing" in result.stderr


@pytest.mark.parametrize("netlist, message", [
    (".subckt other A B\n.ends other\n", "top cell block is no subcircuit"),
    ("* no subcircuit here\nR1 A B 1k\n", "defines no subcircuit"),
    (None, "no such file"),
])
def test_netlist_must_hold_the_top_cell(tmp_path, netlist, message):
    path = draw(tmp_path / "block.gds", beside("Metal2", 0.40, 0.24, 1.1))
    cells = tmp_path / "cells.spice"
    if netlist is not None:
        cells.write_text(netlist)
    result = run("--netlist", cells, path)
    assert result.returncode != 0 and message in result.stderr
    assert "violations =" not in result.stdout


def test_netlist_with_the_top_cell_passes(tmp_path):
    path = draw(tmp_path / "block.gds", beside("Metal2", 0.40, 0.23, 1.1))
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n.subckt other A\n.ends\n.SUBCKT Block VTOP VSS\n.ends Block\n")
    result = run("--netlist", cells, path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "violations = 1"


def test_layers_come_from_the_kit(layers):
    assert layers["Activ.drawing"] == ACTIV and layers["pSD.drawing"] == PSD
    assert layers["NWell.drawing"] == NWELL and layers["IND.drawing"] == IND
    assert all(layers[f"{metal}.drawing"] == number for metal, number in METALS.items())
