module flop_toggle (CLK, D, RESET_B, Q, Q_N);
  input CLK, D, RESET_B;
  output Q, Q_N;

  sg13g2_dfrbp_2 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
endmodule
