// ==============================================================================
// tandem_path_rtl.v    timed-paths case, RTL for synthesis
// ==============================================================================

// Every stage is kept as its own module. Flat, Yosys folds the inverter pair
// and both buffers away and the design maps to a single inverter.
(* keep_hierarchy *)
module tandem_inverter (
  input  wire a,
  output wire y
);
  assign y = ~a;
endmodule

// A port driven straight from a port, so mapping must insert a buffer cell
(* keep_hierarchy *)
module tandem_buffer (
  input  wire a,
  output wire y
);
  assign y = a;
endmodule

module tandem_path (
  input  wire in,
  output wire out,
  output wire tap1,
  output wire tap2
);

  wire n1;
  wire n2;
  wire n3;
  wire n4;

  // main chain
  tandem_buffer   u1 (.a(in), .y(n1));
  tandem_inverter u2 (.a(n1), .y(n2));
  tandem_inverter u3 (.a(n2), .y(n3));
  tandem_buffer   u4 (.a(n3), .y(n4));
  tandem_inverter u5 (.a(n4), .y(out));

  // fanouts
  tandem_inverter u6 (.a(n1), .y(tap1));
  tandem_inverter u7 (.a(n4), .y(tap2));

endmodule
