import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from judcel import pnr
from judcel.block import BlockError, check_masters
from judcel.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "block" / "eq4.v"
SDC = ROOT / "block" / "eq4.sdc"
CASES = ROOT / "tests" / "cases"
MODELS = ROOT / "verilog"


def test_block_uses_every_row_cell():
    assert check_masters(BLOCK, CELLS) == {"judcel_buf_4", "judcel_inv_1", "judcel_conb_1", "judcel_dcvsl_and4_1",
                                           "judcel_edcvsl2_and4_1", "judcel_th22_1"}


def with_line(tmp_path, line):
    head, tail = BLOCK.read_text().rsplit("endmodule", 1)
    netlist = tmp_path / "eq4.v"
    netlist.write_text(f"{head}{line}\nendmodule{tail}")
    return netlist, head.count("\n") + 1


def test_unknown_master_is_named(tmp_path):
    netlist, _ = with_line(tmp_path, "  judcel_nand9_1 nand9 (.A(a[0]), .B(b[0]), .Y());")
    with pytest.raises(BlockError, match="not in the library: judcel_nand9_1"):
        check_masters(netlist, CELLS)


def test_unused_cell_is_named(tmp_path):
    text = BLOCK.read_text()
    tie = next(line for line in text.splitlines() if line.lstrip().startswith("judcel_conb_1 "))
    netlist = tmp_path / "eq4.v"
    netlist.write_text(text.replace(tie + "\n", ""))
    with pytest.raises(BlockError, match="library cells not used: judcel_conb_1"):
        check_masters(netlist, CELLS)


def test_garbled_line_is_named(tmp_path):
    netlist, number = with_line(tmp_path, "  judcel_inv_1 comp_x (.A(a[0]) .Y());")
    with pytest.raises(BlockError, match=f":{number}: not a declaration"):
        check_masters(netlist, CELLS)


def test_tap_in_netlist_fails(tmp_path):
    netlist, _ = with_line(tmp_path, "  judcel_tap_1 tap ();")
    with pytest.raises(BlockError, match="placed by the flow, not the netlist: judcel_tap_1"):
        check_masters(netlist, CELLS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="no such netlist"):
        check_masters(tmp_path / "eq4.v", CELLS)


def test_every_row_cell_has_a_model():
    modelled = {path.stem for path in MODELS.glob("*.v")}
    row_cells = set(check_masters(BLOCK, CELLS))
    assert row_cells - modelled == set(), f"no Verilog model in {MODELS}"


def simulate(tmp_path, netlist=BLOCK):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not on PATH"
    clocked = MODELS / "judcel_dcvsl_and4_1.v"
    assert clocked.is_file(), f"{clocked} missing, the clocked outputs cannot be checked"

    # Icarus ignores specify blocks unless -gspecify is given, and the testbench checks after those delays.
    # Icarus warns that it does not run $setup and $hold. The models' nochange monitors still print,
    # and any print fails the match below.
    models = sorted(str(path) for path in MODELS.glob("*.v"))
    compiled = tmp_path / "eq4.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(compiled), *models, str(netlist),
                            str(CASES / "eq4_tb.v")], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=120)


def test_block_simulates(tmp_path):
    run = simulate(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert re.fullmatch(r"eq4: 256 vectors, 0 errors, [1-9]\d* holds\n", run.stdout), run.stdout + run.stderr


def instance_of(text, master):
    found = re.findall(rf"\b{master}\s+\w+\s*\(.*?\);", text, re.S)
    assert len(found) == 1, f"{BLOCK} has {len(found)} instances of {master}, the case expects one"
    return found[0]


def connection(instance, pin):
    net = re.search(rf"\.{pin}\s*\(\s*([^)]*?)\s*\)", instance)
    assert net, f"no pin {pin} in {instance}"
    return net.group(1)


def clk_tied_low(text, master="judcel_dcvsl_and4_1"):
    clocked = instance_of(text, master)
    low = connection(instance_of(text, "judcel_conb_1"), "LO")
    tied = re.sub(r"\.CLK\s*\([^)]*\)", f".CLK({low})", clocked)
    return text.replace(clocked, tied)


def outputs_swapped(text, master="judcel_dcvsl_and4_1"):
    clocked = instance_of(text, master)
    true, false = connection(clocked, "OUT"), connection(clocked, "OUTB")
    swapped = re.sub(r"\.(OUTB?)\s*\([^)]*\)", lambda pin: f".{pin.group(1)}({false if pin.group(1) == 'OUT' else true})",
                     clocked)
    return text.replace(clocked, swapped)


def agreement_crossed(text, master=None):
    """The true agreement rail takes the EDCVSL's false rail, so the two computations never agree."""
    crossed = text.replace(".B(and2_t_ncl)", ".B(and2_f_ncl)", 1)
    assert crossed != text, "no TH22 input on and2_t_ncl in the block"
    return crossed


def test_crossed_agreement_fails_simulation(tmp_path):
    netlist = tmp_path / "eq4.v"
    netlist.write_text(agreement_crossed(BLOCK.read_text()))
    run = simulate(tmp_path, netlist)
    assert run.returncode != 0, run.stdout
    assert "eq4: mismatch" in run.stdout, run.stdout + run.stderr


@pytest.mark.parametrize("master", ["judcel_dcvsl_and4_1", "judcel_edcvsl2_and4_1"])
@pytest.mark.parametrize("fault", [clk_tied_low, outputs_swapped])
def test_bad_block_fails_simulation(tmp_path, fault, master):
    text = BLOCK.read_text()
    netlist = tmp_path / "eq4.v"
    netlist.write_text(fault(text, master))
    assert netlist.read_text() != text
    run = simulate(tmp_path, netlist)
    assert run.returncode != 0, run.stdout
    assert "eq4: mismatch" in run.stdout, run.stdout + run.stderr


def test_added_instance_is_routed_or_refused(tmp_path, capsys):
    netlist, _ = with_line(tmp_path, "  judcel_inv_1 spare (.A(a[0]), .Y());")
    out = tmp_path / "block"
    if pnr.main(["--netlist", str(netlist), "--sdc", str(SDC), "--out", str(out)]) != 0:
        assert "pnr:" in capsys.readouterr().err
        return
    routed = (out / "eq4_routed.v").read_text()
    assert re.search(r"\bjudcel_inv_1\s+spare\b", routed), "the flow routed a netlist without the added instance"
    assert re.search(r"^\s*-\s+spare\s+judcel_inv_1\b.*\bPLACED\b", (out / "eq4.def").read_text(), re.M)


def test_clk_tied_low_fails_timing(tmp_path):
    netlist = tmp_path / "eq4.v"
    netlist.write_text(clk_tied_low(BLOCK.read_text()))
    out = tmp_path / "block"
    assert pnr.main(["--netlist", str(netlist), "--sdc", str(SDC), "--out", str(out)]) == 0
    liberty = ROOT / "build" / "lib" / "judcel__tt_025C_1v80.lib"
    env = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(out / "eq4_routed.v"), SPEF=str(out / "eq4.spef"),
               SDC=str(SDC))
    run = subprocess.run(["sta", "-no_splash", "-exit", str(ROOT / "block" / "sta.tcl")], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 1, run.stdout
    assert "FAIL: no clock reaches reduce_and/CLK" in run.stdout, run.stdout
