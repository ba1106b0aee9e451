// Five kit cells between two flops

module depth_chain (
  input  logic clk,
  input  logic data,
  input  logic side,
  output logic deep,
  output logic shallow
);

  logic launch_n, hold_n, level1, level2, level3, level4, level5, bypass;

  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(data), .QN(launch_n));
  DFFHQNx1_ASAP7_75t_R hold (.CLK(clk), .D(side), .QN(hold_n));

  // Chain of five, a buffer among them
  INVx1_ASAP7_75t_R  stage1 (.A(launch_n), .Y(level1));
  NAND2x1_ASAP7_75t_R stage2 (.A(level1), .B(hold_n), .Y(level2));
  NOR2x1_ASAP7_75t_R stage3 (.A(level2), .B(hold_n), .Y(level3));
  BUFx2_ASAP7_75t_R  stage4 (.A(level3), .Y(level4));
  XOR2x2_ASAP7_75t_R stage5 (.A(level4), .B(hold_n), .Y(level5));
  DFFHQNx1_ASAP7_75t_R capture (.CLK(clk), .D(level5), .QN(deep));

  // Path of one beside it
  INVx1_ASAP7_75t_R  shortcut (.A(hold_n), .Y(bypass));
  DFFHQNx1_ASAP7_75t_R beside (.CLK(clk), .D(bypass), .QN(shallow));

endmodule
