// Two domino OR4s in a chain between kit flip-flops. The domino clock is the block clock
// inverted, so the OR4s precharge while the launching flip-flop's output settles and
// evaluate in the second half of the cycle, before the capturing flip-flop samples. The
// flip-flops are sg13g2_dfrbpq_1, since an open Q_N of sg13g2_dfrbp_1 breaks its min_capacitance.

module cascade (clk, d, q);
  input clk;
  input d;
  output q;

  wire clk_domino;
  wire launch_q;
  wire first_z;
  wire second_z;
  wire one;
  wire zero;

  sg13g2_tiehi tie_one (.L_HI(one));
  sg13g2_tielo tie_zero (.L_LO(zero));

  sg13g2_inv_1 domino_clock (.A(clk), .Y(clk_domino));

  sg13g2_dfrbpq_1 launch (.CLK(clk), .D(d), .RESET_B(one), .Q(launch_q));

  domino_or4_fdl_1 first (.CLK(clk_domino), .A(launch_q), .B(zero), .C(zero), .D(zero), .Z(first_z));
  domino_or4_fdl_1 second (.CLK(clk_domino), .A(first_z), .B(zero), .C(zero), .D(zero), .Z(second_z));

  sg13g2_dfrbpq_1 capture (.CLK(clk), .D(second_z), .RESET_B(one), .Q(q));
endmodule
