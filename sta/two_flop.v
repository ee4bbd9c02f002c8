module two_flop (clk, din, dout);
  input clk;
  input din;
  output dout;

  wire launch_qn;
  wire capture_d;

  DFFHQNx1_ASAP7_75t_R__bulge_end launch (.CLK(clk), .D(din), .QN(launch_qn));
  INVx1_ASAP7_75t_R between (.A(launch_qn), .Y(capture_d));
  DFFHQNx1_ASAP7_75t_R capture (.CLK(clk), .D(capture_d), .QN(dout));
endmodule
