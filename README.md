# PADL

PADL is a cell library for IHP SG13G2 that adds dual-rail double pass-transistor logic (DPL) and mux-logic adder cells to the rows of `sg13g2_stdcell`. Its cells sit on the kit's `CoreSite`, abut the kit's cells, use the kit's 1.2 V `sg13_lv_nmos` and `sg13_lv_pmos` devices, and are checked with the kit's DRC and LVS decks. A DPL gate takes both rails of every input and gives both rails of every output, so a datapath that would need two inverting kit stages needs one PADL stage.

## Cells

| Cell | Inputs | Outputs | Function | Width |
|---|---|---|---|---|
| `padl_bufinv_1` | A | X, X_N | X = A, X_N = !A | 9 sites (4.32 um) |

`padl_bufinv_1` splits a single-rail signal into a rail pair. X comes through two inverters and X_N through an always-on transmission gate and an inverter, so that both outputs are two stages from A. The output inverters have the size of `sg13g2_inv_1`. The remaining cells of the library are listed in `signoff/pending` until they are drawn.

## Building

You need the machine's tools on the PATH: KLayout, Magic, Netgen, ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. Python packages are installed by `make` into `build/venv`.

    make          # every cell's GDS and the library LEF, under build/
    make test     # the tests, then signoff run signoff/padl.toml

`make cell CELL=padl_bufinv_1` rebuilds one cell and the library LEF. `make views` copies the rebuilt LEF over the committed `lef/padl.lef`. CI compares the two, so run it after a layout change and commit the result.

Note that `$PDK` on this machine names another kit. The Makefile sets `PDK=ihp-sg13g2` for the kit's own scripts and `.spiceinit`.

## Sign-off

The library is signed off by `signoff`, a tool that this project needs and does not contain. `make test` runs `signoff run signoff/padl.toml` on the views that `make` has just built. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, with its reason, and no release is cut while that list holds a row.

`signoff/padl.limits.toml` is the specification's part of the configuration and is never edited. `signoff/padl.toml` lists the cells, their views and the rebuilt files.

## Layout

| Folder | Contents |
|---|---|
| `tech/` | the rule table (`rules.py`) and the row template (`template.py`), each tested against the kit's files |
| `layout/` | transistor drawing (`devices.py`), the row frame (`row.py`) and the LEF writer (`lef.py`) |
| `cells/<function>/` | the schematic (`.cdl`), the layout script, the Verilog model |
| `lef/` | the committed library LEF |
| `signoff/` | the sign-off configuration and the pending list |
| `tests/` | pytest tests; `cases/` holds inputs written here |
| `docs/` | the design review table |
| `tools/` | the stage timer that CI uses to print the wall, CPU and 2-core time of each stage |
