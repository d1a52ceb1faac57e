`timescale 1ns/1ps

module testbench;
  reg        rst_n, one_step, sample, hold, ready, quarter, outp;
  wire       run, restore, eoc;
  wire [9:0] code;
  wire [8:0] ref_p, ref_n, low_n_p, low_n_n;
  wire [8:4] q3_p, q3_n, half_p, half_n, q1_n_p, q1_n_n;
  wire       ref_d_p, ref_d_n;

  sar_control dut (
    .rst_n, .one_step, .sample, .hold, .ready, .quarter, .outp,
    .run, .restore, .eoc, .code,
    .ref_p, .q3_p, .half_p, .q1_n_p, .low_n_p, .ref_d_p,
    .ref_n, .q3_n, .half_n, .q1_n_n, .low_n_n, .ref_d_n
  );

  real       period = 8000.0;
  real       sample_high = 1500.0;
  real       ready_high = 100.0;
  real       ready_low = 100.0;
  real       quarter_delay = 50.0;
  integer    count = 0;
  integer    failures = 0;
  integer    conversion, decision;
  reg [9:0]  codes [0:255];
  reg [1023:0] codes_file, vcd_file;

  // delay line tap, transport delay
  always @(ready or run)
    quarter <= #(quarter_delay) ready | ~run;

  task automatic expect_ways(input integer capacitor, input reg side_p, input reg [4:0] expected);
    reg [4:0] ways;
    ways = side_p ? {ref_p[capacitor], q3_p[capacitor], half_p[capacitor], q1_n_p[capacitor], low_n_p[capacitor]}
                  : {ref_n[capacitor], q3_n[capacitor], half_n[capacitor], q1_n_n[capacitor], low_n_n[capacitor]};
    if (ways !== expected) begin
      $display("error: capacitor %0d side %s at %0.1f ns has ref, 3q, half, 1q_n, low_n %b, expected %b",
               capacitor, side_p ? "p" : "n", $realtime, ways, expected);
      failures = failures + 1;
    end
  endtask

  // steps of the capacitor just decided, checked in the middle of each phase
  always @(posedge ready) begin : check_steps
    integer capacitor;
    reg side_p;
    capacitor = 9 - decision;
    side_p = outp;
    if (capacitor >= 4) begin
      #(quarter_delay / 2) expect_ways(capacitor, side_p, one_step ? 5'b00010 : 5'b01011);
      #(ready_high / 2) expect_ways(capacitor, side_p, one_step ? 5'b00010 : 5'b00111);
      #(ready_high / 2) expect_ways(capacitor, side_p, one_step ? 5'b00010 : 5'b00001);
      #(ready_low / 2) expect_ways(capacitor, side_p, 5'b00010);
    end
  end

  initial begin
    {rst_n, one_step, sample, hold, ready, quarter, outp} = 7'b0010010;
    if (!$value$plusargs("codes=%s", codes_file) || !$value$plusargs("count=%d", count) ||
        !$value$plusargs("vcd=%s", vcd_file)) begin
      $display("error: +codes, +count and +vcd are required");
      $finish(1);
    end
    void'($value$plusargs("one_step=%d", one_step));
    void'($value$plusargs("ready_high=%f", ready_high));
    void'($value$plusargs("ready_low=%f", ready_low));
    void'($value$plusargs("quarter=%f", quarter_delay));
    $readmemh(codes_file, codes, 0, count - 1);
    $dumpfile(vcd_file);
    $dumpvars(0, testbench.dut);

    #100 rst_n = 1'b1;
    for (conversion = 0; conversion < count; conversion = conversion + 1) begin
      #(conversion * period + sample_high - $realtime) sample = 1'b0;
      #5 hold = 1'b1;
      for (decision = 1; decision <= 10; decision = decision + 1) begin
        #(ready_low - 1.0) outp = ~codes[conversion][10 - decision];
        #1 ready = 1'b1;
        if (decision < 10) begin
          #(ready_high - 1.0) outp = 1'b0;
          #1 ready = 1'b0;
        end else begin
          // run drops at the last decision, which parks the comparator at once
          #2 outp = 1'b0;
          ready = 1'b0;
        end
      end
      #10 if (!eoc || code !== codes[conversion] || run || {ref_p, low_n_p} !== {2{code[9:1]}} ||
              {ref_n, low_n_n} !== ~{2{code[9:1]}} || |{q3_p, q3_n, half_p, half_n} ||
              !(&{q1_n_p, q1_n_n})) begin
        $display("error: conversion %0d gave code %0d, eoc %b, run %b, ways %b %b, expected code %0d",
                 conversion, code, eoc, run, {ref_p, q3_p, half_p, q1_n_p, low_n_p},
                 {ref_n, q3_n, half_n, q1_n_n, low_n_n}, codes[conversion]);
        failures = failures + 1;
      end
      #((conversion + 1) * period - $realtime) sample = 1'b1;
      #1 hold = 1'b0;
    end
    $dumpflush;
    if (failures != 0)
      $finish(1);
    $display("conversions = %0d", count);
    $finish(0);
  end
endmodule
