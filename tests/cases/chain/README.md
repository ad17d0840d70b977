# Chain bench cases

The cases of `tests/test_chain.py`. The cell netlist, the run log and the OpenSTA outputs come from one run of `signoff sim CONFIG chain --corner typ_1p20V_25C` on `benches/chain.sp` at commit 3dca4e1 with the changes of the carry chain. The layout of `padl_fa_1` was not drawn yet, so CONFIG was a scratch copy of `signoff/padl.toml` outside the repository that lists `padl_fa_1` with no layout, and signoff simulated it from its schematic (`cells/fa/padl_fa_1.cdl`). Every other cell was extracted (`make library`, whose views were identical to `lef/` and `lib/`). These cases must be captured again from a run on the extracted `padl_fa_1`.

| Case | Contents | Made with |
|---|---|---|
| `cells.spice` | the netlists of the cells that the deck uses: the extracted PADL cells, the schematic of `padl_fa_1` and the extracted kit cells | the run's `cells.spice`, which signoff supplies as `$SIGNOFF_NETLIST` |
| `run_output.txt` | ngspice's log of the deck at the typical corner | the run's `run.log` |
| `garbled_output.txt` | the same with the value of `da_s1_rise` unreadable | one character changed by hand (`e-10` to `e-1O`) |
| `sta_output.txt` | OpenSTA's paths of the PADL chains at the typical corner | the run's `chain_padl.log`, written by `benches/chain.py` |
| `ripple_sta_output.txt` | OpenSTA's paths of the kit ripple at the typical corner | the run's `chain_ripple.log`, written by `benches/chain.py` |
| `padl_typ_1p20V_25C.lib` | the typical Liberty of the four cells, which the tests read for the live OpenSTA runs | `lib/padl_typ_1p20V_25C.lib` with the `padl_fa_1` group of the project's characteriser run on the schematic (`python -m char padl_fa_1 --netlist` on the schematic, then `python -m char.liberty`) |
| `ripple8_kit.v` | the kit-only map of `benches/ripple8.v` | `benches/ripple8.tcl`, as `benches/ripple.py` runs it |
| `xor2_typ.lib` | the header and the A_N to X_N arc of `padl_xor2_1` | cut from `build/lib/padl_typ_1p20V_25C.lib` of `make library` at commit 1904a4e (lines 1 to 42, 455 to 456, 824 to 828 and 886 to 942, then the closing braces) |
