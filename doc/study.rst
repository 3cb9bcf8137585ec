..
   ----------------------------------------------------------------------------------------
   study.rst  Cycle times of the three rings and where their time goes
   ----------------------------------------------------------------------------------------

===================================
uv_ringtop: study of the ring cycle
===================================

1 Scope and runs
================

This report covers the three rings of uv_ringtop (rtz, rto and the kit-gate twin) at gate
level: their periods, the cycle that limits each period, the worst pair of neighbouring stages,
the part of each gate class in the forward delay f and the backward delay b, and the periods for
N = 3, 4, 6 and 7. The periods after extraction, leakage and energy are not yet measured; they
stand in signoff/pending (brief:study:extracted, brief:study:period_check,
brief:study:cross_checks).

Every figure below comes from one of two runs of commit 5bbb8e3 at the typical corner on one
shared core. Both use the gate-level bench of README section 8: Icarus Verilog with an SDF of
Liberty delays at each instance's pin load, no wires.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - wall time
     - what it gives
   * - gatesim
     - ``taskset -c 5 make gatesim``
     - 4.2 s
     - N = 4, revolutions 3 to 7 (the CI bench)
   * - sweep
     - ``taskset -c 5 make sweep``
     - 31.7 s
     - N = 3, 4, 6, 7, each ring run to 20 data completions; revolutions 3 to 7 and 14 to 18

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

It also fails when the trace holds no settled window. In ``make gatesim`` at commit c2712e9,
rtz and rto repeat from revolution 3. The twin repeats from revolution 6: revolutions 6 to 10
give 3.104 ns, its limiting cycle, and the bench's window gives 3.106 ns, 2.0 ps of start-up.
In that trace revolution 5 is 10 ps longer than revolution 10, because stage 0's register bit
QT2 takes its data wave from its data input, 30 ps after its EN.

3 Periods at gate level
=======================

The table gives each ring at N = 4 from the run gatesim. The period is the bench's (revolutions
3 to 7 of stage 0's data completions). f is the mean forward arc along the token trips of both
waves and b the mean backward arc along the bubble trip.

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
     - 2.219
     - bubble trip
     - 2.219
     - 3-0
     - 1.939
     - 1.516
     - 2.219
     - 364
     - 555
   * - rto
     - 2.220
     - bubble trip
     - 2.220
     - 3-0
     - 1.977
     - 1.598
     - 2.220
     - 380
     - 555
   * - twin
     - 3.420
     - bubble trip
     - 3.420
     - 3-0
     - 2.916
     - 2.346
     - 3.420
     - 554
     - 855

All three rings are bubble-limited: the period is the bubble trip 2N b / (N - 2), which is
4 b at N = 4. The limiting cycle holds the validity gates, the tree C2s, the acknowledge
inverters and the register EN arcs; the minterm C2s, the DIMS gates and the register data arcs
are off it. The worst pair is the one into stage 0 in every ring, the only pair whose forward
arc holds a token gate as well. The worst pair's loop is 87% (rtz), 89% (rto) and 85% (twin)
of the period, so no pair loop limits the rings.

At gate level twin / rtz is 1.542 and twin / rto 1.541. The periods after extraction are not
measured yet (brief:study:extracted).

4 Gate classes in f and b
=========================

The table gives the delay of each gate class along one forward arc (f, from the token trips)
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
     - 105.3 (29%)
     - 82.2 (23%)
     - 14.5 (4%)
     - 161.5 (44%)
     - 363.5
   * - rto
     - f
     - 105.9 (28%)
     - 74.8 (20%)
     - 14.0 (4%)
     - 185.6 (49%)
     - 380.3
   * - twin
     - f
     - 162.0 (29%)
     - 106.3 (19%)
     - 16.3 (3%)
     - 270.0 (49%)
     - 554.5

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
     - 104.0 (19%)
     - 187.2 (34%)
     - 95.0 (17%)
     - 168.4 (30%)
     - 554.6
   * - rto
     - b
     - 95.0 (17%)
     - 186.7 (34%)
     - 87.5 (16%)
     - 185.8 (33%)
     - 555.0
   * - twin
     - b
     - 154.0 (18%)
     - 262.0 (31%)
     - 162.5 (19%)
     - 276.5 (32%)
     - 855.0

The token gate appears once a revolution, so its part of a mean arc is small. The tree C2 entry
holds two C2s in series. The validity gate (sg13g2_or2_1 in rtz and the twin, sg13g2_and2_1 in
rto) and the acknowledge inverter are kit cells; in the twin they are slower because they drive
the larger input capacitance of its kit-gate forms. Set against the twin, the custom rings gain
least in the tree C2 (262.0 / 187.2 = 1.40 in rtz) and most in the acknowledge inverter (1.71)
and the register EN arc (1.64).

5 N sweep at gate level
=======================

The table gives each ring for N = 3, 4, 6 and 7 from the run sweep. The bench period covers
revolutions 3 to 7, as in CI; the other columns come from worst_stage over revolutions 14 to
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
     - 3.285
     - 3.285
     - bubble trip
     - 1.174
     - 3.285
     - 1.956 (2-0)
     - 3.402
   * - 3
     - rto
     - 3.302
     - 3.302
     - bubble trip
     - 1.212
     - 3.302
     - 1.977 (2-0)
     - 3.382
   * - 3
     - twin
     - 5.072
     - 5.072
     - bubble trip
     - 1.790
     - 5.072
     - 2.940 (2-0)
     - 5.267
   * - 4
     - rtz
     - 2.219
     - 2.219
     - bubble trip
     - 1.516
     - 2.219
     - 1.939 (3-0)
     - 2.268
   * - 4
     - rto
     - 2.220
     - 2.220
     - bubble trip
     - 1.598
     - 2.220
     - 1.977 (3-0)
     - 2.255
   * - 4
     - twin
     - 3.420
     - 3.420
     - bubble trip
     - 2.346
     - 3.420
     - 2.916 (3-0)
     - 3.511
   * - 6
     - rtz
     - 2.118
     - 2.100
     - token trip
     - 2.100
     - 1.618
     - 1.906 (5-0)
     - 2.503
   * - 6
     - rto
     - 2.130
     - 2.125
     - token trip
     - 2.125
     - 1.627
     - 1.931 (5-0)
     - 2.526
   * - 6
     - twin
     - 3.282
     - 3.280
     - token trip
     - 3.280
     - 2.495
     - 2.850 (5-0)
     - 3.627
   * - 7
     - rtz
     - 2.437
     - 2.437
     - token trip
     - 2.437
     - 1.507
     - 1.903 (6-0)
     - 2.921
   * - 7
     - rto
     - 2.477
     - 2.471
     - token trip
     - 2.471
     - 1.494
     - 1.906 (6-0)
     - 2.947
   * - 7
     - twin
     - 3.822
     - 3.820
     - token trip
     - 3.820
     - 2.338
     - 2.850 (6-0)
     - 4.231

The rings are bubble-limited at N = 3 and 4 and token-limited from N = 6, as the event model
predicts (findings R17). In every row the limiting cycle's mean equals the period over the same
revolutions to 1 ps. At N = 6 and 7 the bench's window (revolutions 3 to 7) is not yet periodic:
its period lies up to 18 ps (0.9%, rtz at N = 6) above the period of revolutions 14 to 18. At
N = 4 and below both windows agree to 1 ps. N = 6 gives the shortest period of every ring. The
ratio twin / rtz is 1.544, 1.542, 1.562 and 1.568 at N = 3, 4, 6 and 7, and twin / rto 1.536,
1.541, 1.544 and 1.546 (periods of revolutions 14 to 18). The Liberty cycle lies 1.6% to 19.9%
above the gate-level period; it takes the slowest stage's f and b in every stage, so it is only
the first estimate that the bench's factor-of-2 check needs.

6 Toward 1.6 times the twin
===========================

At N = 4 the custom rings would need a period of 3.420 / 1.6 = 2.1375 ns with the twin
unchanged, 81.1 ps (3.7%) below rtz's 2.2186 ns. The rings are bubble-limited with a period of
4 b, so b must lose 20.2 ps in rtz (554.6 ps to 534.4 ps) and 20.6 ps in rto. The next cycle,
the pair loop 3-0 at 1.939 ns (rtz), stays below 2.1375 ns, so the bubble trip stays the
limiting cycle. Taking the delays of section 4 as additive, any one of the following would be
enough in rtz:

.. list-table::
   :header-rows: 1

   * - gate class
     - delay a backward arc, ps
     - needed, ps
     - faster by
   * - tree C2 (uv_c2_1, two in series)
     - 187.2
     - 167.0
     - 10.8%
   * - register EN arc (uv_drreg_r_1 EN to Q)
     - 168.4
     - 148.2
     - 12.0%
   * - acknowledge inverter
     - 95.0
     - 74.8
     - 21.3%
   * - validity gate
     - 104.0
     - 83.8
     - 19.4%

The tree C2 and the register EN arc are uv cells, so they change the custom rings alone. The
acknowledge inverter and the validity gate are kit cells used by the twin as well; they can be
made faster in the custom rings alone through the capacitance that they drive, which is the EN
pins of uv_drreg_r_1 and the inputs of uv_c2_1. At N = 6 the token trip limits, and rtz would
reach 1.6 times the twin (3.280 / 1.6 = 2.050 ns) with f 8.3 ps (2.4%) shorter, if its spacer
wave, the slower one, gained as much.

7 Limits of these figures
=========================

The figures come from a gate-level simulation at tt with no wires. The kit's Verilog models are
written with a time precision of 10 ps, so Icarus rounds the SDF delay of every kit gate to
10 ps. tests/test_study_cycle.py finds each traced kit-gate delay within 7 ps of the SDF's (the
rounding and two time steps of the trace) and each uv-cell delay within 2 ps. Two cells of
rtz's backward arc are kit gates (the validity gate and the acknowledge inverter), so its b can
be off by up to 10 ps, half the 20 ps of section 6; every cell of the twin is built from kit
gates. The extracted block is needed to settle it: ``make study`` runs the ring bench's deck,
with its stimulus and with every ring net written out, on the block that ``signoff extract``
gives, and reads it with worst_stage. It is written, but it needs the ring bench, which is not
yet in this tree, and no figure of it is in this report.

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
     - -52
     - -35
     - -100
     - stage 1's bit 0 (plain wire into stage 2's bit 3)
   * - 4
     - 277
     - 311
     - 450
     - stage 2's bit 0 (plain wire into stage 3's bit 3)
   * - 6
     - 901
     - 1003
     - 1520
     - stage 4's bit 0 (plain wire into stage 5's bit 3)
   * - 7
     - 1223
     - 1349
     - 2060
     - stage 5's bit 0 (plain wire into stage 6's bit 3)

At N = 3 the register bit of stage 2 sees its data input 35 ps to 100 ps before its EN falls,
well within its data delay (143 ps in rtz). The gate-level models resolve the race because a
C-element model switches as soon as its inputs agree; the transistor-level outcome is not
known. At N = 4 the margin is 277 ps or more. In the event model, stage 0's validity gates,
tree and inverter at four times the delay of the other cells (N = 4) stop the ring at start-up.
