`timescale 1ns/1ps

module testbench;
  reg        rst_n, one_step, sample, hold, ready, quarter, outp;
  wire       run, restore, eoc;
  wire [9:0] code;
  wire [8:0] ref_p, ref_n, low_n_p, low_n_n;
  wire [8:4] q3_p, q3_n, half_p, half_n, q1_n_p, q1_n_n;
  wire       ref_d_p, ref_d_n;

  sar_control dut (
    .rst_n(rst_n), .one_step(one_step), .sample(sample), .hold(hold), .ready(ready),
    .quarter(quarter), .outp(outp), .run(run), .restore(restore), .eoc(eoc), .code(code),
    .ref_p(ref_p), .q3_p(q3_p), .half_p(half_p), .q1_n_p(q1_n_p), .low_n_p(low_n_p),
    .ref_d_p(ref_d_p), .ref_n(ref_n), .q3_n(q3_n), .half_n(half_n), .q1_n_n(q1_n_n),
    .low_n_n(low_n_n), .ref_d_n(ref_d_n)
  );

  real       period = 8000.0;
  real       sample_high = 1500.0;
  real       ready_high = 78.64;
  real       ready_low = 83.73;
  real       quarter_delay = 37.90;
  real       lead = 0.2;
  integer    count = 0;
  integer    failures = 0;
  integer    conversion, decision, window, index;
  reg        counting = 1'b0;
  reg [9:0]  codes [0:255];
  reg [1023:0] codes_file, sdf_file;

  // bit 0 up: low_n_n, low_n_p, q1_n_n, q1_n_p, half_n, half_p, q3_n, q3_p, ref_n, ref_p,
  // ref_d_n, ref_d_p, restore
  wire [68:0] watched = {restore, ref_d_p, ref_d_n, ref_p, ref_n, q3_p, q3_n, half_p, half_n,
                         q1_n_p, q1_n_n, low_n_p, low_n_n};
  integer    edges [0:68];
  real       ready_edge = 0.0;
  real       first_delay = -1.0;

  genvar bit_index;
  for (bit_index = 0; bit_index < 69; bit_index = bit_index + 1) begin : watch
    always @(watched[bit_index])
      if (counting)
        edges[bit_index] = edges[bit_index] + 1;
  end

  // the first output edge after the first decision of the run shows the annotated delays
  always @(posedge ready)
    ready_edge = $realtime;

  always @(watched)
    if (counting && ready && conversion == 0 && window == 1 && first_delay < 0.0)
      first_delay = $realtime - ready_edge;

  // delay line tap, transport delay
  always @(ready or run)
    quarter <= #(quarter_delay) ready | ~run;

  task automatic close_window;
    integer signal;
    for (signal = 0; signal < 69; signal = signal + 1) begin
      if (edges[signal] != 0)
        $display("edges %0d %0d %0d %0d", conversion, window, signal, edges[signal]);
      edges[signal] = 0;
    end
    $display("window %0d %0d", conversion, window);
  endtask

  initial begin
    {rst_n, one_step, sample, hold, ready, quarter, outp} = 7'b0010010;
    for (index = 0; index < 69; index = index + 1)
      edges[index] = 0;
    if (!$value$plusargs("codes=%s", codes_file) || !$value$plusargs("count=%d", count) ||
        !$value$plusargs("sdf=%s", sdf_file)) begin
      $display("error: +codes, +count and +sdf are required");
      $finish(1);
    end
    void'($value$plusargs("one_step=%d", one_step));
    void'($value$plusargs("ready_high=%f", ready_high));
    void'($value$plusargs("ready_low=%f", ready_low));
    void'($value$plusargs("quarter=%f", quarter_delay));
    void'($value$plusargs("lead=%f", lead));
    $sdf_annotate(sdf_file, dut);
    $readmemh(codes_file, codes, 0, count - 1);

    #100 rst_n = 1'b1;
    for (conversion = 0; conversion < count; conversion = conversion + 1) begin
      #(conversion * period + sample_high - $realtime) sample = 1'b0;
      window = 0;
      #4 counting = 1'b1;
      #1 hold = 1'b1;
      for (decision = 1; decision <= 10; decision = decision + 1) begin
        #(ready_low - lead) outp = ~codes[conversion][10 - decision];
        #(lead) close_window;
        window = decision;
        ready = 1'b1;
        if (decision < 10) begin
          #(ready_high - lead / 2) outp = 1'b0;
          #(lead / 2) ready = 1'b0;
        end else begin
          // run drops at the last decision, which parks the comparator at once
          #2 outp = 1'b0;
          ready = 1'b0;
        end
      end
      #(2 * quarter_delay + 10) close_window;
      counting = 1'b0;
      if (!eoc || code !== codes[conversion] || run) begin
        $display("error: conversion %0d gave code %0d, eoc %b, run %b, expected code %0d",
                 conversion, code, eoc, run, codes[conversion]);
        failures = failures + 1;
      end

      // the clear as hold falls, counted as one more window
      #((conversion + 1) * period - $realtime) window = 11;
      counting = 1'b1;
      sample = 1'b1;
      #1 hold = 1'b0;
      #20 close_window;
      counting = 1'b0;
    end
    if (failures != 0)
      $finish(1);
    $display("first_edge_ns = %0.4f", first_delay);
    $display("conversions = %0d", count);
    $finish(0);
  end
endmodule
