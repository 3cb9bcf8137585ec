// Written for tests/test_ring_schematic.py: a routed-style netlist of three cells, ports not
// in the cells' order.
module uv_ringtop (Q, A, B);
 output Q;
 input A;
 input B;

 wire n1;
 wire n2;

 sg13g2_or2_1 gate_or (.B(B), .A(A), .X(n1));
 uv_c2_1 gate_c2 (.Q(n2), .B(n1), .A(A));
 sg13g2_inv_1 gate_inv (.Y(Q), .A(n2));
endmodule
