from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from judcel.characterize.fo4 import fo4, lookup

LIBERTY = Path(__file__).resolve().parent.parent / "lib" / "judcel__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def timing():
    library = parse_liberty(LIBERTY.read_text())
    return library, select_pin(select_cell(library, "judcel_inv_1"), "Y").get_groups("timing")[0]


def test_lookup_on_a_grid_point_is_the_table_value(timing):
    table = timing[1].get_group("cell_fall")
    slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
    assert lookup(table, slews[2], loads[2]) == pytest.approx(table.get_array("values")[2][2])


def test_lookup_between_points_is_the_mean_of_the_corners(timing):
    table = timing[1].get_group("cell_rise")
    slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
    values = table.get_array("values")
    corners = [values[1][1], values[1][2], values[2][1], values[2][2]]
    assert lookup(table, (slews[1] + slews[2]) / 2, (loads[1] + loads[2]) / 2) == pytest.approx(sum(corners) / 4)


def test_fo4_slew_is_the_slew_that_its_load_gives(timing):
    library, table = timing
    load, slew, rise, fall = fo4(library, "judcel_inv_1", "A", "Y")
    given = (lookup(table.get_group("rise_transition"), slew, load) + lookup(table.get_group("fall_transition"), slew, load)) / 2
    assert given == pytest.approx(slew, rel=1e-6)
    assert rise > fall > 0
