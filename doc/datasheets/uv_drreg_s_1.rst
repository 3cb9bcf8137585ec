..
   ----------------------------------------------------------------------------------------
   uv_drreg_s_1.rst  Datasheet of uv_drreg_s_1
   ----------------------------------------------------------------------------------------

============
uv_drreg_s_1
============

uv_drreg_s_1 is a dual-rail register bit, return-to-one, with an active-high set for the IHP
SG13G2 sg13g2_stdcell rows. This page is written by uvring.datasheet (python3 -m
uvring.datasheet, make datasheets) from the committed views and must not be edited:
lib/uvring_tt.lib and lib/uvring_ss.lib, lef/uv_drreg_s_1.lef, cdl/uv_drreg_s_1.cdl,
verilog/uv_drreg_s_1.v, the corners of the locked specification (signoff/uvring.limits.toml)
and the kit-gate reports doc/datasheets/kitgates_*_*.json. The corners are tt (1.2 V, 25 C)
and ss (1.08 V, 125 C). Timing and energy figures are Liberty entries at 33 ps input
transition (20% to 80%) and 10 fF load.

The Liberty headers name the characterisation that measured uv_drreg_s_1: ``python3 -m
uvring charz uv_c2_1 uv_c2r_1 uv_c2s_1 uv_drreg_r_1 uv_drreg_s_1 uv_c3r_1 uv_c3s_1 --corner
tt,ss``. They do not name its commit.

1 Function
----------

QT is the C-element of DT and EN, and QF that of DF and EN. With EN low, a data word (DT or
DF at 0) is taken on its rail, and with EN high and both data pins at 1 the outputs return
to the spacer 11. A rail holds its value while its data pin and EN differ (hold in the
table, N in the Liberty statetable). SET high forces the spacer 11. DT and DF must not both
be 0, and the table lists legal inputs only.

The table below is the Liberty statetable, one row an input vector, with the next level of
each output.

.. list-table::
   :header-rows: 1

   * - DT
     - DF
     - EN
     - SET
     - QT next
     - QF next
   * - 0
     - 1
     - 0
     - 0
     - 0
     - hold
   * - 0
     - 1
     - 0
     - 1
     - 1 (set)
     - 1 (set)
   * - 0
     - 1
     - 1
     - 0
     - hold
     - 1
   * - 0
     - 1
     - 1
     - 1
     - 1 (set)
     - 1 (set)
   * - 1
     - 0
     - 0
     - 0
     - hold
     - 0
   * - 1
     - 0
     - 0
     - 1
     - 1 (set)
     - 1 (set)
   * - 1
     - 0
     - 1
     - 0
     - 1
     - hold
   * - 1
     - 0
     - 1
     - 1
     - 1 (set)
     - 1 (set)
   * - 1
     - 1
     - 0
     - 0
     - hold
     - hold
   * - 1
     - 1
     - 0
     - 1
     - 1 (set)
     - 1 (set)
   * - 1
     - 1
     - 1
     - 0
     - 1
     - 1
   * - 1
     - 1
     - 1
     - 1
     - 1 (set)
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
   * - DT
     - input
     - 3.036
     - 2.907
     - -
   * - DF
     - input
     - 3.036
     - 2.907
     - -
   * - EN
     - input
     - 6.536
     - 6.349
     - -
   * - SET
     - input
     - 3.830
     - 3.650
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
     - 34.4736
   * - width x height (um)
     - 9.12 x 3.78
   * - sites of CoreSite
     - 19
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
     - 143.28
     - 64.58
     - 229.19
     - 101.82
     - 108.63 to 243.38
     - 178.10 to 379.25
   * - DT -> QT
     - fall
     - data
     - 160.78
     - 58.44
     - 250.90
     - 94.08
     - 129.38 to 245.20
     - 202.97 to 384.90
   * - EN -> QT
     - rise
     - data
     - 158.88
     - 64.60
     - 253.85
     - 101.81
     - 123.67 to 257.88
     - 201.63 to 404.52
   * - EN -> QT
     - fall
     - data
     - 147.20
     - 58.45
     - 231.94
     - 94.06
     - 116.61 to 231.77
     - 185.52 to 364.46
   * - SET -> QT
     - rise
     - preset
     - 111.88
     - 57.63
     - 174.21
     - 89.96
     - 79.45 to 211.88
     - 127.41 to 322.72
   * - SET -> QT
     - fall
     - release when !DT & DF & !EN
     - 167.22
     - 58.40
     - 259.98
     - 93.99
     - 134.29 to 254.09
     - 210.52 to 396.82
   * - DF -> QF
     - rise
     - data
     - 143.28
     - 64.58
     - 229.19
     - 101.82
     - 108.63 to 243.38
     - 178.10 to 379.25
   * - DF -> QF
     - fall
     - data
     - 160.78
     - 58.44
     - 250.90
     - 94.08
     - 129.38 to 245.20
     - 202.97 to 384.90
   * - EN -> QF
     - rise
     - data
     - 158.88
     - 64.60
     - 253.85
     - 101.81
     - 123.67 to 257.88
     - 201.63 to 404.52
   * - EN -> QF
     - fall
     - data
     - 147.20
     - 58.45
     - 231.94
     - 94.06
     - 116.61 to 231.77
     - 185.52 to 364.46
   * - SET -> QF
     - rise
     - preset
     - 111.88
     - 57.63
     - 174.21
     - 89.96
     - 79.45 to 211.88
     - 127.41 to 322.72
   * - SET -> QF
     - fall
     - release when DT & !DF & !EN
     - 167.22
     - 58.40
     - 259.98
     - 93.99
     - 134.29 to 254.09
     - 210.52 to 396.82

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
     - 5.181
     - 4.310
   * - DT -> QT
     - fall
     - 13.592
     - 10.810
   * - EN -> QT
     - rise
     - 3.897
     - 3.270
   * - EN -> QT
     - fall
     - 13.044
     - 10.536
   * - SET -> QT
     - rise
     - 4.949
     - 4.234
   * - SET -> QT
     - fall
     - 16.037
     - 12.606
   * - DF -> QF
     - rise
     - 5.181
     - 4.310
   * - DF -> QF
     - fall
     - 13.592
     - 10.810
   * - EN -> QF
     - rise
     - 3.897
     - 3.270
   * - EN -> QF
     - fall
     - 13.044
     - 10.536
   * - SET -> QF
     - rise
     - 4.949
     - 4.234
   * - SET -> QF
     - fall
     - 16.037
     - 12.606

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
     - -2.953 to -0.827
     - -2.242 to -0.681
   * - DT
     - fall
     - 5
     - 1.128 to 2.968
     - 0.936 to 2.308
   * - DF
     - rise
     - 5
     - -2.953 to -0.827
     - -2.242 to -0.681
   * - DF
     - fall
     - 5
     - 1.128 to 2.968
     - 0.936 to 2.308
   * - EN
     - rise
     - 6
     - -4.043 to -1.565
     - -3.149 to -1.297
   * - EN
     - fall
     - 6
     - 1.664 to 4.169
     - 1.397 to 3.288
   * - SET
     - rise
     - 4
     - -2.764 to -2.687
     - -2.114 to -2.052
   * - SET
     - fall
     - 4
     - 3.233 to 3.574
     - 2.490 to 2.591

Leakage is the static power of each legal held state from every source (VDD and the input
drivers' gate current), in pW.

.. list-table::
   :header-rows: 1

   * - DT
     - DF
     - EN
     - SET
     - QT
     - QF
     - leakage tt (pW)
     - leakage ss (pW)
   * - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     - 316.1
     - 1260.0
   * - 0
     - 1
     - 0
     - 0
     - 0
     - 1
     - 314.8
     - 1537.3
   * - 0
     - 1
     - 0
     - 1
     - 1
     - 1
     - 195.6
     - 1795.3
   * - 0
     - 1
     - 1
     - 0
     - 0
     - 1
     - 289.0
     - 1149.5
   * - 0
     - 1
     - 1
     - 0
     - 1
     - 1
     - 303.6
     - 1255.7
   * - 0
     - 1
     - 1
     - 1
     - 1
     - 1
     - 204.0
     - 866.8
   * - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 316.1
     - 1260.0
   * - 1
     - 0
     - 0
     - 0
     - 1
     - 0
     - 314.8
     - 1537.3
   * - 1
     - 0
     - 0
     - 1
     - 1
     - 1
     - 195.6
     - 1795.3
   * - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 289.0
     - 1149.5
   * - 1
     - 0
     - 1
     - 0
     - 1
     - 1
     - 303.6
     - 1255.7
   * - 1
     - 0
     - 1
     - 1
     - 1
     - 1
     - 204.0
     - 866.8
   * - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 302.7
     - 1319.9
   * - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - 301.5
     - 1597.3
   * - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - 301.5
     - 1597.3
   * - 1
     - 1
     - 0
     - 0
     - 1
     - 1
     - 300.2
     - 1874.6
   * - 1
     - 1
     - 0
     - 1
     - 1
     - 1
     - 185.7
     - 1326.4
   * - 1
     - 1
     - 1
     - 0
     - 1
     - 1
     - 246.6
     - 961.5
   * - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 214.6
     - 826.3
   * - mean of the states
     - 
     - 
     - 
     - 
     - 
     - 268.4
     - 1328.0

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
     - DT rise
     - 121.4
     - 181.2
   * - recovery, SET fall
     - DF rise
     - 121.4
     - 181.2
   * - recovery, SET fall
     - EN rise
     - 126.7
     - 187.4
   * - removal, SET fall
     - DT rise
     - -34.5
     - -41.7
   * - removal, SET fall
     - DF rise
     - -34.5
     - -41.7
   * - removal, SET fall
     - EN rise
     - -40.3
     - -49.6
   * - least pulse width, SET high
     - -
     - 78.4
     - 111.9

7 Beside the kit gates
----------------------

The table below sets uv_drreg_s_1 beside the kit-gate forms of the same function, as ratios
of uv_drreg_s_1's figure to the form's. Area is the sum of the kit cells' LEF sizes. Worst
delay is the slower output edge of DT -> QT at 33 ps and 10 fF. Energy per cycle is the VDD
energy of one data cycle on QT from the spacer (DT falls, EN rises, DT rises, EN falls) with
SET low, less leakage and the load's C VDD^2. uv_drreg_s_1's figures in these ratios are
those of the characterisation that the kit-gate run read (build/charz at that run), not the
Liberty entries above. The kit-gate netlists carry no wiring capacitance, but they give each
device its own diffusion and leave pre_layout at 1, so which way they bias these ratios is
not settled.

.. list-table::
   :header-rows: 1

   * - kit-gate form
     - gates
     - area ratio
     - worst delay ratio tt
     - energy ratio tt
     - worst delay ratio ss
     - energy ratio ss
   * - kitgate_drreg_s
     - 8
     - 0.53
     - 0.88
     - 0.30
     - 0.88
     - 0.30

The kit-gate forms are built as follows.

- kitgate_drreg_s (8 gates): two users' C2s, QT = C(DT, EN) and QF = C(DF, EN), B1 = nor3(A
  = D, B = EN, C = SET) in place of nor2(D, EN) and A2 = nor2(A = Q, B = SET) in place of
  inv(Q).

Figures from ``python3 -m uvring.kitgates --registers --corner tt --jobs 1 --report
doc/datasheets/kitgates_registers_tt.json`` at commit c649cf4 with uncommitted changes and
``python3 -m uvring.kitgates --registers --corner ss --jobs 1 --report
doc/datasheets/kitgates_registers_ss.json`` at commit c649cf4 with uncommitted changes.

8 Layout
--------

The picture shows uv_drreg_s_1's layout with the kit's layer colours and the Metal1 pin
labels, drawn by KLayout from build/gds/uv_drreg_s_1.gds.

.. image:: uv_drreg_s_1.png
   :alt: layout of uv_drreg_s_1
