Design review
=============

The plan was read by reviewers who had no part in writing it. Each one searched the whole design
for one kind of failure (ordinary operation, limits and mode changes, budgets) and reported a fault
only with a concrete case that fails. Every finding was checked against the kit's files or
``signoff help`` before the plan was changed, and a fault found twice is listed once. When the
first routed block was added to the plan, one more reviewer with no part in it read the
requirements, the whole plan and ``signoff help``, and worked cases through the change. Rows 10 to
12 come from that second reading, and row 13 was raised later by a user of the library.

We keep each finding here with the fix now in the plan and the test or run that covers it. The
project has the cell template, the schematics and layouts of INV_X1, TAP, FILL1, TH12_X1,
CEL2_SS_X1, CEL2_MAJ_X1 and DRAND2_DOM_X1, their characterisation with Liberty at both corners,
Verilog models and datasheets, the routed block muller4, the sizing loop of CEL2_SS_X1 with its
handshake and flip benches, and a CI run of ``signoff run`` on the birch configuration. Many covering tests belong to parts that are not built yet, and the table
says so where that is the case. Every such part has a row under a plan key in the pending list.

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
     - ``signoff validate`` of both locked limits files, which passes today. The ``signoff run`` of
       the two configurations is not built yet.
   * - 2
     - With stretch rows alone, the spec check of naive_cel finds no binding row measured and fails
       CI, although the study gates nothing.
     - High
     - The binding row naive_slow_env requires the naive form to work with d = 1 ns. naive_delay2
       and naive_delay1_min stay stretch rows.
     - ``signoff run`` of the naive_cel configuration. Not built yet.
   * - 3
     - With DT evaluated low, operands back at null and EN high, nothing held DT, because the half
       keeper holds only a high node. At ss the off precharge PMOS leaks about 200 pA into 4 fF, so
       the valid output drops to null after about 10 us. The planned hold bench kept the inputs
       valid and missed it.
     - High
     - Each rail gets a full keeper, and the precharge PMOS overpowers the keeper NMOS at ss. The
       hold bench adds a 100 us phase with the inputs null and EN high (the plan, Specification
       rows).
     - The drand2_hold and drxor2_hold rows at both corners. DRAND2_DOM_X1 is drawn with a full
       keeper on each rail, and its slow-corner EN fall arc (precharge against the keeper NMOS)
       passes ``signoff``'s arcs and logic checks. The hold benches and DRXOR2_DOM_X1 are not
       built yet.
   * - 4
     - Domino models taken from the combinational Liberty function return S, CO and Z to null in
       Icarus once the operands go null with EN high, so DONE falls early. ngspice holds them, and
       adder4_match counts about six mismatches a pair.
     - High
     - The domino cells get sequential UDP models that evaluate once. The adder bench samples after
       each of the four phases (the plan, Flow of one cell and Block).
     - adder4_match, and an Icarus test that lowers the inputs with EN high. The Icarus test runs
       the committed DRAND2_DOM_X1 model in ``tests/verilog.test`` and fails a combinational model
       of the same cell. adder4_match is not built yet.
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
     - The drand2_keeper_cut and drxor2_keeper_cut fault entries. DRAND2_DOM_X1 carries the DT and
       DF labels, which the extracted netlist keeps as ``dt`` and ``df``. The fault entries are not
       built yet, because the hold bench they must fail is not.
   * - 7
     - CEL2_SS_X1 and CEL2_MAJ_X1 hold for every d ≥ 0, and the naive race closes within about
       12 ps of d = 0. A bisection that starts at 0 therefore returns an artefact instead of
       delay1_min.
     - Medium
     - The range of d extends below zero, both ends are checked before bisecting, and a cell that
       holds over the whole range reports that as its own result. Row 13 changes where d is
       measured from.
     - The cel2_ss_env, cel2_maj_env and naive_env benches, and a bisection test with both ends
       holding. None is built yet.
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
     - ``muller4_tb`` in ``tests/block.test``, which samples Y_T and Y_F at each rise of A_IN for
       sixteen tokens and passes on the committed netlist, and the routed check of muller4, which
       passes DRC and LVS with TH12_X1 in the block. No analog run of the extracted block checks
       the withdrawal race itself yet.
   * - 11
     - The landing that adds a later row cell puts it in ``[library].cells``, but muller4 has no
       instance of it, so ``routed`` fails ``uses/CELL`` on every landing until adder4 is routed.
     - High
     - Every issue that adds a row cell with devices also adds a wired instance of it to muller4
       until adder4 replaces it.
     - The routed check on every landing. It passes ``uses/`` for all seven cells today, FILL1 and
       TAP included.
   * - 12
     - The pipeline had no defined start. The C-element UDPs start at x, so C1 = C(0, x) stays x in
       Icarus and no token passes. In silicon, a power-up state of (1, 0, 0, 0) sends a token that
       nobody sent, and EN high from power-up can leave both rails high.
     - Medium
     - The block is started by draining it (R_IN low, A_OUT answering R_OUT until A_IN and R_OUT
       stay low). The testbench deposits the drained state on the C-element outputs and says why.
     - ``muller4_tb``, which checks the drained state before the first token. The drain sequence
       itself is not simulated, because Icarus cannot resolve x through a C-element.
   * - 13
     - The environment-delay bench timed d from B rising, an input, instead of from Y. Any d
       shorter than the cell's own delay lets A fall before Y has risen, which a four-phase
       environment never does, so the library rows judged the cells outside their protocol.
     - High
     - d is measured from the 50 % crossing of Y to the fall of A. The library rows are judged over
       d ≥ 0, and a negative d is used only to bracket the search for the naive form.
     - The environment-delay benches, which are not built yet. The rule is written in Benches not
       built yet (Environment delay), and each bench has a plan row in the pending list.
