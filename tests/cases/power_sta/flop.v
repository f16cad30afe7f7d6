module flop_toggle (CLK, D, RESET_B, Q, Q_N);
  input CLK, D, RESET_B;
  output Q, Q_N;

  sg13g2_dfrbp_2 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
endmodule

module dfrbpq_toggle (CLK, D, RESET_B, Q);
  input CLK, D, RESET_B;
  output Q;

  sg13g2_dfrbpq_1 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));
endmodule

module sdfrbp_toggle (CLK, D, RESET_B, SCD, SCE, Q, Q_N);
  input CLK, D, RESET_B, SCD, SCE;
  output Q, Q_N;

  sg13g2_sdfrbp_1 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .SCD(SCD), .SCE(SCE), .Q(Q), .Q_N(Q_N));
endmodule
