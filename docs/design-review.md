# Design review

Two reviews of the design found the faults below before the first cell was drawn. The table names, for each finding, the test or run that keeps it fixed, or the step of the order of work that will build it. A finding whose part is not built yet has a row in `signoff/pending`.

## First review

| ID | Finding | Test or run |
|---|---|---|
| R1 | OpenROAD pin swapping splits rail pairs | not built yet (step 4): `SKIP_PIN_SWAP`, `dont_touch` hook, pair check with a swapped-pair case, function check on every study block |
| R2 | PADL Liberty never reaches OpenROAD | not built yet (step 7): the study fails with no `padl_*` library cell or no PADL instance on a PADL build's critical path, with a case that leaves the Liberty out |
| R3 | `abc` and flattening run before `extract_fa` | not built yet (step 7): the count check after mapping |
| R4 | STA times unbuffered transmission-gate chains too short | not built yet (step 10): the mux-logic cross-check and the stage-limit check with a case one stage past the limit |
| R5 | `[[rebuilt]]` can compare a file with itself | `make` writes `build/lef/padl.lef`, only `make views` copies it to `lef/`, and `signoff run` compares the two (item `rebuilt: lef/padl.lef`) |
| R6 | Routed rail skew exceeds the bench's 30 ps | not built yet (steps 7 and 8): the skew report on every routed block and the rail-skew bench |
| R7 | Cutting the load axis at `max_capacitance` leaves tables untested | not built yet (step 2): a characteriser test with `max_capacitance` below 0.0234 pF that must give seven distinct loads |
| R8 | The first step was many times the size of an issue | this step ends with CI green; later steps are pending rows |
| R9 | Characterisation grows twelvefold against a flat budget | not built yet (step 2): CI prints the run count and the mean run time |
| R10 | Fault runs would rebuild the whole library | `make cell CELL=name` rebuilds one cell and the LEF; the first `[[fault]]` comes with `padl_xor2_1` (step 3) |
| R11 | The study has five routed blocks, not four | not built yet (step 7): the study stage time printed by CI |
| R12 | The budget summed to exactly 60 minutes, measured on 8 cores | `.ci/run` prints the wall, CPU and 2-core time of each stage and their sum (`tools/stage.py`, tested in `tests/test_stage.py`) |

## Second review

These cases were found by reading the design. None of the parts that they concern is built yet, so none could be simulated in this step. Each rule below is part of the design of its step, and each case is a row in `signoff/pending`.

| Case | Finding | Rule for the part | Status |
|---|---|---|---|
| 1 | The study compares PADL cells timed by the project's characteriser with kit cells timed by the kit's Liberty, which differs from ngspice on extracted layout by up to 17%, so a gain can come from the two models alone. | Every study build is timed twice, with the kit's Liberty and with kit cells characterised by the project's characteriser on their `signoff extract` netlists. The target is met only when PADL gives the shorter path under both. | not built yet (step 7), `plan:review2:1` |
| 2 | A DPL data rail that is quiet while the other input switches is charged through the pass transistors of every cell that shares it. Characterisation drives each copy from an ideal source, and STA sees the rail as quiet, so the shared driver's delay and the rail's glitch are in no figure. | Gate-input arcs are cross-checked at the slow corner with the quiet rails on their real shared driver. The data-pin fan-out is limited to what stays within 10% of that simulation, checked in every block and stated in the datasheet. | not built yet (steps 3 and 7), `plan:review2:2` |
| 3 | A `$fa` cell does not record which input was the carry, so the map can put the ripple carry on `A`. The carry then runs through the XOR stage of every bit while every structural check passes. | The map step orders the `$fa` inputs so that the carry reaches `CI`/`CI_N`, and the count check fails unless every `CO`/`CO_N` pair between full adders ends on `CI`/`CI_N`. | not built yet (step 7), `plan:review2:3` |
| 4 | Matched kit buffers on both rails of a pair are the design's answer to a heavy load, but the pair check as written fails a netlist that has them. | The pair check traces both rails back through equal numbers of identical kit buffers and requires them to end at the true and complement outputs of one cell, in the right orientation. | not built yet (steps 4 and 7), `plan:review2:4` |
