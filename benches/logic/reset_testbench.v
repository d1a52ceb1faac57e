`timescale 1ns/1ps

module reset_testbench;
  localparam integer PINS = 6;
  localparam integer CASES = 128;
  localparam integer OUTPUTS = 81;

  reg     rst_n;
  integer unknown_outputs, checked_outputs, reported;

  wire [OUTPUTS-1:0] outputs [0:CASES-1];

  // one instance for each combination, so that each starts from unknown registers
  genvar index;
  generate
    for (index = 0; index < CASES; index = index + 1) begin : cases
      localparam [PINS:0] HISTORY = index;
      reg  [PINS-1:0] pins;
      wire            run, restore, eoc;
      wire [9:0]      code;
      wire [8:0]      ref_p, ref_n, low_n_p, low_n_n;
      wire [8:4]      q3_p, q3_n, half_p, half_n, q1_n_p, q1_n_n;
      wire            ref_d_p, ref_d_n;

      sar_control dut (
        .rst_n(rst_n), .one_step(pins[5]), .sample(pins[4]), .hold(pins[3]), .ready(pins[2]),
        .quarter(pins[1]), .outp(pins[0]),
        .run(run), .restore(restore), .eoc(eoc), .code(code),
        .ref_p(ref_p), .q3_p(q3_p), .half_p(half_p), .q1_n_p(q1_n_p), .low_n_p(low_n_p),
        .ref_d_p(ref_d_p),
        .ref_n(ref_n), .q3_n(q3_n), .half_n(half_n), .q1_n_n(q1_n_n), .low_n_n(low_n_n),
        .ref_d_n(ref_d_n)
      );

      assign outputs[index] = {
        run, restore, eoc, code,
        ref_p, q3_p, half_p, q1_n_p, low_n_p, ref_d_p,
        ref_n, q3_n, half_n, q1_n_n, low_n_n, ref_d_n
      };

      // the other inputs are all unknown through the reset edge or all at their levels from
      // time zero, and at their levels by the checks
      initial begin
        pins = HISTORY[PINS] ? HISTORY[PINS-1:0] : {PINS{1'bx}};
        #20 pins = HISTORY[PINS-1:0];
      end
    end
  endgenerate

  task count_unknown(input [8*24-1:0] phase);
    integer item, bit_index;
    begin
      for (item = 0; item < CASES; item = item + 1)
        for (bit_index = 0; bit_index < OUTPUTS; bit_index = bit_index + 1) begin
          checked_outputs = checked_outputs + 1;
          if (outputs[item][bit_index] !== 1'b0 && outputs[item][bit_index] !== 1'b1) begin
            unknown_outputs = unknown_outputs + 1;
            if (reported < 20)
              $display("error: %0s, case %0d, output bit %0d is %b", phase, item,
                       OUTPUTS - 1 - bit_index, outputs[item][bit_index]);
            reported = reported + 1;
          end
        end
    end
  endtask

  initial begin
    unknown_outputs = 0;
    checked_outputs = 0;
    reported = 0;
    rst_n = 1'bx;
    #10 rst_n = 1'b0;
    #20 count_unknown("reset low");
    #10 rst_n = 1'b1;
    #10 count_unknown("reset released");
    $display("reset_cases = %0d", CASES);
    $display("reset_output_checks = %0d", checked_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
