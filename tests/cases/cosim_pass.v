module cosim_pass (
  input  wire [6:0]  din,
  output wire [26:0] part_a,
  output wire [26:0] part_b,
  output wire [26:0] part_c
);
  wire [73:0] decoded = 74'd1 << (73 - din);

  assign {part_a, part_b, part_c} = {din, din < 7'd74 ? decoded : 74'd0};
endmodule
