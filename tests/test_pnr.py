import re
import shutil
from pathlib import Path

import pytest

from judcel import layout
from judcel.block import masters
from judcel.cells import CELLS
from judcel.pnr import FLOW_HOME, PLATFORM, BlockBuildError, inputs, main, platform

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


def test_platform_gives_every_setting(views):
    settings = platform(views / "gds", views / "lef")
    assert settings["PLACE_SITE"] == "judcel_12t"
    assert settings["SC_LEF"] == str(views / "lef" / "judcel_12t.lef")
    assert settings["TECH_LEF"].startswith(str(FLOW_HOME / "platforms" / "sky130hd"))


def test_wrong_technology_is_named(views, tmp_path):
    config = tmp_path / "config.mk"
    config.write_text(f"SKY130HD_DIR = $(FLOW_HOME)/platforms/nokit\ninclude {PLATFORM / 'config.mk'}\n")
    with pytest.raises(BlockBuildError, match=r"TECH_LEF names .*/platforms/nokit/"):
        platform(views / "gds", views / "lef", config)


def test_script_names_no_design():
    script = (ROOT / "block" / "pnr.tcl").read_text()
    assert "eq4" not in script


def test_routed_netlist_is_the_logic(tmp_path):
    out = tmp_path / "block"
    assert main(["--netlist", str(NETLIST), "--out", str(out)]) == 0
    routed = (out / "eq4_routed.v").read_text()
    placed = (out / "eq4.def").read_text()
    for physical in ("judcel_fill_1", "judcel_tap_1"):
        assert re.search(rf"\b{physical}\b", placed), f"no {physical} in the DEF"
        assert not re.search(rf"\b{physical}\b", routed), f"{physical} in the routed netlist"
    assert masters(out / "eq4_routed.v") == masters(NETLIST)

    # Every signal net of the DEF has its parasitics in the SPEF
    spef = (out / "eq4.spef").read_text()
    names = dict(re.findall(r"^\*(\d+) (\S+)$", spef, re.M))
    extracted = {names[index] for index in re.findall(r"^\*D_NET \*(\d+) ", spef, re.M)}
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", placed, re.M | re.S).group(1)
    assert extracted == set(re.findall(r"^\s*-\s+(\S+)", nets, re.M))
