# Test inputs of the characteriser

The data files are written by hand in the layout of ngspice's `wrdata` (wr_singlescale,
wr_vecnames). The reader of uvring.charz must refuse each of them with a message that names
the file.

| file | fault |
|---|---|
| garbled.data | a row holds a field that is no number |
| truncated.data | the last row is cut short |
| short.data | whole rows, but the data end at 4 ps, before the stop time that the test asks for |
| cap_missing.data | the input source's current i(va_0) is missing |
| cap_garbled.data | the input source's current holds a field that is no number |

The netlist capacitor.spice is a cell that is a plain 5 fF capacitor on its input A, for the
pin-capacitance test, which must measure 5 fF on both edges.
