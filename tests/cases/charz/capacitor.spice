* capacitor.spice  A plain 5 fF capacitor as a cell, for the pin-capacitance test
* Written by hand for tests/test_charz_pins.py. Q is held at VSS through 1 kohm, so the
* output never moves; VDD feeds 1 Mohm, so that its source carries a known static current.
.subckt capcell A Q VDD VSS
C1 A VSS 5f
R1 Q VSS 1k
R2 VDD VSS 1meg
.ends capcell
