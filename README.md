# PADL

PADL is a cell library for IHP SG13G2 that adds dual-rail double pass-transistor logic (DPL) and mux-logic adder cells to the rows of `sg13g2_stdcell`. Its cells sit on the kit's `CoreSite`, abut the kit's cells, use the kit's 1.2 V `sg13_lv_nmos` and `sg13_lv_pmos` devices, and are checked with the kit's DRC and LVS decks. A DPL gate takes both rails of every input and gives both rails of every output, so a datapath that would need two inverting kit stages needs one PADL stage.

## Cells

| Cell | Inputs | Outputs | Function | Width | Typical delay (rise, fall) | Data-pin fan-out limit |
|---|---|---|---|---|---|---|
| `padl_bufinv_1` | A | X, X_N | X = A, X_N = !A | 9 sites (4.32 um) | from A: 85.7, 87.3 ps / 87.7, 87.8 ps to X / X_N at 0.0045 pF | 0 (select pairs and kit inputs only) |
| `padl_bufinv_4` | A | X, X_N | X = A, X_N = !A | 16 sites (7.68 um) | from A: 97.5, 101.0 ps / 92.8, 101.6 ps to X / X_N at 0.0209 pF | 1 |
| `padl_xor2_1` | A, A_N, B, B_N | X, X_N | X = A ^ B, X_N = !(A ^ B) | 11 sites (5.28 um) | from A: 141.4, 129.1 ps / 142.4, 130.2 ps to X / X_N at 0.0233 pF | |
| `padl_fa_1` | A, A_N, B, B_N, CI, CI_N | S, S_N, CO, CO_N | S = A ^ B ^ CI, CO = maj(A, B, CI) | 52 sites (24.96 um) | from CI: 136.9, 130.9 ps / 136.5, 131.8 ps to CO / CO_N at 0.0463 pF | |
| `padl_ccs_1` | S, S_N, A0, A0_N, A1, A1_N | X, X_N | X = S ? A1 : A0, X_N = !X | 22 sites (10.56 um) | from A1: 131.6, 124.7 ps / 131.6, 124.7 ps to X / X_N at 0.0456 pF | |

The widths are those of `lef/padl.lef`, written by `make` (`layout/lef.py`). The delays are the entries of `lib/padl_typ_1p20V_25C.lib` at an input slew of 0.0966 ns and the second load of each output's own load axis, written by `make` (`python -m char` and `python -m char.liberty`) and copied by `make views`. The data-pin fan-out limits are those of `flow/fanout.toml`, measured by `benches/shared_rail.sp` (see below). The remaining cells of the library are listed in `signoff/pending` until they are drawn.

### Rail splitters

A rail splitter turns a single-rail signal into a rail pair. X comes through two inverters and X_N through an always-on transmission gate and an inverter, so that both outputs are two stages from A. `padl_bufinv_1` has output inverters of the size of `sg13g2_inv_1`, and `padl_bufinv_4` has output inverters of four fingers, the size of `sg13g2_inv_4`. Use `padl_bufinv_4` on every pair that reaches a data pin (B of `padl_xor2_1`). `padl_bufinv_1` drives select pairs and kit inputs only, because a data pair on a unit driver droops while the select pair switches (see `padl_xor2_1` below). Note that A of `padl_bufinv_4` loads its driver with 20.0 fF, against 7.5 fF for `padl_bufinv_1`, because its transmission gate passes A straight to the gate of a four-finger inverter.

The two rails of a splitter part when the input edge is slow, because the X_N inverter sees the ramp of A through the gate, and when the load is heavy, because X rises through a pMOS while X_N falls through an nMOS. The Liberty therefore limits both against the rail-skew limit of 30 ps (`benches/limits.sp`). The `max_capacitance` of X and X_N is the largest load at which the skew stays within the limit at the shortest input slew at both corners. The `max_transition` of A is the largest input slew at which the slow-corner skew stays within it at every load up to that `max_capacitance`. Both are found with straight input ramps. From a kit buffer within `max_transition`, the slow-corner skew of both splitters passes the limit at the heavier loads within `max_capacitance`, so meeting both limits in OpenSTA does not keep a splitter's rails within 30 ps. Both values are written in both Liberty files.

| Cell | `max_transition` of A | `max_capacitance` of X, X_N |
|---|---|---|
| `padl_bufinv_1` | 0.1507 ns | 0.0472 pF |
| `padl_bufinv_4` | 0.2093 ns | 0.266 pF |

OpenSTA checks both, so OpenROAD's `repair_design` keeps the edge at A sharp. The skew of both cells over the whole grid is in `cells/bufinv/skew.md`. Even on straight ramps, the `max_transition` rule holds the slow corner only. At the typical corner, interpolated between the slews of that report, A falling at the limits gives about 32 ps on `padl_bufinv_1` and 38 ps on `padl_bufinv_4`, so the typical corner is not yet held to the rail-skew limit (`char:splitter_skew_typical` in `signoff/pending`).

### `padl_xor2_1`

`padl_xor2_1` is a double pass-transistor XOR2/XNOR2. The A pair selects and the B pair is passed, so X = A ? !B : B, and each pass node is restored by an inverter of the size of `sg13g2_inv_1`. Every pull-up and pull-down of a pass node runs through one nMOS and one pMOS pass transistor (0.50 and 0.90 um). Both rails of every pair must be driven, and a pair with both rails equal gives `x` on both outputs of the Verilog model. `signoff/padl.toml` gives the legal inputs as `(A ^ A_N) & (B ^ B_N)`. The B pins load their driver about 2.3 times as much as the A pins (9.4 against 4.0 fF), because the B rails carry the charge of the pass nodes.

The A and A_N pins sit in one column beside the pass network, A below and A_N above the pass-node track that crosses it, each on a poly bar that joins its gates. No Metal2 of the cell lies over that column, so a router reaches A from below and A_N from above with a Via1 from a vertical Metal2 wire, and `tests/test_pinaccess.py` checks in `lef/padl.lef` that the column is open. The B and B_N pins are the channels under and over the pass network, and the cell's own Metal2 crosses the middle of the network to close each B rail. The cell is 11 sites wide (19.96 um2).

A data pair on a real driver droops while the select pair switches, and the select-to-output delay grows beyond the Liberty, which is characterised with ideal sources on every pin. The data-pin fan-out limit of a splitter is the largest number of `padl_xor2_1` B pairs on one splitter for which the A-to-X delay stays within 1.10 times the Liberty delay (`data_ratio_max` in `benches/limits.sp`). `benches/shared_rail.sp` measures it for 1, 2, 3, 4 and 8 cells on each splitter at 0.0966 ns and 0.01 pF, at both corners. The `data_fanout` row of `signoff/padl.toml` holds `padl_bufinv_4` to at least one pair, and it is met. The pair check of every block fails a splitter that drives more data pairs than its limit.

| Delay over Liberty | 1 cell | 2 | 3 | 4 | 8 | Limit |
|---|---|---|---|---|---|---|
| `padl_bufinv_1`, typical | 1.218 | 1.388 | 1.540 | 1.680 | 2.166 | 0 |
| `padl_bufinv_1`, slow | 1.238 | 1.436 | 1.617 | 1.783 | 2.361 | 0 |
| `padl_bufinv_4`, typical | 1.075 | 1.125 | 1.173 | 1.219 | 1.389 | 1 |
| `padl_bufinv_4`, slow | 1.077 | 1.132 | 1.186 | 1.239 | 1.438 | 1 |

The figures come from `signoff run signoff/padl.toml --only spec`, which runs the bench on the extracted cells.

Between PADL cells the same effect appears in chains. `benches/chain.sp` chains eight extracted XORs, each on the previous stage's output pair, and takes the delay of a stage over stages 3 to 6, the slowest of both input edges and both side levels. The kit cells of every chain are also the netlists of `signoff extract`. `benches/chain.py` times the same netlist in OpenSTA, with only the corner's own Liberty read (the project's for the PADL chains, the kit's for the kit chain), and prints the ratio of ngspice to OpenSTA and the PADL stage over the kit stage. The spec rows hold each PADL ratio within 0.90 to 1.10 (`sta_ratio_min` and `sta_ratio_max` in `benches/limits.sp`) and each PADL XOR stage at 0.70 times a kit XOR stage or less. The list of chains is fixed:

| Chain | Stage, ngspice (ps) | Stage, OpenSTA (ps) | Ratio | Over kit |
|---|---|---|---|---|
| `padl_xor2_1` through A, each B pair on `padl_bufinv_1` | 74.6 / 120.3 | 57.2 / 92.2 | 1.303 / 1.305, not met | 0.656 / 0.662 |
| `padl_xor2_1` through A, each B pair on `padl_bufinv_4` | 62.7 / 100.8 | 56.3 / 91.7 | 1.113 / 1.099, not met (typical) | 0.551 / 0.554 |
| `padl_xor2_1` through B, the A pairs on `padl_bufinv_1` | 73.8 / 120.7 | 76.6 / 124.4 | 0.965 / 0.971 | 0.649 / 0.664 |
| `padl_xor2_1` through A and B in turn, as in a parity tree | 74.0 / 120.4 | 66.7 / 107.8 | 1.109 / 1.117, not met | 0.651 / 0.662 |
| `sg13g2_xor2_1` through A, B held low by `sg13g2_inv_1` | 113.7 / 181.8 | 139.5 / 217.3 | 0.815 / 0.837, printed only | |
| `padl_fa_1` in a ripple through CI, a bit | 78.2 / 128.4 | 79.5 / 133.2 | 0.983 / 0.964 | 0.989 / 1.027 of the kit's ripple |
| kit-only map of the 8-bit ripple RTL, a bit from `c0` to `s[7]` | 79.0 / 125.0 | 92.2 / 143.9 | 0.857 / 0.869, printed only | |
| `padl_ccs_1` through A1, the carry on the data pair | 64.8 / 105.3 | 64.8 / 104.7 | 1.001 / 1.005 | 0.953 / 0.965 of the select form |
| `padl_ccs_1` through S, the carry on the select pair | 68.0 / 109.1 | 55.5 / 89.9 | 1.226 / 1.214, not met | |
| `padl_ccs_1` through S at a fan-out of five | 125.7 / 201.8 | 118.9 / 188.7 | 1.057 / 1.069 | |

The carry chain holds ten `padl_fa_1`, each CO pair on the next CI pair with 3 fF on each carry rail, and the A and B pairs of every bit on their own `padl_bufinv_4`, held so that every bit propagates. A carry edge enters at bit 0 through a `padl_bufinv_4`, and the delay a bit is taken over bits 3 to 8. Its spec rows hold the ratio to OpenSTA within 0.90 to 1.10 and the delay a bit at the typical corner to at most 53 ps, the rate of the kit-only build of the 32-bit ripple RTL (1.70 ns). The bit takes 78.1 ps, which misses the row, so it is listed in `signoff/pending`. The kit ripple is the one-equation-a-bit RTL of `benches/ripple8.v` mapped onto kit cells alone by `benches/ripple8.tcl` (Yosys and `abc` with ORFS's speed script and a 600 ps period). `benches/ripple.py` finds OpenSTA's worst path from `c0` at both corners and writes the whole mapped adder into `benches/chain.sp` between marked lines, every side input held by its real gate. Run `python benches/ripple.py` after a change to the RTL or the script, and a test fails while the deck is stale.

The carry-select chains hold eight `padl_ccs_1` each, with 3 fF on each rail between stages, and a stage is taken over stages 3 to 6. With the carry on the A1 pairs, every S pair is held high on its own `padl_bufinv_1` and every A0 pair follows the side level on its own `padl_bufinv_4`. With the carry on the S pairs, every A0 pair is held low and every A1 pair high, each on its own `padl_bufinv_4`, and in the fan-out chain each stage also drives the S pairs of four more `padl_ccs_1`, whose data pairs are held the same way. The select chains have their own input, with edges 4.7 ns apart, and their own OpenSTA session. The spec rows hold the three ratios within 0.90 to 1.10. `ccs_data_over_ccs_select` prints the data-form stage over the select-form stage, and the data form is the faster one. The data form was measured at a fan-out of one only.

Each cell gives the typical and then the slow figure, from `signoff run signoff/padl.toml` at both corners on the extracted cells. A PADL stage takes about 0.65 times a stage of the kit's XOR in ngspice. Count on a select stage taking about 30% longer than its table delay where its data pair comes from a unit-drive PADL output, and 10 to 11% longer on `padl_bufinv_4`. Stages through the B pair are within 4% of the table. OpenSTA times the kit's XOR 20 to 23% slower than ngspice, so a comparison of the two Liberty files favours PADL twice. The rows that miss are listed in `signoff/pending` with these values.

### `padl_fa_1`

`padl_fa_1` is a double pass-transistor full adder with both rails of every input and output. It is built from three stages, each restored by inverters:

| Stage | Pass network | Output |
|---|---|---|
| propagate | the network of `padl_xor2_1`, the A pair selecting and the B pair passed (0.50/0.90 um) | prop = A ^ B, prop_n |
| carry | two transmission-gate multiplexers, CO = prop ? CI : A (carry branch 1.00/1.50 um, generate branch 0.60/0.60 um) | CO, CO_N through inverters of two `sg13g2_inv_1` |
| sum | an inversion select, S = CI ? prop_n : prop, where the carry drives only the gates of 0.30 um devices and the local prop rails are passed | S, S_N through inverters of `sg13g2_inv_1` |

The carry path from CI to CO is one transmission gate and one inverter. Its widths were chosen for a ripple in which each CO pair drives the next CI pair, so the CI pins load their driver with 16.7 fF (CI) and 16.3 fF (CI_N), against 10.6 and 11.3 fF for B and B_N and 19.3 and 21.6 fF for A and A_N, whose rails also reach the generate branch. `signoff/padl.toml` gives the legal inputs as `(A ^ A_N) & (B ^ B_N) & (CI ^ CI_N)`. The outputs have a `max_capacitance` of 0.303 pF (S), 0.302 pF (S_N) and 0.606 pF (CO, CO_N). The figures are those of `lib/padl_typ_1p20V_25C.lib`.

The arcs from A, B and CI to S and from A and B to CO change with the state of the other inputs by more than the tolerance of the `arcs` check, so the Liberty gives each state a `when` arc beside the default arc. The arcs from CI to CO and CO_N are default arcs only.

The layout (`cells/fa/layout.py`, with `layout/dpl.py`) draws each of the four DPL networks (propagate, sum and one per carry rail) as an island whose middle column changes rail between the nMOS and pMOS rows. Each rail is closed through a Metal2 crossover to a Metal1 wrap beside the island, so that the middle band stays free for three Metal2 lanes that carry prop, prop_n and the internal pass nodes from island to island. A fourth lane over the top channels takes A_N to the carry multiplexer of CO. The gate bars of the propagate and sum networks pass under and over the inverters, so every inverter is drawn in fingers of 0.37/0.56 um between raised row edges. The cell is 52 sites wide (94.35 um2), twice the 47.17 um2 of `sg13g2_xor2_1`, `sg13g2_xor2_1` and `sg13g2_mux2_1`, the nearest composition of kit cells. `cells/fa/compare.sp` compares the two on their `signoff extract` netlists in ngspice (its header says how to run it).

Note that the lanes leave CI, the top channel of the CO_N carry network, without open Metal2 above or below it. A router reaches CI only in the band between the upper lane and the top lane, on one of two Via1 landings at the crossover level: on the wrap beside the network, by a stacked Via2 where a Metal3 track falls into the band, or on the network's last column, by a Metal2 wire along the band from past the end of the top lane. The detailed router has needed many iterations for this pin in some placements (`cell:padl_fa_1:pin_access` in `signoff/pending`).

### `padl_ccs_1`

`padl_ccs_1` is the double pass-transistor multiplexer of the conditional carry selection, X = S ? A1 : A0. Each rail of the output has its own pass network of two transmission gates, one for each data pair, and the S pair drives the gates of both. Each branch is the carry branch of `padl_fa_1` (1.00/1.50 um in two fingers), and each restoring inverter is two `sg13g2_inv_1` (1.48/2.24 um), so a data pair passes to the output through one transmission gate and one inverter. Both branches have the same widths, because either data pair may carry a chain. `signoff/padl.toml` gives the legal inputs as `(S ^ S_N) & (A0 ^ A0_N) & (A1 ^ A1_N)`.

| Pin | Input capacitance (typical) | Role |
|---|---|---|
| S, S_N | 6.9, 6.8 fF | select, gates only |
| A0, A0_N | 13.6, 13.6 fF | data, passed |
| A1, A1_N | 13.0, 13.0 fF | data, passed |

X and X_N have a `max_capacitance` of 0.596 pF. The arcs from the data pairs are unate, and the arcs from S are non-unate, because the sense follows the data pairs. Every side state of a pair gives arcs within the tolerance of the `arcs` check, so the Liberty holds default arcs only.

The cell serves a carry chain in either of two forms, which both give C_j(k) = G_j + P_j C_j-1(k):

| Form | S | A0 | A1 |
|---|---|---|---|
| carry on the data pair | P_j | G_j | C_j-1(k) |
| carry on the select pair, as in the paper | C_j-1(k) | X_j Y_j | X_j + Y_j |

In chains of eight extracted cells (see the chain bench above) the data form takes 64.8 ps (typical) and 105.3 ps (slow) a stage, and the select form 68.0 and 109.1 ps, so the data form is faster by 4 to 5%. Use the data form in a chain. At a fan-out of five, as in a group select, the select form takes 125.7 and 201.8 ps a stage. Count on a select-form stage taking about 22% longer than its table delay where its data pairs come from `padl_bufinv_4`, because the data pair droops while the select switches, as in `padl_xor2_1`.

The layout (`cells/ccs/layout.py`) puts the X inverter, the X network, the X_N network and the X_N inverter in a row, 22 sites wide (39.92 um2). The wraps of both networks face the middle of the cell, and the S and S_N pins share one column between them, S on a contact to the poly bar under the networks and S_N on a contact to the bar over them. No Metal2 of the cell lies over that column. A0_N and A1_N are the channels over and under the X network, and A0 and A1 those of the X_N network. A Metal2 wire from below reaches A1 and A1_N, and one from above reaches A0 and A0_N.

## Building

You need the machine's tools on the PATH: KLayout, Magic, Netgen, ngspice, OpenROAD, Yosys, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, ORFS under `$FLOW_HOME`, and `signoff`. Python packages are installed by `make` into `build/venv`.

    make library  # GDS, LEF, extracted netlists, characterisation and Liberty, under build/
    make block    # the showcase block through ORFS, with its report, pair check and function check
    make          # both
    make test     # both, then the tests, the kit comparison and signoff run signoff/padl.toml

`make cell CELL=padl_xor2_1` rebuilds one cell, the library LEF and the cell's extracted netlist. `make views` copies the rebuilt LEF, Liberty files and skew report over the committed ones and rewrites the `specify` block of every Verilog model from the typical Liberty. CI compares the committed views with the rebuilt ones, so run it after a change to a cell and commit the result.

## Placing and routing with ORFS

PADL cells are placed and routed by OpenROAD-flow-scripts (ORFS) on the `ihp-sg13g2` platform, beside the kit's cells. Run `make library` in PADL first, because the GDS of the cells is only written under `build/`, never committed. Then set `PADL_ROOT` in your design's `config.mk` and include `flow/padl.mk`:

    export PADL_ROOT = /path/to/padl
    include $(PADL_ROOT)/flow/padl.mk

Instantiate the PADL cells by name in your RTL, and drive both pins of every input pair from the X and X_N outputs of one PADL cell, for example a splitter on each single-rail signal: `padl_bufinv_4` where the pair reaches a data pin, `padl_bufinv_1` where it reaches select pins only. Yosys reads the PADL Liberty as hard cells. `flow/padl.mk` sets these variables:

| Variable | Value | Reason |
|---|---|---|
| `ADDITIONAL_LEFS` | `build/lef/padl.lef` | cell abstracts |
| `ADDITIONAL_GDS` | `build/gds/<cell>.gds` for each cell in `PADL_CELLS` | merged into the final GDS |
| `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS` | `build/lib/padl_typ_1p20V_25C.lib`, `build/lib/padl_slow_1p08V_125C.lib` | The platform passes `ADDITIONAL_LIBS` to Yosys only, so OpenROAD would time PADL cells without arcs. |
| `CORNERS` | `typ slow` | Without it OpenROAD reads only the typical Liberty, and `repair_design` would hold the `max_transition` of the splitter's A to typical slews. |
| `DONT_USE_CELLS` | `padl_*` added | Neither `abc` nor OpenROAD's resizer may insert a PADL cell on its own, for example `padl_bufinv_1` as a buffer. |
| `SKIP_PIN_SWAP` | `1` | The Liberty functions name only the true rails, so a pin swap could move one rail of a pair. |
| `PRE_FLOORPLAN_TCL` | `flow/padl_dont_touch.tcl` | marks every PADL instance, and every net on a pin of a pair, `dont_touch` |

The hook connects VDD and VSS before it sets any mark, because OpenROAD's `global_connect` skips an instance that is `dont_touch`, and the power grid stage would otherwise leave every PADL cell unpowered. Note that a marked pair is never buffered by the flow, so a pair that needs more drive must get matched kit buffers on both rails in the netlist.

## The showcase block

`padl_showcase` (`rtl/padl_showcase.v`) shows the flow on a small registered datapath. Kit flip-flops register the 8-bit inputs `a` and `b` and the carry in `ci`. A row of eight `padl_xor2_1` forms `x = a ^ b`, with a `padl_bufinv_1` on each bit of `a` (select pairs) and a `padl_bufinv_4` on each bit of `b` (data pairs), and a tree of seven `padl_xor2_1` forms the parity of the row. An 8-bit ripple adder of `padl_fa_1` forms `sum` and `co` from the same registers, with its own `padl_bufinv_4` on every operand bit and on the carry in, because every pair of the full adder is passed. Each CO pair goes straight to the next CI pair. A kit buffer (`sg13g2_buf_2`) takes each operand register to the adder's splitter, because a register on two `padl_bufinv_4` misses their `max_transition` and the flow cannot buffer a net whose loads are PADL pins. A 4-bit CCS group on the low nibble forms the conditional carries C_j(0) and C_j(1) with two chains of three `padl_ccs_1` in the data form (C_j(k) = P_j ? C_j-1(k) : G_j), each P_j pair taken from the X pair of the row's XOR of bit j. C_0(0) and C_0(1) come from kit gates (`sg13g2_and2_2`, `sg13g2_or2_2`), each on its own `padl_bufinv_4`, and each G_j comes from an `sg13g2_and2_2` with a `padl_bufinv_4` for each chain, because a `padl_bufinv_4` drives one data pair. A seventh `padl_ccs_1` selects the group carry by the carry in, and the register `gco` takes it. The carry in reaches its `padl_bufinv_1` and the adder's splitter each through a kit buffer. Both rails pass from cell to cell, and every output is registered again. Its constraints (`flow/padl_showcase/constraint.sdc`) give a 1.5 ns clock, so the register-to-register paths through the PADL cells are the critical ones.

`make block` runs ORFS in `build/padl_showcase` with `NUM_CORES` (2 by default) and checks the result:

| Step | Command | Fails when |
|---|---|---|
| place and route | ORFS with `flow/padl_showcase/config.mk` | the flow stops |
| timing at both corners | `flow/report.tcl` in OpenROAD, once for each corner with that corner's Liberty and the routed parasitics | the script stops |
| block report | `flow/blockreport.py`, which writes `build/padl_showcase/report.md` | OpenROAD holds no `padl_*` library cell, a critical path holds no PADL instance, a PADL pin has no arrival, a PADL instance or pair net is not `dont_touch`, a slew at a PADL input is over its limit, or a block with full adders or carry-select multiplexers has no path through one |
| pair check | `flow/paircheck.py` on the final netlist, with `flow/fanout.toml` | an input pair is not driven by the X and X_N (or CO and CO_N) outputs of one PADL cell in that orientation, through equal chains of identical kit buffers, or a splitter drives more data pairs (`data_pins` in `cells/<function>/cell.toml`) than its data-pin fan-out limit, or a splitter has no limit |
| function check | `flow/function.py` with `flow/padl_showcase/testbench.v` in Icarus Verilog, with the PADL and kit Verilog models | a registered output differs from `a ^ b`, its parity, `a + b + ci` or the carry out of `a[3:0] + b[3:0] + ci` (`gco`), or is `x`, over 495 vectors: fixed patterns, carries that ripple from every bit and out of the top with both carry-ins, a generate and a kill at each bit of the group and a carry through all four with both carry-ins, and a fixed-seed random set |
| pin access | `flow/pinaccess.py` on the routed DEF, with the LEF | the DEF or LEF cannot be read, or an A or A_N pin of a `padl_xor2_1` has no Via1 on it; otherwise it prints how many of those pins the router reached by a stacked Via1 and Via2 or by a wrong-way (horizontal) Metal2 wire |

`signoff run` then checks the routed `6_final.odb` and `6_final.gds` (`[routed]` in `signoff/padl.toml`) with the kit's DRC and LVS decks. The report lists the critical path, the worst path through a full adder and the worst path through a carry-select multiplexer at each corner with the cells on them, the cell area, every slew violation, and the arrival difference of the two rails of every PADL input pair at the slow corner. The core is sized at a utilization of 35% and placed at a density of 0.50 (`flow/padl_showcase/config.mk`). `make block` with `NUM_CORES=2` on the Liberty of commit 5d8108b, and the clean-clone `.ci/run` of 490ecaf, gave these figures:

| Corner | Path | Data arrival | Slack | Cell area | Slew violations |
|---|---|---|---|---|---|
| typical | critical: `b_q[0]` through a kit buffer, a `padl_bufinv_4` and eight `padl_fa_1` to `sum[7]` | 1.425 ns | 0.177 ns | 5218.2 um2 | none |
| slow | the same | 2.324 ns | -0.669 ns | 5218.2 um2 | none |
| typical | CCS group: `b_q[0]` through kit buffers, `sg13g2_or2_2`, a `padl_bufinv_4` and four `padl_ccs_1` to `gco` | 1.139 ns | 0.478 ns | | |
| slow | the same | 1.808 ns | -0.124 ns | | |

The adder path enters bit 0 through its B pair and ripples through the carry pins. OpenSTA puts a bit at about 78 ps (typical) and 130 ps (slow), which the carry chain of the chain bench confirms in ngspice (see below). In the CCS group a `padl_ccs_1` stage takes 58 to 65 ps (typical) from its A1 pair to its output, and the group select 46 ps. At the slow corner both paths miss the 1.5 ns clock, which stays as it is so that the flow's repair works on the PADL paths. The largest arrival difference of a pair at the slow corner was 38.4 ps, at the A pair of `tree[5].u_xor`. That pair is the X pair of `row[2].u_xor`, whose X rail also drives the `x[2]` register, and it also reaches the S pairs of `group[2].u_c0` and `group[2].u_c1` (38.2 and 37.4 ps). That is past the rail-skew limit of 30 ps (`plan:bench:rail_skew` in `signoff/pending`). Detailed routing finished in eight optimisation iterations with no violation.

The A and A_N pins of `padl_xor2_1` were redrawn in this change (see `padl_xor2_1` above). `flow/pinaccess.py` counts how the router reached them:

| Routed showcase | Detailed routing | A and A_N pins (30) by a stacked via | by a wrong-way Metal2 wire | neither |
|---|---|---|---|---|
| before the redraw, clean-clone `.ci/run` of 6931da0 | 10 iterations, 138 s | 0 | 30 | 0 |
| after the redraw, with the CCS group, clean-clone `.ci/run` of 33b7778 | 6 iterations, 74 s | 9 | 15 | 7 |
| the same, with the Liberty of 5d8108b, `make block` | 8 iterations | 7 | 11 | 12 |

The D pins of the kit's `sg13g2_dfrbpq_1` in the last of these blocks were reached by a stacked via 7 times and by a wrong-way wire 17 times out of 33. Metal2 is now open above and below the A pins, so the router makes these choices by its own costs, and the step's aim of none is not met (`block:padl_showcase:xor_pin_routes` in `signoff/pending`).

## Characterisation

The Liberty files `lib/padl_typ_1p20V_25C.lib` (`mos_tt`, 1.20 V, 25 C) and `lib/padl_slow_1p08V_125C.lib` (`mos_ss`, 1.08 V, 125 C) come from the project's characteriser, `char/`. It simulates the netlist that `signoff extract` writes to `build/extracted/`, which is the netlist that `signoff` simulates again, and no other. The header is taken from the kit's Liberty of the same corner.

| Step | Command |
|---|---|
| extraction | `make extract` |
| characterisation of one cell at both corners | `python -m char CELL -o build/char/CELL.json --jobs N` |
| Liberty of one corner | `python -m char.liberty --corner CORNER -o FILE build/char/*.json` |
| run count and CPU time | `make runs` |
| comparison of the characteriser with the kit's Liberty | `make kitcheck` |
| every table entry against a characterisation at a 1 ps maximum step | `make stepcheck` |

Tables have the kit's seven input slews (0.0186 to 2.5074 ns) and seven loads from 0.001 pF to the output's own `max_capacitance`, spaced as the kit spaces 0.001 to 0.3 pF. Delays are taken at 50% and slews from 20% to 80%, with a straight input ramp. Both rails of an input pair switch in the same transient. Each ngspice run holds the seven loads of one slew as separate copies of the cell, runs on one thread in its own folder under `build/char/`, and the runs are spread over `JOBS` jobs (2 by default). Every side state of an input is first simulated at the shortest and the longest slew. Where two states differ in delay or transition by more than the tolerance of `signoff`'s `arcs` check (5% or 2 ps, whichever is larger) at either corner point of the grid, at either corner, each of them gets full tables and an arc of its own with a `when` condition that names the true pins of the other inputs, as in the kit's Liberty. Beside them, the default arc without `when` takes the slowest delay and the longest transition of the states at every point, so that a tool that reads only the default arc never sees an edge sharper than the cell gives. States that agree share the default arc, which is simulated in full only for the slowest state. `padl_bufinv_1` and `padl_bufinv_4` have no side state, and the two states of `padl_xor2_1` agree within about 1 ps, so their arcs are default arcs. `padl_fa_1` has `when` arcs from A and B to every output and from CI to S and S_N. After each edge, a table deck waits the input ramp, 0.5 ns and the shorter of 9 ns and 30 ns for each pF of its heaviest load, because an output at its own `max_capacitance` has a transition of at most 1.2 ns at the typical corner. A deck whose outputs have not settled by then fails.

ngspice runs every deck with `reltol=1e-4`, `trtol=1`, `chgtol=1e-15` and a maximum step of 0.2 ns (`OPTIONS` and `MAX_STEP_NS` in `char/characterise.py`). The charge floor matters most. At its default of 1e-14 C the error control does not see a node of a few fF, and the time points on the 40 ps output edges at the lightest loads then lie far enough apart to stretch a transition by 6%. `make stepcheck` characterises every cell again on the same grid with a maximum step of 1 ps and compares every delay and transition entry with that run (`python -m char.stepcheck`), against the 5% or 2 ps of the `arcs` check. The fine runs take about 23 times the CPU time of the library, so CI re-simulates only two of their points, the light-load transitions of `padl_fa_1` in `tests/test_step_control.py`. On the Liberty of commit 5d8108b every entry lay within a third of the tolerance:

| Cell | Entries a corner | Worst entry, typical | Worst entry, slow |
|---|---|---|---|
| `padl_bufinv_1` | 392 | +1.16% (0.20 of the tolerance) | +1.54% (0.31) |
| `padl_bufinv_4` | 392 | +0.73% (0.15) | +0.93% (0.19) |
| `padl_xor2_1` | 784 | +1.10% (0.22) | +1.20% (0.24) |
| `padl_fa_1` | 8624 | +1.29% (0.26) | +1.30% (0.26) |
| `padl_ccs_1` | 1176 | +0.83% (0.17) | +0.87% (0.15) |
| `sg13g2_inv_1` | 196 | +1.30% (0.26) | +1.51% (0.30) |
| `sg13g2_xor2_1` | 1176 | +1.74% (0.33) | +1.81% (0.36) |

Each worst entry is a transition at the lightest load, or at the second one for `padl_bufinv_4` at the typical corner. The `max_transition` of the splitters from the fine runs was 0.1505 ns (`padl_bufinv_1`) and 0.2097 ns (`padl_bufinv_4`), against 0.1507 and 0.2093 ns in the Liberty.

The `max_capacitance` of an output is the load at which its slower output transition, at the shortest input slew and the typical corner, reaches 1.2 ns, which is what `sg13g2_inv_1` gives at its own 0.3 pF. A splitter's outputs are limited further by the rail-skew limit. Input capacitance is the charge over swing of the pin's source in every legal state, and the largest value is written. Leakage is given for every legal input vector, and internal energy is the energy drawn from the supply on an edge, less leakage and the charge of the rising loads, shared among the outputs that switch.

`make kitcheck` characterises `sg13g2_inv_1` and `sg13g2_xor2_1` from their `signoff extract` netlists in the same way and compares them with the kit's Liberty over the whole grid, arc by arc, matched by related pin and `when` condition. Each pin of `sg13g2_xor2_1` gets a `when` arc for each state of the other input, as in the kit. The kit's default arc of that cell is a copy of its negative-unate `when` arc, so a default arc is compared with the larger of the kit's `when` arcs at each point. It fails on an arc or a timing sense that only one side has, and when the median error at the typical corner is over 10%, when any point at either corner is over 25%, or when rise and fall are ordered against the kit where the kit's two differ by more than 20%. The kit's own tables are up to 18% slower than ngspice on the extracted cell in the middle of the grid, so a tighter point test would fail a correct characteriser.

Note that `$PDK` on this machine names another kit. The Makefile sets `PDK=ihp-sg13g2` for the kit's own scripts and `.spiceinit`.

## Sign-off

The library is signed off by `signoff`, a tool that this project needs and does not contain. `make test` runs `signoff run signoff/padl.toml` on the views that `make` has just built. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, with its reason, and no release is cut while that list holds a row.

`signoff/padl.limits.toml` is the specification's part of the configuration and is never edited. `signoff/padl.toml` lists the cells, their views, the legal inputs of each DPL cell, the Liberty file of each corner, the routed showcase block, the rebuilt files, the shared-rail and chain benches with their spec rows, and the planted faults.

A planted fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project, followed by the fault's build step, after which a named check must fail. `xor2_rails_swapped.patch` swaps B and B_N of `padl_xor2_1` in its schematic and its layout together, so that LVS still matches and only `logic` can catch it. Its build step, `make cell CELL=padl_xor2_1`, remakes only that cell.

## Layout

| Folder | Contents |
|---|---|
| `tech/` | the rule table (`rules.py`) and the row template (`template.py`), each tested against the kit's files |
| `layout/` | transistor drawing (`devices.py`), the row frame (`row.py`), device columns, contacts, straps and pins shared by the cell scripts (`cell.py`), DPL networks with their wraps, inverters in fingers, gate bars and Metal2 lanes (`dpl.py`), and the LEF writer (`lef.py`) |
| `cells/<function>/` | the schematics (`.cdl`), the layout script of every drive, the Verilog models, the functions that the characteriser reads and the data pins that the pair check reads (`cell.toml`), the sizing sweep of the schematic, generated reports |
| `char/` | the characteriser, the Liberty reader and writer, the `specify` writer and the kit comparison |
| `lef/`, `lib/` | the committed library LEF and Liberty files |
| `rtl/` | block RTL (`padl_showcase.v`) |
| `flow/` | the ORFS settings for PADL (`padl.mk`) and their hook (`padl_dont_touch.tcl`), one folder of settings and testbench for each block, the report script (`report.tcl`), the block report, pair check, function check and pin access count (`blockreport.py`, `paircheck.py`, `function.py`, `pinaccess.py`), and the data-pin fan-out limit of each splitter (`fanout.toml`) |
| `benches/` | limits shared by the benches and the characteriser (`limits.sp`), the shared-rail bench (`shared_rail.sp` with its script `shared_rail.py`) and the chain bench (`chain.sp` with its script `chain.py`, which also runs OpenSTA) |
| `signoff/` | the sign-off configuration and the pending list |
| `tests/` | pytest tests; `cases/` holds inputs written here, `fixtures/` files taken from elsewhere (a routed netlist of the showcase), `faults/` the planted faults that `signoff` must catch |
| `doc/` | the design review table (`design_review.rst`) |
| `tools/` | the stage timer that CI uses to print the wall, CPU and 2-core time of each stage |
