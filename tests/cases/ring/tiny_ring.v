// Three-gate loop for the OpenSTA levelization case of tests/test_ring_loops.py.
module uv_ringtop (y);
  output y;
  wire a, b;
  sg13g2_inv_1 u1 (.A(y), .Y(a));
  sg13g2_inv_1 u2 (.A(a), .Y(b));
  sg13g2_nand2_1 u3 (.A(b), .B(b), .Y(y));
endmodule
