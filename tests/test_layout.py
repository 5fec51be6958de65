import re
from pathlib import Path

import gdstk
import pytest

from judcel import layout, tech, templates
from judcel.cells import CELLS, frame

ROOT = Path(__file__).resolve().parent.parent
LAYER = {name: number for (name, purpose), number in tech.LAYERS.items() if purpose == "drawing"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    layout.build(list(CELLS), str(out))
    return {name: gdstk.read_gds(str(out / f"{name}.gds")).cells[0] for name in CELLS}


def boxes(cell, layer):
    number, datatype = layer
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    return [tuple(round(value * 1000) for corner in shape.bounding_box() for value in corner)
            for shape in gdstk.boolean(shapes, [], "or", layer=number, datatype=datatype)]


def width_of(cell):
    (box,) = boxes(cell, tech.LAYERS[("prBoundary", "drawing")])
    return box[2] - box[0]


# Wells and implants
@pytest.mark.parametrize("name", list(CELLS))
def test_nwell_starts_on_the_well_line(built, name):
    (nwell,) = boxes(built[name], LAYER["nwell"])
    assert nwell[1] == tech.WELL_LINE
    assert nwell[3] == tech.ROW_HEIGHT + tech.NWELL_OVERHANG


@pytest.mark.parametrize("name", list(CELLS))
def test_implants_change_on_the_well_line(built, name):
    cell = built[name]
    width = width_of(cell)
    below = boxes(cell, LAYER["nsdm"])
    above = boxes(cell, LAYER["psdm"])
    assert any(x0 == 0 and x1 == width and y1 == tech.WELL_LINE for x0, y0, x1, y1 in below)
    assert any(x0 == 0 and x1 == width and y0 == tech.WELL_LINE for x0, y0, x1, y1 in above)


@pytest.mark.parametrize("name", [name for name in CELLS if name != "judcel_tap_1"])
def test_logic_implants_have_no_other_edge(built, name):
    cell = built[name]
    assert boxes(cell, LAYER["nsdm"]) == [(0, 0, width_of(cell), tech.WELL_LINE)]
    assert boxes(cell, LAYER["psdm"]) == [(0, tech.WELL_LINE, width_of(cell), tech.ROW_HEIGHT)]


def test_tap_islands_stay_off_the_row_edges(built):
    low, high = templates.TAP_ISLAND
    islands = {"psdm": (low, high), "nsdm": (tech.ROW_HEIGHT - high, tech.ROW_HEIGHT - low)}
    for layer, (y0, y1) in islands.items():
        assert (0, y0, tech.SITE_WIDTH, y1) in boxes(built["judcel_tap_1"], LAYER[layer])
    assert low >= tech.IMPLANT_WIDTH


# Rails
@pytest.mark.parametrize("name", list(CELLS))
def test_rails_are_full_width_met1(built, name):
    cell = built[name]
    rails = sorted(boxes(cell, LAYER["met1"]), key=lambda box: box[1])
    half = tech.RAIL_WIDTH // 2
    width = width_of(cell)
    assert rails[0] == (0, -half, width, half)
    assert rails[-1] == (0, tech.ROW_HEIGHT - half, width, tech.ROW_HEIGHT + half)
    assert tech.RAIL_WIDTH == 480


# Pins
def crossings(box):
    x0, y0, x1, y1 = box
    return [(x, y) for x in range(tech.LI1_X_OFFSET, x1 + 1, tech.LI1_X_PITCH)
            for y in range(tech.LI1_Y_OFFSET, y1 + 1, tech.LI1_Y_PITCH) if x >= x0 and y >= y0]


@pytest.mark.parametrize("name", list(CELLS))
def test_every_pin_covers_a_track_crossing(built, name):
    cell = built[name]
    pins = boxes(cell, tech.LAYERS[("li1", "pin")])
    labels = [label for label in cell.labels if (label.layer, label.texttype) == tech.LAYERS[("li1", "label")]]
    assert len(pins) == len(labels)
    for box in pins:
        assert crossings(box), f"{name}: li1 pin {box} covers no sky130hd li1 track crossing"


def test_inverter_labels_match_the_schematic_ports(built):
    names = {label.text for label in built["judcel_inv_1"].labels}
    assert names == {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}


def test_pin_off_its_track_is_refused():
    design = CELLS["judcel_fill_1"]()
    with pytest.raises(ValueError, match="track crossing"):
        frame.pin(design, "A", (100, 100, 300, 300), (230, 510), "input")


# Widths and kit
@pytest.mark.parametrize("width", [0, 459, 461, 1000, -460])
def test_width_off_the_site_grid_is_refused(width):
    with pytest.raises(tech.TechError, match="not a whole number of 0.46 um sites"):
        tech.sites(width)


def test_rails_of_a_fractional_width_are_refused():
    with pytest.raises(tech.TechError, match="whole number"):
        templates.rails.generate(name="rails", params={"width": 1150})


def test_whole_sites_are_accepted():
    assert tech.sites(1380) == 3


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(tech.TechError, match="unknown kit 'nokit'"):
        layout.build(["judcel_inv_1"], str(tmp_path), kit="nokit")
    assert not list(tmp_path.iterdir())
    assert layout.main(["--kit", "nokit", "--out", str(tmp_path)]) == 1


# Committed abstracts
@pytest.mark.parametrize("name", list(CELLS))
def test_committed_lef_size_is_the_cell_box(name):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    width = CELLS[name]().width
    assert re.search(rf"SIZE {width / 1000:.3f} BY 4\.080 ;", text)
    assert "SITE judcel_12t ;" in text and "CLASS CORE ;" in text


def test_tap_abstract_ties_wells_to_rails():
    text = (ROOT / "lef" / "judcel_tap_1.lef").read_text()
    pins = dict(re.findall(r"PIN (\w+)(.*?)END \1", text, re.S))
    assert set(pins) == {"VPWR", "VGND"}
    assert "LAYER nwell" in pins["VPWR"] and "LAYER pwell" in pins["VGND"]
