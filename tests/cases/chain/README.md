# Chain bench cases

The cases of `tests/test_chain.py`. The run log and the OpenSTA outputs come from one run of `signoff sim signoff/padl.toml chain --corner typ_1p20V_25C` on `benches/chain.sp` of the change that adds the `padl_ccs_1` chains, in which every cell, `padl_fa_1` and `padl_ccs_1` included, was simulated from its extracted netlist and timed with `build/lib/padl_typ_1p20V_25C.lib`. The OpenSTA paths of the kit ripple are the same as those of the earlier run at commit d0b3503.

The tests do not keep a copy of the cell netlist or of the library's Liberty. They read `build/lib/padl_typ_1p20V_25C.lib`, as the bench does, so `make library` must have run, and they build the cell netlist that signoff supplies as `$SIGNOFF_NETLIST` from `build/extracted/CELL.spice` of every library cell and the kit's `sg13g2_stdcell.spice`, so `make extract` must have run. The bench reads only the ports of the kit cells, and the kit's netlist gives them in the same order as `signoff extract`.

| Case | Contents | Made with |
|---|---|---|
| `run_output.txt` | ngspice's log of the deck at the typical corner | the run's `run.log` |
| `garbled_output.txt` | the same with the value of `da_s1_rise` unreadable | one character changed by hand (`e-10` to `e-1O`) |
| `sta_output.txt` | OpenSTA's paths of the PADL chains at the typical corner | the run's `chain_padl.log`, written by `benches/chain.py` |
| `select_sta_output.txt` | OpenSTA's paths of the `padl_ccs_1` chains through the S pairs at the typical corner | the run's `chain_select.log`, written by `benches/chain.py` |
| `ripple_sta_output.txt` | OpenSTA's paths of the kit ripple at the typical corner | the run's `chain_ripple.log`, written by `benches/chain.py` |
| `ripple8_kit.v` | the kit-only map of `benches/ripple8.v` | `benches/ripple8.tcl`, as `benches/ripple.py` runs it |
| `xor2_typ.lib` | the header and the A_N to X_N arc of `padl_xor2_1` | cut from `build/lib/padl_typ_1p20V_25C.lib` of `make library` at commit 1904a4e (lines 1 to 42, 455 to 456, 824 to 828 and 886 to 942, then the closing braces); the arc is unchanged in `lib/padl_typ_1p20V_25C.lib` at commit d0b3503 |
| `ccs_typ.lib` | the header and the S to X arc of `padl_ccs_1` | cut from the run's `build/lib/padl_typ_1p20V_25C.lib` (lines 1 to 42, 455 to 456 and 490 to 551, then the closing braces) |
| `fa_typ.lib` | the header and the CI to CO arc of `padl_fa_1` | cut from `lib/padl_typ_1p20V_25C.lib` at commit d0b3503 (lines 1 to 42, 455 to 456, 4318 to 4322 and 5015 to 5071, then the closing braces) |

To capture the cases again, run the bench at the typical corner with `PDK=ihp-sg13g2` and copy the files named above from `build/signoff/padl.sim.chain/spec/chain/typ_1p20V_25C/`. Then make `garbled_output.txt` again, and update the figures of the hand checks in `tests/test_chain.py` and the three cut Liberty files if their arcs have changed.
