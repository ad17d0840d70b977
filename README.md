# PADL

PADL is a cell library for IHP SG13G2 that adds dual-rail double pass-transistor logic (DPL) and mux-logic adder cells to the rows of `sg13g2_stdcell`. Its cells sit on the kit's `CoreSite`, abut the kit's cells, use the kit's 1.2 V `sg13_lv_nmos` and `sg13_lv_pmos` devices, and are checked with the kit's DRC and LVS decks. A DPL gate takes both rails of every input and gives both rails of every output, so a datapath that would need two inverting kit stages needs one PADL stage.

## Cells

| Cell | Inputs | Outputs | Function | Width | Typical delay, A to X / X_N (rise, fall) |
|---|---|---|---|---|---|
| `padl_bufinv_1` | A | X, X_N | X = A, X_N = !A | 9 sites (4.32 um) | 103.8, 102.5 ps / 106.2, 104.3 ps |

The delays are the entries of `lib/padl_typ_1p20V_25C.lib` at an input slew of 0.0966 ns and a load of 0.0109 pF on each output, written by `make` (`python -m char` and `python -m char.liberty`) and copied by `make views`.

`padl_bufinv_1` splits a single-rail signal into a rail pair. X comes through two inverters and X_N through an always-on transmission gate and an inverter, so that both outputs are two stages from A. The output inverters have the size of `sg13g2_inv_1`. The remaining cells of the library are listed in `signoff/pending` until they are drawn.

The two rails of the splitter part when the input edge is slow, because the X_N inverter sees the ramp of A through the gate, and when the load is heavy, because X rises through a pMOS while X_N falls through an nMOS. The Liberty therefore limits both against the rail-skew limit of 30 ps (`benches/limits.sp`). The `max_capacitance` of X and X_N is the largest load at which the skew stays within the limit at the shortest input slew at both corners. The `max_transition` of A is the largest input slew at which the slow-corner skew stays within it at every load up to that `max_capacitance`. Both values are written in both Liberty files.

| Pin | Limit | Value |
|---|---|---|
| A | `max_transition` | 0.1498 ns |
| X, X_N | `max_capacitance` | 0.0472 pF |

OpenSTA checks both, so OpenROAD's `repair_design` keeps the edge at A sharp. The skew over the whole grid is in `cells/bufinv/skew.md`.

## Building

You need the machine's tools on the PATH: KLayout, Magic, Netgen, ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. Python packages are installed by `make` into `build/venv`.

    make          # GDS, LEF, extracted netlists, characterisation and Liberty, under build/
    make test     # the tests, the kit comparison, then signoff run signoff/padl.toml

`make cell CELL=padl_bufinv_1` rebuilds one cell, the library LEF and the cell's extracted netlist. `make views` copies the rebuilt LEF, Liberty files and skew report over the committed ones and rewrites the `specify` block of every Verilog model from the typical Liberty. CI compares the committed views with the rebuilt ones, so run it after a change to a cell and commit the result.

## Characterisation

The Liberty files `lib/padl_typ_1p20V_25C.lib` (`mos_tt`, 1.20 V, 25 C) and `lib/padl_slow_1p08V_125C.lib` (`mos_ss`, 1.08 V, 125 C) come from the project's characteriser, `char/`. It simulates the netlist that `signoff extract` writes to `build/extracted/`, which is the netlist that `signoff` simulates again, and no other. The header is taken from the kit's Liberty of the same corner.

| Step | Command |
|---|---|
| extraction | `make extract` |
| characterisation of one cell at both corners | `python -m char CELL -o build/char/CELL.json --jobs N` |
| Liberty of one corner | `python -m char.liberty --corner CORNER -o FILE build/char/*.json` |
| run count and CPU time | `make runs` |
| comparison of the characteriser with the kit's Liberty | `make kitcheck` |

Tables have the kit's seven input slews (0.0186 to 2.5074 ns) and seven loads from 0.001 pF to the output's own `max_capacitance`, spaced as the kit spaces 0.001 to 0.3 pF. Delays are taken at 50% and slews from 20% to 80%, with a straight input ramp. Both rails of an input pair switch in the same transient. Each ngspice run holds the seven loads of one slew as separate copies of the cell, runs on one thread in its own folder under `build/char/`, and the runs are spread over `JOBS` jobs (2 by default). Every side state of an input is first simulated at the shortest and the longest slew, and the remaining slews only for the state that is slowest at either corner of the grid.

The `max_capacitance` of an output is the load at which its slower output transition, at the shortest input slew and the typical corner, reaches 1.2 ns, which is what `sg13g2_inv_1` gives at its own 0.3 pF. A splitter's outputs are limited further by the rail-skew limit. Input capacitance is the charge over swing of the pin's source in every legal state, and the largest value is written. Leakage is given for every legal input vector, and internal energy is the energy drawn from the supply on an edge, less leakage and the charge of the rising loads, shared among the outputs that switch.

`make kitcheck` characterises `sg13g2_inv_1` from its `signoff extract` netlist in the same way and compares it with the kit's Liberty over the whole grid. It fails when the median error at the typical corner is over 10%, when any point at either corner is over 25%, or when rise and fall are ordered against the kit where the kit's two differ by more than 20%. The kit's own tables are up to 18% slower than ngspice on the extracted cell in the middle of the grid, so a tighter point test would fail a correct characteriser.

Note that `$PDK` on this machine names another kit. The Makefile sets `PDK=ihp-sg13g2` for the kit's own scripts and `.spiceinit`.

## Sign-off

The library is signed off by `signoff`, a tool that this project needs and does not contain. `make test` runs `signoff run signoff/padl.toml` on the views that `make` has just built. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, with its reason, and no release is cut while that list holds a row.

`signoff/padl.limits.toml` is the specification's part of the configuration and is never edited. `signoff/padl.toml` lists the cells, their views, the Liberty file of each corner and the rebuilt files.

## Layout

| Folder | Contents |
|---|---|
| `tech/` | the rule table (`rules.py`) and the row template (`template.py`), each tested against the kit's files |
| `layout/` | transistor drawing (`devices.py`), the row frame (`row.py`) and the LEF writer (`lef.py`) |
| `cells/<function>/` | the schematic (`.cdl`), the layout script, the Verilog model, the functions that the characteriser reads (`cell.toml`), generated reports |
| `char/` | the characteriser, the Liberty reader and writer, the `specify` writer and the kit comparison |
| `lef/`, `lib/` | the committed library LEF and Liberty files |
| `benches/` | limits shared by the benches and the characteriser (`limits.sp`) |
| `signoff/` | the sign-off configuration and the pending list |
| `tests/` | pytest tests; `cases/` holds inputs written here |
| `doc/` | the design review table (`design_review.rst`) |
| `tools/` | the stage timer that CI uses to print the wall, CPU and 2-core time of each stage |
