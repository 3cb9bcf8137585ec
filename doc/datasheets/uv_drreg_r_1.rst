..
   ----------------------------------------------------------------------------------------
   uv_drreg_r_1.rst  Datasheet of uv_drreg_r_1
   ----------------------------------------------------------------------------------------

============
uv_drreg_r_1
============

uv_drreg_r_1 is a dual-rail register bit, return-to-zero, with an active-low reset for the
IHP SG13G2 sg13g2_stdcell rows. This page is written by uvring.datasheet (python3 -m
uvring.datasheet, make datasheets) from the committed views and must not be edited:
lib/uvring_tt.lib and lib/uvring_ss.lib, lef/uv_drreg_r_1.lef, cdl/uv_drreg_r_1.cdl,
verilog/uv_drreg_r_1.v, the corners of the locked specification (signoff/uvring.limits.toml)
and the kit-gate reports doc/datasheets/kitgates_*_*.json. The corners are tt (1.2 V, 25 C)
and ss (1.08 V, 125 C). Timing and energy figures are Liberty entries at 33 ps input
transition (20% to 80%) and 10 fF load.

The Liberty headers name the characterisation that measured uv_drreg_r_1: ``python3 -m
uvring charz uv_c2_1 uv_c2r_1 uv_c2s_1 uv_drreg_r_1 uv_drreg_s_1 uv_c3r_1 uv_c3s_1 --corner
tt,ss``. They do not name its commit.

1 Function
----------

QT is the C-element of DT and EN, and QF that of DF and EN. With EN high, a data word (DT or
DF at 1) is taken on its rail, and with EN low and both data pins at 0 the outputs return to
the spacer 00. A rail holds its value while its data pin and EN differ (hold in the table, N
in the Liberty statetable). RESET_B low forces the spacer 00. DT and DF must not both be 1,
and the table lists legal inputs only.

The table below is the Liberty statetable, one row an input vector, with the next level of
each output.

.. list-table::
   :header-rows: 1

   * - DT
     - DF
     - EN
     - RESET_B
     - QT next
     - QF next
   * - 0
     - 0
     - 0
     - 0
     - 0 (reset)
     - 0 (reset)
   * - 0
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 0
     - 0
     - 1
     - 0
     - 0 (reset)
     - 0 (reset)
   * - 0
     - 0
     - 1
     - 1
     - hold
     - hold
   * - 0
     - 1
     - 0
     - 0
     - 0 (reset)
     - 0 (reset)
   * - 0
     - 1
     - 0
     - 1
     - 0
     - hold
   * - 0
     - 1
     - 1
     - 0
     - 0 (reset)
     - 0 (reset)
   * - 0
     - 1
     - 1
     - 1
     - hold
     - 1
   * - 1
     - 0
     - 0
     - 0
     - 0 (reset)
     - 0 (reset)
   * - 1
     - 0
     - 0
     - 1
     - hold
     - 0
   * - 1
     - 0
     - 1
     - 0
     - 0 (reset)
     - 0 (reset)
   * - 1
     - 0
     - 1
     - 1
     - 1
     - hold

2 Pins
------

Input capacitance is the charge drawn from the input's source over the swing, in the held
state with the most. An output's limit is the largest load of the Liberty tables.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - capacitance tt (fF)
     - capacitance ss (fF)
     - largest load (fF)
   * - DT
     - input
     - 3.374
     - 3.223
     - -
   * - DF
     - input
     - 3.374
     - 3.223
     - -
   * - EN
     - input
     - 7.668
     - 7.430
     - -
   * - RESET_B
     - input
     - 4.195
     - 3.977
     - -
   * - QT
     - output
     - -
     - -
     - 40
   * - QF
     - output
     - -
     - -
     - 40
   * - VDD
     - power
     - -
     - -
     - -
   * - VSS
     - ground
     - -
     - -
     - -

3 Area and devices
------------------

The table below gives the cell's footprint from its LEF and the devices of its CDL netlist.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - area (um2)
     - 32.6592
   * - width x height (um)
     - 8.64 x 3.78
   * - sites of CoreSite
     - 18
   * - transistors
     - 28 (14 sg13_lv_nmos, 14 sg13_lv_pmos)

4 Timing
--------

Delay is input 50% to output 50%, and transition is the output's 20% to 80% time, in ps. A
data arc is the slowest of its side states. The range is the delay over the whole table
(input transitions 16.5 ps to 66 ps, loads 2.5 fF to 40 fF).

.. list-table::
   :header-rows: 1

   * - arc
     - output
     - kind
     - delay tt (ps)
     - transition tt (ps)
     - delay ss (ps)
     - transition ss (ps)
     - delay range tt (ps)
     - delay range ss (ps)
   * - DT -> QT
     - rise
     - data
     - 135.06
     - 61.42
     - 211.63
     - 95.72
     - 102.74 to 232.26
     - 164.13 to 358.95
   * - DT -> QT
     - fall
     - data
     - 126.01
     - 52.47
     - 194.95
     - 84.70
     - 95.89 to 209.09
     - 149.79 to 324.73
   * - EN -> QT
     - rise
     - data
     - 125.53
     - 61.41
     - 197.94
     - 95.66
     - 94.01 to 222.95
     - 151.84 to 343.84
   * - EN -> QT
     - fall
     - data
     - 140.57
     - 52.35
     - 217.31
     - 84.57
     - 110.03 to 221.75
     - 171.08 to 347.00
   * - RESET_B -> QT
     - fall
     - clear
     - 128.54
     - 52.59
     - 196.53
     - 84.94
     - 96.55 to 214.90
     - 149.22 to 330.14
   * - RESET_B -> QT
     - rise
     - release when DT & !DF & EN
     - 136.13
     - 61.36
     - 213.34
     - 95.59
     - 103.15 to 234.17
     - 165.33 to 361.97
   * - DF -> QF
     - rise
     - data
     - 135.06
     - 61.42
     - 211.63
     - 95.72
     - 102.74 to 232.26
     - 164.13 to 358.95
   * - DF -> QF
     - fall
     - data
     - 126.01
     - 52.47
     - 194.95
     - 84.70
     - 95.89 to 209.09
     - 149.79 to 324.73
   * - EN -> QF
     - rise
     - data
     - 125.53
     - 61.41
     - 197.94
     - 95.66
     - 94.01 to 222.95
     - 151.84 to 343.84
   * - EN -> QF
     - fall
     - data
     - 140.57
     - 52.35
     - 217.31
     - 84.57
     - 110.03 to 221.75
     - 171.08 to 347.00
   * - RESET_B -> QF
     - fall
     - clear
     - 128.54
     - 52.59
     - 196.53
     - 84.94
     - 96.55 to 214.90
     - 149.22 to 330.14
   * - RESET_B -> QF
     - rise
     - release when !DT & DF & EN
     - 136.13
     - 61.36
     - 213.34
     - 95.59
     - 103.15 to 234.17
     - 165.33 to 361.97

5 Energy and leakage
--------------------

The internal energy of an output edge is the supply energy of the arc, less the load's C
VDD^2 for a rising output and less leakage over the window, in fJ.

.. list-table::
   :header-rows: 1

   * - arc
     - output
     - energy tt (fJ)
     - energy ss (fJ)
   * - DT -> QT
     - rise
     - 6.453
     - 5.262
   * - DT -> QT
     - fall
     - 12.552
     - 10.039
   * - EN -> QT
     - rise
     - 1.929
     - 1.802
   * - EN -> QT
     - fall
     - 18.266
     - 14.476
   * - RESET_B -> QT
     - rise
     - 5.384
     - 4.474
   * - RESET_B -> QT
     - fall
     - 15.981
     - 12.639
   * - DF -> QF
     - rise
     - 6.453
     - 5.262
   * - DF -> QF
     - fall
     - 12.552
     - 10.039
   * - EN -> QF
     - rise
     - 1.929
     - 1.802
   * - EN -> QF
     - fall
     - 18.266
     - 14.476
   * - RESET_B -> QF
     - rise
     - 5.384
     - 4.474
   * - RESET_B -> QF
     - fall
     - 15.981
     - 12.639

An input edge that leaves the outputs still draws the energy below from VDD (fJ, negative
where the edge returns charge). It is stated for each held state of the other pins, and the
table gives the least and the greatest of them.

.. list-table::
   :header-rows: 1

   * - input
     - edge
     - held states
     - energy tt (fJ)
     - energy ss (fJ)
   * - DT
     - rise
     - 5
     - -2.334 to -0.548
     - -1.806 to -0.453
   * - DT
     - fall
     - 5
     - 1.094 to 2.539
     - 0.881 to 1.947
   * - DF
     - rise
     - 5
     - -2.334 to -0.548
     - -1.806 to -0.453
   * - DF
     - fall
     - 5
     - 1.094 to 2.539
     - 0.881 to 1.947
   * - EN
     - rise
     - 6
     - -7.199 to -5.402
     - -5.642 to -4.170
   * - EN
     - fall
     - 6
     - 6.162 to 7.213
     - 4.800 to 5.653
   * - RESET_B
     - rise
     - 4
     - -2.211 to -2.197
     - -1.699 to -1.690
   * - RESET_B
     - fall
     - 4
     - 2.204 to 2.221
     - 1.702 to 1.717

Leakage is the static power of each legal held state from every source (VDD and the input
drivers' gate current), in pW.

.. list-table::
   :header-rows: 1

   * - DT
     - DF
     - EN
     - RESET_B
     - QT
     - QF
     - leakage tt (pW)
     - leakage ss (pW)
   * - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 290.7
     - 1037.8
   * - 0
     - 0
     - 0
     - 1
     - 0
     - 0
     - 334.6
     - 1085.5
   * - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - 247.8
     - 1053.5
   * - 0
     - 0
     - 1
     - 1
     - 0
     - 0
     - 330.7
     - 1280.7
   * - 0
     - 0
     - 1
     - 1
     - 0
     - 1
     - 371.9
     - 1982.9
   * - 0
     - 0
     - 1
     - 1
     - 1
     - 0
     - 371.9
     - 1982.9
   * - 0
     - 0
     - 1
     - 1
     - 1
     - 1
     - 413.0
     - 2685.0
   * - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     - 271.9
     - 1046.5
   * - 0
     - 1
     - 0
     - 1
     - 0
     - 0
     - 358.6
     - 1199.7
   * - 0
     - 1
     - 0
     - 1
     - 0
     - 1
     - 404.1
     - 1722.9
   * - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - 239.0
     - 1152.0
   * - 0
     - 1
     - 1
     - 1
     - 0
     - 1
     - 359.7
     - 1461.5
   * - 0
     - 1
     - 1
     - 1
     - 1
     - 1
     - 400.8
     - 2163.7
   * - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 271.9
     - 1046.5
   * - 1
     - 0
     - 0
     - 1
     - 0
     - 0
     - 358.6
     - 1199.7
   * - 1
     - 0
     - 0
     - 1
     - 1
     - 0
     - 404.1
     - 1722.9
   * - 1
     - 0
     - 1
     - 0
     - 0
     - 0
     - 239.0
     - 1152.0
   * - 1
     - 0
     - 1
     - 1
     - 1
     - 0
     - 359.7
     - 1461.5
   * - 1
     - 0
     - 1
     - 1
     - 1
     - 1
     - 400.8
     - 2163.7
   * - mean of the states
     - 
     - 
     - 
     - 
     - 
     - 338.4
     - 1505.3

6 Constraints
-------------

Recovery is the time by which the release of RESET_B must lead the data edge named in the
table, and removal the time by which it must follow that edge (a negative removal allows the
release that long before the edge). Both are searched with 33 ps edges and 2.5 fF on each
output. Each race was searched from two histories of RESET_B, held long and a pulse of the
least width below, and the worse is stated. Note that the Liberty does not record which
history sets each value. Values are in ps.

.. list-table::
   :header-rows: 1

   * - constraint
     - against
     - tt (ps)
     - ss (ps)
   * - recovery, RESET_B rise
     - DT fall
     - 89.7
     - 133.7
   * - recovery, RESET_B rise
     - DF fall
     - 89.7
     - 133.7
   * - recovery, RESET_B rise
     - EN fall
     - 92.4
     - 136.4
   * - removal, RESET_B rise
     - DT fall
     - -37.4
     - -47.4
   * - removal, RESET_B rise
     - DF fall
     - -37.4
     - -47.4
   * - removal, RESET_B rise
     - EN fall
     - -40.3
     - -51.1
   * - least pulse width, RESET_B low
     - -
     - 96.6
     - 134.8

7 Beside the kit gates
----------------------

The table below sets uv_drreg_r_1 beside the kit-gate forms of the same function, as ratios
of uv_drreg_r_1's figure to the form's. Area is the sum of the kit cells' LEF sizes. Worst
delay is the slower output edge of DT -> QT at 33 ps and 10 fF. Energy per cycle is the VDD
energy of one data cycle on QT from the spacer (DT rises, EN falls, DT falls, EN rises) with
RESET_B high, less leakage and the load's C VDD^2. uv_drreg_r_1's figures in these ratios
are those of the characterisation that the kit-gate run read (build/charz at that run), not
the Liberty entries above. The kit-gate netlists carry no wiring capacitance, but they give
each device its own diffusion and leave pre_layout at 1, so which way they bias these ratios
is not settled.

.. list-table::
   :header-rows: 1

   * - kit-gate form
     - gates
     - area ratio
     - worst delay ratio tt
     - energy ratio tt
     - worst delay ratio ss
     - energy ratio ss
   * - kitgate_drreg_r
     - 8
     - 0.53
     - 0.81
     - 0.32
     - 0.82
     - 0.32

The kit-gate forms are built as follows.

- kitgate_drreg_r (8 gates): two users' C2s, QT = C(DT, EN) and QF = C(DF, EN), B1 =
  o21ai(A1 = D, A2 = EN, B1 = RESET_B) in place of nor2(D, EN).

Figures from ``python3 -m uvring.kitgates --registers --corner tt --jobs 1 --report
doc/datasheets/kitgates_registers_tt.json`` at commit c649cf4 with uncommitted changes and
``python3 -m uvring.kitgates --registers --corner ss --jobs 1 --report
doc/datasheets/kitgates_registers_ss.json`` at commit c649cf4 with uncommitted changes.

8 Layout
--------

The picture shows uv_drreg_r_1's layout with the kit's layer colours and the Metal1 pin
labels, drawn by KLayout from build/gds/uv_drreg_r_1.gds.

.. image:: uv_drreg_r_1.png
   :alt: layout of uv_drreg_r_1
