Design review
=============

The plan was read by reviewers who had no part in writing it. Each one searched the whole design
for one kind of failure (ordinary operation, limits and mode changes, budgets) and reported a fault
only with a concrete case that fails. Every finding was checked against the kit's files or
``signoff help`` before the plan was changed, and a fault found twice is listed once. When the
first routed block was added to the plan, one more reviewer with no part in it read the
requirements, the whole plan and ``signoff help``, and worked cases through the change. Rows 10 to
12 come from that second reading, and row 13 was raised later by a user of the library. Before the
domino benches, the naive study and the adder's bit slice were built, a third reviewer read the
plan and the project and ran short ngspice probes on the extracted DRAND2_DOM_X1. Rows 14 to 17
come from that reading. Rows 18 to 21 come from a fourth reading, of the 4-bit adder and its match
bench, and rows 22 to 24 from a fifth, of the stacked keeper and the domino keeper through the
foot. None of the parts that those seven rows cover is built yet.

We keep each finding here with the fix now in the plan and the test or run that covers it. The
project has the cell template, the schematics and layouts of INV_X1, TAP, FILL1, TH12_X1,
CEL2_SS_X1, CEL2_MAJ_X1, DRAND2_DOM_X1, DRXOR2_DOM_X1, CEL3_SS_X1, TH23_SS_X1 and TIEHL, their
characterisation with Liberty at both corners, Verilog models and datasheets, the routed block
muller4 whose first stage is one bit of the adder, the flip benches of the three semi-static
cells, the
sizing loop of CEL2_SS_X1 with its handshake and flip benches, the hold and cycle benches of both
domino cells with their keeper-cut faults and the droop cross-check, the environment-delay benches
of both library C-elements, the naive C-element of kit cells with its configuration, delay study
and delay2 cross-check, and a CI run of ``signoff run`` on the birch and naive_cel
configurations. Many covering tests belong to parts that are not built
yet, and the table says so where that is the case. Every such part has a row under a plan key in
the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The adder4 and naive_cel configurations had only the tt and ss corners. ``signoff validate``
       rejects an analog configuration without a typical corner and two process extremes, so stage
       5 would end in SIGNOFF ERROR.
     - High
     - Both configurations add ``fast_1p32V_m40C`` (ff, 1.32 V, -40 C) and include their own locked
       limits file (the plan, Sign-off).
     - ``signoff validate`` of both locked limits files, which passes. ``signoff run`` of the
       naive_cel configuration runs whole in CI at its three corners and ended in SIGNOFF PASS in
       the CI run of commit fa5777c. The adder4 configuration is not built yet.
   * - 2
     - With stretch rows alone, the spec check of naive_cel finds no binding row measured and fails
       CI, although the study gates nothing.
     - High
     - The binding row naive_slow_env requires the naive form to work with d = 1 ns. naive_delay2
       and naive_delay1_min stay stretch rows.
     - ``signoff run`` of the naive_cel configuration in CI, where naive_slow_env passed at all
       three corners in the CI run of commit fa5777c (no wrong state with d = 1 ns) and the two
       stretch rows are printed with their figures.
   * - 3
     - With DT evaluated low, operands back at null and EN high, nothing held DT, because the half
       keeper holds only a high node. At ss the off precharge PMOS leaks about 200 pA into 4 fF, so
       the valid output drops to null after about 10 us. The planned hold bench kept the inputs
       valid and missed it.
     - High
     - Each rail gets a full keeper, and the precharge PMOS overpowers the keeper NMOS at ss. The
       hold bench adds a 100 us phase with the inputs null and EN high (the plan, Specification
       rows).
     - The drand2_hold and drxor2_hold rows, which ``signoff run`` passes at both corners with the
       released phase in the bench. The worst droop of either cell is under 2 mV against the
       100 mV limit. The drand2_keeper_cut and drxor2_keeper_cut faults remove the keeper NMOS's
       hold of the evaluated node and must fail those rows. The datasheets give the precharge
       PMOS against the keeper NMOS at the slow corner (3.36 times its current in DRAND2_DOM_X1,
       2.62 in DRXOR2_DOM_X1, with the node at the inverter's threshold).
   * - 4
     - Domino models taken from the combinational Liberty function return S, CO and Z to null in
       Icarus once the operands go null with EN high, so DONE falls early. ngspice holds them, and
       adder4_match counts about six mismatches a pair.
     - High
     - The domino cells get sequential UDP models that evaluate once. The adder bench samples after
       each of the four phases (the plan, Flow of one cell and Block).
     - adder4_match, and an Icarus test that lowers the inputs with EN high. The Icarus tests run
       the committed DRAND2_DOM_X1 and DRXOR2_DOM_X1 models in ``tests/verilog.test`` and fail a
       combinational model of each cell at exactly its hold checks. adder4_match is not built yet.
   * - 5
     - A missed stretch target (cel2_energy_saving at 7 %) makes no failing item, so its row under a
       sign-off key is stale and fails the run. Rows naming cells not yet configured fail the same
       way.
     - Medium
     - Sign-off keys are used only for items that fail. Unbuilt parts and missed stretch targets
       get rows under our own ``plan:`` key, which ``signoff`` prints and leaves alone (the plan,
       Open items).
     - CI prints the pending list, plan rows included, in every run. The sizing loop's saving of
       7.6 % is such a miss, and ``signoff`` prints it as a note while its row stands under
       ``plan:target:cel2_energy_saving``.
   * - 6
     - The keeper-cut patch breaks LVS, after which ``signoff`` probes only nets labelled in the top
       cell. ``v(xdut.dt)`` is then unknown and ngspice stops, and an error does not count as a
       catch.
     - Medium
     - DT and DF carry plain Metal1 labels in the top cell, neither ports nor LEF pins. The patch
       cuts the keeper's output contact, so both hold phases fail (the plan, Circuits and Faults).
     - The drand2_keeper_cut and drxor2_keeper_cut fault entries, which ``signoff run`` plants and
       which must fail their hold rows rather than void them. Both cells carry the DT and DF
       labels, and the hold decks stop with an error when ``dt`` or ``df`` is not there, which
       ``tests/domino.test`` checks on a cell without them.
   * - 7
     - CEL2_SS_X1 and CEL2_MAJ_X1 hold for every d ≥ 0, and the naive race closes within about
       12 ps of d = 0. A bisection that starts at 0 therefore returns an artefact instead of
       delay1_min.
     - Medium
     - The range of d extends below zero, both ends are checked before bisecting, and a cell that
       holds over the whole range reports that as its own result. Row 13 changes where d is
       measured from.
     - The cel2_ss_env, cel2_maj_env and naive_env benches. In the CI run of commit fa5777c both
       library cells held at d = 0 at both corners (``holds_all = 1``), and the naive form's
       search failed at its low end, held at 1 ns and bisected to delay1_min of 9.6, 25.7 and
       1.9 ps (tt, ss, ff). ``tests/env.test`` checks the search with a threshold just inside and
       just past each end, a library cell that holds at d = 0 and one that fails below 50 ps, and
       a search that runs out of steps. The study reruns the bench every 5 ps of d and reports
       whether that sweep brackets delay1_min, which ``tests/study.test`` checks on both sides.
   * - 8
     - The datasheet step read the sign-off table, which only the later sign-off run writes and
       each run clears. The step fails, or ``[[rebuilt]]`` differs.
     - Medium
     - Datasheets are written from Liberty and the characteriser's own bench runs. The sign-off
       table is only compared with them (the plan, Flow of one cell).
     - The ``[[rebuilt]]`` check of ``doc/datasheets`` (pages and layout pictures), which passes in
       CI. The pages are written by ``char/datasheet.tcl`` from both Liberty files and the
       characteriser's results, before any sign-off run.
   * - 9
     - Characterisation needed 4,704 ngspice starts (48 one-edge tables, 49 points, 2 corners).
       At about 0.5 s each on 2 cores that is about 20 min against a 15 min budget.
     - Medium
     - One ngspice process runs a whole table in a control loop (96 starts), and a fault rebuilds
       only its own cell. Stage budgets are set from the times of the first CI run (the plan, CI).
     - Stage times printed by CI. The characteriser runs 18 ngspice processes for the two corners
       (each delay table, the hidden edges of CEL2_SS_X1 and each cell's leakage states in one
       process). In the CI run of commit 5ef4b56 on two cores they took 175 s, and the
       characterisation stage 183 s.
   * - 10
     - EN of DRAND2_DOM_X1 and A_IN were both C1. A sender that withdraws A_T and B_T at A_IN's
       50 % point opens the stack while DT has barely started to fall, the keeper pulls DT back
       high, and Y_T never rises although the token still reaches R_OUT. Icarus passes, because
       the UDP sets the rail as soon as EN is high.
     - Medium
     - TH12_X1 gives the validity V of Y_T and Y_F, and CJ = C(C1, V) becomes A_IN and the input
       of stage 2, so the operands are withdrawn only after Y is valid.
     - ``muller4_tb`` in ``tests/block.test``, which samples S and CO at each rise of A_IN for
       sixteen tokens after the discarded one and passes on the committed netlist, and the routed
       check of muller4, which passes DRC and LVS with the three TH12_X1 of the bit slice in the
       block. No analog run of the extracted block checks the withdrawal race itself yet.
   * - 11
     - The landing that adds a later row cell puts it in ``[library].cells``, but muller4 has no
       instance of it, so ``routed`` fails ``uses/CELL`` on every landing until adder4 is routed.
     - High
     - Every issue that adds a row cell with devices also adds a wired instance of it to muller4
       until adder4 replaces it.
     - The routed check on every landing. It passes ``uses/`` for all eleven row cells today,
       CEL3_SS_X1, TH23_SS_X1, TIEHL, FILL1 and TAP included.
   * - 12
     - The pipeline had no defined start. The C-element UDPs start at x, so C1 = C(0, x) stays x in
       Icarus and no token passes. In silicon, a power-up state of (1, 0, 0, 0) sends a token that
       nobody sent, and EN high from power-up can leave both rails high.
     - Medium
     - The block is started by draining it (R_IN low, A_OUT answering R_OUT until A_IN and R_OUT
       stay low) and then passing one token whose results are discarded (row 16).
     - ``muller4_tb``, which deposits a power-up state, drains the block and checks that A_IN and
       R_OUT stay low before the discarded token. The drain from an all-x start is not simulated,
       because Icarus cannot resolve x through a C-element.
   * - 13
     - The environment-delay bench timed d from B rising, an input, instead of from Y. Any d
       shorter than the cell's own delay lets A fall before Y has risen, which a four-phase
       environment never does, so the library rows judged the cells outside their protocol.
     - High
     - d is measured from the 50 % crossing of Y to the fall of A. The library rows are judged over
       d ≥ 0, and a negative d is used only to bracket the search for the naive form.
     - The environment-delay benches, which time d from Y's 50 % crossing (README, Environment
       delay). The library rows are judged over the grid from 0 to 1 ns and passed at both corners
       in the CI run of commit fa5777c. ``tests/env.test`` places A's fall from Y's time in a
       reference run and checks it on a behavioural form with a known delay.
   * - 14
     - The hold row read an input edge, not leakage. With A = 1, B = 0 and EN high, the return of
       A_T and B_F to null couples through the top device into the held high DT, which dips
       about 110 mV at tt with 60 ps edges before the keeper restores it within a nanosecond, so
       the good cell failed drand2_hold and both keeper-cut faults voided.
     - High
     - The droop is read from 10 ns after each phase's last edge. The dip is printed as its own
       figure, ``kick_mv``, and the datasheet gives it against the output inverter's threshold.
       Inputs use 60 ps edges, the hold phases a largest step of 10 ns, and every deck one
       ngspice thread.
     - The drand2_hold and drxor2_hold rows, which ``signoff run`` passed at both corners in the
       CI run of commit 57bcccc, and
       ``tests/domino.test``, which keeps a fast 194 mV dip of a behavioural cell out of
       ``droop_mv`` and reads it as the kick. The kick is 108 and 103 mV (DRAND2_DOM_X1, tt and
       ss) and 120 and 114 mV (DRXOR2_DOM_X1), at least 392 mV short of the threshold in the
       datasheets. One run of the DRAND2_DOM_X1 deck outside CI, at a largest step of 1 ns, gave
       every figure within 0.3 mV of the 10 ns run.
   * - 15
     - The keeper cut could not be drawn as planned, and the droop cross-check could not agree.
       The keeper PMOS shares DT's diffusion with the precharge PMOS, so removing that contact
       also cuts the output inverter's gate. The pull-down carries no current at DT = 0, and the
       extracted capacitors on DT sum to 1.41 fF against about 5 fF in an AC run.
     - High
     - The fault cuts the keeper NMOS's drain contact, so only the evaluated low node loses its
       hold. The cross-check holds DT at 0.1 V in a copy with DT as a port, takes I_leak from a DC
       point and C from an AC run, and compares I_leak/C with the unkept node's slope.
     - The drand2_keeper_cut and drxor2_keeper_cut faults, and ``make droop-crosscheck`` in CI.
       In the CI run of commit 57bcccc the faults failed their hold rows at both corners (519.8
       and 1104.9 mV for DRAND2_DOM_X1, 368.3 and 1116.3 mV for DRXOR2_DOM_X1, at tt and ss).
       On the keeper-cut DRAND2_DOM_X1 the slope at 0.1 V is 7.88 mV/us against I_leak/C of
       8.03 mV/us at tt (36.7 pA, 4.57 fF) and 50.0 against 51.0 mV/us at ss (236.9 pA,
       4.65 fF), within the 20 % that the check allows. The wire capacitors are 1.42 fF of that,
       31 %. ``signoff extract`` writes no netlist for a copy that fails LVS, so the cross-check
       extracts the copy with Magic's own commands and first checks that the same commands on the
       uncut cell give signoff's device count and DT capacitance.
   * - 16
     - Draining no longer cleared a power-up state once stage 1 joined two validities. With
       C1 = 1, the XOR's DT evaluated and held (S_T = 1) and Y null, the join and CJ hold 0, so
       the drain ends at once with EN high, and the next token (1, 1) gives S_T = S_F = 1.
     - Medium
     - The block starts with a drain and then one token whose results are discarded. That token
       always completes and its null phase precharges every domino cell.
     - ``muller4_tb``, which deposits the same kind of state in the bit slice (C1 = 1 and the
       first XOR's X_T held with every validity low), sees the drain end with EN high and X_T
       held, passes the discarded token (which gives S_T = S_F = 1, because X_T and X_F are then
       both high), checks that every domino rail is null after it, and checks S and CO for the
       next sixteen tokens.
   * - 17
     - The environment-delay search failed cells that hold at its low end, which voids
       cel2_ss_env and cel2_maj_env (both hold at d = 0 by design) and naive_slow_env.
     - Medium
     - The library rows search d ≥ 0 and report ``holds_all = 1`` when d = 0 holds. The naive
       form's low end is minus its own B-to-y delay, where it must fail, and only a failing high
       end is an error.
     - The cel2_ss_env, cel2_maj_env and naive_env benches, run by ``signoff`` in the CI run of
       commit fa5777c, where both library rows passed with ``holds_all = 1`` and naive_slow_env
       passed at all three corners. ``tests/env.test`` checks each end: a naive low end that holds
       and a high end that fails are errors, and a library cell that holds at d = 0 reports
       ``holds_all = 1`` with no bisection.
   * - 18
     - drxor2_swap only moves the A_T and B_F labels. Merged over the old route, the adder's GDS
       is unchanged, LVS passes and the match reads no mismatch, so the fault entry fails every
       run.
     - High
     - The adder4 fault builds the block again, whose .odb depends on the cells' LEFs, so it is
       placed and routed anew and its false rails never evaluate.
     - Not built yet (``plan:block:adder4``).
   * - 19
     - The match bench did not fit the CI budget at a 2 ps largest step, with three corners and a
       fault rerun at every corner.
     - Medium
     - A 10 ps largest step checked by a 2 ps rerun of two pairs, each corner's pairs in two
       parallel halves, and faults on a typical-only row of the same figure.
     - Not built yet (``plan:block:adder4``).
   * - 20
     - adder4.v and adder4.spice come from one description, so a zero flag built on the sums
       instead of the inverted sums passes LVS and the Icarus-against-ngspice match.
     - Medium
     - Every window-2 sample is also compared with A + B + CI, and DONE and ACK_N with the window
       table.
     - Not built yet (``plan:block:adder4``).
   * - 21
     - The sample count was wrong and unchecked, so a lost sample could read as a match.
     - Low
     - The bench fails unless it reads exactly 896 samples from Icarus and from ngspice at each
       corner.
     - Not built yet (``plan:block:adder4``).
   * - 22
     - The stacked CEL2_SS_X1 does not fit six sites, so the loop rejects every stacked point and
       returns the old start.
     - High
     - Seven sites at least, and the loop's area bound is the stacked start's own area.
     - Not built yet (``plan:circuit:cel2_stacked_keeper``).
   * - 23
     - The loop could not size a new form from the old start, because it patches its one
       template.
     - Medium
     - The old start stays the first evaluation, drawn by a copy of its layout script, and the
       search starts from a committed stacked start.
     - Not built yet (``plan:circuit:cel2_stacked_keeper``).
   * - 24
     - Both keeper faults escape on the stacked form, whose patches no longer apply and whose
       margin stays above 150 mV at their widths.
     - Medium
     - Both patches widen all three keeper devices on each side (0.60 um for keeper_margin, 0.90
       um for keeper_widened).
     - Not built yet (``plan:circuit:cel2_stacked_keeper``).
