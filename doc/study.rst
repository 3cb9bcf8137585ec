..
   ----------------------------------------------------------------------------------------
   study.rst  Ring cycles, static power and energy per cycle
   ----------------------------------------------------------------------------------------

=============================================
uvring study: ring cycles, leakage and energy
=============================================

1 Scope and runs
================

This report covers three of the five rings of uv_ringtop (rtz, rto and the kit-gate twin) at
gate level: their periods, the cycle that limits each period, the worst pair of neighbouring
stages, the part of each gate class in the forward delay f and the backward delay b, and the
periods for N = 3, 4, 6 and 7. The two rings of 3-bit stages (rtz3 and rto3) are outside the
study, and ``make gatesim`` prints only their periods and Liberty cycles. The periods after
extraction are not yet measured; they stand in signoff/pending (brief:study:extracted,
brief:study:period_check). Sections 8 and 9 give static power and energy from the runs that
they name.

Every figure of sections 1 to 7 comes from one of two runs at the typical corner on one core
shared with a CI run: gatesim at commit 7322c7f and sweep at commit e4293d3. Both use the gate-level bench of README section 8:
Icarus Verilog with an SDF of Liberty delays at each instance's pin load, no wires. At that
commit every acknowledge inverter is sg13g2_inv_4, and each arc entry of lib/uvring_tt.lib is
the worse of the setup and held histories.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - wall time
     - what it gives
   * - gatesim
     - ``taskset -c 7 make gatesim``
     - 3.2 s
     - N = 4, revolutions 3 to 7 and the settled window (the CI bench)
   * - sweep
     - ``taskset -c 7 make sweep``
     - 35 s
     - N = 3, 4, 6 and 7, each ring run to 20 data completions, revolutions 3 to 7 and 14 to 18

The sweep builds the three measured rings only, because the map of the rings of 3-bit stages
has order 7 and the writer refuses N = 7 for them. Its figures at N = 3, 4 and 6 are those of
the same command at commit 7322c7f limited to those N.

2 Method
========

The bench dumps every net of uv_ringtop into trace.vcd, which is read with pyvcd.
uvring.study.cycle.worst_stage takes the ring's cells and their roles from the ring writer
(register, minterm C2, DIMS gate, token gate, validity gate, tree C2, acknowledge inverter). The
twin's cells are taken whole, each kit-gate form as one cell with the outer nets of the uv cell
it replaces.

Each level change of a cell output is an event. Its delay is measured from the last-arriving
input that moved towards the new level since the output last moved, and it is linked to every
such input. The change must be the cell's function of its pins at that input, or the trace is
refused. A register output reached through a data pin is the end of a forward arc (stage k to
k + 1); one reached through its EN pin is the end of a backward arc (stage k + 1 to k).

The cycle classes are closed walks through these links, each restricted to its arcs:

.. list-table::
   :header-rows: 1

   * - class
     - arcs
     - tokens a round
   * - token trip
     - forward arcs of one wave (data or spacer)
     - 1
   * - bubble trip
     - backward arcs of both waves
     - N - 2 over two rounds
   * - pair loop k, k + 1
     - forward arcs from k to k + 1 and backward arcs from k + 1 to k, both waves
     - 1

Each walk runs over five revolutions, the period of the stage-0 word sequence. The longest
walks between the register bits of the start stage form a matrix, and the largest cycle mean of
that matrix is the class's figure. The pair loop of k and k + 1 is the local four-phase loop of
the pair: a register that waits for stage k + 2 is charged its own delay, not the wait. The
limiting cycle is the largest of the token trip (the slower wave), the bubble trip and the pair
loops. A walk over every arc is computed beside it; where that walk is longer by more than two
time steps the limiting cycle is reported as a mixed cycle. A trace in which any walk is longer
than the period of stage 0's data completions is refused as garbled, and so is a trace that ends
before the last wave of the window at any start node.

A cycle mean gives the period only of revolutions that repeat. While the ring is still starting,
the period over a window can differ from every walk over it. In the event model, one minterm C2
into stage 0 made 50 ps slower lengthens revolution 4 alone (3.45 ns against 3.40 ns), and
revolutions 3 to 7 then give 3.410 ns while the limiting cycle is the bubble trip of 3.400 ns
(tests/test_study_cycle.py). The check therefore takes two windows. The bench's window is
revolutions 3 to 7. The settled window is the first window of five revolutions, from revolution
3 on, in which each revolution repeats five revolutions later within one time step of the
trace.

In CI, ``make gatesim`` runs the bench to 18 data completions and prints, for each ring, its
limiting cycle and worst pair over the settled window and the bench's period less the settled
window's period as start-up. The step fails unless both of the following hold, each within one
time step (1 ps) of the trace:

- The trace's period over the bench's window equals the bench's own period.
- The limiting cycle's mean equals the period over the settled window.

It also fails when the trace holds no settled window. In the run gatesim, rtz and rto repeat
from revolution 3. The twin repeats from revolution 6: revolutions 6 to 10 give 3.104 ns, its
limiting cycle, and the bench's window gives 3.106 ns, 2.0 ps of start-up. Read from that run's
trace.vcd with uvring.study.cycle.completions, the twin's revolution 5 lasts 3.120 ns and
revolution 10 lasts 3.110 ns. The edge that makes this difference was not traced.

3 Periods at gate level
=======================

The table gives each ring at N = 4 from the run gatesim. The period is the bench's (revolutions
3 to 7 of stage 0's data completions). The other columns come from the settled window
(revolutions 3 to 7 for rtz and rto, 6 to 10 for the twin). f is the mean forward arc along the
token trips of both waves and b the mean backward arc along the bubble trip.

.. list-table::
   :header-rows: 1

   * - ring
     - period ns
     - limiting cycle
     - its mean ns
     - worst pair
     - its loop ns
     - token trip ns
     - bubble trip ns
     - f ps
     - b ps
   * - rtz
     - 2.053
     - bubble trip
     - 2.053
     - 3-0
     - 1.844
     - 1.506
     - 2.053
     - 352
     - 513
   * - rto
     - 2.085
     - bubble trip
     - 2.085
     - 3-0
     - 1.890
     - 1.532
     - 2.085
     - 367
     - 521
   * - twin
     - 3.106
     - bubble trip
     - 3.104
     - 3-0
     - 2.728
     - 2.256
     - 3.104
     - 527
     - 776

All three rings are bubble-limited. The period is the bubble trip 2N b / (N - 2), which is
4 b at N = 4. The limiting cycle holds the validity gates, the tree C2s, the acknowledge
inverters and the register EN arcs. The minterm C2s, the DIMS gates and the register data arcs
are off it. The worst pair is the one into stage 0 in every ring, the only pair whose forward
arc holds a token gate as well. The worst pair's loop is 90% (rtz), 91% (rto) and 88% (twin)
of the limiting cycle, so no pair loop limits the rings.

At gate level twin / rtz is 1.513 and twin / rto 1.490 (bench periods, as ``make gatesim``
prints them). The periods after extraction are not measured yet (brief:study:extracted).

4 Gate classes in f and b
=========================

The tables give the delay of each gate class along one forward arc (f, from the token trips)
and one backward arc (b, from the bubble trip) at N = 4, in ps and as a part of the arc, from
the run sweep over revolutions 14 to 18.

.. list-table::
   :header-rows: 1

   * - ring
     - arc
     - minterm C2
     - DIMS gate
     - token gate
     - register data arc
     - total
   * - rtz
     - f
     - 106.2 (30%)
     - 82.2 (23%)
     - 14.5 (4%)
     - 148.7 (42%)
     - 351.6
   * - rto
     - f
     - 107.6 (29%)
     - 74.7 (20%)
     - 14.0 (4%)
     - 170.5 (46%)
     - 366.9
   * - twin
     - f
     - 160.0 (30%)
     - 106.2 (20%)
     - 16.2 (3%)
     - 244.5 (46%)
     - 527.0

.. list-table::
   :header-rows: 1

   * - ring
     - arc
     - validity gate
     - tree C2
     - acknowledge inverter
     - register EN arc
     - total
   * - rtz
     - b
     - 104.0 (20%)
     - 210.5 (41%)
     - 50.0 (10%)
     - 148.9 (29%)
     - 513.4
   * - rto
     - b
     - 95.0 (18%)
     - 210.0 (40%)
     - 45.0 (9%)
     - 171.2 (33%)
     - 521.2
   * - twin
     - b
     - 154.0 (20%)
     - 292.0 (38%)
     - 85.0 (11%)
     - 245.0 (32%)
     - 776.0

The token gate appears once a revolution, so its part of a mean arc is small. The tree C2 entry
holds two C2s in series and is the largest class of b in every ring. The validity gate
(sg13g2_or2_1 in rtz and the twin, sg13g2_and2_1 in rto) and the acknowledge inverter
(sg13g2_inv_4) are kit cells. In the twin they are slower because they drive the larger input
capacitance of its kit-gate forms. Set against the twin along b, the custom rings gain least in
the tree C2 (292.0 / 210.5 = 1.39 in rtz) and most in the acknowledge inverter (1.70) and the
register EN arc (1.65).

5 N sweep at gate level
=======================

The table gives each ring for N = 3, 4, 6 and 7 from the run sweep. The bench period covers
revolutions 3 to 7, as in CI. The other columns come from worst_stage over revolutions 14 to
18. The Liberty cycle is the bench's own first estimate from the SDF's longest paths (README
section 8).

.. list-table::
   :header-rows: 1

   * - N
     - ring
     - bench period ns
     - period 14-18 ns
     - limiting cycle
     - token trip ns
     - bubble trip ns
     - largest pair loop ns
     - Liberty cycle ns
   * - 3
     - rtz
     - 3.078
     - 3.078
     - bubble trip
     - 1.147
     - 3.078
     - 1.843 (2-0)
     - 3.087
   * - 3
     - rto
     - 3.123
     - 3.123
     - bubble trip
     - 1.167
     - 3.123
     - 1.885 (2-0)
     - 3.156
   * - 3
     - twin
     - 4.656
     - 4.656
     - bubble trip
     - 1.704
     - 4.656
     - 2.732 (2-0)
     - 4.795
   * - 4
     - rtz
     - 2.053
     - 2.053
     - bubble trip
     - 1.506
     - 2.053
     - 1.843 (3-0)
     - 2.058
   * - 4
     - rto
     - 2.085
     - 2.085
     - bubble trip
     - 1.532
     - 2.085
     - 1.890 (3-0)
     - 2.104
   * - 4
     - twin
     - 3.106
     - 3.104
     - bubble trip
     - 2.256
     - 3.104
     - 2.728 (3-0)
     - 3.196
   * - 6
     - rtz
     - 2.142
     - 2.126
     - token trip
     - 2.126
     - 1.519
     - 1.822 (5-0)
     - 2.514
   * - 6
     - rto
     - 2.157
     - 2.142
     - token trip
     - 2.142
     - 1.546
     - 1.864 (5-0)
     - 2.536
   * - 6
     - twin
     - 3.252
     - 3.252
     - token trip
     - 3.252
     - 2.293
     - 2.690 (5-0)
     - 3.618
   * - 7
     - rtz
     - 2.468
     - 2.468
     - token trip
     - 2.468
     - 1.421
     - 1.822 (6-0)
     - 2.933
   * - 7
     - rto
     - 2.497
     - 2.487
     - token trip
     - 2.487
     - 1.440
     - 1.864 (6-0)
     - 2.959
   * - 7
     - twin
     - 3.788
     - 3.788
     - token trip
     - 3.788
     - 2.142
     - 2.688 (6-0)
     - 4.221

The rings are bubble-limited at N = 3 and 4 and token-limited at N = 6 and 7, as the event
model predicts (findings R17). In every row the limiting cycle's mean equals the period over
revolutions 14 to 18 to 1 ps. The bench's window (revolutions 3 to 7) is not yet periodic in
four rows: at N = 6 its period lies 16 ps (0.75%) above that of revolutions 14 to 18 in rtz
and 15 ps (0.70%) in rto, at N = 7 10 ps (0.40%) above in rto, and at N = 4 2 ps above in the
twin (section 2). In the other
rows both windows agree to 1 ps. Of the four N, N = 4 gives the shortest period of every
ring. The ratio
twin / rtz is 1.513, 1.512, 1.530 and 1.535 at N = 3, 4, 6 and 7, and twin / rto 1.491,
1.489, 1.518 and 1.523 (periods of revolutions 14 to 18). The Liberty cycle lies 0.2% to 3.0% above the gate-level
period at N = 3 and 4 and 11.3% to 19.0% above it at N = 6 and 7. It takes the slowest stage's f and
b in every stage, so it is only the first estimate that the bench's factor-of-2 check needs.

6 Toward 1.6 times the twin
===========================

At N = 4 the custom rings would need a period of 3.104 / 1.6 = 1.940 ns with the twin
unchanged (its limiting cycle), 113 ps (5.5%) below rtz's 2.053 ns. The rings are
bubble-limited with a period of 4 b, so b must lose 28.4 ps in rtz (513.4 ps to 485.0 ps) and
36.2 ps in rto (521.2 ps to 485.0 ps). The next cycle, the pair loop 3-0 at 1.843 ns in rtz
and 1.890 ns in rto, stays below 1.940 ns (by 97 ps and 50 ps), so the bubble trip stays the
limiting cycle. Taking the delays of section 4 as additive, any one of the following would be
enough in rtz:

.. list-table::
   :header-rows: 1

   * - gate class
     - delay a backward arc, ps
     - needed, ps
     - faster by
   * - tree C2 (uv_c2_1, two in series)
     - 210.5
     - 182.1
     - 13.5%
   * - register EN arc (uv_drreg_r_1 EN to Q)
     - 148.9
     - 120.5
     - 19.1%
   * - validity gate
     - 104.0
     - 75.6
     - 27.3%
   * - acknowledge inverter
     - 50.0
     - 21.6
     - 56.8%

The tree C2 and the register EN arc are uv cells, so they change the custom rings alone. The
acknowledge inverter and the validity gate are kit cells used by the twin as well. They can be
made faster in the custom rings alone through the capacitance that they drive, which is the EN
pins of uv_drreg_r_1 and the inputs of uv_c2_1. At N = 6 the token trip of the slower wave
limits, and rtz would reach 1.6 times the twin (3.252 / 1.6 = 2.0325 ns) with that trip 93.5 ps
(4.4%) shorter, 15.6 ps on each of its six forward arcs, and the other wave no slower. The
sweep prints the slower wave's trip only.

7 Limits of these figures
=========================

The figures come from a gate-level simulation at tt with no wires. The kit's Verilog models are
written with a time precision of 10 ps, so Icarus rounds the SDF delay of every kit gate to
10 ps. tests/test_study_cycle.py finds each traced kit-gate delay within 7 ps of the SDF's (the
rounding and two time steps of the trace) and each uv-cell delay within 2 ps. Two cells of
rtz's backward arc are kit gates (the validity gate and the acknowledge inverter), so its b can
be off by up to 10 ps, about a third of the 28.4 ps of section 6. Every cell of the twin is
built from kit gates. The extracted block is needed to settle it: ``make study`` runs the ring
bench's deck, with its stimulus and with every ring net written out, on the block that
``signoff extract`` gives, and reads it with worst_stage. It needs the routed block of
``make block``, it has no committed run (brief:study:extracted), and no figure of it is in this
report.

The token starts each ring from stage 0 while stage N - 1 is still enabled: stage N - 1's EN
falls only when stage 0's completion and acknowledge inverter have seen the token. The table
gives the time from that edge to the first data level at a data input of a stage N - 1
register, from the run sweep (below zero, the data comes first).

.. list-table::
   :header-rows: 1

   * - N
     - rtz ps
     - rto ps
     - twin ps
     - first input
   * - 3
     - -29
     - 1
     - -80
     - stage 1's bit 0, false rail (plain wire into stage 2's bit 3)
   * - 4
     - 300
     - 348
     - 470
     - stage 2's bit 0, true rail (plain wire into stage 3's bit 3)
   * - 6
     - 926
     - 1044
     - 1520
     - stage 4's bit 0, false rail (plain wire into stage 5's bit 3)
   * - 7
     - 1249
     - 1392
     - 2060
     - stage 5's bit 0, false rail (plain wire into stage 6's bit 3)

At N = 3 the register bit of stage 2 sees its data input from 80 ps before its EN falls (twin)
to 1 ps after it (rto), which is one time step of the trace. The gate-level models resolve the
race because a C-element model switches as soon as its inputs agree; the transistor-level
outcome is not known. At N = 4 the margin is 300 ps or more.


8 Static power of the two spacer conventions
============================================

8.1 Benches and definitions
---------------------------

Three benches of ``signoff run signoff/uvring.toml`` hold the cells and the ring stages in the
states of each protocol. Their decks (benches/leak.sp, benches/stage.sp, benches/cycle.sp) are
written by uvring/study/leak.py and uvring/study/stage.py, and each bench's post script checks
the levels and prints the figures. signoff supplies the extracted netlists of the uv cells and
of the kit cells (sg13g2_or2_1, sg13g2_and2_1, sg13g2_inv_4 and the twin's gates), the models
and the corner. The benches are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - bench
     - circuit
     - figures
   * - leak
     - one copy of a cell for each held state: uv_c2_1 at inputs and output 00/0 and 11/1
       (RTO-C Table I), uv_c2r_1 holding the 0 spacer and uv_c2s_1 holding the 1 spacer
       (Table II), each register bit holding its spacer and a data word
     - each state's static power, and the ratios leak.c2_ratio, leak.c2rs_ratio,
       leak.reg_ratio and leak.reg_data_ratio (return-to-zero over return-to-one)
   * - stage
     - stage 2 of each ring (rtz, rto and the kit-gate twin), held idle (spacers) and full
       (the data word taken, the enable unchanged)
     - each stage's static power, and stage.idle_ratio and stage.data_ratio
   * - cycle
     - the same stages driven through one four-phase cycle
     - each stage's energy of one cycle, and cycle.rto_over_rtz and cycle.twin_over_rtz
       (section 9)

Each held state is a DC operating point. A node between two off devices settles over about 100
us, so a hold in a transient is not used. .nodeset on every output and on the net that holds its
inverse (X, X_T and X_F inside the uv cells) picks the stored value, and in the stage benches
every net of the stage and its loads is set as well. The post scripts fail when an output lies
more than 10% of VDD from its rail. Every deck sets abstol to 1e-16 A, under the currents
measured. In probe runs outside the benches (uv_c2_1 at 00 and 11 at tt and ss, and the stage
deck at tt), abstol from 1e-12 A to 1e-17 A gave the same powers within 0.001 pW, so ngspice's
default did not bias these operating points. The nets inside a stack carry no .nodeset: once the
outputs and X are picked, their levels follow, and the 1 ms holds of section 8.2 reach the same
points. The register states are those of the kit-gate comparison (README section 5): spacer held
with DT = DF at the spacer, EN at the level that takes data and the control released; data held
with the word DT = 1, DF = 0 (return-to-zero) or DT = 0, DF = 1 (return-to-one) taken.

Static power counts the power delivered by every source of the copy: VDD and each input
source, each as its voltage times its current. This is the Liberty's definition (section 3 of
the README), and the locked rows use it. The power from VDD alone is printed beside it under
the suffix ``_vdd``. In a ring the inputs of a cell are driven by other cells, so the current
into its inputs is drawn from their VDD.

The ratios are stretch rows of the specification, compared and never gated: the four leak rows
and the two stage rows are locked, and signoff/uvring.toml adds two for the bench cycle, because
signoff runs no bench that no row uses. A stretch row that is not measured leaves the verdict
unchanged, so signoff/uvring.toml also bounds one row of each bench as a goal (at least 0, which
a ratio of two positive figures always meets): a bench whose post script fails leaves its row
without a figure, and the goal fails. With the post script of the bench leak replaced by one
that exits with 1 (a probe, not committed), ``signoff run signoff/uvring.toml --only
spec,goals`` at commit d493b2f ended in SIGNOFF FAIL on the goal spec.reg_data_ratio, with the
row reg_data_ratio not measured. The figures of sections 8 and 9 come from ``signoff sim
signoff/uvring.toml BENCH --corner tt`` (and ``--corner ss``) for BENCH leak, stage and cycle at
commit e42e906. ``make check`` runs the same benches inside ``signoff run``.

8.2 Operating points against long holds
---------------------------------------

The operating points were checked once, outside CI, by ``python3 -m uvring.study.leak hold
--corner tt`` (and ``--corner ss``) at commit e5e6695. Each state is reached by real edges,
one input changing each 600 ps from a vector that sets the stored state and with an output
moving on the way, and is then held for 1.024 ms with a time step of at most 1 us and Gear
integration. The mean power from all sources is taken over the windows from 2^k to 2^(k+1) us
after the last edge (k = 0 to 9). The check fails when the last two windows differ by more
than 1%, or when the operating point lies more than 1% from the last window. Each corner took
about 5 s. The table gives the operating point, the last window and the window from 16 to 32 us
in pW, with the largest difference of any window from the last.

.. list-table::
   :header-rows: 1
   :widths: 8 18 14 14 14 14 18

   * - corner
     - state
     - operating point
     - 512 to 1024 us
     - 16 to 32 us
     - last two windows
     - largest difference
   * - tt
     - c2_00
     - 136.27
     - 136.27
     - 135.39
     - 0.0005%
     - +3.0% (1 to 2 us)
   * - tt
     - c2_11
     - 117.97
     - 117.97
     - 112.98
     - 0.0000%
     - -6.2% (2 to 4 us)
   * - tt
     - c2r_spacer
     - 167.31
     - 167.31
     - 165.44
     - 0.0001%
     - +2.3%
   * - tt
     - c2s_spacer
     - 123.28
     - 123.28
     - 116.64
     - 0.0000%
     - -7.6%
   * - tt
     - drreg_r_spacer
     - 330.74
     - 330.74
     - 330.74
     - 0.0000%
     - -2.5%
   * - tt
     - drreg_r_data
     - 359.67
     - 359.67
     - 359.93
     - 0.0000%
     - +4.1%
   * - tt
     - drreg_s_spacer
     - 300.18
     - 300.18
     - 300.18
     - 0.0000%
     - -5.5%
   * - tt
     - drreg_s_data
     - 314.81
     - 314.81
     - 315.65
     - 0.0000%
     - +1.7%
   * - ss
     - c2_00
     - 532.37
     - 532.37
     - 529.25
     - 0.0000%
     - -2.7%
   * - ss
     - c2_11
     - 477.63
     - 477.63
     - 477.63
     - 0.0000%
     - -8.3%
   * - ss
     - c2r_spacer
     - 542.80
     - 542.80
     - 540.64
     - 0.0000%
     - -4.0%
   * - ss
     - c2s_spacer
     - 480.72
     - 480.72
     - 480.72
     - 0.0000%
     - -11.0%
   * - ss
     - drreg_r_spacer
     - 1280.67
     - 1280.67
     - 1280.67
     - 0.0000%
     - -0.7%
   * - ss
     - drreg_r_data
     - 1461.49
     - 1461.49
     - 1461.49
     - 0.0000%
     - +0.1%
   * - ss
     - drreg_s_spacer
     - 1874.64
     - 1874.64
     - 1874.64
     - 0.0000%
     - +0.2%
   * - ss
     - drreg_s_data
     - 1537.31
     - 1537.31
     - 1537.35
     - 0.0000%
     - +1.2%

Every operating point lies within 0.0001% of its 1 ms hold. At tt uv_c2_1 at 11 is still 4.2%
low from 16 to 32 us and reaches its operating point only between 64 and 128 us, so a hold
judged by its own windows alone would have to run well past 100 us.

8.3 The cells
-------------

The table gives the static power of each held state in pW, from VDD alone and from all
sources.

.. list-table::
   :header-rows: 1
   :widths: 20 40 10 10 10 10

   * - state
     - cell and levels
     - tt VDD
     - tt all
     - ss VDD
     - ss all
   * - c2_00
     - uv_c2_1, A = B = 0, Q = 0
     - 136.27
     - 136.27
     - 532.37
     - 532.37
   * - c2_11
     - uv_c2_1, A = B = 1, Q = 1
     - 65.72
     - 117.97
     - 468.53
     - 477.63
   * - c2r_spacer
     - uv_c2r_1, A = B = 0, RESET_B = 1, Q = 0
     - 136.96
     - 167.31
     - 537.67
     - 542.80
   * - c2s_spacer
     - uv_c2s_1, A = B = 1, SET = 0, Q = 1
     - 84.02
     - 123.28
     - 473.81
     - 480.72
   * - drreg_r_spacer
     - uv_drreg_r_1, DT = DF = 0, EN = 1, QT = QF = 0
     - 257.91
     - 330.74
     - 1268.29
     - 1280.67
   * - drreg_r_data
     - uv_drreg_r_1, DT = 1, DF = 0, EN = 1, QT = 1, QF = 0
     - 231.56
     - 359.67
     - 1439.36
     - 1461.49
   * - drreg_s_spacer
     - uv_drreg_s_1, DT = DF = 1, EN = 0, QT = QF = 1
     - 260.64
     - 300.18
     - 1867.65
     - 1874.64
   * - drreg_s_data
     - uv_drreg_s_1, DT = 0, DF = 1, EN = 0, QT = 0, QF = 1
     - 295.04
     - 314.81
     - 1533.82
     - 1537.31

The next table sets the ratios (return-to-zero over return-to-one) beside the papers'
Sutherland C-elements at 65 nm, typical, 25 C and 1 V: RTO-C Tables I and II, and for the
register bits the static power of storing a spacer and valid data in the Sutherland DIMS OR,
XOR and AND blocks of RTO-DIMS Table III. The locked rows ask for at least 2 (at least 0.9
for data).

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 30

   * - figure
     - tt all
     - tt VDD
     - ss all
     - ss VDD
     - papers
   * - leak.c2_ratio
     - 1.155
     - 2.074
     - 1.115
     - 1.136
     - 2.00 (Table I, 61.703 nW over 30.894 nW)
   * - leak.c2rs_ratio
     - 1.357
     - 1.630
     - 1.129
     - 1.135
     - 1.92 (Table II, 60.101 nW over 31.260 nW)
   * - leak.reg_ratio
     - 1.102
     - 0.990
     - 0.683
     - 0.679
     - 1.14 to 1.17 (Table III, storing a spacer)
   * - leak.reg_data_ratio
     - 1.142
     - 0.785
     - 0.951
     - 0.938
     - 0.95 to 0.97 (Table III, storing data)

RTO-C's claim of more than twice the static power with the all-0s spacer holds on SG13G2 only
for uv_c2_1 at tt with the power from VDD alone (2.07). It fails with all sources at tt (1.16),
at ss by either definition (1.12 and 1.14), for uv_c2r_1 against uv_c2s_1 (1.36 and 1.63 at
tt), and for the register bits. The register bits holding data meet the row of at least 0.9
at both corners, and at ss (0.95) they lie within the range of RTO-DIMS Table III, where
return-to-one costs 2% to 10% more over its three C-elements.

The reasons are seen in the currents of the sources at tt. In both states of uv_c2_1 each
input draws about 20 pA of gate current (19.95 pA and 20.44 pA at 00, 21.43 pA and 22.12 pA at
11). At 00 the input devices that conduct are the PMOS of block (0), whose channels sit at VDD
while their gates are held at 0 V, so this current flows from VDD through the gate oxide into
the input drivers: VDD carries 113.56 pA, of which the inputs take 40.39 pA, and the drivers at
0 V deliver no power. At 11 the conducting input devices are the NMOS, whose gates the drivers
hold at VDD, so the gate current is drawn from the drivers and not from VDD: VDD carries
54.76 pA and the inputs 43.55 pA. The power from VDD alone therefore charges the gate current
to the 00 state only, and this gives the ratio of 2.07, while the Liberty's definition
charges it to both states and gives 1.16. Less the inputs' current, VDD's current is 73.17 pA
at 00 and 54.76 pA at 11 (1.34). This remainder holds the channel current of the off devices
and the gate current of the devices inside the cell. By the netlist, the off devices of the
two states are mirror images: a two-high stack in each branch of block (0) (the NMOS pair of A
and B at 00, the PMOS pair at 11) and one device of the output inverter across the full supply
(the PMOS of 1.12 um at 00, the NMOS of 0.74 um at 11), so the stack effect does not favour
one state by construction. At ss (125 C) the channel current grows far more
than the gate current (each input carries 4 pA to 7 pA), and the two states differ by 14%
(VDD) and 11% (all sources). The split of VDD's remainder between the stacks, the output
device and the inner gates was not measured.

The register bits hold their spacer with DT and DF at the spacer and EN at the other level, so
each rail's C-element keeps its state with inputs that differ: each series pair of block (0)
has one device on and one off, and the spacer gains nothing from stacked off devices. At ss the
return-to-one bit holding its spacer draws 1729.3 pA from VDD against 1174.3 pA for the
return-to-zero bit, which gives the ratio 0.68. The devices that carry this current were not
traced.

8.4 The stages
--------------

Each stage bench holds stage 2 of a ring as uvring.ring writes it: four register bits (the
kit-gate register bit in the twin), four validity gates, the completion tree of three C2s, the
acknowledge inverter (sg13g2_inv_4) and the link into stage 3, three DIMS XORs of four minterm
C2s and two OR2 (AND2 in rto) each. The register bits of stages 1 and 3 are its loads (their
EN and their data inputs) on a supply of their own. Their other inputs are held where they
leave those bits still. No wiring between the cells is modelled. The table gives each stage's
static power in pW; the data word is 1010.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - corner
     - stage
     - idle, VDD
     - idle, all
     - full, VDD
     - full, all
   * - tt
     - rtz
     - 4586.2
     - 4877.5
     - 4437.5
     - 4950.0
   * - tt
     - rto
     - 4917.8
     - 5075.9
     - 4956.1
     - 5035.2
   * - tt
     - twin
     - 8032.6
     - 8830.7
     - 8815.1
     - 9863.3
   * - ss
     - rtz
     - 20105.4
     - 20154.9
     - 21594.8
     - 21683.3
   * - ss
     - rto
     - 25023.9
     - 25051.8
     - 23030.3
     - 23044.3
   * - ss
     - twin
     - 35572.1
     - 35717.0
     - 49661.2
     - 49851.6

stage.idle_ratio is 0.961 at tt and 0.805 at ss (all sources; 0.933 and 0.803 from VDD
alone), so a return-to-one stage holding spacers takes more static power than a return-to-zero
one on SG13G2, and the row of at least 2 is missed at both corners. stage.data_ratio is 0.983
at tt and 0.941 at ss (0.895 and 0.938 from VDD alone), which meets its row of at least 0.9
with all sources. RTO-DIMS Table III has storing a spacer 12% to 14% cheaper in
return-to-one (ratios 1.14 to 1.17) and storing data 3% to 5% dearer (0.95 to 0.97) for its
Sutherland DIMS blocks; our stages hold the data result but not the spacer saving. The twin's stage takes
1.81 times the rtz stage's idle power at tt (all sources) and 1.77 times at ss.

The sum of each cell's typical or slow Liberty leakage in its state, grouped by cell, shows
where the return-to-one stage loses. The table gives the sums in pW, from lib/uvring_tt.lib,
lib/uvring_ss.lib and the kit's sg13g2_stdcell Liberty files, at the levels of each state.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 20 16 12 12

   * - corner
     - stage, state
     - 15 uv_c2_1
     - 10 OR2 or AND2
     - 4 register bits
     - inverter
     - sum
   * - tt
     - rtz, idle
     - 2044.0
     - 1455.8
     - 1323.0
     - 174.2
     - 4996.9
   * - tt
     - rto, idle
     - 1769.6
     - 1772.2
     - 1200.7
     - 329.6
     - 5072.2
   * - tt
     - rtz, full
     - 1973.8
     - 1229.7
     - 1438.7
     - 329.6
     - 4971.8
   * - tt
     - rto, full
     - 2092.1
     - 1410.8
     - 1259.2
     - 174.2
     - 4936.3
   * - ss
     - rtz, idle
     - 7985.6
     - 6600.2
     - 5122.7
     - 540.6
     - 20249.1
   * - ss
     - rto, idle
     - 7164.4
     - 8548.7
     - 7498.5
     - 1910.8
     - 25122.4

In the idle stage the return-to-one C2s save 274 pW at tt and 821 pW at ss, but the AND2 gates
holding 11 leak more than the OR2 gates holding 00 (316 pW more at tt, 1948 pW at ss), the
acknowledge inverter holds its input high (its idle output is low in rto), and at ss the
return-to-one register bits take 2376 pW more. These sums were printed by a script run for
this section at commit e42e906 with the helpers of tests/test_study_stage.py; they are not a
committed figure.

Cross-check (tests/test_study_stage.py, printed by the pytest stage of .ci/run on a clean clone
at commit 2fd7ee2, ``taskset -c 0,1``): the rtz stage run outside signoff at tt, with the uv cells extracted by the
test and the kit cells from the kit's SPICE netlist, against the sum of its cells' typical
Liberty leakage in that state. The test fails past 5%.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - state
     - simulated, all sources
     - Liberty sum
     - difference
   * - idle
     - 4945.9 pW
     - 4996.9 pW
     - -1.0%
   * - full
     - 5008.9 pW
     - 4971.8 pW
     - +0.7%

The stage's simulated power also counts the gate current that its outputs supply to the load
bits' inputs, which no Liberty sum of its own cells holds. The run outside signoff gives the
rtz stage 1.4% more idle power than signoff's run, whose kit cells are extracted from their
layout.

9 Energy per cycle
==================

The bench cycle drives each stage of section 8.4 from idle through data (the word 1010 on its
input rails at 200 ps), enable away (2200 ps), spacer (2700 ps) and enable back (4700 ps), to
5200 ps, with 55 ps ramps (33 ps from 20% to 80%) and a time step of at most 10 ps. The data
and the spacer each get 2 ns because the twin's completion at ss reaches 90% of VDD 1.5 ns
after its data. The post script checks the completion, the acknowledge and every register
output at its level before each event and at the end, and requires the completion to cross
50% once into the full state and once back. The energy of one cycle is the integral of VDD's
power from 100 ps to 5200 ps less the idle operating point's VDD power over that window (the
first point of the transient). The full state's VDD power differs from the idle one by up to
40% (the twin at ss, section 8.4), but the whole leakage share is under 0.03% of the energy of
a cycle, so the full state's share is not split out. The input
sources' energy over the window is printed beside it: in a ring it is drawn from the stages
that drive the inputs, whose own energy already holds it as the charge of their loads.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20 20

   * - corner
     - stage
     - energy of one cycle, fJ
     - leakage subtracted, fJ
     - input sources, fJ
     - over rtz
   * - tt
     - rtz
     - 474.18
     - 0.023
     - 17.07
     - 1
   * - tt
     - rto
     - 463.99
     - 0.025
     - 14.40
     - 0.979
   * - tt
     - twin
     - 855.29
     - 0.041
     - 15.86
     - 1.804
   * - ss
     - rtz
     - 377.99
     - 0.103
     - 13.86
     - 1
   * - ss
     - rto
     - 369.98
     - 0.128
     - 11.65
     - 0.979
   * - ss
     - twin
     - 679.48
     - 0.181
     - 13.27
     - 1.798

The return-to-one stage takes 2.1% less energy a cycle than the return-to-zero stage at both
corners, far from the 44% to 48% that RTO-DIMS Table III gives for computing data and spacers
in its Sutherland DIMS blocks. The twin's stage takes 1.80 times the rtz stage's energy.

With N = 4 stages, every stage taken as the measured one, a word that goes once round a ring
takes 4 times the energy of one stage, and the ring's power is that energy over its cycle
time. The cycle times are an input taken from the review run of the bench ring on the
extracted block at tt (cycle_rtz_ns 2.7496, cycle_rto_ns 2.7382, cycle_twin_ns 4.1165); they
are not measured here, and ``python3 -m uvring.study.stage rates FILE`` gives the table again
from a later run's figures (FILE holds the post script's output of the bench cycle). Stage 0
(eight uv_c2r_1 or uv_c2s_1 and the token gates) differs from the measured stage 2, so the
ring figures are estimates. The table is at tt.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - ring
     - one stage, fJ
     - round the ring, fJ
     - cycle time, ns
     - power, uW
   * - rtz
     - 474.2
     - 1896.7
     - 2.7496
     - 689.8
   * - rto
     - 464.0
     - 1855.9
     - 2.7382
     - 677.8
   * - twin
     - 855.3
     - 3421.1
     - 4.1165
     - 831.1

The twin runs 1.50 times slower than rtz and takes 1.80 times its energy a word, so its power
is 1.20 times rtz's. The four stages' leakage (about 20 nW at tt) adds under 0.01% to these
figures.

Cross-check (tests/test_study_stage.py, the same .ci/run at commit 2fd7ee2): the rtz stage run
outside signoff at tt against a hand sum from the typical Liberty. For each output edge of a stage cell in the
cycle, the internal energy of its arc from an input that moved in the same phase is read at
33 ps and the Liberty capacitance of the pins on its net, and each rising net adds those pins'
C VDD^2. Input-pin internal energy is left out: the kit states none, and the uv cells' rise
and fall entries of a pin cancel within 1 fJ. The simulated cycle gives 477.8 fJ (less 0.024
fJ of leakage) against 471.0 fJ from the Liberty (+1.5%); the test fails past 10%. Outside
signoff (``python3 -m uvring.study.stage alone --corner tt --bench cycle``, with the decks of
commit 2fd7ee2)
the rtz stage takes 477.8 fJ, 0.8% more than in signoff's run, and the twin's stage 954.9 fJ,
11.7% more than signoff's 855.3 fJ. Outside signoff the kit cells come from the kit's SPICE
netlist, in signoff from their extracted layout. Read side by side (sg13g2_a21oi_1), the kit's
SPICE netlist gives every device unshared drain and source areas (ad = as = 0.2516 um2 for
each 0.74 um NMOS) and leaves pre_layout at the model's default of 1, under which the model
card of sg13_lv_nmos and sg13_lv_pmos lengthens the gate overlap (lov) by about 9 nm, while
the extracted devices share their diffusions (0.1406 um2 on a shared side), carry
pre_layout=0 and have their wiring capacitance extracted. Which of these makes the 11.7% was
not measured. The same kit netlists serve the kit-gate figures of README section 5.

9.1 Cost of the benches
-----------------------

The table gives each bench's wall time for one corner, one ngspice thread, from ``taskset -c 2
signoff sim signoff/uvring.toml BENCH --corner CORNER`` at commit e42e906, while two other
cores ran .ci/run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - bench
     - tt, s
     - ss, s
     - analyses
   * - leak
     - 4.6
     - 5.5
     - one operating point
   * - stage
     - 38.0
     - 35.4
     - one operating point
   * - cycle
     - 39.8
     - 47.5
     - one transient of 5.2 ns

The three benches at both corners took 183.4 s of wall time in ``taskset -c 2 signoff run
signoff/uvring.toml --only spec,goals`` at commit d493b2f, on one core. Each run's time varies
by up to a third with the load on the machine's other cores (stage at ss took 35.4 s and
52.8 s in two runs of the same deck). In a probe outside signoff (the stage deck with the
kit's whole SPICE netlist, tt), ngspice took 19.6 s to read and expand the netlist, whose
devices are subcircuits with parameter expressions, and 25.1 s for the operating point (45
iterations), nearly all of it in evaluating the devices.

In .ci/run on a clean clone at commit d493b2f with an empty HOME, pinned to two cores
(``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``; ../shared was not copied beside the clone,
so the lock check was not applicable there, and ``signoff run signoff/uvring.toml --only
lock`` in the worktree passed), ``signoff run`` took 177 s of wall time: spec, which runs the
three benches at both corners, took 134 s beside arcs (151 s) and logic (92 s). The verdict
was SIGNOFF OPEN with every stretch row above printed and the three bench goals met. The whole
run took 1,084 s (pytest 217 s with 420 passed and 2 strict xfails, characterisation 558 s,
block 117 s). The run at commit 1207fea in the README took 168 s for ``signoff run`` and
1,068 s in all, so the benches added about 9 s to the signoff stage there, because they run
beside the longer arcs check.
