# oscchain

oscchain is a dual-rail domino standard-cell library for the IHP SG13G2 process
and, in later steps, a test die. The die is to show whether the footless
dual-rail domino gate with self-timed precharge holds its two precharge
constraints at 130 nm under device mismatch, against a footed DCVSL gate and the
kit's `sg13g2_nand2_1`.

Every cell is two kit rows tall (7.56 um, VSS-VDD-VSS), sits on the project's
`DoubleSite` site and abuts the kit's `sg13g2_stdcell` cells. The four cells
of the first release are drawn: the footless NAND2 `osc_footless_nand2_1`, the
separator `osc_separator_1`, the footed NAND2 `osc_footed_nand2_1` and the
footless AOI21 `osc_footless_aoi21_1`, each with Liberty at tt and ss from the
project's characteriser. The first die core, the six 20-stage chains of every
style at fan-out 4 and 8 and one AOI21 behind separators, is placed and routed
by OpenROAD-flow-scripts (`doc/core.rst`). The benches and the rest of the die
follow.

## Commands

Two commands do all the work from a fresh clone:

| Command | What it does |
|---|---|
| `make` | builds every view (xschem netlists, Magic layouts and GDS, extracted netlists, LEF, Liberty and Verilog views) and the routed die core under `build/` |
| `make test` | builds, runs the project's own tests, the kit's KLayout LVS of every cell (`make lvs-klayout`), the check that no cell metal lies where the power grid's via stacks land (`make rail-bands`), the checks of the routed core (`make core-checks`), and sign-off |

`make update-views` copies the LEF, Liberty and Verilog views just built over
the committed ones in `views/`; sign-off compares the two on every run. The
characteriser runs `JOBS` ngspice processes at once (`make JOBS=4`; the
default is 2), and ORFS runs on `CORES` threads (`make CORES=2`; the default is
every core of the machine).

## Required tools

The build runs on the project's chip machine, which carries all of these:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, `signoff run signoff/oscchain.toml`; only a last line of `SIGNOFF PASS` is signed off |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | devices, Magic and xschem set-up, KLayout DRC and LVS decks, ngspice models |
| xschem, Magic, netgen, KLayout, ngspice | schematics, layout, LVS, simulation |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with `openroad` and `yosys` on PATH | synthesis, placement and routing of the die core on the kit's ihp-sg13g2 platform |
| `$PYTHON_EXE` | a Python with the `klayout` module, for the kit's `run_lvs.py` and the GDS implant step |
| tclsh with tcllib, make, patch | scripts and build |

`.ci/run` installs the Debian packages it needs (tcl, tcllib, make, patch,
rsync) when they are missing, takes `/opt/pdk`, `/opt/orfs/flow` and
`/opt/eda/bin/python3` for `PDK_ROOT`, `FLOW_HOME` and `PYTHON_EXE` when these are
unset, fails with a clear message when a tool or the kit is missing, and calls
`make test` with an empty home folder. Every package the
project names is served here, so no substitute is used.

## Status

Sign-off of the library ends with `SIGNOFF OPEN`: the checks that exist for the
drawn cells and the routed core pass, and every open item stands in
`signoff/pending` with its reason. Nothing is released while that list holds a
row.

## Repository

| Path | Contents |
|---|---|
| `cells/<cell>/` | xschem schematic and symbol, Magic Tcl layout script, Verilog function model |
| `tech/` | cell template procs, site LEF, netlist, Magic, implant, view and LVS scripts |
| `char/` | characteriser, its constraint-2 slew bench, Liberty reader and writer |
| `die/` | core generator and its netlist, ORFS configuration, SDC, flow hooks and the checks of the routed core |
| `views/` | committed LEF, Liberty and Verilog views |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `benches/review/` | one-off review and sizing runs, not part of CI |
| `tests/` | the project's tests, their cases and fixtures |
| `doc/` | cell template, cell datasheet, characterisation, die core, design review |
