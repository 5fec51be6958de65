# Judcel

Judcel is a 12-track SKY130 standard-cell library of clocked DCVSL and EDCVSL differential
gates and NCL threshold gates. True and complement leave every differential cell from one
evaluation, so a dual-rail netlist built from Judcel has no inverter between its rails.
The layouts come from laygo2 on our own SKY130 technology setup, the schematics are drawn
in xschem, and every view is rebuilt from source.

## Getting started

On a fresh machine, from the repository's root:

    make            # builds the library: Python environment, layout, netlists, LEF, Liberty, Verilog
    make test       # runs the tests, some of them on what make built

`make test` needs a finished `make`, because the tests of the block and of its timing read
the Liberty, the cell views and the routed block under `build/`. Without them those tests fail.

`make` writes every view under `build/` and then places and routes the block `eq4` with
OpenROAD (`build/block/eq4.odb`, `eq4.gds`, the routed netlist `eq4_routed.v` and the extracted
parasitics `eq4.spef`). Its summary gives the core area, the utilisation before fillers and the
routed wire length. `make views` copies the LEF, Liberty and Verilog just built over the
committed ones in `lef/`, `lib/` and `verilog/`, and `make signoff` runs the sign-off.
`make sta` times the routed block with its parasitics at tt and ss and fails on any violation
(see Timing in Block eq4), and `make picture` draws `doc/eq4.png` from the routed GDS.
`make sizing` sweeps the widths of the clocked DCVSL and EDCVSL AND4s and of the TH22 on their
schematics and rewrites `doc/sizing_dcvsl_and4.rst`, `doc/sizing_edcvsl2_and4.rst` and
`doc/sizing_th22.rst`, and the EDCVSL paper's own Type II form for the study, which is no library
cell, into `doc/sizing_edcvsl2_and4_paper.rst`. `make benches`
rewrites the skew benches under `benches/`;
both outputs are committed. `make bench` characterises both corners again, one at a time, and
prints the time that each took.

## Tools

The build needs, on `PATH`: Magic, xschem 3.4, ngspice 45, KLayout, OpenROAD, OpenSTA
(`sta`), Icarus Verilog and the `signoff` command, which `make` calls to extract the cells'
netlists. It also needs the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`) and the sky130hd
platform of OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), whose
technology LEF, `make_tracks.tcl`, `setRC.tcl` and `rcx_patterns.rules` the block uses where
they lie. Running a design of your own through OpenROAD-flow-scripts on the library also
takes Yosys. Python packages (laygo2 with the numpy, PyYAML
and matplotlib that it imports, gdstk, klayout, liberty-parser, jinja2, pytest) are
installed by `make` into `.venv`.

Sign-off is the `signoff` command installed on the machine, configured by
`signoff/judcel.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. What is
not met yet, and every part of the specification that is not built yet, is listed in
`signoff/pending`, which CI prints. While cells of the specification are still missing, a run
ends with `SIGNOFF OPEN` and exit status 0, because everything that fails is on that list.
This is the normal state of the library until its last cell is built.

laygo2's own GDS export needs gdspy, which is not served, so the generators write their
laygo2 designs to GDS with gdstk (`judcel/gds.py`).

## Layout of the repository

| Path | Contents |
|---|---|
| `judcel/tech.py`, `judcel/templates.py` | laygo2 technology setup and templates |
| `judcel/cells/` | cell generators |
| `schematics/` | xschem schematics and symbols |
| `magic/` | Tcl for Magic's `lef write` |
| `benches/` | ngspice benches that `signoff` runs |
| `block/` | the block `eq4`: netlist, SDC, OpenROAD and OpenSTA scripts |
| `platform/judcel/` | the library as a platform of OpenROAD-flow-scripts on sky130hd, also read by the block's flow |
| `judcel/characterize/` | characteriser: ngspice sessions, measurements, Liberty and Verilog writers |
| `lef/`, `lib/`, `verilog/` | committed LEF (with the site `judcel_12t`), Liberty and Verilog |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | the template, the cells, characterisation, the block, the design review |
| `tests/` | pytest; `cases/` holds our own inputs, `fixtures/` files taken from elsewhere |
