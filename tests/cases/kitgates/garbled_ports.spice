* Test input of tests/test_kitgates.py: the port line of sg13g2_nand2_1 lacks Y.
* Port lines only, written by hand; no device of any cell.
.subckt sg13g2_nand2_1 A B VDD VSS
.ends
.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
.ends
