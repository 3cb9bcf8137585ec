* Test input of tests/test_kitgates.py: a cell library without sg13g2_nor3_1.
* Port lines only, written by hand; no device of any cell.
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
.ends
.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
.ends
