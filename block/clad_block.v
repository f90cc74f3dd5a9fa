module clad_block (CLK, D, MC, IB, Q, CLK_DIV2, CLK_DIV23, CLK_I, CLK_Q);
  input CLK;
  input D;
  input MC;
  input IB;
  output Q;
  output CLK_DIV2;
  output CLK_DIV23;
  output CLK_I;
  output CLK_Q;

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

  // clock divided by three while MC is high and by two while it is low
  clad_dmp23_1 prescaler (.Q(CLK_DIV23), .CLK(CLK), .MC(MC));

  // clock divided by two in quadrature, biased by the current into IB
  clad_cmldiv2_1 quadrature (.I(CLK_I), .Q(CLK_Q), .CLK(CLK), .IB(IB));
endmodule
