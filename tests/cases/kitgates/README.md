# Kit SPICE netlists with a fault

These files are written by hand in the layout of a SPICE subcircuit library. Each subcircuit
holds its port line only, with no devices. uvring.kitgates must refuse each of them with a
message that names the file and the subcircuit.

| file | fault |
|---|---|
| no_o21ai.spice | sg13g2_o21ai_1, which the three-gate form needs, is absent |
| garbled_ports.spice | the port line of sg13g2_nand2_1 lacks its output Y |
