`timescale 1ns/1ps

module loop_testbench;
  localparam int SIDES = 2;
  localparam int PLATES = 10;
  localparam int DUMMY = 9;
  localparam int P = 1;
  localparam int N = 0;
  localparam int TRACE = 16;
  localparam int DECISIONS = 10;
  localparam int REPORTS = 40;

  // way states of one bottom plate
  localparam int OFF = 0;
  localparam int REF = 1;
  localparam int Q3 = 2;
  localparam int HALF = 3;
  localparam int Q1 = 4;
  localparam int LOW = 5;
  localparam int SHORT = 6;

  // disturbances of a conversion
  localparam int CLEAN = 0;
  localparam int STRAY = 1;
  localparam int READY_DIP = 2;
  localparam int QUARTER_DIP = 3;
  localparam int READY_RUNT = 4;
  localparam int LATE_DIP = 5;
  localparam int LATE_STRAY = 6;

  localparam real VREF = 1.0;
  localparam real PERIOD = 8000.0;
  localparam real SAMPLE_HIGH = 1500.0;
  localparam real HOLD_RISE = 2.3;
  localparam real HOLD_FALL = 1.0;
  localparam real DETECT = 0.3;
  localparam real SETTLE = 0.01;
  localparam real TOLERANCE = 0.02;
  localparam real DIP = 0.3;
  localparam int RESTORE_CYCLES [5] = '{1, 2, 4, 5, 6};

  logic       rst_n, one_step, sample, hold, ready, quarter, outp;
  logic       run, restore, eoc;
  logic [9:0] code;
  logic [8:0] ref_p, ref_n, low_n_p, low_n_n;
  logic [8:4] q3_p, q3_n, half_p, half_n, q1_n_p, q1_n_n;
  logic       ref_d_p, ref_d_n;
  logic       clk, line_in;

  // a stray ready pulse at the logic's ports only, with its copy on quarter D/2 later
  logic       stray_ready, stray_quarter;
  logic       ready_in, quarter_in;

  assign ready_in = ready | stray_ready;
  assign quarter_in = quarter | stray_quarter;

  sar_control dut (
    .rst_n, .one_step, .sample, .hold, .ready(ready_in), .quarter(quarter_in), .outp,
    .run, .restore, .eoc, .code,
    .ref_p, .q3_p, .half_p, .q1_n_p, .low_n_p, .ref_d_p,
    .ref_n, .q3_n, .half_n, .q1_n_n, .low_n_n, .ref_d_n
  );

  real    delay_ns, decision_ns, reset_ns;
  integer failures, reports;

  // check counts
  integer conversions, code_checks, sequence_checks, step_checks, state_checks;
  integer restore_checks, control_checks, stray_checks, runt_checks, residual_checks;

  // analog state
  real    vin [SIDES];
  real    bottom [SIDES][PLATES];
  real    charge [SIDES];
  integer state [SIDES][PLATES];

  // records of the conversion window, from one sample falling to the next
  logic   window;
  integer expected_code;
  real    hold_rise_at, hold_fall_at;
  integer decisions;
  logic   decided [DECISIONS + 2];
  real    ready_rise [DECISIONS + 2];
  real    ready_fall [DECISIONS + 2];
  real    quarter_rise [DECISIONS + 2];
  real    quarter_fall [DECISIONS + 2];
  real    pointer_move [DECISIONS + 2];
  integer trace_count [SIDES][PLATES];
  integer trace_state [SIDES][PLATES][TRACE];
  real    trace_time [SIDES][PLATES][TRACE];
  integer restore_count, run_count, eoc_count, code_count;
  real    restore_time [TRACE];
  real    run_time [TRACE];
  real    eoc_time [TRACE];
  real    code_time [TRACE];
  logic   restore_level [TRACE];
  logic   run_level [TRACE];
  logic   eoc_level [TRACE];

  // the disturbance of the conversion and the times it was applied at
  integer disturbance, disturbed_decision, conversion_number;
  logic   disturbance_level, injecting, disturbed;
  real    runt_rise_at, runt_fall_at, runt_back_at;

  function automatic string state_name(input integer value);
    case (value)
      OFF: return "off";
      REF: return "ref";
      Q3: return "3q";
      HALF: return "half";
      Q1: return "1q";
      LOW: return "low";
      default: return "short";
    endcase
  endfunction

  function automatic string side_name(input integer side);
    return side == P ? "p" : "n";
  endfunction

  task automatic fail(input string message);
    failures = failures + 1;
    if (reports < REPORTS)
      $display("error: %0.3f ns, %s", $realtime, message);
    reports = reports + 1;
  endtask

  function automatic real level_of(input integer value);
    case (value)
      REF: return VREF;
      Q3: return 0.75 * VREF;
      HALF: return 0.5 * VREF;
      Q1: return 0.25 * VREF;
      default: return 0.0;
    endcase
  endfunction

  function automatic real weight(input integer plate);
    return plate == DUMMY ? 1.0 : real'(1 << plate);
  endfunction

  // q1 and low enables are active low
  function automatic integer decode(input integer side, input integer plate);
    logic [4:0] ways;
    integer on;
    if (plate == DUMMY)
      ways = {side == P ? ref_d_p : ref_d_n, 4'b0000};
    else if (plate >= 4)
      ways = side == P ? {ref_p[plate], q3_p[plate], half_p[plate], ~q1_n_p[plate], ~low_n_p[plate]}
                       : {ref_n[plate], q3_n[plate], half_n[plate], ~q1_n_n[plate], ~low_n_n[plate]};
    else
      ways = side == P ? {ref_p[plate], 3'b000, ~low_n_p[plate]} : {ref_n[plate], 3'b000, ~low_n_n[plate]};
    if ($isunknown(ways))
      return SHORT;
    on = $countones(ways);
    if (on == 0)
      return OFF;
    if (on > 1)
      return SHORT;
    case (ways)
      5'b10000: return REF;
      5'b01000: return Q3;
      5'b00100: return HALF;
      5'b00010: return Q1;
      default: return LOW;
    endcase
  endfunction

  function automatic real top(input integer side);
    real sum = charge[side];
    for (int plate = 0; plate < PLATES; plate++)
      sum += weight(plate) * bottom[side][plate];
    return sum / 512.0;
  endfunction

  // bottom plates, after the enables have settled
  task automatic update_plates();
    logic tracking;
    integer value;
    tracking = sample & ~hold;
    for (int side = 0; side < SIDES; side++)
      for (int plate = 0; plate < PLATES; plate++) begin
        value = decode(side, plate);
        state_checks = state_checks + 1;
        if (value == SHORT)
          fail($sformatf("plate %0d side %s has more than one way on", plate, side_name(side)));
        if (!hold && value != OFF)
          fail($sformatf("plate %0d side %s has its %s way on while hold is low", plate,
                         side_name(side), state_name(value)));
        if (value != OFF && value != SHORT)
          bottom[side][plate] = level_of(value);
        else if (tracking)
          bottom[side][plate] = vin[side];
        if (value != state[side][plate] && window) begin
          if (trace_count[side][plate] < TRACE) begin
            trace_state[side][plate][trace_count[side][plate]] = value;
            trace_time[side][plate][trace_count[side][plate]] = $realtime - SETTLE;
          end
          trace_count[side][plate] = trace_count[side][plate] + 1;
        end
        state[side][plate] = value;
      end
  endtask

  initial begin
    window = 1'b0;
    for (int side = 0; side < SIDES; side++)
      for (int plate = 0; plate < PLATES; plate++)
        state[side][plate] = OFF;
    forever begin
      @(ref_p or ref_n or q3_p or q3_n or half_p or half_n or q1_n_p or q1_n_n or low_n_p or low_n_n
        or ref_d_p or ref_d_n or hold or sample);
      #(SETTLE) update_plates();
    end
  end

  // delay line, transport delay from ready OR NOT run to the quarter tap and to clk
  assign line_in = ready | ~run;

  task automatic launch(input logic level);
    fork
      #(delay_ns / 2.0) quarter = level;
      #(delay_ns) clk = level;
    join_none
  endtask

  initial begin
    clk = 1'b1;
    quarter = 1'b1;
    forever begin
      @(line_in);
      launch(line_in);
    end
  end

  // comparator and ready detector
  // A decision completes only if clk stays low for the decision time, and every rising clk resets
  // the comparator, so a runt that goes round the delay line starts no extra decision.
  integer clock_edges;

  task automatic decide(input integer edge_number);
    logic higher_p;
    higher_p = top(P) > top(N);
    for (int side = 0; side < SIDES; side++)
      for (int plate = 0; plate < PLATES; plate++)
        if (state[side][plate] == OFF || state[side][plate] == SHORT)
          fail($sformatf("plate %0d side %s is %s at a decision", plate, side_name(side),
                         state_name(state[side][plate])));
    #(decision_ns - DETECT);
    if (clock_edges != edge_number)
      return;
    outp = higher_p;
    #(DETECT);
    if (clock_edges != edge_number)
      return;
    if (window && decisions < DECISIONS)
      decided[decisions + 1] = higher_p;
    ready = 1'b1;
  endtask

  task automatic reset_comparator();
    #(reset_ns / 2.0) outp = 1'b0;
    #(reset_ns / 2.0) ready = 1'b0;
  endtask

  initial begin
    clock_edges = 0;
    forever begin
      @(clk);
      clock_edges = clock_edges + 1;
      if (clk)
        fork reset_comparator(); join_none
      else
        fork decide(clock_edges); join_none
    end
  end

  initial begin
    ready = 1'b0;
    outp = 1'b0;
  end

  // edges of the window
  always @(posedge ready)
    if (window && !injecting) begin
      decisions = decisions + 1;
      if (decisions <= DECISIONS + 1)
        ready_rise[decisions] = $realtime;
    end

  always @(negedge ready)
    if (window && !injecting && decisions <= DECISIONS + 1)
      ready_fall[decisions] = $realtime;

  always @(posedge quarter)
    if (window && !injecting && decisions <= DECISIONS && quarter_rise[decisions] < 0.0)
      quarter_rise[decisions] = $realtime;

  always @(negedge quarter)
    if (window && !injecting && decisions <= DECISIONS)
      quarter_fall[decisions] = $realtime;

  // the pointer leaves a capacitor at the first falling quarter with ready low after its decision
  always @(negedge quarter)
    if (window && !injecting && decisions >= 1 && decisions <= DECISIONS && !ready &&
        ready_fall[decisions] >= 0.0 && pointer_move[decisions] < 0.0)
      pointer_move[decisions] = $realtime;

  always @(posedge hold)
    if (window)
      hold_rise_at = $realtime;

  always @(negedge hold)
    if (window)
      hold_fall_at = $realtime;

  always @(restore)
    if (window) begin
      if (restore_count < TRACE) begin
        restore_time[restore_count] = $realtime;
        restore_level[restore_count] = restore;
      end
      restore_count = restore_count + 1;
    end

  always @(run)
    if (window) begin
      if (run_count < TRACE) begin
        run_time[run_count] = $realtime;
        run_level[run_count] = run;
      end
      run_count = run_count + 1;
    end

  always @(eoc)
    if (window) begin
      if (eoc_count < TRACE) begin
        eoc_time[eoc_count] = $realtime;
        eoc_level[eoc_count] = eoc;
      end
      eoc_count = eoc_count + 1;
    end

  always @(code)
    if (window) begin
      if (code_count < TRACE)
        code_time[code_count] = $realtime;
      code_count = code_count + 1;
    end

  always @(posedge eoc)
    if (window && disturbance != LATE_STRAY) begin
      code_checks = code_checks + 1;
      if (code !== expected_code[9:0])
        fail($sformatf("code %0d at eoc, expected %0d (inputs %0.6f, %0.6f)", code, expected_code,
                       vin[P], vin[N]));
    end

  function automatic logic near(input real time_a, input real time_b);
    return time_a - time_b < TOLERANCE && time_b - time_a < TOLERANCE;
  endfunction

  task automatic expect_edges(input string name, input integer count, input real times [TRACE],
                              input logic levels [TRACE], input integer expected_count,
                              input real expected_times [TRACE], input logic expected_levels [TRACE]);
    logic match;
    match = count == expected_count;
    for (int index = 0; match && index < count; index++)
      match = near(times[index], expected_times[index]) && levels[index] == expected_levels[index];
    if (!match) begin
      fail($sformatf("%s has %0d edges in the conversion, expected %0d", name, count, expected_count));
      for (int index = 0; index < count && index < TRACE; index++)
        if (reports <= REPORTS)
          $display("  %s edge %0d to %b at %0.3f ns", name, index, levels[index], times[index]);
      for (int index = 0; index < expected_count; index++)
        if (reports <= REPORTS)
          $display("  expected to %b at %0.3f ns", expected_levels[index], expected_times[index]);
    end
  endtask

  // every record of the window against the sequence that the datasheet gives
  task automatic check_window();
    integer expected_state [TRACE];
    real    expected_time [TRACE];
    integer count, decision, final_state, final_index;
    logic   selected, stepped, match, runt, runt_last, dip;
    real    last_rise;
    real    times [TRACE];
    logic   levels [TRACE];

    conversions = conversions + 1;
    control_checks = control_checks + 1;
    dip = disturbance == READY_DIP || disturbance == LATE_DIP;
    runt = dip || disturbance == QUARTER_DIP || disturbance == READY_RUNT;
    runt_last = disturbance == READY_RUNT && disturbed_decision == DECISIONS;
    if (disturbance != CLEAN && !disturbed)
      fail($sformatf("disturbance %0d at decision %0d was never applied", disturbance,
                     disturbed_decision));

    // Residual hazard: a stray ready that starts as quarter falls after a decision and lasts
    // until its own quarter copy falls with the next decision's ready high keeps the pointer on
    // the decided capacitor twice. The next decision takes that capacitor again, so the
    // conversion needs one more decision and ends a bit cycle late, with a wrong code.
    if (disturbance == LATE_STRAY) begin
      residual_checks = residual_checks + 3;
      if (decisions != DECISIONS + 1) begin
        fail($sformatf("%0d decisions after a stray ready as quarter fell, expected %0d",
                       decisions, DECISIONS + 1));
        return;
      end
      times[0] = hold_rise_at;
      levels[0] = 1'b1;
      times[1] = ready_rise[DECISIONS + 1];
      levels[1] = 1'b0;
      expect_edges("run", run_count, run_time, run_level, 2, times, levels);
      times[0] = ready_fall[DECISIONS + 1];
      levels[0] = 1'b1;
      times[1] = hold_fall_at - HOLD_FALL;
      levels[1] = 1'b0;
      expect_edges("eoc", eoc_count, eoc_time, eoc_level, 2, times, levels);
      return;
    end

    if (decisions != DECISIONS) begin
      fail($sformatf("%0d decisions in the conversion, expected %0d", decisions, DECISIONS));
      return;
    end

    for (int side = 0; side < SIDES; side++)
      for (int plate = 0; plate < PLATES; plate++) begin
        count = 0;
        expected_state[count] = REF;
        expected_time[count] = hold_rise_at;
        count++;
        if (plate != DUMMY) begin
          decision = DECISIONS - 1 - plate;
          selected = decided[decision] == (side == P);
          stepped = plate >= 4 && !one_step;
          if (selected && stepped) begin
            expected_state[count] = Q3;
            expected_time[count] = ready_rise[decision];
            expected_state[count + 1] = HALF;
            expected_time[count + 1] = quarter_rise[decision];
            expected_state[count + 2] = Q1;
            expected_time[count + 2] = ready_fall[decision];
            expected_state[count + 3] = LOW;
            expected_time[count + 3] = quarter_fall[decision];
            count += 4;
          end else if (selected) begin
            expected_state[count] = LOW;
            expected_time[count] = ready_rise[decision];
            count++;
          end
        end
        expected_state[count] = OFF;
        expected_time[count] = hold_fall_at;
        count++;

        // A runt moves the ways of the capacitor being decided out of their order, so that
        // capacitor is held only to its way before hold falls. Every other one keeps its exact
        // sequence, which also shows its select flags, because its ref way is on while they are clear.
        if (runt && plate == DECISIONS - 1 - disturbed_decision) begin
          final_state = count > 2 ? LOW : REF;
          final_index = trace_count[side][plate] - 1;
          runt_checks = runt_checks + 1;
          if (final_index < 1 || final_index >= TRACE ||
              trace_state[side][plate][final_index] != OFF ||
              !near(trace_time[side][plate][final_index], hold_fall_at) ||
              trace_state[side][plate][final_index - 1] != final_state)
            fail($sformatf("plate %0d side %s, decided as the disturbance came, is not at %s as hold falls",
                           plate, side_name(side), state_name(final_state)));
          continue;
        end
        if (runt)
          runt_checks = runt_checks + 1;

        sequence_checks = sequence_checks + 1;
        step_checks = step_checks + count;
        match = trace_count[side][plate] == count;
        for (int index = 0; match && index < count; index++)
          match = trace_state[side][plate][index] == expected_state[index] &&
                  near(trace_time[side][plate][index], expected_time[index]);
        if (!match) begin
          fail($sformatf("plate %0d side %s: %0d way changes against %0d expected, or out of order or time",
                         plate, side_name(side), trace_count[side][plate], count));
          for (int index = 0; index < trace_count[side][plate] && index < TRACE; index++)
            if (reports <= REPORTS)
              $display("  %s at %0.3f ns", state_name(trace_state[side][plate][index]),
                       trace_time[side][plate][index]);
          for (int index = 0; index < count; index++)
            if (reports <= REPORTS)
              $display("  expected %s at %0.3f ns", state_name(expected_state[index]),
                       expected_time[index]);
        end
      end

    // restore rises with hold and moves with the pointer at the ends of bit cycles 1, 2, 4, 5
    // and 6 in four-step mode. A falling quarter while ready is high leaves the pointer in place,
    // so runts and dips do not move restore, and a late ready dip moves it early with the pointer.
    count = 0;
    if (!one_step) begin
      times[0] = hold_rise_at;
      levels[0] = 1'b1;
      count = 1;
      foreach (RESTORE_CYCLES[index]) begin
        times[count] = pointer_move[RESTORE_CYCLES[index]];
        levels[count] = RESTORE_CYCLES[index] == 2 || RESTORE_CYCLES[index] == 5;
        count++;
      end
    end
    restore_checks = restore_checks + count + 1;
    if (runt)
      runt_checks = runt_checks + 1;
    expect_edges("restore", restore_count, restore_time, restore_level, count, times, levels);

    // run from hold rising to the last decision, eoc from the ready falling after it to sample
    last_rise = runt_last ? runt_rise_at : ready_rise[DECISIONS];
    times[0] = hold_rise_at;
    levels[0] = 1'b1;
    times[1] = last_rise;
    levels[1] = 1'b0;
    expect_edges("run", run_count, run_time, run_level, 2, times, levels);
    times[0] = runt_last || (dip && disturbed_decision == DECISIONS) ?
               runt_fall_at : ready_fall[DECISIONS];
    levels[0] = 1'b1;
    times[1] = hold_fall_at - HOLD_FALL;
    levels[1] = 1'b0;
    expect_edges("eoc", eoc_count, eoc_time, eoc_level, 2, times, levels);
    control_checks = control_checks + 4;

    // the code register moves only as ready rises at the last decision
    for (int index = 0; index < code_count && index < TRACE; index++)
      if (!near(code_time[index], last_rise))
        fail($sformatf("code changed at %0.3f ns, not as ready rose at the last decision",
                       code_time[index]));
    if (code !== expected_code[9:0])
      fail($sformatf("code %0d at the next sample, expected %0d", code, expected_code));
    code_checks = code_checks + 1;
    if (runt)
      runt_checks = runt_checks + 1;
  endtask

  // A stray ready pulse comes D/2 after ready falls at the tenth decision, with outp at the given
  // level, and neither the code nor eoc may move. The runts are applied at the given decision:
  // ready dips for 0.3 ns a fifth of the decision time after it rises or D/4 after quarter rises,
  // quarter dips for 0.3 ns D/4 after it rises, or ready pulses for a fifth of the decision time
  // while the comparator decides. Every edge of a runt on ready goes round the delay line, so
  // the late dip reaches quarter after ready falls.
  task automatic disturb(input integer number);
    case (disturbance)
      STRAY: begin
        wait (decisions == DECISIONS);
        @(negedge ready);
        #(delay_ns / 2.0);
        if (number != conversion_number)
          return;
        if (eoc !== 1'b1 || code !== expected_code[9:0])
          fail($sformatf("code %0d, eoc %b before the stray pulse, expected %0d and 1", code, eoc,
                         expected_code));
        injecting = 1'b1;
        outp = disturbance_level;
        #(DETECT) ready = 1'b1;
        #(decision_ns / 2.0) ready = 1'b0;
        outp = 1'b0;
        #(SETTLE) injecting = 1'b0;
        disturbed = 1'b1;
        stray_checks = stray_checks + 2;
        if (code !== expected_code[9:0])
          fail($sformatf("code %0d after a stray ready pulse at outp %b, expected %0d", code,
                         disturbance_level, expected_code));
        if (eoc !== 1'b1)
          fail($sformatf("eoc fell at a stray ready pulse at outp %b", disturbance_level));
      end
      READY_DIP, LATE_DIP: begin
        wait (decisions == disturbed_decision);
        if (disturbance == LATE_DIP) begin
          @(posedge quarter);
          #(delay_ns / 4.0);
        end else
          #(decision_ns / 5.0);
        if (number != conversion_number)
          return;
        injecting = 1'b1;
        runt_fall_at = $realtime;
        ready = 1'b0;
        #(DIP) runt_back_at = $realtime;
        ready = 1'b1;
        #(SETTLE) injecting = 1'b0;
        disturbed = 1'b1;
      end
      QUARTER_DIP: begin
        wait (decisions == disturbed_decision);
        @(posedge quarter);
        #(delay_ns / 4.0);
        if (number != conversion_number)
          return;
        injecting = 1'b1;
        quarter = 1'b0;
        #(DIP) quarter = 1'b1;
        #(SETTLE) injecting = 1'b0;
        disturbed = 1'b1;
      end
      LATE_STRAY: begin
        wait (decisions == disturbed_decision - 1);
        @(negedge ready);
        #(delay_ns / 2.0 - 1.0);
        if (number != conversion_number)
          return;
        stray_ready = 1'b1;
        #(2.0 * decision_ns + 1.0) stray_ready = 1'b0;
        #(delay_ns / 2.0 - 2.0 * decision_ns - 1.0) stray_quarter = 1'b1;
        #(2.0 * decision_ns + 1.0) stray_quarter = 1'b0;
        disturbed = 1'b1;
      end
      READY_RUNT: begin
        wait (decisions == disturbed_decision - 1);
        @(negedge clk);
        #(decision_ns / 4.0);
        if (number != conversion_number)
          return;
        injecting = 1'b1;
        outp = disturbance_level;
        #(DETECT) runt_rise_at = $realtime;
        ready = 1'b1;
        #(decision_ns / 5.0) runt_fall_at = $realtime;
        ready = 1'b0;
        outp = 1'b0;
        #(SETTLE) injecting = 1'b0;
        disturbed = 1'b1;
      end
      default: ;
    endcase
  endtask

  // A ready runt before one of the first nine decisions is taken over as ready rises for the
  // decision itself, because the pointer has not yet moved, so the code must be right. The circuit
  // can't tell a runt during the tenth decision from the decision, so there the runt is taken as
  // the decision. The code loads as it rises, with the last bit from outp as it then is, and the
  // comparator's own decision after it loads nothing because finished is high.
  task automatic open_window(input integer code_value);
    window = 1'b1;
    expected_code = code_value;
    if (disturbance == READY_RUNT && disturbed_decision == DECISIONS)
      expected_code = {code_value[31:1], ~disturbance_level};
    decisions = 0;
    hold_rise_at = -1.0;
    hold_fall_at = -1.0;
    for (int index = 0; index <= DECISIONS + 1; index++) begin
      decided[index] = 1'b0;
      ready_rise[index] = -1.0;
      ready_fall[index] = -1.0;
      quarter_rise[index] = -1.0;
      quarter_fall[index] = -1.0;
      pointer_move[index] = -1.0;
    end
    for (int side = 0; side < SIDES; side++)
      for (int plate = 0; plate < PLATES; plate++)
        trace_count[side][plate] = 0;
    restore_count = 0;
    run_count = 0;
    eoc_count = 0;
    code_count = 0;
    disturbed = 1'b0;
    conversion_number = conversion_number + 1;
    if (disturbance != CLEAN)
      fork disturb(conversion_number); join_none
  endtask

  function automatic integer ideal_code(input real difference);
    real scaled = 512.0 * difference / VREF + 512.0;
    if (scaled < 0.0)
      return 0;
    if (scaled >= 1023.0)
      return 1023;
    return $rtoi(scaled);
  endfunction

  // one sample period: track, hold, convert; the window is checked as the next sample falls,
  // and the last period of a mode only tracks
  task automatic convert(input real difference, input real common, input integer kind,
                         input integer decision, input logic level, input logic last);
    vin[P] = common + difference / 2.0;
    vin[N] = common - difference / 2.0;
    sample = 1'b1;
    #(HOLD_FALL) hold = 1'b0;

    // the plates follow the new inputs even where sample and hold were already at their levels
    #(SETTLE) update_plates();
    #(SAMPLE_HIGH - HOLD_FALL - SETTLE);
    if (window)
      check_window();
    window = 1'b0;
    if (!last) begin
      sample = 1'b0;
      if (restore !== 1'b0 || run !== 1'b0 || eoc !== 1'b0)
        fail($sformatf("restore %b, run %b, eoc %b as sample falls", restore, run, eoc));
      control_checks = control_checks + 1;
      for (int side = 0; side < SIDES; side++) begin
        charge[side] = 0.0;
        for (int plate = 0; plate < PLATES; plate++)
          charge[side] -= weight(plate) * bottom[side][plate];
      end
      disturbance = kind;
      disturbed_decision = decision;
      disturbance_level = level;
      open_window(ideal_code(difference));
      #(HOLD_RISE) hold = 1'b1;
      #(PERIOD - SAMPLE_HIGH - HOLD_RISE);
    end
  endtask

  // fixed-seed inputs
  int unsigned seed;

  function automatic real uniform();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return real'(seed) / 4294967296.0;
  endfunction

  function automatic real centre(input integer code_value);
    return (real'(code_value) + 0.5) / 512.0 * VREF - VREF;
  endfunction

  real    differences [1024];
  real    commons [1024];
  integer kinds [1024];
  integer decision_numbers [1024];
  logic   levels [1024];
  integer input_count;

  task automatic add_case(input real difference, input real common, input integer kind,
                          input integer decision, input logic level);
    differences[input_count] = difference;
    commons[input_count] = common;
    kinds[input_count] = kind;
    decision_numbers[input_count] = decision;
    levels[input_count] = level;
    input_count = input_count + 1;
  endtask

  task automatic add_input(input real difference, input real common);
    add_case(difference, common, CLEAN, 0, 1'b0);
  endtask

  localparam int STRAY_CODES [8] = '{0, 1023, 1, 1022, 511, 512, 341, 682};
  localparam int RUNT_CODES [3] = '{716, 341, 682};
  localparam int RUNT_DECISIONS [6] = '{1, 4, 6, 7, 9, 10};
  localparam int RESIDUAL_CODES [4] = '{960, 716, 307, 64};
  localparam int RESIDUAL_DECISION = 5;

  task automatic make_inputs(input integer random_inputs);
    real difference, common;
    integer code_value;
    input_count = 0;

    // both ends and mid-scale
    add_input(-VREF, 0.5 * VREF);
    add_input(VREF, 0.5 * VREF);
    add_input(centre(0), 0.5 * VREF);
    add_input(centre(1023), 0.5 * VREF);
    add_input(0.0, 0.5 * VREF);
    add_input(centre(511), 0.5 * VREF);
    add_input(centre(512), 0.5 * VREF);

    // either side of every transition of a stepped capacitor's decision, at code centres and
    // a sixty-fourth of a code from the transition
    for (int step = 32; step < 1024; step += 32) begin
      add_input(centre(step - 1), 0.5 * VREF);
      add_input(centre(step), 0.5 * VREF);
      add_input((real'(step) - 1.0 / 64.0) / 512.0 * VREF - VREF, 0.5 * VREF);
      add_input((real'(step) + 1.0 / 64.0) / 512.0 * VREF - VREF, 0.5 * VREF);
    end

    // codes away from their edges, common mode within 50 mV of vref/2
    for (int index = 0; index < random_inputs; index++) begin
      code_value = $rtoi(uniform() * 1024.0);
      difference = (real'(code_value) + 0.05 + 0.9 * uniform()) / 512.0 * VREF - VREF;
      common = (0.45 + 0.1 * uniform()) * VREF;
      if (common + difference / 2.0 > VREF)
        common = VREF - difference / 2.0;
      if (common - difference / 2.0 > VREF)
        common = VREF + difference / 2.0;
      if (common + difference / 2.0 < 0.0)
        common = -difference / 2.0;
      if (common - difference / 2.0 < 0.0)
        common = difference / 2.0;
      add_input(difference, common);
    end

    // stray ready pulses at both outp levels, at both ends, mid-scale and alternating bits
    foreach (STRAY_CODES[index])
      for (int level = 0; level < 2; level++)
        add_case(centre(STRAY_CODES[index]), 0.5 * VREF, STRAY, DECISIONS, level[0]);

    // runts at the first and a middle stepped capacitor, at the last one that restores, at the
    // first direct one, at the last capacitor and at the tenth decision
    foreach (RUNT_CODES[index])
      foreach (RUNT_DECISIONS[decision]) begin
        add_case(centre(RUNT_CODES[index]), 0.5 * VREF, READY_DIP, RUNT_DECISIONS[decision], 1'b0);
        add_case(centre(RUNT_CODES[index]), 0.5 * VREF, LATE_DIP, RUNT_DECISIONS[decision], 1'b0);
        add_case(centre(RUNT_CODES[index]), 0.5 * VREF, QUARTER_DIP, RUNT_DECISIONS[decision], 1'b0);
        for (int level = 0; level < 2; level++)
          add_case(centre(RUNT_CODES[index]), 0.5 * VREF, READY_RUNT, RUNT_DECISIONS[decision],
                   level[0]);
      end

    // the residual hazard of a stray ready as quarter falls, before the fifth decision
    foreach (RESIDUAL_CODES[index])
      add_case(centre(RESIDUAL_CODES[index]), 0.5 * VREF, LATE_STRAY, RESIDUAL_DECISION, 1'b0);
  endtask

  task automatic run_mode(input logic mode);
    rst_n = 1'b0;
    one_step = mode;
    sample = 1'b1;
    #(PERIOD / 2.0) rst_n = 1'b1;
    if (code !== 10'd0 || run !== 1'b0 || eoc !== 1'b0)
      fail($sformatf("code %0d, run %b, eoc %b after reset", code, run, eoc));
    control_checks = control_checks + 1;
    for (int index = 0; index <= input_count; index++)
      if (index < input_count)
        convert(differences[index], commons[index], kinds[index], decision_numbers[index],
                levels[index], 1'b0);
      else
        convert(0.0, 0.5 * VREF, CLEAN, 0, 1'b0, 1'b1);
  endtask

  initial begin
    integer random_inputs;
    rst_n = 1'b0;
    one_step = 1'b0;
    sample = 1'b1;
    hold = 1'b0;
    failures = 0;
    reports = 0;
    conversions = 0;
    code_checks = 0;
    sequence_checks = 0;
    step_checks = 0;
    state_checks = 0;
    restore_checks = 0;
    control_checks = 0;
    stray_checks = 0;
    runt_checks = 0;
    residual_checks = 0;
    stray_ready = 1'b0;
    stray_quarter = 1'b0;
    conversion_number = 0;
    injecting = 1'b0;
    disturbance = CLEAN;
    disturbed_decision = 0;
    disturbance_level = 1'b0;
    for (int side = 0; side < SIDES; side++) begin
      vin[side] = 0.5 * VREF;
      charge[side] = 0.0;
      for (int plate = 0; plate < PLATES; plate++)
        bottom[side][plate] = 0.5 * VREF;
    end
    if (!$value$plusargs("delay=%f", delay_ns) || !$value$plusargs("decision=%f", decision_ns) ||
        !$value$plusargs("reset=%f", reset_ns) || !$value$plusargs("seed=%d", seed) ||
        !$value$plusargs("random=%d", random_inputs))
      $display("error: +delay, +decision, +reset, +seed and +random are required");
    else if (decision_ns <= DETECT || reset_ns <= 0.0 || delay_ns <= 2.0 * TOLERANCE || seed == 0)
      $display("error: timing out of range or zero seed");
    else begin
      $display("timing: delay %0.2f ns, decision %0.2f ns, reset %0.2f ns", delay_ns, decision_ns,
               reset_ns);
      make_inputs(random_inputs);
      for (int mode = 0; mode < 2; mode++)
        run_mode(mode[0]);
      $display("conversions = %0d", conversions);
      $display("code_checks = %0d", code_checks);
      $display("sequence_checks = %0d", sequence_checks);
      $display("step_checks = %0d", step_checks);
      $display("state_checks = %0d", state_checks);
      $display("restore_checks = %0d", restore_checks);
      $display("control_checks = %0d", control_checks);
      $display("stray_checks = %0d", stray_checks);
      $display("runt_checks = %0d", runt_checks);
      $display("residual_checks = %0d", residual_checks);
      $display("failures = %0d", failures);
    end
    $finish;
  end
endmodule
