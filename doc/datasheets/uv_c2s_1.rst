..
   ----------------------------------------------------------------------------------------
   uv_c2s_1.rst  Datasheet of uv_c2s_1
   ----------------------------------------------------------------------------------------

========
uv_c2s_1
========

uv_c2s_1 is a C-element of two inputs with an active-high set for the IHP SG13G2
sg13g2_stdcell rows. This page is written by uvring.datasheet (python3 -m uvring.datasheet,
make datasheets) from the committed views and must not be edited: lib/uvring_tt.lib and
lib/uvring_ss.lib, lef/uv_c2s_1.lef, cdl/uv_c2s_1.cdl, verilog/uv_c2s_1.v, the corners of
the locked specification (signoff/uvring.limits.toml) and the kit-gate reports
doc/datasheets/kitgates_*_*.json. The corners are tt (1.2 V, 25 C) and ss (1.08 V, 125 C).
Timing and energy figures are Liberty entries at 33 ps input transition (20% to 80%) and 10
fF load.

The Liberty headers name the characterisation that measured uv_c2s_1: ``python3 -m uvring
charz uv_c2_1 uv_c2r_1 uv_c2s_1 uv_drreg_r_1 uv_drreg_s_1 uv_c3r_1 uv_c3s_1 --corner
tt,ss``. They do not name its commit.

1 Function
----------

With SET low, Q goes to 1 when A and B are both 1, to 0 when both are 0, and holds its value
while they differ (hold in the table, N in the Liberty statetable). SET high forces Q to 1
whatever A and B are.

The table below is the Liberty statetable, one row an input vector, with the next level of
each output.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - SET
     - Q next
   * - 0
     - 0
     - 0
     - 0
   * - 0
     - 0
     - 1
     - 1 (set)
   * - 0
     - 1
     - 0
     - hold
   * - 0
     - 1
     - 1
     - 1 (set)
   * - 1
     - 0
     - 0
     - hold
   * - 1
     - 0
     - 1
     - 1 (set)
   * - 1
     - 1
     - 0
     - 1
   * - 1
     - 1
     - 1
     - 1 (set)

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
   * - A
     - input
     - 2.990
     - 2.861
     - -
   * - B
     - input
     - 3.235
     - 3.129
     - -
   * - SET
     - input
     - 2.112
     - 2.022
     - -
   * - Q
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
     - 16.3296
   * - width x height (um)
     - 4.32 x 3.78
   * - sites of CoreSite
     - 9
   * - transistors
     - 14 (7 sg13_lv_nmos, 7 sg13_lv_pmos)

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
   * - A -> Q
     - rise
     - data
     - 150.54
     - 67.96
     - 240.82
     - 107.31
     - 115.63 to 251.03
     - 189.29 to 391.52
   * - A -> Q
     - fall
     - data
     - 162.13
     - 60.32
     - 252.71
     - 97.08
     - 131.41 to 246.03
     - 205.86 to 385.90
   * - B -> Q
     - rise
     - data
     - 165.67
     - 68.28
     - 264.61
     - 107.83
     - 130.01 to 265.01
     - 211.58 to 415.82
   * - B -> Q
     - fall
     - data
     - 147.03
     - 60.38
     - 231.11
     - 97.13
     - 117.07 to 231.06
     - 185.72 to 362.73
   * - SET -> Q
     - rise
     - preset
     - 116.61
     - 60.06
     - 181.74
     - 93.89
     - 84.07 to 216.58
     - 134.72 to 330.20
   * - SET -> Q
     - fall
     - release when !A & !B
     - 169.51
     - 60.26
     - 263.52
     - 96.95
     - 137.31 to 256.08
     - 215.23 to 399.69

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
   * - A -> Q
     - rise
     - 5.804
     - 4.786
   * - A -> Q
     - fall
     - 13.994
     - 11.141
   * - B -> Q
     - rise
     - 6.937
     - 5.637
   * - B -> Q
     - fall
     - 12.283
     - 9.912
   * - SET -> Q
     - rise
     - 6.912
     - 5.735
   * - SET -> Q
     - fall
     - 14.892
     - 11.772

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
   * - A
     - rise
     - 4
     - -2.991 to -0.841
     - -2.273 to -0.690
   * - A
     - fall
     - 4
     - 1.160 to 3.007
     - 0.958 to 2.341
   * - B
     - rise
     - 4
     - -2.855 to -0.893
     - -2.197 to -0.734
   * - B
     - fall
     - 4
     - 0.945 to 2.862
     - 0.787 to 2.229
   * - SET
     - rise
     - 3
     - -1.459 to -1.384
     - -1.118 to -1.060
   * - SET
     - fall
     - 3
     - 1.691 to 2.032
     - 1.305 to 1.406

Leakage is the static power of each legal held state from every source (VDD and the input
drivers' gate current), in pW.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - SET
     - Q
     - leakage tt (pW)
     - leakage ss (pW)
   * - 0
     - 0
     - 0
     - 0
     - 164.7
     - 600.0
   * - 0
     - 0
     - 1
     - 1
     - 102.7
     - 1132.1
   * - 0
     - 1
     - 0
     - 0
     - 165.7
     - 668.8
   * - 0
     - 1
     - 0
     - 1
     - 180.4
     - 774.9
   * - 0
     - 1
     - 1
     - 1
     - 96.7
     - 453.6
   * - 1
     - 0
     - 0
     - 0
     - 151.4
     - 660.0
   * - 1
     - 0
     - 0
     - 1
     - 150.1
     - 937.3
   * - 1
     - 0
     - 1
     - 1
     - 92.9
     - 663.2
   * - 1
     - 1
     - 0
     - 1
     - 123.3
     - 480.7
   * - 1
     - 1
     - 1
     - 1
     - 107.3
     - 413.2
   * - mean of the states
     - 
     - 
     - 
     - 133.5
     - 678.4

6 Constraints
-------------

Recovery is the time by which the release of SET must lead the data edge named in the table,
and removal the time by which it must follow that edge (a negative removal allows the
release that long before the edge). Both are searched with 33 ps edges and 2.5 fF on each
output. Each race was searched from two histories of SET, held long and a pulse of the least
width below, and the worse is stated. Note that the Liberty does not record which history
sets each value. Values are in ps.

.. list-table::
   :header-rows: 1

   * - constraint
     - against
     - tt (ps)
     - ss (ps)
   * - recovery, SET fall
     - A rise
     - 123.2
     - 183.0
   * - recovery, SET fall
     - B rise
     - 130.2
     - 191.8
   * - removal, SET fall
     - A rise
     - -40.3
     - -45.3
   * - removal, SET fall
     - B rise
     - -47.5
     - -56.8
   * - least pulse width, SET high
     - -
     - 80.8
     - 114.8

7 Beside the kit gates
----------------------

The table below sets uv_c2s_1 beside the kit-gate forms of the same function, as ratios of
uv_c2s_1's figure to the form's. Area is the sum of the kit cells' LEF sizes. Worst delay is
the slower output edge of A -> Q with SET low at 33 ps and 10 fF. Energy per cycle is the
VDD energy of one input cycle (B rises, A rises, B falls, A falls) with SET low, less
leakage and the load's C VDD^2. uv_c2s_1's figures in these ratios are those of the
characterisation that the kit-gate run read (build/charz at that run), not the Liberty
entries above. The kit-gate netlists carry no wiring capacitance, but they give each device
its own diffusion and leave pre_layout at 1, so which way they bias these ratios is not
settled.

.. list-table::
   :header-rows: 1

   * - kit-gate form
     - gates
     - area ratio
     - worst delay ratio tt
     - energy ratio tt
     - worst delay ratio ss
     - energy ratio ss
   * - kitgate_c2s
     - 4
     - 0.50
     - 0.86
     - 0.38
     - 0.87
     - 0.38

The kit-gate forms are built as follows.

- kitgate_c2s (4 gates): users' form with B1 = nor3(A, B, SET) in place of nor2(A, B) and A2
  = nor2(Q, SET) in place of inv(Q).

Figures from ``python3 -m uvring.kitgates --reset-set --corner tt --jobs 1 --report
doc/datasheets/kitgates_reset_set_tt.json`` at commit c649cf4 with uncommitted changes and
``python3 -m uvring.kitgates --reset-set --corner ss --jobs 1 --report
doc/datasheets/kitgates_reset_set_ss.json`` at commit c649cf4 with uncommitted changes.

8 Layout
--------

The picture shows uv_c2s_1's layout with the kit's layer colours and the Metal1 pin labels,
drawn by KLayout from build/gds/uv_c2s_1.gds.

.. image:: uv_c2s_1.png
   :alt: layout of uv_c2s_1
