import re
from pathlib import Path

import gdstk
import pytest

from judcel import abstract, layout, site, tech, templates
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


# Inner met1 on the router's tracks
def on_met1_tracks(box):
    """A wire on a met1 track, or a pad centred on a met1 track crossing."""
    x0, y0, x1, y1 = box
    def on(value):
        return (value - tech.MET1_OFFSET) % tech.MET1_PITCH == 0
    if y1 - y0 == tech.MET1_WIDTH and (y0 + y1) % 2 == 0 and on((y0 + y1) // 2):
        return True
    if x1 - x0 == tech.MET1_WIDTH and (x0 + x1) % 2 == 0 and on((x0 + x1) // 2):
        return True
    return (x0 + x1) % 2 == 0 and (y0 + y1) % 2 == 0 and on((x0 + x1) // 2) and on((y0 + y1) // 2)


@pytest.mark.parametrize("name", list(CELLS))
def test_inner_met1_is_on_the_tracks(built, name):
    cell = built[name]
    number, datatype = tech.LAYERS[("met1", "drawing")]
    half = tech.RAIL_WIDTH // 2
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != (number, datatype):
            continue
        box = tuple(round(value * 1000) for corner in polygon.bounding_box() for value in corner)
        if box[1] == -half or box[3] == tech.ROW_HEIGHT + half:
            continue
        assert on_met1_tracks(box), f"{name}: met1 {box} is off the met1 tracks"


# The old X line of the DCVSL sat at y = 0.52 um, 10 nm off the track at 0.51 um
@pytest.mark.parametrize("box", [(100, 450, 2000, 590), (100, 430, 2000, 570), (450, 100, 590, 2000),
                                 (100, 600, 300, 800)],
                         ids=["line_10nm_high", "line_10nm_low", "column_10nm_east", "pad_off_crossing"])
def test_met1_off_the_tracks_is_refused(box):
    assert not on_met1_tracks(box)


@pytest.mark.parametrize("box", [(100, 440, 2000, 580), (440, 100, 580, 2000), (395, 735, 625, 965)],
                         ids=["line", "column", "pad"])
def test_met1_on_the_tracks_is_accepted(box):
    assert on_met1_tracks(box)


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
def committed(name):
    return (ROOT / "lef" / f"{name}.lef").read_text()


def pins_of(text):
    return dict(re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1$", text, re.M | re.S))


@pytest.mark.parametrize("name", list(CELLS))
def test_committed_lef_size_is_the_cell_box(name):
    text = committed(name)
    width = CELLS[name]().width
    assert re.search(rf"SIZE {width / 1000:.3f} BY 4\.080 ;", text)
    assert "SITE judcel_12t ;" in text


@pytest.mark.parametrize("name", list(CELLS))
def test_committed_lef_class(name):
    expected = {"judcel_tap_1": "CORE WELLTAP", "judcel_fill_1": "CORE SPACER"}.get(name, "CORE")
    assert re.findall(r"^\s*CLASS (.+?) ;", committed(name), re.M) == [expected]


@pytest.mark.parametrize("name", list(CELLS))
def test_committed_lef_has_well_pins(name):
    pins = pins_of(committed(name))
    for pin, layer, use in (("VPB", "nwell", "POWER"), ("VNB", "pwell", "GROUND")):
        assert re.search(rf"DIRECTION INOUT ;\s+USE {use} ;\s+PORT\s+LAYER {layer} ;\s+RECT ", pins.get(pin, "")), \
            f"{name}: no PIN {pin} on {layer}"


@pytest.mark.parametrize("name", list(CELLS))
def test_committed_lef_passes_the_abstract_check(name):
    assert abstract.faults(committed(name), name) == []


@pytest.mark.parametrize("path", sorted((ROOT / "lef").glob("*.lef")), ids=lambda path: path.name)
def test_no_lef_has_wire_extension_at_pins(path):
    assert "NOWIREEXTENSIONATPIN" not in path.read_text()


def test_tap_abstract_keeps_wells_apart_from_rails():
    pins = pins_of(committed("judcel_tap_1"))
    assert set(pins) == {"VPWR", "VGND", "VPB", "VNB"}
    assert "LAYER li1" in pins["VPWR"] and "LAYER li1" in pins["VGND"]
    assert "well" not in pins["VPWR"] + pins["VGND"]


def test_site_lef_is_the_generated_one(tmp_path):
    path = site.write(str(tmp_path))
    text = open(path).read()
    assert text.startswith("# Generated by judcel.site ")
    assert text == site.text() == (ROOT / "lef" / "judcel_12t.lef").read_text()
    assert f"SIZE {tech.SITE_WIDTH / 1000:.3f} BY {tech.ROW_HEIGHT / 1000:.3f} ;" in text


# Faulty abstracts
def test_lef_without_vnb_fails():
    text = committed("judcel_inv_1")
    cut = re.sub(r"^  PIN VNB\n.*?^  END VNB\n", "", text, flags=re.M | re.S)
    assert cut != text
    assert any("PIN VNB" in fault for fault in abstract.faults(cut, "judcel_inv_1"))


def test_lef_with_pwell_as_obstruction_fails():
    text = committed("judcel_inv_1")
    moved = re.sub(r"^  PIN VNB\n.*?^    PORT\n(.*?)^    END\n^  END VNB\n", r"  OBS\n\1  END\n", text, flags=re.M | re.S)
    assert "PIN VNB" not in moved and "LAYER pwell" in moved
    found = abstract.faults(moved, "judcel_inv_1")
    assert any("PIN VNB" in fault for fault in found) and any("pwell lies outside" in fault for fault in found)


def test_tap_written_as_plain_core_fails():
    text = committed("judcel_tap_1").replace("CLASS CORE WELLTAP ;", "CLASS CORE ;")
    assert any("CLASS CORE WELLTAP" in fault for fault in abstract.faults(text, "judcel_tap_1"))


def test_wire_extension_statement_is_dropped_and_refused():
    text = committed("judcel_fill_1")
    magic = text.split("\n", 1)[1].replace("VERSION 5.7 ;\n", "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n")
    assert abstract.faults(magic, "judcel_fill_1")
    assert abstract.tidy(magic) == text


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: "\n".join(sorted(text.splitlines())),
    lambda text: text.replace("END", "EDN"),
    lambda text: "",
    lambda text: "\x00\xff" * 40,
], ids=["cut", "sorted", "misspelt", "empty", "binary"])
def test_garbled_lef_fails(garble):
    assert abstract.faults(garble(committed("judcel_inv_1")), "judcel_inv_1")


# MOS template: columns that rise past their contacts, and columns that keep only their upper contacts
def mos_elements(**params):
    base = {"type": "n", "w": 1200, "nf": 2, "rail": [], "skip": []}
    return templates._mos_build(dict(base, **params))[0]


def test_wider_pitches_place_each_gate_midway():
    elements = mos_elements(nf=2, pitch=[680, 430])
    columns = [float(elements[f"li{k}"].xy[0][0] + elements[f"li{k}"].xy[1][0]) / 2 for k in range(3)]
    gates = [float(elements[f"gate{k}"].xy[0][0] + elements[f"gate{k}"].xy[1][0]) / 2 for k in range(2)]
    assert [round(b - a) for a, b in zip(columns, columns[1:])] == [680, 430]
    assert gates == [(columns[0] + columns[1]) / 2, (columns[1] + columns[2]) / 2]
    assert templates.mos_width(2, [680, 430]) == templates.mos_width(2) + 250


@pytest.mark.parametrize("pitch, message", [([430], "1 pitches for 2 fingers"), ([420, 430], "go below 430"),
                                            ([435, 430], "off the 10 nm grid")],
                         ids=["count", "below_contacted", "off_grid"])
def test_pitches_refused(pitch, message):
    with pytest.raises(templates.TemplateError, match=message):
        mos_elements(pitch=pitch)


def test_falling_column_reaches_its_depth():
    elements = mos_elements(type="p", w=420, down=[1], down_to=-300)
    assert round(float(elements["li1"].xy[0][1])) == -300
    assert round(float(elements["li0"].xy[0][1])) > -300


def test_falling_column_must_go_down():
    with pytest.raises(templates.TemplateError, match="below down_to"):
        mos_elements(type="p", w=420, down=[1], down_to=1900)


def test_rising_column_reaches_its_height():
    elements = mos_elements(up=[1], up_to=1955)
    assert round(float(elements["li1"].xy[1][1])) == 1955
    assert round(float(elements["li0"].xy[1][1])) < 1955


def test_rising_column_below_its_own_top_is_refused():
    with pytest.raises(templates.TemplateError, match="reaches"):
        mos_elements(up=[1], up_to=1000)


def test_high_column_keeps_its_upper_contacts_only():
    elements = mos_elements(high=[1], high_from=845)
    kept = [name for name in elements if name.startswith("licon1_")]
    assert len(kept) == 1 and len([name for name in elements if name.startswith("licon0_")]) == 3
    assert round(float(elements["li1"].xy[0][1])) >= 845 - tech.LI_CONTACT_ENCLOSURE_END


def test_high_column_above_its_contacts_is_refused():
    with pytest.raises(templates.TemplateError, match="keeps no contact"):
        mos_elements(high=[1], high_from=1400)


def test_skipped_column_can_not_rise():
    with pytest.raises(templates.TemplateError, match="no contact"):
        mos_elements(skip=[1], up=[1], up_to=1955)


# EDCVSL Type II AND4: every width of the sizing ranges in the same 15 sites, and the paper form
from judcel.cells import edcvsl


def edcvsl_widths(pick):
    return {key: (low if pick == "low" else high) for key, (low, high) in edcvsl.RANGES.items()}


@pytest.mark.parametrize("pick", ["low", "high"])
def test_edcvsl_and4_draws_the_ends_of_its_ranges_in_15_sites(pick):
    design = edcvsl.edcvsl2_and4_1(edcvsl_widths(pick))
    assert design.width == 15 * tech.SITE_WIDTH


@pytest.mark.parametrize("key, step", [("tree", 5), ("precharge_out", 5), ("x_precharge", 5),
                                       ("xb_precharge", 5), ("tree", -5), ("accelerator_out", -5),
                                       ("xb_keeper", 5)])
def test_edcvsl_and4_refuses_a_width_just_past_its_range(key, step):
    sizes = dict(edcvsl.AND4_SIZES)
    low, high = edcvsl.RANGES[key]
    sizes[key] = high + step if step > 0 else low + step
    with pytest.raises(edcvsl.SizeError, match=key):
        edcvsl.edcvsl2_and4_1(sizes)


@pytest.mark.parametrize("garble", [lambda sizes: sizes.pop("tree"), lambda sizes: sizes.update(keeper="420"),
                                    lambda sizes: sizes.update(tree=1200.5)],
                         ids=["missing", "text", "fraction"])
def test_edcvsl_and4_refuses_garbled_sizes(garble):
    sizes = dict(edcvsl.AND4_SIZES)
    garble(sizes)
    with pytest.raises(edcvsl.SizeError):
        edcvsl.edcvsl2_and4_1(sizes)


def test_edcvsl_and4_unknown_form_is_refused():
    with pytest.raises(ValueError, match="unknown form"):
        edcvsl.edcvsl2_and4_1(form="figure6")


@pytest.mark.parametrize("fingers, sites", [(1, 15), (19, 32), (20, 49)])
def test_paper_form_width_follows_its_fingers(fingers, sites):
    sizes = dict(edcvsl.PAPER_SIZES, current_source_fingers=fingers)
    assert edcvsl.edcvsl2_and4_1(sizes, form="paper").width == sites * tech.SITE_WIDTH


@pytest.mark.parametrize("fingers", [0, -2, "20", 2.0])
def test_paper_form_refuses_bad_finger_counts(fingers):
    with pytest.raises(edcvsl.SizeError, match="current_source_fingers"):
        edcvsl.edcvsl2_and4_1(dict(edcvsl.PAPER_SIZES, current_source_fingers=fingers), form="paper")


def test_paper_form_builds_by_name_and_stays_out_of_the_library(tmp_path):
    assert "judcel_edcvsl2_and4_paper" not in CELLS
    (path,) = layout.build(["judcel_edcvsl2_and4_paper"], str(tmp_path))
    cell = gdstk.read_gds(path).cells[0]
    assert cell.name == "judcel_edcvsl2_and4_paper"
    assert width_of(cell) == 49 * tech.SITE_WIDTH
    assert layout.main(["judcel_edcvsl2_and4_papers", "--out", str(tmp_path)]) == 1
