# Test inputs of the kit-gate comparison

These files are written by hand as inputs of tests/test_kitgates.py.

## 1 Kit SPICE netlists with a fault

Each subcircuit holds its port line only, with no devices. uvring.kitgates must refuse each of
them with a message that names the file and the subcircuit.

| file | fault |
|---|---|
| no_o21ai.spice | sg13g2_o21ai_1, which the three-gate form and the RTZ register bit need, is absent |
| no_nor3.spice | sg13g2_nor3_1, which the RTO register bit needs, is absent |
| garbled_ports.spice | the port line of sg13g2_nand2_1 lacks its output Y |

## 2 Characterisation of a register bit

uv_drreg_r_1_tt.json has the layout of a uvring.charz result for a cell with the outputs QT
and QF, with figures chosen for the test. It holds the arcs DT -> QT at 33 ps and 10 fF among arcs of other
pins and other points, and the spacer and data states among held states with other stored
outputs, so that a reader that takes the wrong record gives a different number. The tests
derive the faulty copies (garbled, stale, another cell, a record missing or doubled) from it.
