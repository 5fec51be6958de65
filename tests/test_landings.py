from pathlib import Path

import gdstk
import pytest

from judcel import landings, tech

ROOT = Path(__file__).resolve().parent.parent
RAILS = [(0, -240, 1380, 240), (0, 3840, 1380, 4320)]
ONE = (85, 1785, 255, 1955)
LABEL = ("A", (170, 1870))


def write(tmp_path, name="judcel_test_1", li1=(ONE,), met1=(), mcon=(), labels=(LABEL,), met1_labels=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    shapes = {("li1", "drawing"): li1, ("met1", "drawing"): [*RAILS, *met1], ("mcon", "drawing"): mcon}
    for layer, boxes in shapes.items():
        number, datatype = tech.LAYERS[layer]
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    for layer, texts in ((("li1", "label"), labels), (("met1", "label"), met1_labels)):
        number, texttype = tech.LAYERS[layer]
        for text, (x, y) in texts:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


# Landing count
def test_one_landing_is_short_and_two_pass(tmp_path):
    one = write(tmp_path, "one")
    assert landings.count(one, "one") == {"A": 1}
    with pytest.raises(landings.LandingError, match="one: A has 1 landings, fewer than 2"):
        landings.check(one, "one")

    two = write(tmp_path, "two", li1=[(85, 1785, 255, 2295)])
    assert landings.check(two, "two") == {"A": 2}

    # Second mcon 1 nm past the li1
    assert landings.count(write(tmp_path, "short", li1=[(85, 1785, 255, 2294)]), "short") == {"A": 1}


def test_every_short_pin_is_named(tmp_path):
    path = write(tmp_path, li1=[ONE, (600, 1785, 800, 1955)], labels=[LABEL, ("B", (700, 1870))])
    with pytest.raises(landings.LandingError, match="judcel_test_1: A has 1, B has 0 landings"):
        landings.check(path, "judcel_test_1")


@pytest.mark.parametrize("a, b, short", [
    ((85, 1785, 255, 2295), (425, 1785, 595, 1955), "B has 1 landings"),
    ((85, 1785, 255, 1955), (425, 1785, 595, 2295), "A has 1 landings"),
])
def test_only_the_short_pin_is_named(tmp_path, a, b, short):
    path = write(tmp_path, li1=[a, b], labels=[LABEL, ("B", (510, 1870))])
    with pytest.raises(landings.LandingError) as error:
        landings.check(path, "judcel_test_1")
    assert str(error.value) == f"judcel_test_1: {short}, fewer than 2"


@pytest.mark.parametrize("met1, found", [
    # Right of the pin, only the upright pad fits
    ((425, 0, 565, 4080), 1),
    ((415, 0, 565, 4080), 0),
    # Above the pin, only the flat pad fits
    ((0, 2125, 1380, 2265), 1),
    ((0, 2115, 1380, 2265), 0),
    # Diagonal, clear only when measured Euclidean
    ((385, 2115, 600, 2300), 1),
    ((375, 2105, 600, 2300), 0),
])
def test_pad_keeps_the_met1_spacing(tmp_path, met1, found):
    assert landings.count(write(tmp_path, met1=[met1]), "judcel_test_1") == {"A": found}


@pytest.mark.parametrize("mcon, found", [((445, 1785, 615, 1955), 1), ((435, 1785, 605, 1955), 0)])
def test_mcon_keeps_the_mcon_spacing(tmp_path, mcon, found):
    assert landings.count(write(tmp_path, mcon=[mcon]), "judcel_test_1") == {"A": found}


@pytest.mark.parametrize("shapes", [
    {"li1": [(0, 1700, 340, 2040)]},
    {"labels": [LABEL, ("A", (200, 1900))]},
])
def test_one_crossing_counts_once(tmp_path, shapes):
    assert landings.landings(write(tmp_path, **shapes), "judcel_test_1") == {"A": [(170, 1870)]}


@pytest.mark.parametrize("mcon, met1, found", [
    ([(615, 1785, 785, 1955)], (0, 1755, 1380, 1985), 4),
    ([(615, 1785, 785, 1955)], (0, 1756, 1380, 1985), 0),
    ([], (0, 1755, 1380, 1985), 0),
])
def test_pin_met1_is_a_landing(tmp_path, mcon, met1, found):
    path = write(tmp_path, li1=[(600, 1785, 800, 1955)], mcon=mcon, met1=[met1], labels=[("A", (700, 1870))])
    assert landings.count(path, "judcel_test_1") == {"A": found}


# Inputs that cannot be checked
def garbled(tmp_path):
    path = tmp_path / "judcel_test_1.gds"
    path.write_bytes(b"not a stream file")
    return path


def other_cell(tmp_path):
    return write(tmp_path, "judcel_other_1").rename(tmp_path / "judcel_test_1.gds")


@pytest.mark.parametrize("make, message", [
    (lambda tmp_path: tmp_path / "judcel_test_1.gds", "no GDS at"),
    (other_cell, "no such cell"),
    (lambda tmp_path: write(tmp_path, labels=[LABEL, ("B", (700, 1870))]), "label B at .* has no li1"),
    (lambda tmp_path: write(tmp_path, met1_labels=[("Y", (170, 1870))]), "signal label Y is on met1"),
    (garbled, "cannot be read"),
])
def test_input_that_cannot_be_checked_fails(tmp_path, make, message):
    path = make(tmp_path)
    with pytest.raises(landings.LandingError, match=message):
        landings.count(path, "judcel_test_1")
    assert landings.main([str(path)]) == 1


def test_command_line_exit_status(tmp_path, capsys):
    assert landings.main([str(write(tmp_path, "two", li1=[(85, 1785, 255, 2295)]))]) == 0
    assert landings.main([str(write(tmp_path, "one"))]) == 1
    assert capsys.readouterr().out.splitlines() == ["two A 2", "one A 1 (fewer than 2)"]


# Built cells
def test_every_built_pin_has_two_landings():
    paths = sorted((ROOT / "build" / "gds").glob("*.gds"))
    assert paths, "no GDS under build/gds, run make layout"
    short = []
    for path in paths:
        for pin, number in landings.count(path, path.stem).items():
            if number < 2:
                short.append(f"{path.stem} {pin} {number}")
    assert not short, "pins with fewer than two landings: " + ", ".join(short)
