Design review
=============

Reviews of the PADL design found the faults in the table below before the parts
that they concern were built. R1 to R12 come from the first review, S1 to S12
from the reviews and trials that followed it, C1 to C4 from the second
review, which found its cases by reading the design, S13 and S14 from the
first routed showcase, S15 to S20 from the third review, S21 to S24 from
the full adder's layout, characterisation, showcase and carry chain, S25 to S29 from the
carry-select cell, its chains and the showcase's CCS group, S30 from the characteriser's
step control, and S31 from the splitter limits on a kit driver. A fault is rated high when
it gives a wrong result or silently breaks a check, medium when it hits a limit
or overruns a budget, and low when it is only an inconvenience. Where the test
or run that keeps a fault fixed is not built yet, its row gives the step of the
order of work (PADL architecture, section "Order of work") and, where one
exists, the row of ``signoff/pending`` that stands for it until then.

.. list-table::
   :header-rows: 1
   :widths: 9 33 8 27 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - With negative slack, ``repair_timing`` may swap ``A`` with ``CI`` on
       ``padl_fa_1`` or one ``_N`` pin with another, so only one rail of a pair
       moves and the pair carries two unrelated signals. The routed block still
       passes LVS, because the database that it is compared with already holds
       the swap.
     - high
     - Pin swapping is switched off in every block (``SKIP_PIN_SWAP = 1``), and
       a Tcl hook makes PADL instances and pair nets ``dont_touch``. A pair
       check and a gate-level function check against ``a + b`` run on the final
       netlists.
     - ``flow/padl.mk`` sets ``SKIP_PIN_SWAP = 1`` and the hook
       ``flow/padl_dont_touch.tcl`` for every block. ``flow/blockreport.py``
       fails ``make block`` when a PADL instance or a net on a pin of a pair
       is not ``dont_touch`` in the routed database
       (``tests/test_blockreport.py::test_dont_touch_marks``). ``make block`` runs the
       pair check (``flow/paircheck.py``) and the function check
       (``flow/function.py`` with ``flow/padl_showcase/testbench.v``) on the
       final netlist of ``padl_showcase``. ``tests/test_paircheck.py`` holds
       the swapped-pair case ``tests/cases/paircheck/swapped.v``, which must
       fail, and ``tests/test_function.py`` the routed netlist with one pair's
       rails exchanged, which must fail. The function check of the study
       blocks is not built yet (step 8), and its pending row is
       ``plan:check:function``.
   * - R2
     - The ihp-sg13g2 platform does not pass ``ADDITIONAL_LIBS`` on to
       OpenROAD, so PADL instances have no timing arcs. Every path is cut at a
       PADL cell, and the PADL build appears faster than it is.
     - high
     - The PADL Liberty is given in ``ADDITIONAL_TYP_LIBS`` and
       ``ADDITIONAL_SLOW_LIBS``. The study stops with an error if OpenROAD has
       loaded no ``padl_*`` cell or if no PADL instance lies on the critical
       path of a PADL build.
     - ``flow/blockreport.py`` fails ``make block`` when OpenROAD holds no
       ``padl_*`` library cell, when the critical path at either corner holds
       no PADL instance, or when a PADL pin has no arrival.
       ``tests/test_blockreport.py::test_liberty_left_out_fails`` reads a real
       report of the routed showcase timed with the PADL Liberty left out
       (``tests/cases/blockreport/no_padl_liberty.txt``), and
       ``test_critical_path_without_padl_fails`` one whose critical path ends
       at an output port. The same check on the PADL builds of the study is
       not built yet (step 8). Its pending row is
       ``plan:check:padl_in_timing``.
   * - R3
     - When the design is flattened and ``abc`` runs first, ``extract_fa``
       finds 32 ``$fa`` and no carry-select ``$_MUX_`` in the CCS adder. Most
       carries then pass through kit inverters and NAND gates, and
       ``padl_ccs_1`` is never used.
     - high
     - The RTL writes ``fa``, ``sel`` and ``sumx`` module instances, and the
       Yosys script keeps the hierarchy through ``extract_fa -fa`` and the
       techmap. Flattening, folding and ``abc`` come only after them.
     - The count check after mapping is not built yet (steps 8 and 9). Its pending
       row is ``plan:check:count``.
   * - R4
     - When a kit inverter drives four chained ``padl_tgprop_1`` cells, STA
       loads it with one ``CI`` pin, while the real inverter drives the whole
       ladder. The ``arcs`` check times each stage from the same ideal ramp, so
       it passes as well.
     - high
     - Besides the DPL carry slice, the ngspice cross-check simulates the
       longest mux-logic path at the slow corner. The longest chain that passes
       sets the limit on transmission gates between restoring stages, and a
       netlist check applies that limit to every block.
     - The mux-logic cross-check and the stage-limit check, with a case one
       stage past the limit, are not built yet (step 12). Their pending row is
       ``plan:check:muxlogic_cross``.
   * - R5
     - If ``make`` wrote the LEF and Liberty files in place, CI would overwrite
       the committed views before ``signoff run``. The ``[[rebuilt]]``
       comparison would then always pass.
     - high
     - Built views go under ``build/`` and are compared with the committed
       ones, which change only when ``make views`` copies the built views over
       them.
     - ``make`` writes ``build/lef/padl.lef``,
       ``build/lib/padl_typ_1p20V_25C.lib`` and
       ``build/lib/padl_slow_1p08V_125C.lib``. Only ``make views`` copies them
       to ``lef/`` and ``lib/``, and ``signoff run`` compares each pair as a
       ``rebuilt`` item.
   * - R6
     - In ``adder32_ccs`` at the slow corner the low carry pair drives 17
       ``padl_ccs_1`` cells, and about 6 fF of imbalance between its rails
       (34 um of wire) already reaches the rail-skew limit. While both select
       rails are high, two nMOS pass devices short ``A0_N`` to ``A1_N`` and the
       outputs glitch.
     - high
     - Pair nets are ``dont_touch``, and a pair that needs more drive gets
       matched buffers on both rails. The slow-corner arrival difference of
       every pair is reported, and the rail-skew bench sweeps beyond the worst
       one found.
     - The rail-skew limit of 30 ps is ``rail_skew_max`` in
       ``benches/limits.sp``. The splitter's skew over the grid is in the
       generated report ``cells/bufinv/skew.md``, and pin A of
       ``padl_bufinv_1`` takes its ``max_transition``, and X and X_N their
       ``max_capacitance``, from it. ``tests/test_liberty.py`` compares one
       entry of the report with a second deck. ``make block`` writes the
       arrival difference of every PADL input pair of ``padl_showcase`` at the
       slow corner to ``build/padl_showcase/report.md``. The same report on
       the study blocks (``plan:check:rail_skew_report``) and the bench
       (``plan:bench:rail_skew``) are not built yet (steps 8 and 10).
   * - R7
     - Cut at a ``max_capacitance`` of 0.02 pF, the kit's load index leaves a
       mux-logic cell with a single load point. Its table then shows no load
       dependence, although that one point re-simulates correctly.
     - high
     - Seven loads run from 0.001 pF to the cell's ``max_capacitance``, spaced
       as in the kit, so no table is cut short.
     - ``tests/test_char.py::test_loads_below_kit_second_point`` sets a
       ``max_capacitance`` below 0.0234 pF and expects seven distinct loads.
   * - R8
     - Step 1 held the rule table, template, device drawing, two cells, the
       characteriser, the block and CI, about 20 to 35 hours of work for one
       issue. CI would have stayed red for days.
     - medium
     - The work is split into eleven steps of about three hours that each end
       with CI green. The XOR fault, which was in no step, now belongs to the
       step that draws ``padl_xor2_1``.
     - No test of its own. Every step must end with CI green, and the parts of
       later steps are rows in ``signoff/pending``. The XOR fault is the
       ``[[fault]]`` entry ``xor2_rails_swapped`` of step 3.
   * - R9
     - A deck for every pair, side state and slew means about 70 ngspice runs
       for two cells but about 826 for eleven cells at both corners. At 2 to
       5 s a run that is 14 to 35 minutes on 2 cores.
     - medium
     - A deck holds the seven loads of one slew, and only the slowest side
       state of a pair, found by screening at two corners of the grid, gets a
       full table. Each ngspice run uses one thread, so the job count bounds
       the load.
     - ``.ci/run`` prints the ngspice run count and the mean CPU time of one
       run for each corner (``make runs``, from the result files that the
       characteriser in ``char/`` writes under ``build/char/``).
   * - R10
     - ``signoff`` plants each fault in a copy of the project and its build. A
       ``build`` step that ran ``make`` would repeat most of CI for every
       fault.
     - medium
     - A fault's ``build`` step remakes only the cell that it patches, because
       ``logic`` and ``lvs`` read nothing else.
     - ``make cell CELL=name`` rebuilds one cell, the LEF and the cell's
       extracted netlist. The ``[[fault]]`` entry ``xor2_rails_swapped``
       (``tests/faults/xor2_rails_swapped.patch``, B and B_N of
       ``padl_xor2_1`` swapped in its schematic and layout) builds with it, and
       ``signoff run`` reports it caught by ``logic``.
   * - R11
     - Two adders built with and without PADL, plus the kit's own ``a + b``,
       make five routed blocks rather than four. Each takes 3 to 5 minutes on
       2 cores at a tight clock.
     - medium
     - All five blocks are budgeted and run with ``NUM_CORES=1``, and the
       kit-only blocks start with CI, in parallel with characterisation. Every
       study SDC uses a 0.6 ns virtual clock.
     - The study stage time printed by CI is not built yet (steps 8 and 9).
   * - R12
     - The budget added up to exactly 60 minutes and was measured on 8 cores.
       A run of 40 minutes on 8 cores can take more than 60 on 2 cores and end
       in a time-out.
     - medium
     - The 2-core time of a stage is the larger of its CPU time over two and
       its wall time, and the sum must stay under 45 minutes. Checks are never
       dropped or narrowed to stay within it.
     - ``.ci/run`` prints the wall, CPU and 2-core time of each stage and their
       sum. The timing is done by ``tools/stage.py``, which is tested in
       ``tests/test_stage.py``.
   * - S1
     - Over the full grid at the typical corner, ``sg13g2_inv_1`` extracted by
       ``signoff extract`` misses the kit's Liberty by more than 10% in 39 of
       196 figures, with ngspice faster in the middle of the grid. A 10% test
       at a few points either fails a correct characteriser or passes on points
       where it can catch nothing.
     - high
     - The comparison covers the whole grid with a median bound, a bound on
       every point and a check that rise and fall keep the kit's order where
       they differ widely. The differences are printed at both corners.
     - The kit comparison ``python -m char.kitcompare``, run by ``make test``
       on ``sg13g2_inv_1``, requires a median error within 10% at the typical
       corner, every point within 25%, and the kit's rise and fall order where
       the two differ by more than 20%. Its unit tests are in
       ``tests/test_kitcompare.py``.
   * - S2
     - The budget left out the kit cells of the study builds, 15 types with 39
       input pins after ``abc`` or about 80 tables a corner. At 13 to 21 s a
       table they would add 17 to 27 minutes on 2 cores.
     - medium
     - The project's characterisation of those kit cells is kept as a
       committed, generated file instead of being redone in every run. CI
       characterises three fixed cells from it again and fails if a table
       moves by more than 1%, within a budget row of 2 minutes.
     - The freshness check and its stage time are not built yet (step 9).
       Its pending row is ``plan:check:kitlib_freshness``.
   * - S3
     - On a real ``padl_bufinv_1`` driving the B pair, one DPL XOR is already
       12 to 18% slower than on ideal sources, and each added cell slows it
       further. A bench that divides by the one-cell delay hides the optimistic
       select arcs, and a sweep of 1, 4, 8, 16 and 32 cannot resolve a limit of
       two or three.
     - high
     - The reference is now the cell's Liberty delay at the same slew and load,
       and the sweep covers 1, 2, 3, 4 and 8 cells. A failure at one cell is
       listed as a miss with its value, and the fold step keeps within the
       fan-out limit.
     - ``benches/shared_rail.sp`` with its script ``benches/shared_rail.py``
       runs as a ``[[bench]]`` with the ``data_fanout`` spec row at both
       corners, for ``padl_bufinv_1`` and ``padl_bufinv_4``. One cell on
       ``padl_bufinv_1`` gives 1.224 (typical) and 1.245 (slow) times the
       Liberty delay, so that splitter has a limit of zero and drives select
       pairs only. One cell on ``padl_bufinv_4`` gives 1.078 and 1.080, two
       cells 1.129 and 1.136, so its limit is one pair and the row is met.
       ``tests/test_paircheck.py`` holds the drive rule at and one pair past
       the limit. The fold step is not built yet (step 8), and its pending row
       is ``plan:review2:2``.
   * - S4
     - Unless ``CORNERS`` is set, ORFS on ihp-sg13g2 reads only the typical
       Liberty, so ``repair_design`` holds pin A of the splitter to its limit
       with typical slews. Slow-corner slews are about 1.5 times larger, and
       the rail skew there reaches about 1.5 times the rail-skew limit.
     - high
     - Each block sets ``CORNERS = typ slow``, so OpenROAD repairs slews
       against both Liberty files. A slew violation at a PADL input at either
       corner fails the block.
     - The splitter's ``max_transition`` is written in both corner Liberty
       files (typical and slow), and ``flow/padl.mk`` sets
       ``CORNERS = typ slow``. ``flow/blockreport.py`` lists every slew
       violation of the routed showcase at both corners and fails ``make
       block`` on one at a PADL input.
       ``tests/test_blockreport.py::test_slew_violation_at_padl_input_fails``
       and ``test_slew_just_past_limit`` keep it so.
   * - S5
     - The trial behind the per-bit carry figure put one transmission gate on
       each carry node, although the carry stage is a 2:1 multiplexer whose
       node also carries the off branch. With both branches, the sum stage and
       3 fF of wire, a stage takes 71 to 78 ps at the typical corner, which
       puts the ripple target about 30% out of reach.
     - medium
     - The carry-stage table now gives the full stage with and without wire.
       The ripple target is expected to stay in the pending list with its
       measured value.
     - The carry chain of ``benches/chain.sp`` runs ten extracted
       ``padl_fa_1`` in a ripple with 3 fF on each carry rail in every
       ``signoff run``. A bit takes 78.1 ps at the typical corner against the
       specification's 53 ps, pending as ``padl:spec:chain_carry_bit``; its
       ratio to OpenSTA is 0.983 (typical) and 0.966 (slow).
   * - S6
     - The CCS forecast counted only the carry stages and left out the splitter
       and XOR ahead of the chain (130 to 190 ps) and the 17 select loads at
       the 16-bit boundary (60 to 90 ps). The trial decks also shorted each sum
       inverter, because ngspice ignores case and merged the pass node ``s``
       with the port ``S``.
     - high
     - A forecast is now taken from a deck of the whole path, with the front
       end and the real select load. Bench nets are named so that no internal
       net matches a port when case is ignored.
     - The ngspice path check of the study is not built yet (step 8). Its pending
       row is ``plan:check:path``.
   * - S7
     - The first design of ``adder32_ccs`` rippled 16 carry stages in each half and
       selected the upper half once. That is a carry-select adder, not the
       paper's look-ahead CCS with about eight multiplexers on the critical
       path, so the study would have measured a different adder from the one
       that it names.
     - high
     - ``adder32_ccs`` follows the structure of "A 1.5ns 32b CMOS ALU in Double
       Pass-Transistor Logic" (Figs. 3 and 4), with conditional carries in
       4-bit groups that are selected again across groups.
     - The adder study and its count check are not built yet (step 9). Their
       pending rows are ``plan:study:adder32_ccs:path`` and
       ``plan:check:count``.
   * - S8
     - With one pair of ``sg13g2_inv_2`` driving the data rails of 40 CCS
       multiplexers, the ngspice operating point settled with both rails of
       every carry pair high. The data rails sank to about 0.4 V through
       transmission gates that were both on, and the chain never switched.
     - high
     - Sharing is bounded by the data-pin fan-out limit from the shared-rail
       bench. A start-up bench ramps the supply of a showcase slice at both
       corners, with each data rail on the driver that it has in the block.
     - The fan-out check on every block is not built yet (step 8), and its
       pending row is ``plan:review2:2``. The start-up bench is not built yet
       (step 10), and its pending row is ``plan:bench:start_up``.
   * - S9
     - The trial RTL built the upper 16-bit half once for each carry-in, which
       gave 137 ``padl_ccs_1``, 24 of them in duplicate group chains and 8 with
       a constant select. Area and power would include 32 idle cells and their
       splitters, and a netlist cleaned up by merging would fail a count of
       one cell per ``sel``.
     - high
     - Only the stages of the upper half that depend on the lower carry are
       built twice, its group chains once, and a stage with a constant select
       has no multiplexer. The count check gives the count that follows from
       the RTL.
     - The count check of the study is not built yet (step 9). Its pending row
       is ``plan:check:count``.
   * - S10
     - ``extract_fa`` recognises the three-input sum XORs of the CCS adder but
       makes no ``$fa`` of them, so they stay kit XORs. Thirty of them sit
       between a PADL carry and a splitter into an upper-sum select, which puts
       a kit cell on a carry net of the critical path.
     - medium
     - Each sum of the CCS RTL is a ``sumx`` instance that the map puts on
       ``padl_xor2_1`` with the carry on the A pair. A carry net is now the
       output pair of a carry cell that drives the select or data pair of
       another carry cell or of a sum XOR.
     - The count check, with a case that leaves one sum on a kit XOR, is not
       built yet (step 9). Its pending row is ``plan:check:count``.
   * - S11
     - R3's test asked for 48 ``padl_fa_1`` and 17 ``padl_ccs_1`` in the CCS
       adder, counts that the look-ahead RTL never gives, and that RTL has no
       ``fa`` for each bit.
     - low
     - The ripple RTL keeps one ``fa`` for each bit while the CCS RTL is built
       from ``sel`` and ``sumx`` instances, and R3's test gives the counts of
       each.
     - The count check of the study is not built yet (step 9). Its pending row
       is ``plan:check:count``.
   * - S12
     - The characteriser simulates full tables only for the side state with
       the slowest delay, and keeps that state's output transition. On
       ``sg13g2_xor2_1`` (X falling, 0.0966 ns, 0.0234 pF) the other state
       gives a 43% longer transition, which STA would pass on to the next
       stage. Found while characterising the kit cells for the comparison
       with ``padl_xor2_1``.
     - medium
     - Where two side states of an arc differ in delay or transition by more
       than the ``arcs`` tolerance (5% or 2 ps) at a grid corner point of
       either corner, each state gets full tables and an arc of its own with a
       ``when`` condition, beside the default arc, which takes the slowest
       delay and the longest transition. ``padl_xor2_1`` keeps one arc a pin,
       because its states agree within about 1 ps.
     - ``tests/test_char.py`` holds states just within and just past the
       tolerance in both orders, a state that differs in transition only, and
       a state that differs at one corner only. ``make kitcheck`` compares
       ``sg13g2_xor2_1``, whose arcs from each pin now carry ``when``
       conditions as in the kit's Liberty, with the kit's tables at both
       corners in every CI run.
   * - C1 (second review, case 1)
     - The study times PADL cells with the project's characteriser but kit
       cells with the kit's Liberty, which misses ngspice on extracted layout
       by up to 17%. Part or all of a measured gain could then be a difference
       between the two models.
     - high
     - Every study build gets a second timing in which the kit cells use the
       project's characterisation of their ``signoff extract`` netlists. PADL
       meets the target only if its path is shorter under both sets of
       Liberty.
     - The second timing of the study is not built yet (step 9). Its pending
       row is ``plan:review2:1``.
   * - C2 (second review, case 2)
     - While one input of a DPL cell switches, a quiet data rail is loaded
       through the pass transistors of every cell on it. Each characterised
       copy has its own ideal source and STA treats the rail as quiet, so
       neither the extra delay of the shared driver nor the glitch on the rail
       is in any figure.
     - high
     - At the slow corner the gate-input arcs are simulated again with the
       quiet data rails on their real shared driver. The number of data pins
       on one pair is limited to what keeps within 10% of that simulation, and
       the limit is checked in every block and given in the datasheet.
     - The shared-rail bench (``benches/shared_rail.sp``, spec row
       ``data_fanout``) simulates the A-to-X arc of ``padl_xor2_1`` again at
       both corners with 1, 2, 3, 4 and 8 B pairs on a real
       ``padl_bufinv_1`` and on a real ``padl_bufinv_4``. The row judges
       ``padl_bufinv_4``, whose limit is one pair. The pair check
       (``flow/paircheck.py``) holds every splitter of ``padl_showcase`` to
       the limit in ``flow/fanout.toml``. The check on the study blocks and
       the fold step are not built yet (step 8), and their pending row is
       ``plan:review2:2``.
   * - C3 (second review, case 3)
     - Nothing in a ``$fa`` cell says which of its inputs is the carry, so the
       map may place the ripple carry on ``A``. The XOR stage of every bit then
       lies on the carry path, and no structural check notices.
     - high
     - The map step orders the ``$fa`` inputs so that the carry lands on
       ``CI``/``CI_N``. The count check fails when a ``CO``/``CO_N`` pair
       between two full adders ends on any other pins.
     - The ordered map and this part of the count check are not built yet
       (step 8). Their pending row is ``plan:review2:3``.
   * - C4 (second review, case 4)
     - Matched kit buffers on both rails are the design's way to drive a heavy
       pair, but the pair check as first written rejects any netlist that
       contains them.
     - medium
     - The pair check follows each rail back through kit buffers. It accepts
       the pair only if both paths hold the same number of identical buffers
       and end, the right way round, at the true and complement outputs of one
       cell.
     - ``flow/paircheck.py`` follows each rail back through kit buffers,
       which it recognises from the kit's Liberty functions.
       ``tests/test_paircheck.py`` passes
       ``tests/cases/paircheck/matched_buffers.v`` and fails
       ``one_buffered.v`` and ``different_buffers.v``. It runs on the
       showcase block. Running it on every study block is step 8, and its
       pending row is ``plan:review2:4``.
   * - S13
     - The hook marked PADL instances ``dont_touch`` before the power grid
       stage, and OpenROAD's ``global_connect`` skips such instances (warning
       ODB-0383). The routed showcase then had no VDD or VSS on any PADL cell,
       and ``signoff``'s ``routed`` LVS found 62 unmatched supply nets. Found
       in the first run of the block.
     - high
     - The hook connects VDD and VSS with the platform's own patterns before
       it sets any mark.
     - ``signoff``'s ``routed`` check (LVS of the routed block) in every
       ``make test``.
   * - S14
     - The A and A_N pins of ``padl_xor2_1`` lie in one 0.5 um span between
       the pass-node columns, boxed in on Metal2 by the cell's own crossovers
       of B and B_N, so the router must stack their Via1 landings on one
       Metal2 track. With the pins 0.485 um apart the detailed router of the
       showcase needed 7 iterations and 110 s (``make block``,
       ``NUM_CORES=2``). Once the showcase moved its B pairs onto
       ``padl_bufinv_4``, the placement at a density of 0.60 left one Metal2
       short between the A and A_N nets of ``tree[4].u_xor`` after all 64
       iterations (12 min 19 s of wall time with ``NUM_CORES=4``), and ORFS
       finished with the short in the routed GDS.
     - high
     - The pins are now 0.50 um apart, which Cnt.e and Gat.d allow, so that
       stacked landings keep M2.b, and the showcase is placed at a density of
       0.50, where it routes without a violation. A redraw on 11 sites with no
       Metal2 routed in 4 iterations, but its Metal1 crossing of B and B_N
       raised the B pin capacitance from 9.4 to 11.0 fF and made a chain
       stage 7 to 14% slower, so it was not taken.
     - ``signoff``'s ``routed`` check in every ``make test``, and the block
       stage time that ``.ci/run`` prints. A redrawn cell with open Metal2
       above A and below A_N that keeps the chain speed is pending as
       ``cell:padl_xor2_1:pin_access``.
   * - S15
     - OpenROAD's ``write_path_spice`` (26Q2) stopped with signal 11 on the
       worst showcase path, which enters ``row[7].u_xor`` through ``B_N``. It
       looks the path's input pin up in the output's Liberty function, which
       names only the true rails, so every reported path through an ``_N``
       pin would do the same.
     - high
     - The project's own path script writes the PADL stages from the routed
       netlist and SPEF. A crash or a missing deck fails the check.
     - The path check of the study is not built yet (step 8). Its pending row
       is ``plan:check:path``, and it must hold a case on the showcase path
       through ``B_N``.
   * - S16
     - On a path forced through true pins, ``write_path_spice`` held ``A``,
       ``A_N`` and ``B_N`` of the ``B`` to ``X`` stage at 0 V, because a pin
       that the function does not name counts as unknown. The pass node was
       then fought between ``B`` and the grounded ``B_N``, and ``X`` never
       switched. The tool also takes the side state from the first
       sensitising cube, not from the ``when`` arc that set the delay.
     - high
     - Both rails of every pair are connected through their routed nets with
       every side load, and each static pair is held on its real driver at the
       state of the reported ``when`` arc. A deck fails unless every pair is
       complementary at its start and at its end.
     - The path check is not built yet (step 8). Its pending row is
       ``plan:check:path``, and it must hold a case whose pair is not
       complementary.
   * - S17
     - With both corners' Liberty files loaded, as ``CORNERS = typ slow``
       does, the slow-corner deck of a 1.23 ns path had all its supply
       sources and input edges at 1.200 V. The kit's Liberty has no
       ``voltage_map``, and the tool took the supply of the first library
       that it read.
     - high
     - Each corner's deck is written in a session that reads only that
       corner's Liberty files, and a deck with a source other than that
       corner's VDD fails.
     - The path check is not built yet (step 8). Its pending row is
       ``plan:check:path``, and it must hold a case at the wrong supply.
       The chain bench (``benches/chain.py``) already times each corner in an
       OpenSTA session that reads only that corner's Liberty files.
   * - S18
     - A chain bench over every cell on the outputs of every other cell would
       need 72 to 81 pairs at 12 cells, about 300 runs at both corners, or 5 to
       6 minutes of 2-core time, against a budget that already summed to 43 of
       45 minutes.
     - medium
     - The chain bench runs a fixed list of chains, and the benches have a
       budget row of their own.
     - ``benches/chain.py`` names the fixed list (``CHAINS``), five chains of
       eight cells in one deck, about 35 to 40 s of CPU a corner. The
       ``signoff`` stage time that ``.ci/run`` prints holds both benches.
   * - S19
     - The showcase of step 4 drives its row XOR B pairs from
       ``padl_bufinv_1``, whose data-pin fan-out limit is zero, so the drive
       rule of the pair check would fail the block in the change that adds it.
     - medium
     - The change that adds ``padl_bufinv_4`` and the drive rule moves the
       showcase's B pairs onto ``padl_bufinv_4``.
     - ``make block`` runs the pair check with ``flow/fanout.toml`` on the
       routed showcase. ``tests/test_paircheck.py`` fails a ``padl_bufinv_1``
       on one data pair (``tests/cases/paircheck/unit_on_data.v``), passes a
       splitter at its limit and fails one pair past it, and fails the routed
       netlist of the step-4 showcase (``tests/fixtures/function``).
   * - S20
     - In chains of eight extracted ``padl_xor2_1`` whose static pairs sit on
       unit splitters, a stage took 73 ps (typical) and 119 ps (slow) in
       ngspice against 56 and 89 ps in OpenSTA where the chain runs through
       the A pairs. The kit's Liberty is 20 to 28% slower than ngspice on a
       chain of extracted ``sg13g2_xor2_1``, so a study built on both Liberty
       files would favour PADL twice.
     - high
     - Data pairs at block inputs go on ``padl_bufinv_4``. The chain bench
       measures every chain against OpenSTA, and its ratio rows stay pending
       with their values while they miss. The study confirms each critical
       path in ngspice (step 8) and times kit cells with the project's
       characteriser as well (step 9).
     - ``benches/chain.sp`` and ``benches/chain.py`` in every
       ``signoff run``. A stage through the A pairs takes 1.315 (typical) and
       1.328 (slow) times OpenSTA's with the B pairs on ``padl_bufinv_1``, and
       1.117 and 1.111 on ``padl_bufinv_4``. The parity chain gives 1.108 and
       1.122, and the chain through the B pairs 0.963 and 0.974. The rows that
       miss are pending as ``padl:spec:chain_select_bufinv1_ratio``,
       ``padl:spec:chain_select_bufinv4_ratio`` and
       ``padl:spec:chain_parity_ratio``. A PADL stage takes 0.54 to 0.66
       times a kit stage in ngspice. The path check and the second timing of
       the study are pending as ``plan:check:path`` and ``plan:review2:1``.
   * - S21
     - A DPL pass network changes the rail of its middle column between the
       nMOS and pMOS rows, so each network needs one Metal2 crossover for each
       data rail. In ``padl_xor2_1`` the crossovers run vertically at both
       edges of the network and box in the middle band. The full adder has
       four such networks in one row, and prop, prop_n, the carry rails and
       the A rails must pass from network to network, which no order of
       islands does with adjacent connections alone.
     - high
     - Each network closes its rails through Metal2 at the contact rows and a
       Metal1 wrap beside the island, so that three Metal2 lanes cross the
       middle band of every island, and a fourth runs over the top channels.
       The gate bars of the propagate and sum networks pass under and over
       the inverters, which are drawn in fingers between raised row edges.
       The cell is 52 sites (94.35 um2).
     - ``signoff run`` passes ``drc``, ``lvs``, ``lef``, ``abutment`` and
       ``routed`` on ``padl_fa_1``. In the showcase the detailed router
       finished in two optimisation iterations with no violation (clean-clone
       ``.ci/run`` of commit c4815c4, ``NUM_CORES=2``).
   * - S22
     - ``padl_fa_1`` has three input pairs with four side states each, and
       every state gets full tables, because its ``when`` arcs differ. It
       took 172 runs and 1029 s of CPU for both corners, about 42 s a table
       against the 16 s that the characterisation budget allows.
     - medium
     - None yet. The step control and the settling window of the decks must
       shorten a run before ``padl_fa_2`` is added (step 13).
     - Pending as ``char:fa_table_cost``. ``make runs`` prints the run count
       and CPU time in every CI run.
   * - S23
     - In the showcase the adder shares the operand registers of the XOR
       row, so each register drives two ``padl_bufinv_4`` (about 40 fF) and
       misses their ``max_transition``. Timing-driven global placement then
       stopped with RSZ-3006, because it cannot buffer a net whose loads are
       ``dont_touch`` PADL pins.
     - high
     - A kit buffer (``sg13g2_buf_2``, which the flow may resize) takes each
       operand register to the adder's splitter in the RTL.
     - ``make block`` in every CI run, with the pair check and the function
       check on the routed netlist.
   * - S24
     - On its own, ``padl_fa_1`` takes 52 to 65 ps from CI to CO against 112 to
       139 ps for ``sg13g2_xor2_1``, ``sg13g2_xor2_1`` and ``sg13g2_mux2_1``
       (``cells/fa/compare.sp``, typical, 10 fF loads). In a ripple, where
       each CO pair drives the next CI pair (16.7 fF), a bit takes 78.1 ps
       (typical) and 128.3 ps (slow), while the kit-only map of the same
       8-bit ripple RTL takes 79.0 and 125.0 ps a bit from ``c0`` to
       ``s[7]``, because ``abc`` restructures the carry. A ripple adder of
       full adders then gains nothing over the kit's own build.
     - high
     - None in this cell. The ripple study (step 8) measures both builds of
       the 32-bit adder, and its target stays pending while it misses. The
       CCS adder (step 9) takes the carry through multiplexers instead.
     - ``benches/chain.sp`` prints ``carry_over_kit_ripple`` (0.989 typical,
       1.027 slow) in every ``signoff run``. The study's row is pending as
       ``plan:study:adder32_ripple:path``.
   * - S25
     - The A and A_N pins of ``padl_xor2_1`` sat in the middle of the pass
       network, boxed in on Metal2 by the cell's own crossovers of B and B_N.
       In the routed showcase of commit 6931da0, ``flow/pinaccess.py`` found a
       wrong-way Metal2 wire on the way to every one of the 30 A and A_N pins,
       and detailed routing took ten optimisation iterations (138 s).
     - medium
     - The select bars run on to a pin column beside the network, where no
       Metal2 of the cell lies (11 sites, 19.96 um2 against 18.14 um2). The
       router now reaches those pins as it reaches kit pins, and still chooses
       a stacked via for 9 and a wrong-way wire for 15 of the 30 (the D pins
       of ``sg13g2_dfrbpq_1``: 7 and 20 of 33). Detailed routing took six
       iterations (74 s) with the CCS group added (clean-clone ``.ci/run``
       of 33b7778). A 12-site trial
       whose pins also held a Via1 on a Metal2 track at every placement
       routed no better (12 stacked, 11 jogged of 30), because A and A_N
       share one column and both nets leave it on the same side.
     - ``tests/test_pinaccess.py`` checks the open column in ``lef/padl.lef``;
       ``make block`` prints the routed figures in every CI run. The routed
       part is pending as ``block:padl_showcase:xor_pin_routes``.
   * - S26
     - Two lanes and the top lane of ``padl_fa_1`` cover CI, the top channel
       of the CO_N carry network, so a router reaches it only in a band of
       0.76 um between them. In four showcase placements tried in this step
       (the redrawn XOR, the CCS group, and density 0.60) the detailed router
       still held one Metal2 spacing or short fault between a carry net and
       its ``padl_fa_1`` when each run was stopped, after 7 to 50
       iterations.
     - high
     - Two Via1 landings at the crossover level on the CI rail: on the wrap
       (``layout/dpl.py``) and on the network's last column, which Metal2 can
       reach along the band from past the end of the top lane. The lasting
       fix is a redraw that opens Metal2 above or below CI.
     - ``make block`` in every CI run. Pending as
       ``cell:padl_fa_1:pin_access``.
   * - S27
     - With the carry on its select pair (the paper's form) a stage of
       ``padl_ccs_1`` took 68.0 ps (typical) in ngspice against 55.6 ps in
       OpenSTA, because its data pairs on ``padl_bufinv_4`` droop while the
       select switches, which no table holds.
     - medium
     - None yet. The data form, which passes the carry, is 4 to 5% faster and
       within 1% of OpenSTA, so the showcase's group uses it.
     - ``chain_ccs_select_ratio`` in ``benches/chain.sp``, pending as
       ``padl:spec:chain_ccs_select_ratio``.
   * - S28
     - The architecture's schematic trials gave 95 to 105 ps a stage for the
       select form against about 70 ps for the data form. On extracted cells
       with real drivers the two differ by 4 to 5% (68.0 against 64.8 ps,
       typical). At a fan-out of five only the select form is measured.
     - low
     - The study's RTL takes the faster form stage by stage from the chain
       bench, not from the trials.
     - ``ccs_data_over_ccs_select`` in every ``signoff run``.
   * - S29
     - The CCS group takes P_j from the X pair of the XOR row, whose X rail
       also drives a kit register. The loads of the two rails then differ,
       and the arrival difference of the S pair of ``group[2].u_c0`` reached
       44.8 ps at the slow corner (``make block`` of the change that adds the
       group), past the 30 ps rail-skew limit of the splitters.
     - medium
     - None yet. The rail-skew bench (step 10) sweeps past the worst value
       that the block report gives, and a matched load on the X_N rail or a
       separate XOR for the group would remove it.
     - The block report's rail arrival differences in every CI run;
       ``plan:bench:rail_skew`` holds the value.
   * - S30
     - Light-load transitions of ``padl_fa_1`` S and S_N ran 5.4 to 6.1% long,
       because the default ``chgtol`` hid fF nodes from the step control.
     - high
     - The decks run with ``chgtol=1e-15`` and a 0.2 ns step limit.
     - ``tests/test_step_control.py`` and ``make stepcheck``.
   * - S31
     - Both splitter limits come from straight ramps. On a kit buffer within
       them, the slow-corner rails part by over 30 ps.
     - medium
     - None yet. The README says that the limits hold straight ramps only.
     - ``plan:bench:rail_skew`` (step 10).
