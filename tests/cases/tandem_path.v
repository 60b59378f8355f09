// ==============================================================================
// tandem_path.v    timed-paths case, mapped netlist
// ==============================================================================

module tandem_path (in, out, tap1, tap2);
  input  in;
  output out;
  output tap1;
  output tap2;

  wire n1;
  wire n2;
  wire n3;
  wire n4;

  // main chain
  sg13g2_buf_8 u1 (.A(in), .X(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(n2));
  sg13g2_inv_1 u3 (.A(n2), .Y(n3));
  sg13g2_buf_8 u4 (.A(n3), .X(n4));
  sg13g2_inv_1 u5 (.A(n4), .Y(out));

  // fanouts
  sg13g2_inv_1 u6 (.A(n1), .Y(tap1));
  sg13g2_inv_1 u7 (.A(n4), .Y(tap2));
endmodule
