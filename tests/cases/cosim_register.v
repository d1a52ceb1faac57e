module cosim_register (
  input  wire [6:0]  din,
  output wire [26:0] part_a,
  output wire [26:0] part_b,
  output wire [26:0] part_c
);
  reg [4:0] data;

  always @(posedge din[0] or negedge din[6])
    if (!din[6])
      data <= 5'd0;
    else
      data <= din[5:1];

  assign {part_a, part_b, part_c} = {data, 71'd0, data};
endmodule
