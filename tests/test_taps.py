import os
import subprocess
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from judcel.pnr import inputs, layer_map, platform
from judcel.taps import LIMIT_UM, TapError, main, measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NWELL = {"layer": 64, "datatype": 20}
DIFFUSION = {"layer": 65, "datatype": 20}
TAP = {"layer": 65, "datatype": 44}


def write(tmp_path, *cells):
    library = gdstk.Library()
    library.add(*cells)
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return path


def layout(tmp_path, diffusions, taps=((0, 0, 0.17, 0.47),), nwells=()):
    top = gdstk.Cell("top")
    for kind, boxes in ((DIFFUSION, diffusions), (TAP, taps), (NWELL, nwells)):
        for left, bottom, right, top_edge in boxes:
            top.add(gdstk.rectangle((left, bottom), (right, top_edge), **kind))
    return write(tmp_path, top)


def reaching(distance):
    """A diffusion beside the tap at (0, 0; 0.17, 0.47) whose far edge lies distance um from it."""
    return (0.17 + distance - 1.0, 0.0, 0.17 + distance, 0.47)


# Limit
@pytest.mark.parametrize("well", ["substrate", "nwell"])
@pytest.mark.parametrize("beyond, code", [(0.01, 1), (-0.01, 0)])
def test_limit(tmp_path, capsys, well, beyond, code):
    nwells = [(-1, -1, 20, 2)] if well == "nwell" else []
    path = layout(tmp_path, [reaching(LIMIT_UM + beyond)], nwells=nwells)
    assert measure(path).distance == pytest.approx(LIMIT_UM + beyond, abs=0.001)
    assert measure(path).well == well
    assert main([str(path)]) == code
    assert ("over" if code else "within") in capsys.readouterr().out


def test_limit_option(tmp_path):
    path = layout(tmp_path, [reaching(10.0)])
    assert main([str(path), "--limit", "9.99"]) == 1
    assert main([str(path), "--limit", "10.01"]) == 0


# Distance
def test_distance_is_the_straight_line_to_the_tap(tmp_path):
    path = layout(tmp_path, [(6.07, 8.37, 6.17, 8.47)], taps=[(0, 0, 0.17, 0.47)])
    worst = measure(path)
    assert worst.distance == pytest.approx(10.0, abs=0.001)
    assert worst.point == pytest.approx((6.17, 8.47), abs=0.001)


def test_worst_point_between_two_taps(tmp_path):
    path = layout(tmp_path, [(1.0, 0.0, 29.0, 0.47)], taps=[(0, 0, 0.2, 0.47), (30.0, 0, 30.2, 0.47)])
    worst = measure(path)
    assert worst.distance == pytest.approx(14.9, abs=0.001)
    assert worst.point[0] == pytest.approx(15.1, abs=0.002)


@pytest.mark.parametrize("far_side", ["left", "right"])
@pytest.mark.parametrize("far_first", [True, False])
def test_worst_of_two_diffusions(tmp_path, far_side, far_first):
    def beside(side, distance):
        return (-distance, 0.0, 0.5 - distance, 0.47) if side == "left" else reaching(distance)

    far = beside(far_side, 12.5)
    near = beside("right" if far_side == "left" else "left", 10.0)
    worst = measure(layout(tmp_path, [far, near] if far_first else [near, far]))
    assert worst.distance == pytest.approx(12.5, abs=0.001)
    assert worst.point[0] == pytest.approx(far[0] if far_side == "left" else far[2], abs=0.001)


def test_instances_are_placed_by_their_transformation(tmp_path):
    tap = gdstk.Cell("judcel_tap_1")
    tap.add(gdstk.rectangle((0.145, 0.505), (0.315, 0.975), **TAP))
    inverter = gdstk.Cell("judcel_inv_1")
    inverter.add(gdstk.rectangle((0.335, 0.29), (1.045, 0.94), **DIFFUSION))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(tap, (0, 0)))
    top.add(gdstk.Reference(inverter, (14.0, 4.08), x_reflection=True))
    worst = measure(write(tmp_path, top, tap, inverter))
    assert worst.cell == "judcel_inv_1"
    assert worst.point == pytest.approx((15.045, 4.08 - 0.29), abs=0.001)
    assert worst.distance == pytest.approx(((15.045 - 0.315) ** 2 + (3.79 - 0.975) ** 2) ** 0.5, abs=0.001)


# Wells
def test_tap_of_the_other_well_does_not_count(tmp_path):
    path = layout(tmp_path, [(1, 2.5, 2, 3.5)], taps=[(0, 0, 0.17, 0.47)], nwells=[(-1, 2, 5, 4)])
    with pytest.raises(TapError, match="an nwell with no tap"):
        measure(path)


def test_tap_across_an_nwell_does_not_count(tmp_path):
    path = layout(tmp_path, [(1, 0, 2, 0.5)], taps=[(0, 4.5, 0.17, 4.97)], nwells=[(-1, 1, 5, 4)])
    with pytest.raises(TapError, match="substrate with no tap"):
        measure(path)


def test_diffusion_across_the_well_line_is_split(tmp_path):
    path = layout(tmp_path, [(1, 0, 2, 4)], taps=[(0, 0, 0.17, 0.47), (0, 3.5, 0.17, 3.97)], nwells=[(-1, 2, 5, 5)])
    worst = measure(path)
    assert worst.distance == pytest.approx(((2 - 0.17) ** 2 + (2 - 0.47) ** 2) ** 0.5, abs=0.001)


# Inputs that cannot be measured
def test_layout_without_a_tap_fails(tmp_path, capsys):
    path = layout(tmp_path, [(1, 0, 2, 0.5)], taps=[])
    with pytest.raises(TapError, match="no tap"):
        measure(path)
    assert main([str(path)]) == 2
    assert "no tap" in capsys.readouterr().err


def test_layout_without_diffusion_fails(tmp_path):
    with pytest.raises(TapError, match="no diffusion"):
        measure(layout(tmp_path, []))


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(TapError, match="no such GDS"):
        measure(tmp_path / "absent.gds")
    assert main([str(tmp_path / "absent.gds")]) == 2
    assert "no such GDS" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + os.urandom(64))
    with pytest.raises(TapError, match="cannot read"):
        measure(path)


def test_missing_cell_fails(tmp_path):
    path = layout(tmp_path, [reaching(5.0)])
    with pytest.raises(TapError, match="no cell eq4"):
        measure(path, "eq4")
    assert main([str(path), "--cell", "eq4"]) == 2


# Placed blocks
def test_eq4_within_the_limit():
    worst = measure(ROOT / "build" / "block" / "eq4.gds")
    assert worst.distance <= LIMIT_UM, str(worst)


def place_wide(out):
    """taps_wide placed by tests/cases/taps_wide.tcl, with our cells' GDS merged into it."""
    gds, lef = ROOT / "build" / "gds", ROOT / "build" / "lef"
    names = inputs(CASES / "taps_wide.v", gds, lef)
    lefs = [str(lef / f"{name}.lef") for name in names]
    settings = platform(gds, lef)
    environment = dict(os.environ, **settings, DESIGN_NAME="taps_wide", VERILOG_FILES=str(CASES / "taps_wide.v"),
                       SDC_FILE=str(ROOT / "block" / "eq4.sdc"), BLOCK_OUT=str(out))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(CASES / "taps_wide.tcl")], cwd=ROOT,
                         env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=900)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [settings["TECH_LEF"], settings["SC_LEF"]] + lefs
    config.map_file = str(layer_map(out / "taps_wide.map"))
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str(gds / f"{name}.gds") for name in names]
    merged = db.Layout()
    merged.read(str(out / "taps_wide.def"), options)
    path = out / "taps_wide.gds"
    merged.write(str(path))
    return path


def test_wide_placement_within_the_limit(tmp_path):
    worst = measure(place_wide(tmp_path), "taps_wide")
    print(f"taps_wide: worst {worst}")
    assert worst.distance <= LIMIT_UM, str(worst)
