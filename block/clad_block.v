module clad_block (CLK, D, Q, CLK_DIV2);
  input CLK;
  input D;
  output Q;
  output CLK_DIV2;

  wire q0;
  wire q1;
  wire q2;

  // register chain
  clad_tspcdff_1 stage0 (.Q(q0), .D(D), .CLK(CLK));
  clad_tspcdff_1 stage1 (.Q(q1), .D(q0), .CLK(CLK));
  clad_tspcdff_1 stage2 (.Q(q2), .D(q1), .CLK(CLK));
  clad_tspcdff_1 stage3 (.Q(Q), .D(q2), .CLK(CLK));

  // clock divided by two
  clad_tspcdiv2_1 divider (.Q(CLK_DIV2), .CLK(CLK));
endmodule
