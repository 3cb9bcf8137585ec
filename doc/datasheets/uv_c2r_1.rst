..
   ----------------------------------------------------------------------------------------
   uv_c2r_1.rst  Datasheet of uv_c2r_1
   ----------------------------------------------------------------------------------------

========
uv_c2r_1
========

uv_c2r_1 is a C-element of two inputs with an active-low reset for the IHP SG13G2
sg13g2_stdcell rows. This page is written by uvring.datasheet (python3 -m uvring.datasheet,
make datasheets) from the committed views and must not be edited: lib/uvring_tt.lib and
lib/uvring_ss.lib, lef/uv_c2r_1.lef, cdl/uv_c2r_1.cdl, verilog/uv_c2r_1.v, the corners of
the locked specification (signoff/uvring.limits.toml) and the kit-gate reports
doc/datasheets/kitgates_*_*.json. The corners are tt (1.2 V, 25 C) and ss (1.08 V, 125 C).
Timing and energy figures are Liberty entries at 33 ps input transition (20% to 80%) and 10
fF load.

The Liberty headers name the characterisation that measured uv_c2r_1: ``python3 -m uvring
charz uv_c2_1 uv_c2r_1 uv_c2s_1 uv_drreg_r_1 uv_drreg_s_1 uv_c3r_1 uv_c3s_1 --corner
tt,ss``. They do not name its commit.

1 Function
----------

With RESET_B high, Q goes to 1 when A and B are both 1, to 0 when both are 0, and holds its
value while they differ (hold in the table, N in the Liberty statetable). RESET_B low forces
Q to 0 whatever A and B are.

The table below is the Liberty statetable, one row an input vector, with the next level of
each output.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - RESET_B
     - Q next
   * - 0
     - 0
     - 0
     - 0 (reset)
   * - 0
     - 0
     - 1
     - 0
   * - 0
     - 1
     - 0
     - 0 (reset)
   * - 0
     - 1
     - 1
     - hold
   * - 1
     - 0
     - 0
     - 0 (reset)
   * - 1
     - 0
     - 1
     - hold
   * - 1
     - 1
     - 0
     - 0 (reset)
   * - 1
     - 1
     - 1
     - 1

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
     - 3.282
     - 3.131
     - -
   * - B
     - input
     - 3.505
     - 3.370
     - -
   * - RESET_B
     - input
     - 2.248
     - 2.120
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
     - 137.01
     - 63.82
     - 215.10
     - 99.56
     - 105.01 to 234.08
     - 168.11 to 362.32
   * - A -> Q
     - fall
     - data
     - 127.42
     - 53.69
     - 197.66
     - 86.84
     - 98.09 to 210.11
     - 153.72 to 326.97
   * - B -> Q
     - rise
     - data
     - 123.76
     - 63.84
     - 194.98
     - 99.55
     - 92.49 to 221.09
     - 149.32 to 340.67
   * - B -> Q
     - fall
     - data
     - 137.59
     - 53.63
     - 212.77
     - 86.77
     - 107.86 to 218.26
     - 167.84 to 341.64
   * - RESET_B -> Q
     - fall
     - clear
     - 129.98
     - 53.61
     - 199.03
     - 86.69
     - 98.92 to 215.69
     - 153.19 to 331.72
   * - RESET_B -> Q
     - rise
     - release when A & B
     - 139.32
     - 63.73
     - 218.85
     - 99.39
     - 106.66 to 237.56
     - 171.28 to 367.70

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
     - 7.572
     - 6.207
   * - A -> Q
     - fall
     - 12.533
     - 10.040
   * - B -> Q
     - rise
     - 6.362
     - 5.308
   * - B -> Q
     - fall
     - 15.227
     - 12.089
   * - RESET_B -> Q
     - rise
     - 7.584
     - 6.239
   * - RESET_B -> Q
     - fall
     - 14.973
     - 11.874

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
     - -2.396 to -0.539
     - -1.855 to -0.445
   * - A
     - fall
     - 4
     - 0.970 to 2.621
     - 0.781 to 2.019
   * - B
     - rise
     - 4
     - -2.994 to -2.067
     - -2.331 to -1.600
   * - B
     - fall
     - 4
     - 2.752 to 3.003
     - 2.139 to 2.338
   * - RESET_B
     - rise
     - 3
     - -1.208 to -1.204
     - -0.934 to -0.927
   * - RESET_B
     - fall
     - 3
     - 1.208 to 1.214
     - 0.937 to 0.942

Leakage is the static power of each legal held state from every source (VDD and the input
drivers' gate current), in pW.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - RESET_B
     - Q
     - leakage tt (pW)
     - leakage ss (pW)
   * - 0
     - 0
     - 0
     - 0
     - 145.4
     - 518.9
   * - 0
     - 0
     - 1
     - 0
     - 167.3
     - 542.8
   * - 0
     - 1
     - 0
     - 0
     - 123.9
     - 526.8
   * - 0
     - 1
     - 1
     - 0
     - 165.4
     - 640.4
   * - 0
     - 1
     - 1
     - 1
     - 206.5
     - 1342.5
   * - 1
     - 0
     - 0
     - 0
     - 126.5
     - 527.6
   * - 1
     - 0
     - 1
     - 0
     - 191.3
     - 656.9
   * - 1
     - 0
     - 1
     - 1
     - 236.8
     - 1180.1
   * - 1
     - 1
     - 0
     - 0
     - 115.1
     - 625.3
   * - 1
     - 1
     - 1
     - 1
     - 194.3
     - 821.2
   * - mean of the states
     - 
     - 
     - 
     - 167.2
     - 738.2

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
     - A fall
     - 90.6
     - 136.4
   * - recovery, RESET_B rise
     - B fall
     - 99.4
     - 147.8
   * - removal, RESET_B rise
     - A fall
     - -36.0
     - -45.3
   * - removal, RESET_B rise
     - B fall
     - -43.2
     - -56.8
   * - least pulse width, RESET_B low
     - -
     - 97.2
     - 135.9

7 Beside the kit gates
----------------------

The table below sets uv_c2r_1 beside the kit-gate forms of the same function, as ratios of
uv_c2r_1's figure to the form's. Area is the sum of the kit cells' LEF sizes. Worst delay is
the slower output edge of A -> Q with RESET_B high at 33 ps and 10 fF. Energy per cycle is
the VDD energy of one input cycle (B rises, A rises, B falls, A falls) with RESET_B high,
less leakage and the load's C VDD^2. uv_c2r_1's figures in these ratios are those of the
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
   * - kitgate_c2r
     - 4
     - 0.53
     - 0.80
     - 0.44
     - 0.82
     - 0.44

The kit-gate forms are built as follows.

- kitgate_c2r (4 gates): users' form with B1 = o21ai(A1 = A, A2 = B, B1 = RESET_B) in place
  of nor2(A, B).

Figures from ``python3 -m uvring.kitgates --reset-set --corner tt --jobs 1 --report
doc/datasheets/kitgates_reset_set_tt.json`` at commit c649cf4 with uncommitted changes and
``python3 -m uvring.kitgates --reset-set --corner ss --jobs 1 --report
doc/datasheets/kitgates_reset_set_ss.json`` at commit c649cf4 with uncommitted changes.

8 Layout
--------

The picture shows uv_c2r_1's layout with the kit's layer colours and the Metal1 pin labels,
drawn by KLayout from build/gds/uv_c2r_1.gds.

.. image:: uv_c2r_1.png
   :alt: layout of uv_c2r_1
