import shutil
from pathlib import Path

import pytest

from judcel import layout
from judcel.cells import CELLS
from judcel.pnr import BlockBuildError, inputs, main

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "block" / "eq4.v"


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    layout.build(list(CELLS), str(folder / "gds"))
    shutil.copytree(ROOT / "lef", folder / "lef")
    return folder


def test_every_master_has_its_views(views):
    names = inputs(NETLIST, views / "gds", views / "lef")
    assert set(names) == set(CELLS)


@pytest.mark.parametrize("cell, view", [("judcel_inv_1", "gds"), ("judcel_buf_4", "lef"), ("judcel_tap_1", "gds")])
def test_missing_view_names_the_cell(views, tmp_path, cell, view):
    for kind in ("gds", "lef"):
        shutil.copytree(views / kind, tmp_path / kind)
    (tmp_path / view / f"{cell}.{view}").unlink()
    with pytest.raises(BlockBuildError, match=rf"{cell}: no {view.upper()}"):
        inputs(NETLIST, tmp_path / "gds", tmp_path / "lef")


def test_missing_gds_stops_the_build_before_routing(tmp_path, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    assert main(["--netlist", str(NETLIST), "--out", str(tmp_path / "block"), "--gds", str(empty)]) == 1
    assert "judcel_buf_4: no GDS" in capsys.readouterr().err
    assert not (tmp_path / "block" / "eq4.odb").exists()
