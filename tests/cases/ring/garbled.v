// Garbled netlist for the census reader: the instance line is cut short.
module uv_ringtop (RTZ_RESET_B, RTZ_DONE);
  input RTZ_RESET_B;
  output RTZ_DONE;
  sg13g2_inv_1 rtz_stage0_ack (.A(RTZ_RESET_B), .Y(RTZ_DONE)
endmodule
