..
   ----------------------------------------------------------------------------------------
   design_review.rst  Findings of the plan's design reviews and their coverage
   ----------------------------------------------------------------------------------------

==============================
uvring design review: findings
==============================

1 Findings
==========

The table holds one row for each finding of the design reviews of the plan: R1 to R14 from the
first review, R15 and R16 from the second review's two cases, R17 and R18 from the review of
the plan's revision 3, R19 to R23 from the review of the block steps, and R24 from the
leakage trial. A serious finding makes a locked figure or a sign-off check wrong or
unreachable, or breaks CI; a minor one costs time or a study claim. "Covered by" names the
test, check or run that covers the finding in full, or says "part" and what is still open, or
"not yet" with the step of the plan's order of work and the key of its row in signoff/pending.
Each row names the run that covers it. The runs of .ci/run on a clean clone pinned to two
cores were made at commits 7287f8d, 17f3fd9 and 1207fea (README, Runs); the last gave
``python3 -m pytest -q tests`` 347 passed with 2 strict xfails and ``signoff run
signoff/uvring.toml`` SIGNOFF OPEN. Tests named for the rings are in tests/test_ring*.py, run
by every ``python3 -m pytest -q tests``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Stage 0 resets to a valid word while the DIMS minterm C2s behind it have no reset; a
       minterm that powers up at 1 sends illegal codes round the ring, which never idles.
     - serious
     - Reset puts every register to the spacer; stage 0 takes the token from a TOKEN pin
       merged into its rails; locked row code_errors, max 0 words.
     - part: the ring writer resets every register (stage 0 from uv_c2r_1 or uv_c2s_1,
       stages 1 to 3 from register bits, one control pin a ring) and merges TOKEN into the
       rails that token 0010 sets; in the event model each ring runs from reset and one
       TOKEN pulse through ten stage-0 words of the map's sequence
       (tests/test_ring.py::test_rings_run_the_map_sequence). Open: code_errors on the
       extracted block with step 6 (brief:bench:ring, uvring:spec:code_errors).
   * - R2
     - worst_stage picked the stage with the longest mean period, but every stage of a closed
       ring has the same period, so the index is noise.
     - serious
     - Sum each neighbouring pair's four-phase loop; tests on traces of a timed ring model.
     - not yet: step 6 (brief:study:worst_stage).
   * - R3
     - The 2-core budget filled the 60-minute CI limit with no installs, datasheets or N sweep.
     - serious
     - CI at most 45 min on 2 cores with installs; each stage measured on 2 cores; the sweep
       outside CI.
     - part: .ci/run and ``make check`` print each stage's wall time; 1,068 s in all on 2
       cores at 1207fea, the characterisation 459 s and the block 197 s of it (README, Runs).
       Open: the ring bench's stage with step 6 (brief:budget:stages).
   * - R4
     - Ring leakage had no reachable held state, one VDD served three rings, and the ring bench
       printed neither rto_cycle_ratio nor idle leakage.
     - serious
     - Stage leakage from bench ``stage`` on extracted cells held idle or full; bench ``ring``
       prints every locked ring figure.
     - not yet: step 6 (brief:bench:ring) and step 7 (brief:bench:leak, brief:bench:stage);
       the leakage rows are stretch rows, reported in doc/study.rst (brief:study:report).
   * - R5
     - Pending rows for stretch rows fail, and the area goals of undrawn cells failed from the
       first step with no row to cover them.
     - serious
     - Failing items under signoff's keys, unbuilt parts under brief:, no stretch row listed.
     - covered: ``signoff run`` in CI with signoff/pending (11 rows under signoff's keys, the
       rest under brief:, no stretch row); ``make check`` prints the list.
   * - R6
     - The flow's eliminate_dead_logic deletes a cell whose output reaches no port, and the
       routed check then fails.
     - serious
     - Every output reaches a port or a ring net; ring instances dont_touch; a census test.
     - covered: every cell output reaches a port or a ring net (the writer's check,
       tests/test_ring.py); flow/ring/dont_touch.tcl marks nets and instances before
       eliminate_dead_logic; ``make block`` compares 6_final.v with the written netlist
       (equal, fill aside) and signoff's routed check passes uses of all five cells (README,
       section 7).
   * - R7
     - Views derived from a just-rebuilt Liberty differ when Liberty moves by 1% on another
       machine, and [[rebuilt]] fails; an unpinned klayout redraws PNGs.
     - serious
     - Derive them from the committed lib/\*.lib; PNGs outside [[rebuilt]]; klayout pinned.
     - part: specify delays written from the committed lib/uvring_tt.lib and held to its
       table entries by tests/test_specify.py; [[rebuilt]] on cdl, lef, verilog and lib (1%);
       klayout==0.30.8 in pyproject.toml. Open: datasheets and PNGs with step 7
       (brief:view:datasheets).
   * - R8
     - The kit's .spiceinit reads $PDK, another kit on this machine, so with an empty HOME no
       deck loads the sg13_lv models.
     - serious
     - A .spiceinit in each run folder with $PDK_ROOT/ihp-sg13g2 paths; a run without models
       fails.
     - covered: tests/test_charz_runner.py (models load with PDK=nokit and an empty HOME; a
       missing osdi file, an unknown model, a missing output and a $PDK_ROOT without the kit
       fail).
   * - R9
     - Characterisation on 5 x 5 grids at 2 corners takes 40 to 60 min on 2 cores against 18
       min planned.
     - serious
     - 3 x 5 grid; constraints as scalars; ``legal`` on dual-rail pairs; jobs split; cost
       measured on 2 cores.
     - covered: one ngspice run an arc over the 3 x 5 grid, constraints as scalars at 33 ps,
       one pool split by cell, corner and arc group, ``legal`` on the register bits; the
       characterisation stage takes 459 s for the five central cells on 2 cores (README,
       Runs).
   * - R10
     - The van Berkel network needs two Activ strips (9 sites) against uv_c2_1's 8-site goal;
       other goals lay below their column counts.
     - serious
     - uv_c2_1 in Sutherland form on one strip; van Berkel as uv_c2vbk_1; goals from column
       counts; each cell's Euler path and width written before drawing.
     - part: Euler path and predicted width in each drawn cell's file; signoff goals pass for
       uv_c2_1 (8 sites), uv_c2r_1 and uv_c2s_1 (9 sites against 10), uv_drreg_r_1 (18
       against 19) and uv_drreg_s_1 (19 against 19). Open: the six later cells
       (uvring:goals:CELL.area_um2, brief:cell:CELL).
   * - R11
     - The make order routed twice, and a fault built with plain make re-characterised and
       re-routed in each copy.
     - serious
     - Cells, then Liberty, then one flow run; each fault rebuilds only its cell's views.
     - covered: ``make check`` runs cells, the rings, the characterisation and Liberty, then
       one flow run of the block (which reads only committed views and the GDS), then
       signoff; faults node_x_cut and c2s_wakes_at_0 rebuild one cell's views each.
   * - R12
     - The kit's default fan-out limit of 8 makes the flow buffer the twin ring's acknowledge
       nets but not the custom rings', biasing the speed-up.
     - serious
     - Ring instances and nets dont_touch; one explicit fan-out in every ring; census test.
     - covered: one fan-out rule for the acknowledge inverters in every ring
       (tests/test_ring.py); nets and instances dont_touch, ports not buffered and the repair
       steps skipped (flow/ring/config.mk); ``make block`` fails unless 6_final.v holds the
       written instances (census, tests of a removed, added and resized instance in
       tests/test_ring.py).
   * - R13
     - Each step of the order of work held five to ten three-hour items.
     - minor
     - Steps split into three-hour items.
     - part: each issue filed so far holds one step (steps 1 to 4).
   * - R14
     - The ring bench on a three-ring block takes 15 to 50 min a corner on 2 cores, past the
       30-minute limit of a bench run at ss.
     - serious
     - Measure on 2 cores; state step, window and minutes; count edges; N = 3 or 4; else one
       hardened block a ring.
     - not yet: step 6 (brief:bench:ring, brief:budget:stages).
   * - R15
     - The DIMS map q_i XOR q_(i+1 mod 4) is nilpotent: every token reaches 0000 within four
       links, so code_errors compares 0000 with 0000 (section 2).
     - serious
     - Map out_i = q_i XOR q_(i+1) for i = 0, 1, 2 and out_3 = q_0 from token 0010; the bench
       fails unless both rails of every stage-0 bit switch; a unit test of the map.
     - part: the writer's map check refuses the nilpotent map and a stage count that is a
       multiple of 5, and at N = 4 every stage-0 bit takes both values in revolutions 3 to 7
       (tests/test_ring.py); the gate-level bench fails unless every rail of every stage-0 bit
       switches in those revolutions (``make gatesim``, tests/test_ring_gatesim.py). Open: the
       ring bench on the extracted block, step 6 (brief:ring:xor_map).
   * - R16
     - worst_stage summed edge-to-edge latencies, which telescope to one ring period for every
       pair and charge a slow stage to its neighbours (section 2).
     - serious
     - Each gate's delay from its last-arriving input, path delays to register inputs, the
       local loop of each pair; tests with a slow stage first, last and two stages ahead.
     - not yet: step 6 (brief:study:worst_stage).
   * - R17
     - No N runs at the stage loop 2(f + b), a weighted mean of the token and bubble trips; at
       N = 3 the minterm C2s are off the limiting cycle.
     - minor
     - N = 4; the study states the regime; a sweep of period, token trip, bubble trip and
       largest loop for N = 3, 4, 6, 7.
     - part: the writer builds N = 4 (uvring/ring/rings.py) and its map check accepts
       N = 3, 4, 6 and 7 with five stage-0 words each (tests/test_ring.py). Open: the sweep,
       step 6, outside CI (brief:study:n_sweep).
   * - R18
     - The three ring periods had no hand check, so a bench timing the wrong edges (a factor
       of 2) would pass, and worst_stage could name a pair off the limiting cycle.
     - serious
     - worst_stage also returns the limiting cycle and its class; each ring period checked
       against the Liberty sum of that cycle.
     - not yet: step 6 (brief:study:worst_stage, brief:study:period_check).
   * - R19
     - Characterisation of the five central cells took 1,114 s on 2 cores, the register bits
       1,590 s of 1,833 s of ngspice time; the six later cells, the block and the ring bench
       would push CI past 45 min.
     - serious
     - The five within 8 min on 2 cores before the six later cells: copies in one transient,
       searches narrowed by a sweep, side states dropped only where a run shows them equal.
     - covered: ``make charz lib`` alone took 479.4 s on 2 cores at 3e00d2e and the
       characterisation stage 459 s in the 2-core CI run at 1207fea, with the register bits'
       mirrored arcs checked at one point each, narrowed searches and a 10 ps step; every
       Liberty entry within 0.71% of the one before except the removal and pulse-width
       entries listed with their cause (README, sections 3 and Runs).
   * - R20
     - The gate-level SDF holds a zero delay on every edge OpenSTA does not time (a cut edge,
       a loop-breaking edge, an edge reached only through one), so the period and the
       twin/custom ratio come out short.
     - serious
     - The bench's SDF holds each cell arc's Liberty delay at its load; a test fails on a
       zero or missing IOPATH of a cell arc.
     - covered: the bench writes its SDF from the Liberty tables at each instance's load
       (uvring/ring/sdf.py), one unconditional IOPATH a pin pair because Icarus ignores COND;
       it fails when a cell arc has no IOPATH or a zero one, and its delays are compared with
       OpenSTA's at the 1,041 arcs that OpenSTA times (tests/test_ring_gatesim.py).
   * - R21
     - A missing SDF or an unmatched path only warns, and a ring that stops leaves vvp at exit
       0 with no count reached, so the gate-level bench could pass on both.
     - serious
     - Pass only on the last line after every count; fail on any SDF warning or error, a
       simulated-time limit and a period outside a factor of 2 of the Liberty sum.
     - covered: the bench passes only when its last line reports every count reached, and
       fails on an SDF message, the simulated-time limit, a stopped ring, a word that is no
       code word or breaks the map's sequence, a rail that never switches and a period
       outside a factor of 2 of the Liberty cycle; each case has a test, and the planted fault
       xor_rails_swapped fails it (tests/test_ring_gatesim.py, ``make gatesim``).
   * - R22
     - "Every loop cut once" cannot hold at N = 4: the four pair loops need a cut each, and
       the forward and acknowledge rings would then be cut more than once.
     - minor
     - Every loop cut at least once at named pins, each with its reason, the set kept small;
       OpenSTA reports no loop and disables no edge for the reason loop.
     - part: flow/ring/uv_ringtop.sdc cuts at named pins in four groups, each with its
       reason, and the timing graph less those edges is acyclic at tt and ss on the written
       netlist and on 6_final.v (uvring/ring/loops.py, tests/test_ring_loops.py, ``make
       block``). Open: OpenSTA 3.1.0 levelizes without the SDC's disabled edges, so it still
       reports 456 loops; that test is a strict xfail (brief:check:sta_loops).
   * - R23
     - The fallback of a hardened block a ring adds three flow runs of about five minutes
       each, bringing CI near 59 min.
     - serious
     - The block stays one flow run and the bench is cut instead; the flow measured on 2
       cores, make overhead apart from tool time.
     - covered: the block is one flow run in ``make check``, after the characterisation;
       alone on 2 cores it took 225 s, the tools 176.5 s and make and the checks after the
       flow 48 s (commit bcb01fe, ``taskset -c 0,1 make block JOBS=2``); 197 s in the 2-core
       CI run at 1207fea (README, Runs).
   * - R24
     - A hold judged by two agreeing windows passed a 40 us hold of uv_c2_1 at 11 (tt) still
       5% low; ngspice's default abstol is as large as the currents; a .nodeset on Q alone let
       a register bit settle in the wrong state at ss.
     - serious
     - Operating points with .nodeset on every output and node X and a small abstol,
       checked once against 1 ms holds reached by real edges.
     - not yet: step 7 (brief:bench:leak, brief:bench:stage).


2 Cases from the second review
==============================

2.1 The XOR map empties every token (R15)
-----------------------------------------

The map of revision 2 sends q to q_i XOR q_(i+1 mod 4), which is I + S over GF(2) with S the
rotation, and (I + S)^4 = I + S^4 = 0. From 1000 a token runs 1001, 1010, 1111, 0000 and stays
at 0000, and every one of the 16 words reaches 0000 within four links. With N of 3 or more and
two revolutions dropped, every measured word is 0000 and no QT rail switches.

The map of revision 3, out_i = q_i XOR q_(i+1) for i = 0, 1, 2 and out_3 = q_0 (words written
q_0 q_1 q_2 q_3), is a bijection of order 5. From token 0010 it runs 0010, 0110, 1010, 1111,
0001 and back to 0010. Stage 0 sees the map raised to the power N once a revolution, so in
revolutions 3 to 7 it sees five different words at N = 3, 4, 6 and 7 (at N = 4: 1010, 0110,
0010, 0001, 1111), and every bit takes both values. At N = 5 it sees 0010 in every revolution,
which is why N must not be a multiple of 5. These figures, and the four links of the revision 2
map, come from enumerating both maps in Python over all 16 words.

2.2 worst_stage sums waiting time (R16)
---------------------------------------

Let t1 be the time at which register k takes data, t2 the time at which register k+1 takes it,
t3 and t4 the times at which they return to the spacer, and t5 the time at which register k
takes the next data. The four latencies sum to (t2 - t1) + (t3 - t2) + (t4 - t3) + (t5 - t4) =
t5 - t1, which is one ring period for every pair. Register k+1 switches at the later of its data
and its enable plus its own delay, so t2 - t1 holds its wait for stage k+2. The fix measures each
gate's delay from its last-arriving input and adds the path delays to the register inputs, which
leaves waiting time out.
