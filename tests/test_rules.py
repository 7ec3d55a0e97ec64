# ----------------------------------------------------------------------------
# test_rules.py  known-layout tests of the LU.b and wide-metal checks
# ----------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

TOLERANCE_UM = 0.003


# ============================================================================
# Drawing
# ============================================================================
def draw(path, shapes, child=None, offset=(0.0, 0.0)):
    """Writes a GDS with a top cell holding the shapes, given as (layer, box in um).

    With child, those shapes go into a cell placed in the top cell at offset.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, box in shapes:
        top.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(*box))
    if child:
        cell = layout.create_cell("child")
        for name, box in child:
            cell.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(*offset)))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def n_plus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


def run(tmp_path, shapes, **options):
    return rules.check_file(draw(tmp_path / "case.gds", shapes, **options))


def wide_pair(layer, width, space, run_length, neighbour_width=None):
    """A line of the width and, above it at the space, a neighbour of the run."""
    neighbour_width = neighbour_width or width
    bottom = width + space
    return [(layer, (0.0, 0.0, run_length + 2.0, width)),
            (layer, (1.0, bottom, 1.0 + run_length, bottom + neighbour_width))]


# ============================================================================
# LU.b
# ============================================================================
@pytest.mark.parametrize("far_edge, fails", [(20.5, True), (19.5, False)])
def test_lub_far_edge_of_area(tmp_path, far_edge, fails):
    report = run(tmp_path, tie(0, 0, 1, 1) + n_plus(1 + far_edge - 2, 0, 1 + far_edge, 1))
    assert report.figures["lub_worst_um"] == pytest.approx(far_edge, abs=TOLERANCE_UM)
    assert report.figures["lub_violations"] == int(fails)
    assert report.passed is not fails


def test_lub_long_strip_counts_its_far_end(tmp_path):
    report = run(tmp_path, tie(0, 0, 1, 1) + n_plus(2, 0, 26, 1))
    assert report.figures["lub_worst_um"] == pytest.approx(25.0, abs=TOLERANCE_UM)
    violation, = report.violations
    assert violation.farthest.x == pytest.approx(26.0, abs=0.01)
    assert violation.distance_um == pytest.approx(25.0, abs=TOLERANCE_UM)


@pytest.mark.parametrize("corner, expected", [(15.5, 14.5 * math.sqrt(2)), (15.0, 14.0 * math.sqrt(2))])
def test_lub_diagonal_is_euclidean(tmp_path, corner, expected):
    report = run(tmp_path, tie(0, 0, 1, 1) + n_plus(10, 10, corner, corner))
    assert report.figures["lub_worst_um"] == pytest.approx(expected, abs=TOLERANCE_UM)
    assert report.passed is (expected < 20.0)


@pytest.mark.parametrize("gap, expected", [(41.0, 20.5), (39.0, 19.5)])
def test_lub_midpoint_between_two_ties(tmp_path, gap, expected):
    shapes = tie(0, 0, 1, 1) + tie(1 + gap, 0, 2 + gap, 1) + n_plus(1.5, 0, 0.5 + gap, 1)
    report = run(tmp_path, shapes)
    assert report.figures["lub_worst_um"] == pytest.approx(expected, abs=TOLERANCE_UM)
    assert report.passed is (expected < 20.0)
    if not report.passed:
        assert report.violations[0].farthest.x == pytest.approx(1 + gap / 2, abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_lub_worst_of_two_areas_in_either_order(tmp_path, reverse):
    areas = [n_plus(11, 0, 13, 1), n_plus(0, 24, 1, 26)]
    if reverse:
        areas.reverse()
    report = run(tmp_path, tie(0, 0, 1, 1) + areas[0] + areas[1])
    assert report.figures["lub_n_plus_areas"] == 2
    assert report.figures["lub_worst_um"] == pytest.approx(25.0, abs=TOLERANCE_UM)
    assert report.figures["lub_violations"] == 1
    assert report.violations[0].area.top == pytest.approx(26.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_lub_lists_every_violating_area_worst_first(tmp_path, reverse):
    areas = [n_plus(20, 0, 22, 1), n_plus(0, 24, 1, 26)]
    if reverse:
        areas.reverse()
    report = run(tmp_path, tie(0, 0, 1, 1) + areas[0] + areas[1])
    assert report.figures["lub_violations"] == 2
    distances = [violation.distance_um for violation in report.violations]
    assert distances == pytest.approx([25.0, 21.0], abs=TOLERANCE_UM)


@pytest.mark.parametrize("well", ["NWell", "PWell.block"])
def test_lub_ignores_areas_outside_pwell(tmp_path, well):
    shapes = tie(0, 0, 1, 1) + n_plus(2, 0, 19, 1)
    shapes += n_plus(60, 0, 62, 1) + [(well, (59, -1, 63, 2))]
    shapes += tie(30, 0, 31, 1) + [(well, (29, -1, 32, 2))]
    report = run(tmp_path, shapes)
    assert report.figures["lub_n_plus_areas"] == 1
    assert report.figures["lub_ties"] == 1
    assert report.figures["lub_worst_um"] == pytest.approx(18.0, abs=TOLERANCE_UM)


def test_lub_psd_splits_one_active(tmp_path):
    shapes = [("Activ", (0, 0, 30, 1)), ("pSD", (-0.1, -0.1, 4, 1.1))]
    report = run(tmp_path, shapes)
    assert report.figures["lub_worst_um"] == pytest.approx(26.0, abs=TOLERANCE_UM)
    assert not report.passed


def test_lub_without_tie_fails(tmp_path):
    report = run(tmp_path, n_plus(0, 0, 2, 1) + n_plus(10, 0, 12, 1))
    assert math.isinf(report.figures["lub_worst_um"])
    assert report.figures["lub_violations"] == 2
    assert not report.passed


def test_lub_reads_through_hierarchy(tmp_path):
    path = draw(tmp_path / "case.gds", tie(0, 0, 1, 1), child=n_plus(0, 0, 2, 1), offset=(19.5, 0))
    report = rules.check_file(path)
    assert report.figures["lub_worst_um"] == pytest.approx(20.5, abs=TOLERANCE_UM)


# ============================================================================
# Wide-metal spacing
# ============================================================================
@pytest.mark.parametrize("space, count", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, space, count):
    report = run(tmp_path, wide_pair("Metal1", 0.4, space, 3.0, neighbour_width=0.2))
    assert report.figures["m1_e_violations"] == count
    assert report.figures["wide_space_violations"] == count
    if count:
        violation, = report.violations
        assert violation.space_um == pytest.approx(space, abs=0.001)
        assert violation.run_um == pytest.approx(3.0, abs=0.001)
        assert violation.place.y == pytest.approx(0.4 + space / 2, abs=0.001)


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, count", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_space(tmp_path, layer, space, count):
    report = run(tmp_path, wide_pair(layer, 0.5, space, 3.0, neighbour_width=0.2))
    figure = "m" + layer[-1] + "_e_violations"
    assert report.figures[figure] == count
    assert report.figures["wide_space_violations"] == count


@pytest.mark.parametrize("layer, figure", [("Metal1", "m1_f_violations"), ("Metal3", "m3_f_violations")])
@pytest.mark.parametrize("space, count", [(0.55, 1), (0.65, 0)])
def test_very_wide_space(tmp_path, layer, figure, space, count):
    report = run(tmp_path, wide_pair(layer, 10.5, space, 12.0))
    assert report.figures[figure] == count
    assert report.figures["wide_space_violations"] == count
    if count:
        assert report.violations[0].run_um == pytest.approx(12.0, abs=0.001)


@pytest.mark.parametrize("width, run_length", [(10.0, 12.0), (10.5, 9.9)])
def test_very_wide_space_needs_width_and_run(tmp_path, width, run_length):
    report = run(tmp_path, wide_pair("Metal2", width, 0.55, run_length))
    assert report.figures["wide_space_violations"] == 0


@pytest.mark.parametrize("space, width, run_length, count", [
    (4.9, 6.0, 55.0, 1),
    (5.1, 6.0, 55.0, 0),
    (4.9, 6.0, 49.0, 0),
    (4.9, 6.0, 50.0, 0),
    (4.9, 5.0, 55.0, 0),
])
def test_topmetal2_wide_space(tmp_path, space, width, run_length, count):
    report = run(tmp_path, wide_pair("TopMetal2", width, space, run_length, neighbour_width=2.0))
    assert report.figures["tm2_br_violations"] == count
    assert report.figures["wide_space_violations"] == count


def test_topmetal2_inside_inductor_is_exempt(tmp_path):
    shapes = wide_pair("TopMetal2", 6.0, 4.9, 55.0, neighbour_width=2.0)
    shapes.append(("IND", (-1.0, -1.0, 58.0, 7.0)))
    assert run(tmp_path, shapes).figures["wide_space_violations"] == 0


@pytest.mark.parametrize("run_length, count", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_short_run_does_not_count(tmp_path, run_length, count):
    report = run(tmp_path, wide_pair("Metal1", 0.4, 0.2, run_length, neighbour_width=0.2))
    assert report.figures["m1_e_violations"] == count


@pytest.mark.parametrize("layer, width, count", [
    ("Metal1", 0.30, 0),
    ("Metal1", 0.31, 1),
    ("Metal2", 0.39, 0),
    ("Metal2", 0.40, 1),
])
def test_narrow_line_does_not_count(tmp_path, layer, width, count):
    report = run(tmp_path, wide_pair(layer, width, 0.21, 3.0, neighbour_width=0.2))
    assert report.figures["wide_space_violations"] == count


def test_two_wide_lines_count_once(tmp_path):
    report = run(tmp_path, wide_pair("Metal1", 0.5, 0.2, 3.0))
    assert report.figures["m1_e_violations"] == 1


def test_notch_inside_wide_line_counts(tmp_path):
    shapes = [("Metal1", (0, 0, 5, 1)), ("Metal1", (0, 1, 2, 3)), ("Metal1", (2.2, 1, 5, 3))]
    report = run(tmp_path, shapes)
    violation, = report.violations
    assert violation.space_um == pytest.approx(0.2, abs=0.001)
    assert violation.run_um == pytest.approx(2.0, abs=0.001)


@pytest.mark.parametrize("reverse", [False, True])
def test_spacing_violations_smallest_first(tmp_path, reverse):
    neighbours = [("Metal1", (1, 0.6, 4, 0.8)), ("Metal1", (1, -0.41, 4, -0.21))]
    if reverse:
        neighbours.reverse()
    report = run(tmp_path, [("Metal1", (0, 0, 5, 0.4))] + neighbours)
    assert [violation.space_um for violation in report.violations] == pytest.approx([0.20, 0.21], abs=0.001)


# ============================================================================
# Whole cell and command line
# ============================================================================
def clean_cell():
    return (tie(0, 0, 1, 1) + n_plus(1 + 17.5, 0, 1 + 19.5, 1)
            + wide_pair("Metal1", 0.4, 0.23, 3.0, neighbour_width=0.2)
            + wide_pair("Metal2", 0.5, 0.25, 3.0, neighbour_width=0.2))


def command(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def test_command_passes_clean_cell(tmp_path):
    result = command(draw(tmp_path / "clean.gds", clean_cell()))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["lub_worst_um"]) == pytest.approx(19.5, abs=TOLERANCE_UM)
    assert figures["lub_violations"] == "0"
    assert figures["wide_space_violations"] == "0"


def test_command_fails_and_places_violation(tmp_path):
    close = [(layer, (x1 + 50, y1 + 40, x2 + 50, y2 + 40))
             for layer, (x1, y1, x2, y2) in wide_pair("Metal1", 0.4, 0.21, 3.0, neighbour_width=0.2)]
    result = command(draw(tmp_path / "bad.gds", clean_cell() + close))
    assert result.returncode == 1
    assert "m1_e_violations = 1" in result.stdout
    assert "M1.e  (52.500, 40.505) um: space 0.210 um over 3.000 um" in result.stdout


def test_missing_file_fails(tmp_path):
    result = command(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    with pytest.raises(rules.RulesError):
        rules.check_file(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    assert command(path).returncode == 2
    with pytest.raises(rules.RulesError):
        rules.check_file(path)


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path / "clean.gds", clean_cell())
    assert command(path, "--cell", "pc_ota").returncode == 2
    assert rules.check_file(path, "top").passed


def test_nothing_to_measure_fails(tmp_path):
    path = draw(tmp_path / "empty.gds", [("pSD", (0, 0, 5, 5)), ("NWell", (0, 0, 5, 5))])
    with pytest.raises(rules.RulesError, match="nothing to measure"):
        rules.check_file(path)
    assert command(path).returncode == 2


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*rules.LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(rules.RulesError, match="top cells"):
        rules.check_file(path)
    assert rules.check_file(path, "second").passed
