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
the plan's revision 3, R19 to R23 from the review of the block steps, R24 from the
leakage trial, and R25 to R31 from the review of steps 6 to 8. A serious finding makes a
locked figure or a sign-off check wrong or unreachable, or breaks CI; a minor one costs time
or a study claim. "Covered by" names the
test, check or run that covers the finding in full, or says "part" and what is still open, or
"not yet" with the step of the plan's order of work and the key of its row in signoff/pending.
Each row names the run that covers it. The runs of .ci/run on a clean clone pinned to two
cores were made at commits 7287f8d, 17f3fd9, 1207fea and 020f0a3 (README, Runs); the last gave
``python3 -m pytest -q tests`` 656 passed with 6 strict xfails and ``signoff run
signoff/uvring.toml`` SIGNOFF OPEN in 1,573 s. Tests named for the rings are in
tests/test_ring*.py and tests/test_study*.py, run by every ``python3 -m pytest -q tests``.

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
     - covered: the ring writer resets every register (stage 0 from uv_c2r_1 or uv_c2s_1,
       stages 1 to 3 from register bits) and merges TOKEN into the rails of token 0010; the event
       model runs each ring through ten stage-0 words (tests/test_ring.py); the ring bench on the
       extracted block counts code_errors over 30 words of revolutions 3 to 7 in each ring and gives
       0 at tt and ss (signoff run at 72ecd1c; over all five rings in the 2-core CI run at
       020f0a3).
   * - R2
     - worst_stage picked the stage with the longest mean period, but every stage of a closed
       ring has the same period, so the index is noise.
     - serious
     - Sum each neighbouring pair's four-phase loop; tests on traces of a timed ring model.
     - covered: uvring/study/cycle.py sums each neighbouring pair's local four-phase loop;
       tests/test_study_cycle.py::test_slow_stage_first_and_last puts the slow stage first, in
       the middle and last and finds the same pair, and the bubble-, token- and pair-limited
       tests name the class; make gatesim prints each ring's worst pair from the gate-level
       trace in every CI run.
   * - R3
     - The 2-core budget filled the 60-minute CI limit with no installs, datasheets or N sweep.
     - serious
     - CI at most 45 min on 2 cores with installs; each stage measured on 2 cores; the sweep
       outside CI.
     - covered so far: .ci/run and ``make check`` print each stage's wall time; 1,573 s in all
       on 2 cores at 020f0a3 with seven cells, the ring bench on the five-ring block and the
       leak, stage and cycle benches (pytest 204 s, characterisation 622 s, block 110 s,
       signoff 623 s; README, Runs); the N sweep and the study run outside CI.
   * - R4
     - Ring leakage had no reachable held state, one VDD served three rings, and the ring bench
       printed neither rto_cycle_ratio nor idle leakage.
     - serious
     - Stage leakage from bench ``stage`` on extracted cells held idle or full; bench ``ring``
       prints every locked ring figure.
     - covered: benches leak, stage and cycle in signoff run print the six locked stretch
       figures at tt and ss (stage 2 of each ring held idle and full, one four-phase cycle),
       with tests on known circuits (tests/test_study_power.py, tests/test_study_stage.py) and
       cross-checks of the rtz stage against the Liberty sums (doc/study.rst sections 8 and 9);
       the ring bench on the extracted block prints every locked ring figure, rto_cycle_ratio
       among them (README section 9).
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
     - covered: specify delays and the datasheets (uvring/datasheet.py, make datasheets) are
       written from the committed lib/\*.lib and the committed kit-gate reports; [[rebuilt]]
       holds cdl, lef, verilog, the datasheet pages (to the letter) and lib (1%); the pictures
       stay out of [[rebuilt]]; klayout==0.30.8 (tests/test_specify.py,
       tests/test_datasheet.py).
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
       against 19), uv_drreg_s_1 (19 against 19), and uv_c3r_1 and uv_c3s_1 (11 sites against
       12). Open: the four later cells (uvring:goals:CELL.area_um2, brief:cell:CELL).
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
     - covered: one load rule for the acknowledge inverters in every ring
       (tests/test_ring.py::test_acknowledge_inverters_follow_the_load_rule); nets and
       instances dont_touch before eliminate_dead_logic, which is what keeps the netlist while
       the flow's repair_timing, repair_design and remove_buffers still run
       (flow/ring/config.mk; a run without the hook buffered 20 fan-out violations and the
       census stopped make on 56 added sg13g2_buf_1); make block fails unless 6_final.v holds
       the written instances.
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
     - covered: the ring bench on the extracted block steps at most 50 ps and stops 1 ns after
       every ring's eighth spacer completion (35.0 ns at tt, 53.1 ns at ss); one thread a corner took
       304 s at tt and 364 s at ss with 676 MB each, and the whole signoff run 502 s on 2 cores
       (taskset -c 6,7 signoff run signoff/uvring.toml at 72ecd1c); a 5 ps run at tt gives periods
       1.4% to 2.5% shorter (make bench-fine, README section 9). On the five-ring block it stopped
       at 33.0 ns (tt) and 49.1 ns (ss), within the 623 s of the 2-core signoff run at 020f0a3.
   * - R15
     - The DIMS map q_i XOR q_(i+1 mod 4) is nilpotent: every token reaches 0000 within four
       links, so code_errors compares 0000 with 0000 (section 2).
     - serious
     - Map out_i = q_i XOR q_(i+1) for i = 0, 1, 2 and out_3 = q_0 from token 0010; the bench
       fails unless both rails of every stage-0 bit switch; a unit test of the map.
     - covered: the writer's map check refuses the nilpotent map and a stage count that is a
       multiple of 5 (tests/test_ring.py); the gate-level bench and the ring bench on the extracted
       block fail unless both rails of every stage-0 bit switch in revolutions 3 to 7 (silent_rails 0
       of 24 at tt and ss, signoff run at 72ecd1c).
   * - R16
     - worst_stage summed edge-to-edge latencies, which telescope to one ring period for every
       pair and charge a slow stage to its neighbours (section 2).
     - serious
     - Each gate's delay from its last-arriving input, path delays to register inputs, the
       local loop of each pair; tests with a slow stage first, last and two stages ahead.
     - covered: each gate's delay from its last-arriving input, with each edge checked against
       its cell's function; tests/test_study_cycle.py::test_slow_stage_two_ahead_is_not_charged
       and the traced delays against the SDF (test_traced_delays_against_the_sdf).
   * - R17
     - No N runs at the stage loop 2(f + b), a weighted mean of the token and bubble trips; at
       N = 3 the minterm C2s are off the limiting cycle.
     - minor
     - N = 4; the study states the regime; a sweep of period, token trip, bubble trip and
       largest loop for N = 3, 4, 6, 7.
     - part: N = 4 in the writer; make sweep (N = 3, 4, 6, 7 at gate level) reports period,
       token trip, bubble trip and largest pair loop (doc/study.rst section 5): bubble-limited
       at N = 3 and 4, token-limited at 6 and 7, the minterm C2s off the limiting cycle at 3
       and 4. Open: the same at transistor level (brief:study:extracted).
   * - R18
     - The three ring periods had no hand check, so a bench timing the wrong edges (a factor
       of 2) would pass, and worst_stage could name a pair off the limiting cycle.
     - serious
     - worst_stage also returns the limiting cycle and its class; each ring period checked
       against the Liberty sum of that cycle.
     - part: worst_stage returns the limiting cycle and its class; make gatesim fails unless
       the limiting cycle gives the period of the first repeating window within one trace step
       and the trace gives the bench's period (tests/test_study_cycle.py,
       tests/test_ring_gatesim.py); the gate-level period's hand check in README section 8.
       Open: the extracted periods against the Liberty sum of their limiting cycles
       (brief:study:period_check).
   * - R19
     - Characterisation of the five central cells took 1,114 s on 2 cores, the register bits
       1,590 s of 1,833 s of ngspice time; the six later cells, the block and the ring bench
       would push CI past 45 min.
     - serious
     - The five within 8 min on 2 cores before the six later cells: copies in one transient,
       searches narrowed by a sweep, side states dropped only where a run shows them equal.
     - covered for the five central cells: ``make charz lib`` alone took 446 s on 2 cores at
       52963f6 with each data arc from two histories (README, Runs). With the two three-input
       cells it took 750 s at 3243c91, within the 15 min of the plan for the characterisation
       stage; each step 8 issue measures it again (R27).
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
     - part: flow/ring/uv_ringtop.sdc cuts at named pins in seven lines of three groups, each
       with its reason; each line and each pattern of the two-pattern line, removed alone,
       leaves a loop, and the timing graph less the cuts is acyclic at tt and ss on the written
       netlist and on 6_final.v (tests/test_ring_loops.py, make block). Open: OpenSTA 3.1.0
       levelizes without the SDC's disabled edges and still reports 456 loops; that test is a
       strict xfail (brief:check:sta_loops).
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
     - covered: every held state of the benches leak, stage and cycle is an operating point
       with .nodeset on every output and X net (every net in the stage decks) and abstol 1e-16
       A; python3 -m uvring.study.leak hold reached each state by real edges and held it 1 ms
       in widening windows, and every operating point agreed within 0.0001% (doc/study.rst
       section 8.2), with tests of its bounds just inside and past.
   * - R25
     - The writer sized acknowledge inverters by a count of register pins, so each inv_1 drove
       30.7 fF of EN pins and 17 to 21 fF of wire while the inv_2 drove 28 fF, on every ring's
       limiting cycle.
     - serious
     - Size each by the capacitance it drives, one rule in every ring.
     - covered: uvring/ring/rings.py picks among sg13g2_inv_1, inv_2 and inv_4 the shortest
       completion-root-plus-inverter step from the typical Liberty at the net's pin load and a
       stated wire allowance; tests/test_ring.py holds each choice just past its boundary in both
       orders, a tie, a missing Liberty entry and the step by hand; every ring now has four
       sg13g2_inv_4 (README section 6, make ring at ba21d50).
   * - R26
     - From step 6a the block's logic stand-in is the ring bench, so a fault that must fail logic
       would run the bench again at both corners for every such fault.
     - serious
     - Each logic fault names its cell (fails = "logic:CELL/\*").
     - covered: c2s_wakes_at_0 has fails = "logic:uv_c2s_1/\*" and is caught by
       logic:uv_c2s_1/tt/liberty/Q; the faults check took 20 s to 21 s and ran no ring bench, and a
       whole signoff run pays for the bench once, in spec, whose runs logic reads (signoff run at
       72ecd1c and c10ba5c; the faults check took 27 s in the 2-core CI run at 020f0a3).
   * - R27
     - The stage budgets summed to 48 min, the bench's fallback of separate runs costs about twice
       one run, and six more cells were guessed at 200 s.
     - serious
     - Budgets sum to 45 min with 18 for signoff; the bench is cut by window and step only; each
       step 8 issue measures CI on 2 cores.
     - part: .ci/run on a clean clone pinned to 2 cores took 1,277 s at f119825 (ring bench on
       three rings) and 1,573 s at 020f0a3 (seven cells, five rings, signoff 623 s of it), so
       the bench needed no cut (README, Runs). Open: each later step 8 issue measures CI on 2
       cores again.
   * - R28
     - uv_c2_2 on the acknowledge fan-out cannot drive EN, and a C3 in the completion tree would
       sit on the limiting cycle with no kit-gate twin, so the speed-ups would stop measuring the
       same rings.
     - serious
     - The three measured rings stay as step 6a builds them; later cells go into rings of their
       own.
     - covered for step 8a: the three measured rings keep their instances (rings.MEASURED), and
       uv_c3r_1 and uv_c3s_1 complete the stages of two rings of their own (rtz3, rto3), which
       the ring bench counts for code errors and silent rails (0 at tt and ss in the CI run at
       020f0a3). Open: the rings of the step 8b and 8c cells (brief:cell:CELL).
   * - R29
     - keeper_margin judged one fight at node X, while the NMOS keeper is 1.5 to 1.8 times the
       stronger, so the rising fight could fail while the bench reported 10%.
     - serious
     - The figure is the lesser of the two fights at each corner, each with a hand ratio.
     - not yet: step 8b (brief:bench:keeper, uvring:spec:keeper_margin).
   * - R30
     - The ring bench's counting and the leak, stage and keeper measurements had no tests; a
       trial deck printed code_errors = 0 with every twin measure failed.
     - serious
     - Replayed stage-0 traces through the bench's counting; the other benches on a small known
       circuit.
     - part: tests/test_ring_bench.py replays stage-0 traces from PWL sources through the ring
       bench's own pause loop and measure and let lines (a bad word, a silent rail, a ring that stops
       after six revolutions and a missing trace each fail, a good trace gives its periods);
       tests/test_study_power.py and tests/test_study_stage.py hold the leak, stage and cycle
       measurements on known circuits. Open: the keeper bench, step 8b (brief:bench:keeper).
   * - R31
     - Data arcs were slower after a long hold than the Liberty stated (tt uv_c2s_1 B->Q rise at
       66 ps, 10 fF: 173.15 ps stated, 177.2 ps from the operating point).
     - serious
     - Each data arc the worse of a short hold and the operating point.
     - covered: every side state of every arc runs from its setup vectors and from its held
       state's DC operating point, and each entry takes the worse (README section 3);
       tests/test_charz_history.py measures the three points with a bench written apart from
       uvring.charz and holds the Liberty within 1% below and 3% above it (it failed on the
       Liberty of d91221e); lib/ from make charz lib at 52963f6.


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
