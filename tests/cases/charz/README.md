# Broken ngspice output files

These files are written by hand in the layout of ngspice's `wrdata` (wr_singlescale,
wr_vecnames). The reader of uvring.charz must refuse each of them with a message that names
the file.

| file | fault |
|---|---|
| garbled.data | a row holds a field that is no number |
| truncated.data | the last row is cut short |
| short.data | whole rows, but the data end at 4 ps, before the stop time that the test asks for |
