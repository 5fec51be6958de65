from pathlib import Path

import pytest

from judcel.schematic import PORTS, SchematicError, check, netlist

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_netlists_with_its_ports(cell, tmp_path):
    path = netlist(cell, tmp_path)

    subckt = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    assert subckt.split() == [".subckt", cell] + PORTS[cell]


def test_inverter_devices(tmp_path):
    devices = check("judcel_inv_1", netlist("judcel_inv_1", tmp_path))

    found = sorted((device.model, device.nodes, device.W, device.L) for device in devices)
    assert found == [
        ("sky130_fd_pr__nfet_01v8", ["Y", "A", "VGND", "VNB"], 0.65, 0.15),
        ("sky130_fd_pr__pfet_01v8", ["Y", "A", "VPWR", "VPB"], 1.0, 0.15),
    ]


def test_tie_devices(tmp_path):
    devices = check("judcel_conb_1", netlist("judcel_conb_1", tmp_path))

    found = sorted((device.model, device.nodes, device.W, device.L) for device in devices)
    assert found == [
        ("sky130_fd_pr__nfet_01v8", ["LO", "HI", "VGND", "VNB"], 0.42, 0.15),
        ("sky130_fd_pr__pfet_01v8", ["HI", "LO", "VPWR", "VPB"], 0.42, 0.15),
    ]


def test_clock_buffer_devices(tmp_path):
    devices = check("judcel_buf_4", netlist("judcel_buf_4", tmp_path))

    found = sorted((device.model, device.nodes, device.W, device.L) for device in devices)
    first_stage = [
        ("sky130_fd_pr__nfet_01v8", ["mid", "A", "VGND", "VNB"], 0.65, 0.15),
        ("sky130_fd_pr__pfet_01v8", ["mid", "A", "VPWR", "VPB"], 1.0, 0.15),
    ]
    second_stage = 4 * [
        ("sky130_fd_pr__nfet_01v8", ["X", "mid", "VGND", "VNB"], 0.65, 0.15),
        ("sky130_fd_pr__pfet_01v8", ["X", "mid", "VPWR", "VPB"], 1.0, 0.15),
    ]
    assert found == sorted(first_stage + second_stage)


def test_dcvsl_and4_devices(tmp_path):
    devices = check("judcel_dcvsl_and4_1", netlist("judcel_dcvsl_and4_1", tmp_path))

    found = sorted((device.name, device.model, device.nodes, device.W, device.L) for device in devices)
    pfet = "sky130_fd_pr__pfet_01v8"
    nfet = "sky130_fd_pr__nfet_01v8"
    assert found == sorted([
        ("XM1", pfet, ["OUT", "CLK", "VPWR", "VPB"], 0.84, 0.15),
        ("XM2", pfet, ["OUTB", "CLK", "VPWR", "VPB"], 1.0, 0.15),
        ("XM3", pfet, ["OUT", "OUTB", "VPWR", "VPB"], 0.42, 0.15),
        ("XM4", pfet, ["OUTB", "OUT", "VPWR", "VPB"], 0.42, 0.15),
        ("XM5", nfet, ["OUTB", "OUT", "XB", "VNB"], 0.84, 0.15),
        ("XM6", nfet, ["OUT", "OUTB", "X", "VNB"], 0.5, 0.15),
        ("XMA", nfet, ["XB", "A", "t1", "VNB"], 0.84, 0.15),
        ("XMB", nfet, ["t1", "B", "t2", "VNB"], 0.84, 0.15),
        ("XMC", nfet, ["t2", "C", "t3", "VNB"], 0.84, 0.15),
        ("XMD", nfet, ["t3", "D", "foot_t", "VNB"], 0.84, 0.15),
        ("XM8", nfet, ["foot_t", "CLK", "VGND", "VNB"], 0.84, 0.15),
        ("XMAN", nfet, ["X", "A_N", "foot_c", "VNB"], 0.42, 0.15),
        ("XMBN", nfet, ["X", "B_N", "foot_c", "VNB"], 0.42, 0.15),
        ("XMCN", nfet, ["X", "C_N", "foot_c", "VNB"], 0.42, 0.15),
        ("XMDN", nfet, ["X", "D_N", "foot_c", "VNB"], 0.42, 0.15),
        ("XM7", nfet, ["foot_c", "CLK", "VGND", "VNB"], 0.42, 0.15),
        ("XM10", pfet, ["X", "CLK", "VPWR", "VPB"], 0.42, 0.15),
        ("XM13", pfet, ["foot_c", "CLK", "X", "VPB"], 0.42, 0.15),
        ("XM11", pfet, ["XB", "CLK", "VPWR", "VPB"], 0.42, 0.15),
        ("XM14", pfet, ["t1", "CLK", "XB", "VPB"], 0.42, 0.15),
        ("XM15", pfet, ["t2", "CLK", "t1", "VPB"], 0.42, 0.15),
        ("XM16", pfet, ["t3", "CLK", "t2", "VPB"], 0.42, 0.15),
    ])


@pytest.mark.parametrize("cell", ["judcel_tap_1", "judcel_fill_1"])
def test_no_devices_in_tap_and_fill(cell, tmp_path):
    assert check(cell, netlist(cell, tmp_path)) == []


def test_missing_schematic(tmp_path):
    with pytest.raises(SchematicError, match="judcel_nowhere_1"):
        netlist("judcel_nowhere_1", tmp_path)


@pytest.mark.parametrize("case, message", [
    ("schematic_no_width.spice", "not a sky130_fd_pr device line"),
    ("schematic_wrong_ports.spice", "ports A Y VGND"),
])
def test_garbled_netlist(case, message):
    with pytest.raises(SchematicError, match=f"judcel_inv_1: {message}"):
        check("judcel_inv_1", CASES / case)
