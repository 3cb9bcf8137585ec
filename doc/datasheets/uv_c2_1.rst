..
   ----------------------------------------------------------------------------------------
   uv_c2_1.rst  Datasheet of uv_c2_1
   ----------------------------------------------------------------------------------------

=======
uv_c2_1
=======

uv_c2_1 is a C-element of two inputs for the IHP SG13G2 sg13g2_stdcell rows. This page is
written by uvring.datasheet (python3 -m uvring.datasheet, make datasheets) from the
committed views and must not be edited: lib/uvring_tt.lib and lib/uvring_ss.lib,
lef/uv_c2_1.lef, cdl/uv_c2_1.cdl, verilog/uv_c2_1.v, the corners of the locked specification
(signoff/uvring.limits.toml) and the kit-gate reports doc/datasheets/kitgates_*_*.json. The
corners are tt (1.2 V, 25 C) and ss (1.08 V, 125 C). Timing and energy figures are Liberty
entries at 33 ps input transition (20% to 80%) and 10 fF load.

The Liberty headers name the characterisation that measured uv_c2_1: ``python3 -m uvring
charz uv_c2_1 uv_c2r_1 uv_c2s_1 uv_drreg_r_1 uv_drreg_s_1 uv_c3r_1 uv_c3s_1 --corner
tt,ss``. They do not name its commit.

1 Function
----------

Q goes to 1 when A and B are both 1 and to 0 when both are 0. While A and B differ, Q holds
its value (hold in the table, N in the Liberty statetable).

The table below is the Liberty statetable, one row an input vector, with the next level of
each output.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - Q next
   * - 0
     - 0
     - 0
   * - 0
     - 1
     - hold
   * - 1
     - 0
     - hold
   * - 1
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
     - 3.167
     - 3.024
     - -
   * - B
     - input
     - 3.161
     - 3.062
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
     - 14.5152
   * - width x height (um)
     - 3.84 x 3.78
   * - sites of CoreSite
     - 8
   * - transistors
     - 12 (6 sg13_lv_nmos, 6 sg13_lv_pmos)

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
     - 112.80
     - 59.36
     - 174.97
     - 92.63
     - 81.70 to 209.57
     - 130.04 to 321.40
   * - A -> Q
     - fall
     - data
     - 114.95
     - 49.89
     - 176.80
     - 81.00
     - 87.16 to 194.69
     - 135.01 to 304.11
   * - B -> Q
     - rise
     - data
     - 116.48
     - 59.42
     - 181.13
     - 92.70
     - 85.84 to 213.89
     - 136.51 to 326.66
   * - B -> Q
     - fall
     - data
     - 115.64
     - 49.93
     - 178.51
     - 81.08
     - 88.79 to 195.85
     - 138.06 to 304.28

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
     - 5.812
     - 4.805
   * - A -> Q
     - fall
     - 12.760
     - 10.137
   * - B -> Q
     - rise
     - 6.848
     - 5.602
   * - B -> Q
     - fall
     - 12.536
     - 10.053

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
     - 2
     - -2.385 to -2.005
     - -1.838 to -1.532
   * - A
     - fall
     - 2
     - 2.380 to 2.399
     - 1.842 to 1.862
   * - B
     - rise
     - 2
     - -2.969 to -1.298
     - -2.310 to -1.042
   * - B
     - fall
     - 2
     - 1.431 to 2.971
     - 1.160 to 2.316

Leakage is the static power of each legal held state from every source (VDD and the input
drivers' gate current), in pW.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - Q
     - leakage tt (pW)
     - leakage ss (pW)
   * - 0
     - 0
     - 0
     - 136.3
     - 532.4
   * - 0
     - 1
     - 0
     - 132.1
     - 614.8
   * - 0
     - 1
     - 1
     - 168.6
     - 770.8
   * - 1
     - 0
     - 0
     - 153.6
     - 628.3
   * - 1
     - 0
     - 1
     - 138.3
     - 933.1
   * - 1
     - 1
     - 1
     - 118.0
     - 477.6
   * - mean of the states
     - 
     - 
     - 141.1
     - 659.5

6 Constraints
-------------

uv_c2_1 has no reset or set pin, so it has no recovery, removal or pulse width constraint.

7 Beside the kit gates
----------------------

The table below sets uv_c2_1 beside the kit-gate forms of the same function, as ratios of
uv_c2_1's figure to the form's. Area is the sum of the kit cells' LEF sizes. Worst delay is
the slower output edge of A -> Q at 33 ps and 10 fF. Energy per cycle is the VDD energy of
one input cycle (B rises, A rises, B falls, A falls), less leakage and the load's C VDD^2.
uv_c2_1's figures in these ratios are those of the characterisation that the kit-gate run
read (build/charz at that run), not the Liberty entries above. The kit-gate netlists carry
no wiring capacitance, but they give each device its own diffusion and leave pre_layout at
1, so which way they bias these ratios is not settled.

.. list-table::
   :header-rows: 1

   * - kit-gate form
     - gates
     - area ratio
     - worst delay ratio tt
     - energy ratio tt
     - worst delay ratio ss
     - energy ratio ss
   * - kitgate_c2_a21oi
     - 4
     - 0.50
     - 0.68
     - 0.41
     - 0.68
     - 0.42
   * - kitgate_c2_o21ai
     - 3
     - 0.62
     - 0.55
     - 0.48
     - 0.54
     - 0.48

The kit-gate forms are built as follows.

- kitgate_c2_a21oi (4 gates): users' form, Q = a21oi(A1 = nand2(A, B), A2 = inv(Q), B1 =
  nor2(A, B)).
- kitgate_c2_o21ai (3 gates): three-gate form, Q = nand2(nand2(A, B), o21ai(A1 = A, A2 = B,
  B1 = Q)).

Figures from ``python3 -m uvring.kitgates --corner tt --jobs 1 --report
doc/datasheets/kitgates_c2_tt.json`` at commit c649cf4 and ``python3 -m uvring.kitgates
--corner ss --jobs 1 --report doc/datasheets/kitgates_c2_ss.json`` at commit c649cf4 with
uncommitted changes.

8 Layout
--------

The picture shows uv_c2_1's layout with the kit's layer colours and the Metal1 pin labels,
drawn by KLayout from build/gds/uv_c2_1.gds.

.. image:: uv_c2_1.png
   :alt: layout of uv_c2_1
