// driver, victim net and receiver of the coupled-net SPEF; left and right are
// the neighbour lines, which the SPEF couples to the victim

module coupled_sg13g2_dfrbp_2_Q (clk, d, reset_b, left, right);
  input clk, d, reset_b, left, right;
  wire victim, other, stored, stored_n;

  sg13g2_dfrbp_2 driver (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(victim), .Q_N(other));
  sg13g2_dfrbp_2 receiver (.CLK(clk), .D(victim), .RESET_B(reset_b), .Q(stored), .Q_N(stored_n));
endmodule

module coupled_sg13g2_dfrbp_2_Q_N (clk, d, reset_b, left, right);
  input clk, d, reset_b, left, right;
  wire victim, other, stored, stored_n;

  sg13g2_dfrbp_2 driver (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(other), .Q_N(victim));
  sg13g2_dfrbp_2 receiver (.CLK(clk), .D(victim), .RESET_B(reset_b), .Q(stored), .Q_N(stored_n));
endmodule

module coupled_sg13g2_dlhq_1_Q (gate, d, clk, reset_b, left, right);
  input gate, d, clk, reset_b, left, right;
  wire victim, stored, stored_n;

  sg13g2_dlhq_1 driver (.GATE(gate), .D(d), .Q(victim));
  sg13g2_dfrbp_2 receiver (.CLK(clk), .D(victim), .RESET_B(reset_b), .Q(stored), .Q_N(stored_n));
endmodule
