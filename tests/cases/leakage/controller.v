module controller (clk, en, valid);
  input clk;
  input en;
  output valid;
  wire _0_;
  wire \state[0] ;

  demo__dfrtp_1 \state[0]$_DFF_NN0_  (.CLK(clk), .D(_0_), .RESET_B(en), .Q(\state[0] ));
  demo__dfrtp_1 _1_ (.CLK(clk), .D(\state[0] ), .RESET_B(en), .Q(_0_));
  demo__dfrtp_1 _2_ (.CLK(clk), .D(_0_), .RESET_B(en), .Q(valid));
  demo__dfxtp_1 _3_ (.CLK(clk), .D(_0_), .Q());
  demo__dlxtp_1 _4_ (.GATE(clk), .D(_0_), .Q());
  demo__inv_1 _5_ (.A(_0_), .Y());
  // demo__dfxtp_1 _6_ (.CLK(clk));
  demo__inv_1 _7_ (.A(_0_), .Y());
  demo__tapvpwrvgnd_1 TAP_1 ();
endmodule
