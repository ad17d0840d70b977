# Chain bench cases

The cases of `tests/test_chain.py`. The cell netlist, the run log and the OpenSTA output come from one run of `signoff sim signoff/padl.toml chain --corner typ_1p20V_25C` on `benches/chain.sp`, after `make library` at commit 1904a4e, with all five chains on extracted cells (padl_bufinv_4 included). The run's folder is `build/signoff/padl.sim.chain/spec/chain/typ_1p20V_25C/`.

| Case | Contents | Made with |
|---|---|---|
| `cells.spice` | the extracted netlists of the six cells that the deck uses | the run's `cells.spice`, which signoff supplies as `$SIGNOFF_NETLIST` |
| `run_output.txt` | ngspice's log of the deck at the typical corner | the run's `run.log` |
| `garbled_output.txt` | the same with the value of `da_s1_rise` unreadable | one character changed by hand (`e-10` to `e-1O`) |
| `sta_output.txt` | OpenSTA's paths of the PADL chains at the typical corner | the run's `chain_padl.log`, written by `benches/chain.py` |
| `xor2_typ.lib` | the header and the A_N to X_N arc of `padl_xor2_1` | cut from `build/lib/padl_typ_1p20V_25C.lib` of the same `make library` (lines 1 to 42, 455 to 456, 824 to 828 and 886 to 942, then the closing braces) |

The Liberty of `make library` was identical to `lib/padl_typ_1p20V_25C.lib`, which the tests read for the live OpenSTA runs.
