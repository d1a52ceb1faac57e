// The sequencers hold no flip-flops. Each way is decoded from the levels of ready and
// quarter, gated by the capacitor's pointer bit and select flag.

// kept as its own module so that synthesis leaves the pointer gating in front of the
// decode, and only the two sequencers of the current capacitor see ready and quarter.
// Both are held off in one-step mode, where the low way follows the select flag alone.
module sequencer_gate (
  input  logic current,
  input  logic one_step,
  input  logic ready,
  input  logic quarter,
  output logic ready_gated,
  output logic quarter_gated
);
  logic stepping;

  assign stepping      = current & ~one_step;
  assign ready_gated   = ready & stepping;
  assign quarter_gated = quarter & stepping;
endmodule

module sequencer_stepped (
  input  logic hold,
  input  logic one_step,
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

  // the passed term turns on while the level term still holds, so the low way
  // never drops as the pointer moves or as ready rises for the next decision
  assign en_low_n = ~(select & (one_step | passed | (~ready_gated & ~quarter_gated)));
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

// one capacitor's place in the bit pointer and its select flags
// current changes at a falling quarter, while the step clock's quarter input is low, or during
// the clear, while every flip-flop is held.
module pointer_bit (
  input  logic clear_n,
  input  logic ready,
  input  logic quarter,
  input  logic current,
  input  logic outp,
  output logic passed,
  output logic select_p,
  output logic select_n
);
  logic step_clock;
  logic decide_clock;
  logic decide_enable;
  logic decision_p;
  logic decision_n;

  assign step_clock = quarter & current;

  // The enable is latched while ready is low. A falling quarter while ready is high, as from a
  // runt on ready, then moves the pointer without clocking the next capacitor's flags early.
  always_latch
    if (!ready)
      decide_enable = current;

  assign decide_clock = ready & decide_enable;

  // outp moves at every decision of the conversion, and each move of D costs a flip-flop with
  // its clock low about half a clock edge, so D is held still except at this capacitor
  assign decision_p = outp & decide_enable;
  assign decision_n = ~outp & decide_enable;

  always_ff @(negedge step_clock or negedge clear_n)
    if (!clear_n)
      passed <= 1'b0;
    else
      passed <= select_p | select_n;

  always_ff @(posedge decide_clock or negedge clear_n)
    if (!clear_n) begin
      select_p <= 1'b0;
      select_n <= 1'b0;
    end else begin
      select_p <= decision_p;
      select_n <= decision_n;
    end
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
  logic       finished;
  logic       last_enable;
  logic       last_clock;

  assign clear_n     = rst_n & hold;
  assign eoc_clear_n = rst_n & ~sample;

  // bit pointer
  // passed[c] is a thermometer from capacitor 8 down. Each bit is clocked by the falling edge of
  // quarter only while the pointer is on its capacitor, so it moves once the current decision is
  // taken. The first falling quarter after run rises comes before any decision and clocks
  // passed[8] with its select flags still clear.
  assign due     = {1'b1, passed[8:1]};
  assign current = due & ~passed;

  for (genvar c = 0; c < 9; c++) begin : pointer
    pointer_bit bit_c (
      .clear_n, .ready, .quarter, .current(current[c]), .outp,
      .passed(passed[c]), .select_p(select_p[c]), .select_n(select_n[c])
    );
  end

  // result and end of conversion
  // last_clock rises at the tenth decision. Run then drops and parks the comparator, so ready
  // should not rise again before the clear. The code still loads only while finished is low, so a
  // stray ready edge cannot change it, and finished stays out of the clock to avoid a runt pulse.
  always_latch
    if (!ready)
      last_enable = passed[0];

  assign last_clock = ready & last_enable;

  always_ff @(posedge last_clock or negedge clear_n)
    if (!clear_n)
      finished <= 1'b0;
    else
      finished <= 1'b1;

  always_ff @(posedge last_clock or negedge rst_n)
    if (!rst_n)
      code <= '0;
    else if (!finished)
      code <= {select_n, last_enable & ~outp};

  always_ff @(negedge last_clock or negedge eoc_clear_n)
    if (!eoc_clear_n)
      eoc <= 1'b0;
    else
      eoc <= finished;

  assign run = hold & ~finished;

  // passed[3] rises while ready is low at the end of the sixth cycle, so restore
  // gives no runt pulse at the seventh decision
  assign restore = hold & (~passed[8] | passed[7] & ~passed[5] | passed[4] & ~passed[3]) & ~one_step;

  // sequencers
  for (genvar c = 4; c < 9; c++) begin : stepped
    logic ready_gated;
    logic quarter_gated;

    sequencer_gate gate (
      .current(current[c]), .one_step, .ready, .quarter, .ready_gated, .quarter_gated
    );
    sequencer_stepped side_p (
      .hold, .one_step, .ready_gated, .quarter_gated, .passed(passed[c]), .select(select_p[c]),
      .en_ref(ref_p[c]), .en_3q(q3_p[c]), .en_half(half_p[c]),
      .en_1q_n(q1_n_p[c]), .en_low_n(low_n_p[c])
    );
    sequencer_stepped side_n (
      .hold, .one_step, .ready_gated, .quarter_gated, .passed(passed[c]), .select(select_n[c]),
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
