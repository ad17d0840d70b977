# Chain bench cases

The cases of `tests/test_chain.py`. The run log and the OpenSTA output come from one run of `signoff sim signoff/padl.toml chain --corner typ_1p20V_25C` on `benches/chain.sp`, with padl_bufinv_4 not yet in the library, so that chain 2 ran on the deck's stand-in.

| Case | Contents | Made with |
|---|---|---|
| `run_output.txt` | ngspice's log of the deck at the typical corner | the run's `run.log` |
| `garbled_output.txt` | the same with the value of `da_s1_rise` unreadable | one character changed by hand |
| `sta_output.txt` | OpenSTA's paths of the PADL chains at the typical corner | the run's `chain_padl.log`, written by `benches/chain.py` |
| `cells.spice` | the port lines of the five cells that the deck uses | written by hand from `build/extracted/` |
| `xor2_typ.lib` | the header and the A_N to X_N arc of `padl_xor2_1` | cut from `lib/padl_typ_1p20V_25C.lib` |
