# ======================================================================
# test_layout_rules.py  Rule figures of small drawn layouts
# ======================================================================

import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from spequad.layout_rules import main

FIGURE = re.compile(r"^[a-z_0-9]+ = -?[0-9.]+(e[-+][0-9]+)?$")
CELL = "core"

# Layer numbers of the kit's KLayout layer properties, kept apart from the module
LAYERS = {
    "Activ":       (1, 0),
    "nSD:block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell:block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "TopMetal2":   (134, 0),
}

# One narrow line on each metal, well apart, and N+ 5 um from a tie
BASE = {
    "Activ":     [(-100, -100, -99, -90), (-95, -96, -94, -94), (-60, -100, -50, -90)],
    "pSD":       [(-100.5, -100.5, -98.5, -89.5)],
    "NWell":     [(-61, -101, -49, -89)],
    "Metal1":    [(-100, -50, -99.8, -49.5)],
    "Metal2":    [(-95, -50, -94.8, -49.5)],
    "Metal3":    [(-90, -50, -89.8, -49.5)],
    "Metal4":    [(-85, -50, -84.8, -49.5)],
    "Metal5":    [(-80, -50, -79.8, -49.5)],
    "TopMetal2": [(-75, -50, -73, -48)],
}
BASE_LUB_UM = 5.0

MN = ("Metal2", "Metal3", "Metal4", "Metal5")
M1_TO_M5 = ("Metal1",) + MN


def write_gds(path, shapes, base=BASE, cell=CELL, skip=(), dbu=0.001):
    """Write boxes (layer name to (x1, y1, x2, y2) in um) over the base."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for source in (base, shapes):
        for name, boxes in source.items():
            if name in skip:
                continue
            index = layout.layer(*LAYERS[name])
            for box in boxes:
                top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(capsys, path, *options):
    code = main([str(path), *options])
    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert all(FIGURE.match(line) for line in lines), lines
    figures = dict(line.split(" = ") for line in lines)
    return code, {name: float(value) for name, value in figures.items()}, err


def figures_of(capsys, tmp_path, shapes, *options):
    code, figures, err = run(capsys, write_gds(tmp_path / "core.gds", shapes),
                             "--cell", CELL, *options)
    assert code == 0, err
    return figures


def fails(capsys, path, *messages, options=("--cell", CELL)):
    code, figures, err = run(capsys, path, *options)
    assert code == 1
    assert figures == {}
    for message in messages:
        assert message in err
    return err


def tie(x, y, width=1.0, height=1.0):
    return {"Activ": [(x, y, x + width, y + height)],
            "pSD":   [(x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for name, boxes in part.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------

@pytest.mark.parametrize("gap", [15.0, 25.0])
def test_lub_distance_of_one_area(capsys, tmp_path, gap):
    shapes = merge(tie(0, 0, 1, 10), {"Activ": [(gap, 4, gap + 1, 6)]})
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures["lub_distance_um"] == pytest.approx(gap, abs=0.003)
    assert figures["lub_x_um"] == pytest.approx(gap + 1, abs=0.01)
    assert 4 <= figures["lub_y_um"] <= 6
    assert figures["lub_nplus_areas"] == 2
    assert figures["lub_ties"] == 2


def test_lub_passes_and_fails_at_twenty(capsys, tmp_path):
    near = figures_of(capsys, tmp_path, merge(tie(0, 0, 1, 10), {"Activ": [(15, 4, 16, 6)]}))
    far = figures_of(capsys, tmp_path, merge(tie(0, 0, 1, 10), {"Activ": [(25, 4, 26, 6)]}))
    assert near["lub_distance_um"] < 20 < far["lub_distance_um"]


def test_lub_is_euclidean(capsys, tmp_path):
    # far corner 9 um across and 12 um up from the tie corner
    shapes = merge(tie(0, 0), {"Activ": [(9, 12, 10, 13)]})
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures["lub_distance_um"] == pytest.approx(15.0, abs=0.003)


@pytest.mark.parametrize("first, second", [(12.0, 18.0), (18.0, 12.0)])
def test_lub_takes_the_worst_area(capsys, tmp_path, first, second):
    shapes = merge(tie(0, 0, 1, 10), {"Activ": [(first, 1, first + 1, 2)]},
                   {"Activ": [(-second, 7, 1 - second, 8)]})
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures["lub_distance_um"] == pytest.approx(max(first, second), abs=0.003)
    worst_x = first + 1 if first > second else -second
    assert figures["lub_x_um"] == pytest.approx(worst_x, abs=0.01)


def test_lub_takes_the_nearest_tie(capsys, tmp_path):
    shapes = merge(tie(0, 0, 1, 10), tie(40, 0, 1, 10), {"Activ": [(30, 4, 31, 6)]})
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures["lub_distance_um"] == pytest.approx(10.0, abs=0.003)


def test_lub_covers_every_part_of_an_area(capsys, tmp_path):
    # one strip from 1 um to 25 um off the tie
    shapes = merge(tie(0, 0, 1, 10), {"Activ": [(2, 4, 26, 6)]})
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures["lub_distance_um"] == pytest.approx(25.0, abs=0.003)


def test_lub_leaves_out_nwell(capsys, tmp_path):
    # N+ and P+ inside the well are a tap and a PMOS, so neither counts
    shapes = merge(tie(0, 0, 1, 10), {"Activ": [(18, 4, 19, 6), (60, 4, 61, 6)]},
                   tie(20, 4), {"NWell": [(19.5, -5, 70, 15)]})
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures["lub_distance_um"] == pytest.approx(18.0, abs=0.003)


def test_lub_tie_under_pwell_block_does_not_count(capsys, tmp_path):
    shapes = merge(tie(0, 0, 1, 10), tie(16, 4), {"Activ": [(18, 4, 19, 6)]},
                   {"PWell:block": [(15, 3, 17, 6)]})
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures["lub_distance_um"] == pytest.approx(18.0, abs=0.003)


def test_lub_leaves_out_activ_under_nsd_block(capsys, tmp_path):
    shapes = merge(tie(0, 0, 1, 10), {"Activ": [(12, 4, 13, 6), (30, 4, 31, 6)]},
                   {"nSD:block": [(29, 3, 32, 7)]})
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures["lub_distance_um"] == pytest.approx(12.0, abs=0.003)


def test_lub_needs_nplus(capsys, tmp_path):
    base = dict(BASE, NWell=[(-110, -110, -40, -80)])
    path = write_gds(tmp_path / "core.gds", {}, base=base)
    fails(capsys, path, "no N+ Activ outside NWell")


def test_lub_needs_a_tie(capsys, tmp_path):
    base = dict(BASE, pSD=[(-61, -101, -49, -89)])
    path = write_gds(tmp_path / "core.gds", {}, base=base)
    fails(capsys, path, "no substrate tie")


# ----------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------

def beside(layer, width, length, space, neighbour_width, run, neighbour_layer=None):
    """A wide line at the origin and a neighbour run along its right side."""
    start = (length - run) / 2
    neighbour = (width + space, start, width + space + neighbour_width, start + run)
    return merge({layer: [(0, 0, width, length)]}, {neighbour_layer or layer: [neighbour]})


@pytest.mark.parametrize("space, margin", [(0.25, 0.03), (0.20, -0.02)])
def test_metal1_wide(capsys, tmp_path, space, margin):
    figures = figures_of(capsys, tmp_path, beside("Metal1", 0.5, 5, space, 0.2, 3))
    assert figures["metal1_wide_edges"] == 2
    assert figures["metal1_wide_margin_um"] == pytest.approx(margin, abs=1e-4)
    assert figures["metal1_wide10_edges"] == 0
    assert figures["wide_edges_checked"] == 2
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-4)


@pytest.mark.parametrize("layer", MN)
@pytest.mark.parametrize("space, margin", [(0.26, 0.02), (0.22, -0.02)])
def test_metaln_wide(capsys, tmp_path, layer, space, margin):
    figures = figures_of(capsys, tmp_path, beside(layer, 0.45, 5, space, 0.2, 3))
    name = layer.lower()
    assert figures[f"{name}_wide_edges"] == 2
    assert figures[f"{name}_wide_margin_um"] == pytest.approx(margin, abs=1e-4)
    assert figures["wide_edges_checked"] == 2
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-4)
    for other in M1_TO_M5:
        if other != layer:
            assert figures[f"{other.lower()}_wide_edges"] == 0


@pytest.mark.parametrize("layer", M1_TO_M5)
@pytest.mark.parametrize("space, margin", [(0.65, 0.05), (0.55, -0.05)])
def test_ten_micron_class(capsys, tmp_path, layer, space, margin):
    figures = figures_of(capsys, tmp_path, beside(layer, 12, 20, space, 0.2, 15))
    name = layer.lower()
    lower_class = 0.22 if layer == "Metal1" else 0.24
    assert figures[f"{name}_wide10_edges"] == 4
    assert figures[f"{name}_wide10_margin_um"] == pytest.approx(margin, abs=1e-4)
    assert figures[f"{name}_wide_edges"] == 4
    assert figures[f"{name}_wide_margin_um"] == pytest.approx(space - lower_class, abs=1e-4)
    assert figures["wide_edges_checked"] == 8
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-4)


@pytest.mark.parametrize("space, margin", [(5.5, 0.5), (4.5, -0.5)])
def test_topmetal2_wide(capsys, tmp_path, space, margin):
    figures = figures_of(capsys, tmp_path, beside("TopMetal2", 6, 60, space, 2, 55))
    assert figures["topmetal2_wide_edges"] == 2
    assert figures["topmetal2_wide_margin_um"] == pytest.approx(margin, abs=1e-4)
    assert figures["wide_edges_checked"] == 2
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-4)


THRESHOLDS = ([("Metal1", 0.30, 5, 0.2, 3, "metal1_wide")]
              + [(layer, 0.39, 5, 0.2, 3, f"{layer.lower()}_wide") for layer in MN]
              + [(layer, 10.0, 20, 2.0, 15, f"{layer.lower()}_wide10") for layer in M1_TO_M5]
              + [("TopMetal2", 5.0, 60, 2.0, 55, "topmetal2_wide")])


@pytest.mark.parametrize("layer, width, length, neighbour, run, figure", THRESHOLDS)
def test_width_at_the_threshold_is_not_wide(capsys, tmp_path, layer, width, length, neighbour,
                                            run, figure):
    figures = figures_of(capsys, tmp_path, beside(layer, width, length, 0.2, neighbour, run))
    assert figures[f"{figure}_edges"] == 0
    assert f"{figure}_margin_um" not in figures


@pytest.mark.parametrize("layer, width, length, neighbour, run, figure", THRESHOLDS)
def test_width_just_over_the_threshold_is_wide(capsys, tmp_path, layer, width, length, neighbour,
                                               run, figure):
    figures = figures_of(capsys, tmp_path, beside(layer, width + 0.01, length, 0.1, neighbour, run))
    assert figures[f"{figure}_edges"] >= 2
    assert f"{figure}_margin_um" in figures


def test_metal1_threshold_does_not_apply_to_metaln(capsys, tmp_path):
    figures = figures_of(capsys, tmp_path, beside("Metal2", 0.35, 5, 0.2, 0.2, 3))
    assert figures["metal2_wide_edges"] == 0
    assert "metal2_wide_margin_um" not in figures


RUNS = ([("Metal1", 0.5, 5, 1.0, 0.22, "metal1_wide")]
        + [(layer, 0.5, 5, 1.0, 0.24, f"{layer.lower()}_wide") for layer in MN]
        + [(layer, 12, 20, 10.0, 0.6, f"{layer.lower()}_wide10") for layer in M1_TO_M5]
        + [("TopMetal2", 6, 60, 50.0, 5.0, "topmetal2_wide")])


@pytest.mark.parametrize("layer, width, length, run, space, figure", RUNS)
def test_run_at_the_threshold_is_not_checked(capsys, tmp_path, layer, width, length, run, space,
                                             figure):
    figures = figures_of(capsys, tmp_path, beside(layer, width, length, 0.1, 0.2, run))
    assert figures[f"{figure}_edges"] > 0
    assert f"{figure}_margin_um" not in figures


@pytest.mark.parametrize("layer, width, length, run, space, figure", RUNS)
def test_run_just_over_the_threshold_is_checked(capsys, tmp_path, layer, width, length, run,
                                                space, figure):
    figures = figures_of(capsys, tmp_path, beside(layer, width, length, 0.2, 0.2, run + 0.01))
    assert figures[f"{figure}_margin_um"] == pytest.approx(0.2 - space, abs=1e-4)


def test_neighbour_on_another_metal_is_no_space(capsys, tmp_path):
    figures = figures_of(capsys, tmp_path, beside("Metal1", 0.5, 5, 0.1, 0.2, 3, "Metal2"))
    assert figures["metal1_wide_edges"] == 2
    assert "metal1_wide_margin_um" not in figures


@pytest.mark.parametrize("layer, width, length, space, required, figure", [
    ("Metal1",     0.5,  5, 0.20, 0.22, "metal1_wide"),
    ("Metal5",     0.5,  5, 0.22, 0.24, "metal5_wide"),
    ("Metal3",    12.0, 20, 0.50, 0.60, "metal3_wide10"),
    ("TopMetal2",  6.0, 60, 4.00, 5.00, "topmetal2_wide"),
])
def test_two_wide_lines(capsys, tmp_path, layer, width, length, space, required, figure):
    shapes = beside(layer, width, length, space, width, length)
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures[f"{figure}_margin_um"] == pytest.approx(space - required, abs=1e-4)


def test_notch_of_a_wide_line_is_not_a_space(capsys, tmp_path):
    # two 0.5 um arms 0.2 um apart, joined at the foot, and a line 0.25 um off
    shapes = {"Metal1": [(0, 0, 0.5, 5), (0.7, 0, 1.2, 5), (0, 0, 1.2, 0.5), (1.45, 1, 1.65, 4)]}
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures["metal1_wide_margin_um"] == pytest.approx(0.03, abs=1e-4)


def test_short_stub_does_not_split_a_wide_edge(capsys, tmp_path):
    # a 0.1 um stub on the end of a 2 um bar, 0.3 um short of a neighbour
    shapes = {"Metal1": [(0, 0, 5, 2), (5, 0.9, 5.1, 1.1), (5.3, 0, 5.5, 2)]}
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures["metal1_wide_edges"] == 4
    assert figures["metal1_wide_margin_um"] == pytest.approx(0.08, abs=1e-4)


def test_topmetal1_is_not_topmetal2(capsys, tmp_path):
    figures = figures_of(capsys, tmp_path, beside("TopMetal1", 6, 60, 4.5, 2, 55))
    assert figures["topmetal2_wide_edges"] == 0
    assert "wide_space_margin_um" not in figures


def test_topmetal2_over_inductor_is_not_checked(capsys, tmp_path):
    shapes = merge(beside("TopMetal2", 6, 60, 4.5, 2, 55), {"IND": [(-10, -10, 20, 70)]})
    figures = figures_of(capsys, tmp_path, shapes)
    assert figures["topmetal2_wide_edges"] == 0
    assert "topmetal2_wide_margin_um" not in figures


def test_no_wide_line_is_not_a_pass(capsys, tmp_path):
    code, figures, err = run(capsys, write_gds(tmp_path / "core.gds", {}), "--cell", CELL)
    assert code == 0
    assert figures["wide_edges_checked"] == 0
    assert not [name for name in figures if name.endswith("_margin_um")]
    assert "no wide line on the checked layers" in err
    assert figures["lub_distance_um"] == pytest.approx(BASE_LUB_UM, abs=0.003)


def test_wide_line_alone_gives_no_margin(capsys, tmp_path):
    code, figures, err = run(capsys, write_gds(tmp_path / "core.gds", {"Metal3": [(0, 0, 1, 5)]}),
                             "--cell", CELL)
    assert code == 0
    assert figures["metal3_wide_edges"] == 2
    assert "wide_space_margin_um" not in figures
    assert "M3.e: no Metal3 within 1.24 um of the 2 wide edges" in err


def test_half_nanometre_grid(capsys, tmp_path):
    shapes = merge(tie(0, 0), {"Activ": [(9, 12, 10, 13)]}, beside("Metal2", 0.45, 5, 0.26, 0.2, 3))
    path = write_gds(tmp_path / "core.gds", shapes, dbu=0.0005)
    code, figures, err = run(capsys, path, "--cell", CELL)
    assert code == 0, err
    assert figures["lub_distance_um"] == pytest.approx(15.0, abs=0.003)
    assert figures["lub_x_um"] == pytest.approx(10.0, abs=0.01)
    assert figures["lub_y_um"] == pytest.approx(13.0, abs=0.01)
    assert figures["metal2_wide_margin_um"] == pytest.approx(0.02, abs=1e-4)


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_file(capsys, tmp_path):
    fails(capsys, tmp_path / "none.gds", "none.gds: file not found")


def test_empty_file(capsys, tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    fails(capsys, path, "empty.gds: empty file")


def test_text_file(capsys, tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("spequad_core layout\n")
    fails(capsys, path, "text.gds: not a GDS file")


def test_folder(capsys, tmp_path):
    fails(capsys, tmp_path, "not a file")


@pytest.mark.parametrize("cut", ["half", "end record", "last byte"])
def test_truncated_file(capsys, tmp_path, cut):
    data = write_gds(tmp_path / "whole.gds", {}).read_bytes()
    keep = {"half": len(data) // 2, "end record": len(data) - 4, "last byte": len(data) - 1}[cut]
    path = tmp_path / "cut.gds"
    path.write_bytes(data[:keep])
    fails(capsys, path, "cut.gds: unreadable GDS")


def test_garbled_file(capsys, tmp_path):
    data = bytearray(write_gds(tmp_path / "whole.gds", {}).read_bytes())
    middle = len(data) // 2
    data[middle:middle + 16] = b"\xff" * 16
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(data))
    fails(capsys, path, "garbled.gds: unreadable GDS")


def test_missing_cell(capsys, tmp_path):
    path = write_gds(tmp_path / "core.gds", {})
    fails(capsys, path, "no cell 'spequad_core' (top cells: core)",
          options=("--cell", "spequad_core"))


def test_two_top_cells_need_a_name(capsys, tmp_path):
    layout = db.Layout()
    for name in ("core", "spare"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 200, 500))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    fails(capsys, path, "2 top cells (core spare), so --cell is needed", options=())


def test_only_top_cell_by_default(capsys, tmp_path):
    code, figures, err = run(capsys, write_gds(tmp_path / "core.gds", {}))
    assert code == 0, err
    assert figures["lub_distance_um"] == pytest.approx(BASE_LUB_UM, abs=0.003)


@pytest.mark.parametrize("layer, message", [
    ("Metal5",    "Metal5 (67/0) for the space check"),
    ("TopMetal2", "TopMetal2 (134/0) for the space check"),
    ("NWell",     "NWell (31/0) for LU.b"),
    ("pSD",       "pSD (14/0) for LU.b"),
])
def test_missing_layer(capsys, tmp_path, layer, message):
    path = write_gds(tmp_path / "core.gds", {}, skip=(layer,))
    fails(capsys, path, f"cell {CELL} has no shapes on {message}")


def test_metals_option_narrows_the_layers(capsys, tmp_path):
    path = write_gds(tmp_path / "core.gds", {"Metal1": [(0, 0, 0.5, 5), (0.7, 1, 0.9, 4)]},
                     skip=("Metal5", "TopMetal2"))
    code, figures, err = run(capsys, path, "--cell", CELL, "--metals", "Metal1", "Metal2")
    assert code == 0, err
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-4)
    assert "metal3_wide_edges" not in figures
    assert "topmetal2_wide_edges" not in figures


# ----------------------------------------------------------------------
# Labels against the extracted netlist
# ----------------------------------------------------------------------

def labelled_gds(path, labels):
    write_gds(path, {})
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(CELL)
    index = layout.layer(10, 25)
    for number, name in enumerate(labels):
        top.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(-100 + number, -40))))
    layout.write(str(path))
    return path


def write_netlist(path, ports, cell=CELL):
    head, rest = ports[:2], ports[2:]
    lines = ["* extracted", f".subckt {cell} {' '.join(head)}"]
    lines += [f"+ {name}" for name in rest]
    lines += ["X0 a b vss vss sg13_lv_nmos w=1u l=1u", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_labels_match_the_netlist_ports(capsys, tmp_path):
    gds = labelled_gds(tmp_path / "core.gds", ["vdd", "vss", "out", "tin"])
    netlist = write_netlist(tmp_path / "core.spice", ["vdd", "vss", "tin", "out"])
    code, figures, err = run(capsys, gds, "--cell", CELL, "--netlist", str(netlist))
    assert code == 0, err
    assert figures["lub_distance_um"] == pytest.approx(BASE_LUB_UM, abs=0.01)


@pytest.mark.parametrize("labels, ports, message", [
    (["vdd", "vss", "out"], ["vdd", "vss", "out", "tin"], "not labelled: tin; labels that are no port: none"),
    (["vdd", "vss", "out", "fb"], ["vdd", "vss", "out"], "not labelled: none; labels that are no port: fb"),
])
def test_labels_differ_from_the_netlist_ports(capsys, tmp_path, labels, ports, message):
    gds = labelled_gds(tmp_path / "core.gds", labels)
    netlist = write_netlist(tmp_path / "core.spice", ports)
    fails(capsys, gds, message, options=("--cell", CELL, "--netlist", str(netlist)))


def test_netlist_of_another_cell(capsys, tmp_path):
    gds = labelled_gds(tmp_path / "core.gds", ["vdd", "vss"])
    netlist = write_netlist(tmp_path / "core.spice", ["vdd", "vss"], cell="other")
    fails(capsys, gds, f"no .subckt {CELL}", options=("--cell", CELL, "--netlist", str(netlist)))


def test_missing_netlist(capsys, tmp_path):
    gds = labelled_gds(tmp_path / "core.gds", ["vdd", "vss"])
    fails(capsys, gds, "netlist not found",
          options=("--cell", CELL, "--netlist", str(tmp_path / "none.spice")))


def test_command_line(tmp_path):
    path = write_gds(tmp_path / "core.gds", beside("Metal1", 0.5, 5, 0.25, 0.2, 3))
    command = [sys.executable, "-m", "spequad.layout_rules", str(path), "--cell", CELL]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "lub_distance_um = 5\n" in done.stdout
    assert "metal1_wide_margin_um = 0.03\n" in done.stdout

    path.write_bytes(path.read_bytes()[:100])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "unreadable GDS" in done.stderr
