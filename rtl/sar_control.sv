// The sequencers hold no flip-flops. Each way is decoded from the levels of ready and
// quarter, gated by the capacitor's pointer bit and select flag.

// kept as its own module so that synthesis leaves the mode gating in front of the decode,
// where only the capacitor's own gated ready and quarter arrive. Both are held off in one-step
// mode, where the low way follows the select flag alone.
module sequencer_gate (
  input  logic one_step,
  input  logic ready_current,
  input  logic quarter_current,
  output logic ready_gated,
  output logic quarter_gated
);
  assign ready_gated   = ready_current & ~one_step;
  assign quarter_gated = quarter_current & ~one_step;
endmodule

module sequencer_stepped (
  input  logic hold,
  input  logic one_step,
  input  logic ready_current,
  input  logic ready_gated,
  input  logic quarter_gated,
  input  logic passed,
  input  logic select,
  output logic en_ref,
  output logic en_3q,
  output logic en_half,
  output logic en_1q_n,
  output logic en_low_n
);
  assign en_ref  = hold & ~select;
  assign en_3q   = select & ready_gated & ~quarter_gated;
  assign en_half = select & ready_gated & quarter_gated;
  assign en_1q_n = ~(select & ~ready_gated & quarter_gated);

  // The level term takes ready from the net that clocks the select flag, ahead of the mode gate,
  // so the flag rises a clock-to-output delay after it and the low way cannot pulse at the
  // capacitor's own decision. The passed term turns on while the level term still holds, so the
  // low way never drops as the pointer moves or as ready rises for the next decision.
  assign en_low_n = ~(select & (one_step | passed | (~ready_current & ~quarter_gated)));
endmodule

module sequencer_direct (
  input  logic hold,
  input  logic select,
  output logic en_ref,
  output logic en_low_n
);
  assign en_ref   = hold & ~select;
  assign en_low_n = ~select;
endmodule

// ready, quarter and outp reach the pointer bits of three capacitors at a time, so that each
// edge moves only the nets of the group that the pointer is in. The group changes at a falling
// quarter while ready is low, as the pointer does.
module group_gate (
  input  logic active,
  input  logic ready,
  input  logic quarter,
  input  logic outp,
  output logic ready_group,
  output logic quarter_group,
  output logic outp_group
);
  assign ready_group   = ready & active;
  assign quarter_group = quarter & active;
  assign outp_group    = outp & active;
endmodule

// one capacitor's place in the bit pointer and its select flags
module pointer_bit (
  input  logic clear_n,
  input  logic ready_group,
  input  logic quarter_group,
  input  logic outp_group,
  input  logic current,
  output logic passed,
  output logic select_p,
  output logic select_n,
  output logic decide_clock,
  output logic step_clock
);
  logic decision_p;
  logic decision_n;

  assign decide_clock = ready_group & current;
  assign step_clock   = quarter_group & current;

  // outp moves at every decision of the conversion, and each move of D costs a flip-flop with
  // its clock low about half a clock edge, so D is held still except at this capacitor
  assign decision_p = outp_group & current;
  assign decision_n = ~outp_group & current;

  // The pointer moves at a falling quarter only while ready is low. A falling quarter while
  // ready is high, as from a dip on quarter or a runt on ready, leaves it in place, so the next
  // capacitor's clock cannot rise before ready falls and rises again.
  always_ff @(negedge step_clock or negedge clear_n)
    if (!clear_n)
      passed <= 1'b0;
    else
      passed <= (select_p | select_n) & ~decide_clock;

  always_ff @(posedge decide_clock or negedge clear_n)
    if (!clear_n) begin
      select_p <= 1'b0;
      select_n <= 1'b0;
    end else begin
      select_p <= decision_p;
      select_n <= decision_n;
    end
endmodule

// the tenth decision's clock
module last_gate (
  input  logic ready_group,
  input  logic last,
  output logic clock
);
  assign clock = ready_group & last;
endmodule

// the enable of one half of the code latches, kept as its own module so that each half has its
// own gate
// restore is high from hold through bit cycle 1, in cycles 3 and 4 and in cycle 6, in four-step
// mode. Every pointer bit enters once, so a move, which changes one bit while ready is low, moves
// restore at most once. The module keeps synthesis from sharing these terms with the pointer
// decode, where a shared term could pulse as a bit moves.
module restore_gate (
  input  logic hold,
  input  logic one_step,
  input  logic passed_8,
  input  logic passed_7,
  input  logic passed_5,
  input  logic passed_4,
  input  logic passed_3,
  output logic restore
);
  assign restore = hold & (~passed_8 | passed_7 & ~passed_5 | passed_4 & ~passed_3) & ~one_step;
endmodule

module sar_control (
  input  logic       rst_n,
  input  logic       one_step,
  input  logic       sample,
  input  logic       hold,
  input  logic       ready,
  input  logic       quarter,
  input  logic       outp,
  output logic       run,
  output logic       restore,
  output logic       eoc,
  output logic [9:0] code,
  output logic [8:0] ref_p,
  output logic [8:4] q3_p,
  output logic [8:4] half_p,
  output logic [8:4] q1_n_p,
  output logic [8:0] low_n_p,
  output logic       ref_d_p,
  output logic [8:0] ref_n,
  output logic [8:4] q3_n,
  output logic [8:4] half_n,
  output logic [8:4] q1_n_n,
  output logic [8:0] low_n_n,
  output logic       ref_d_n
);
  logic       clear_n;
  logic       eoc_clear_n;
  logic [8:0] select_p;
  logic [8:0] select_n;
  logic [8:0] passed;
  logic [8:0] due;
  logic [8:0] current;
  // the direct capacitors, 3 to 0, use their gated clocks inside the pointer only
  // verilator lint_off UNUSEDSIGNAL
  logic [8:0] decide_clock;
  logic [8:0] step_clock;
  // verilator lint_on UNUSEDSIGNAL
  logic [2:0] active;
  logic [2:0] ready_group;
  logic [2:0] quarter_group;
  logic [2:0] outp_group;
  logic       finished;
  logic       last_clock_high;
  logic       last_clock_low;
  logic       last_bit;

  assign clear_n     = rst_n & hold;
  assign eoc_clear_n = rst_n & ~sample;

  // bit pointer
  // passed[c] is a thermometer from capacitor 8 down. Each bit is clocked by the falling edge of
  // quarter only while the pointer is on its capacitor, so it moves once the current decision is
  // taken. The first falling quarter after run rises comes before any decision and clocks
  // passed[8] with its select flags still clear.
  assign due     = {1'b1, passed[8:1]};
  assign current = due & ~passed;

  // groups of capacitors 8 to 6, 5 to 3, and 2 to 0 with the tenth decision
  assign active = {~passed[6], passed[6] & ~passed[3], passed[3]};

  for (genvar g = 0; g < 3; g++) begin : group
    group_gate gate (
      .active(active[g]), .ready, .quarter, .outp, .ready_group(ready_group[g]),
      .quarter_group(quarter_group[g]), .outp_group(outp_group[g])
    );
  end

  for (genvar c = 0; c < 9; c++) begin : pointer
    pointer_bit bit_c (
      .clear_n, .ready_group(ready_group[c / 3]), .quarter_group(quarter_group[c / 3]),
      .outp_group(outp_group[c / 3]), .current(current[c]), .passed(passed[c]),
      .select_p(select_p[c]), .select_n(select_n[c]), .decide_clock(decide_clock[c]),
      .step_clock(step_clock[c])
    );
  end

  // result and end of conversion
  // The tenth decision's clock rises with ready once passed[0] is set. Run then drops and parks
  // the comparator, so ready should not rise again before the clear. The upper bits copy the
  // select flags, which no clock moves after the tenth decision, so a stray ready edge reloads
  // them unchanged. The last bit comes from outp and still loads only while finished is low, and
  // finished stays out of the clock to avoid a runt pulse. The clock has two gates, one for each
  // half of the result, and finished shares the gate of the upper half, so a runt that sets it
  // has clocked those bits too.
  last_gate high (.ready_group(ready_group[0]), .last(passed[0]), .clock(last_clock_high));
  last_gate low (.ready_group(ready_group[0]), .last(passed[0]), .clock(last_clock_low));

  assign last_bit = passed[0] & ~outp_group[0];

  always_ff @(posedge last_clock_high or negedge clear_n)
    if (!clear_n)
      finished <= 1'b0;
    else
      finished <= 1'b1;

  always_ff @(posedge last_clock_high or negedge rst_n)
    if (!rst_n)
      code[9:5] <= '0;
    else
      code[9:5] <= select_n[8:4];

  always_ff @(posedge last_clock_low or negedge rst_n)
    if (!rst_n)
      code[4:1] <= '0;
    else
      code[4:1] <= select_n[3:0];

  always_ff @(posedge last_clock_low or negedge rst_n)
    if (!rst_n)
      code[0] <= 1'b0;
    else if (!finished)
      code[0] <= last_bit;

  always_ff @(negedge last_clock_high or negedge eoc_clear_n)
    if (!eoc_clear_n)
      eoc <= 1'b0;
    else
      eoc <= finished;

  assign run = hold & ~finished;

  restore_gate schedule (
    .hold, .one_step, .passed_8(passed[8]), .passed_7(passed[7]), .passed_5(passed[5]),
    .passed_4(passed[4]), .passed_3(passed[3]), .restore
  );

  // sequencers
  for (genvar c = 4; c < 9; c++) begin : stepped
    logic ready_gated;
    logic quarter_gated;

    sequencer_gate gate (
      .one_step, .ready_current(decide_clock[c]), .quarter_current(step_clock[c]), .ready_gated,
      .quarter_gated
    );
    sequencer_stepped side_p (
      .hold, .one_step, .ready_current(decide_clock[c]), .ready_gated, .quarter_gated,
      .passed(passed[c]), .select(select_p[c]),
      .en_ref(ref_p[c]), .en_3q(q3_p[c]), .en_half(half_p[c]),
      .en_1q_n(q1_n_p[c]), .en_low_n(low_n_p[c])
    );
    sequencer_stepped side_n (
      .hold, .one_step, .ready_current(decide_clock[c]), .ready_gated, .quarter_gated,
      .passed(passed[c]), .select(select_n[c]),
      .en_ref(ref_n[c]), .en_3q(q3_n[c]), .en_half(half_n[c]),
      .en_1q_n(q1_n_n[c]), .en_low_n(low_n_n[c])
    );
  end

  for (genvar c = 0; c < 4; c++) begin : direct
    sequencer_direct side_p (
      .hold, .select(select_p[c]), .en_ref(ref_p[c]), .en_low_n(low_n_p[c])
    );
    sequencer_direct side_n (
      .hold, .select(select_n[c]), .en_ref(ref_n[c]), .en_low_n(low_n_n[c])
    );
  end

  assign ref_d_p = hold;
  assign ref_d_n = hold;
endmodule
