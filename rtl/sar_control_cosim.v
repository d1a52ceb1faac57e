// The ports of the top module are sorted by width class when verilated, and vlnggen
// only handles ports of at most 32 bits, so the outputs leave as three 27-bit slices
// of one bus, declared in the order that is kept.

module sar_control_cosim (
  input  wire [6:0]  controls,
  output wire [26:0] part_a,
  output wire [26:0] part_b,
  output wire [26:0] part_c
);
  wire [9:0] code;
  wire [8:0] ref_p, ref_n, low_n_p, low_n_n;
  wire [8:4] q3_p, q3_n, half_p, half_n, q1_n_p, q1_n_n;
  wire       run, restore, eoc, ref_d_p, ref_d_n;

  sar_control control (
    .rst_n(controls[6]), .one_step(controls[5]), .sample(controls[4]), .hold(controls[3]),
    .ready(controls[2]), .quarter(controls[1]), .outp(controls[0]),
    .run, .restore, .eoc, .code,
    .ref_p, .q3_p, .half_p, .q1_n_p, .low_n_p, .ref_d_p,
    .ref_n, .q3_n, .half_n, .q1_n_n, .low_n_n, .ref_d_n
  );

  assign {part_a, part_b, part_c} = {
    run, restore, eoc, code,
    ref_p, q3_p, half_p, q1_n_p, low_n_p, ref_d_p,
    ref_n, q3_n, half_n, q1_n_n, low_n_n, ref_d_n
  };
endmodule
