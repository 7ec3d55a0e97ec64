// ----------------------------------------------------------------------------
// pc_search_tb.sv  trim search on the oscillator model, self-checking
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module pc_search_tb;

  // The window and the target keep their production values, so run time is
  // saved around the searches. Each lane (model, search and tester) takes
  // every LANES-th case and starts the next one as soon as a search is done,
  // after 7 windows for most codes. Icarus takes the same time per case from
  // 1 to 16 lanes, and about twice that with a lane for each case.
  parameter int CASES = 387;
  parameter int LANES = 8;

  localparam int  TARGET     = 2000;
  localparam int  FULL       = 4095;
  localparam int  CODES      = 128;
  localparam real WINDOW_NS  = 500_000.0;
  localparam real GAP_NS     = 5_000.0;
  localparam real PULSE_NS   = 2_000.0;
  localparam real IDLE_NS    = 1_000.0;
  localparam int  WINDOWS    = 9;
  localparam int  LATE_CODE  = 100;
  localparam real FLUSH_NS   = 10_000.0;
  localparam real VDD        = 1.2;
  localparam real TEMP       = 27.0;

  // ---------------------------------------------------------------- case kinds
  localparam int CENTRE     = 0;
  localparam int MID_ABOVE  = 1;
  localparam int MID_BELOW  = 2;
  localparam int SLOW_NEAR  = 3;
  localparam int SLOW_FAR   = 4;
  localparam int FAST_NEAR  = 5;
  localparam int FAST_FULL  = 6;
  localparam int LATE       = 7;
  localparam int DIE        = 8;

  function automatic int kind_of(input int index);
    if (index < CODES) return CENTRE;
    if (index < 2 * CODES - 1) return MID_ABOVE;
    if (index < 3 * CODES - 2) return MID_BELOW;
    if (index < 3 * CODES + 2) return SLOW_NEAR + index - (3 * CODES - 2);
    return LATE;
  endfunction

  function automatic int near_of(input int index);
    if (index < CODES) return index;
    if (index < 2 * CODES - 1) return index - CODES;
    return index - (2 * CODES - 1);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ---------------------------------------------------------------- shared state
  logic  rst_n = 1'b1;
  logic  set_up = 1'b0;
  int    lanes_done = 0;
  bit    reset_finished = 1'b0;
  int    failures = 0;
  int    cases    = 0;
  int    unknown_outputs = 0;
  string dies_path;
  bit    dies_mode;
  event  flush;

  // Icarus keeps every disabled wait on en of the model's fork until en has
  // an event, about 2.7 kB a half period. A zero-width low pulse on each
  // lane's en frees them: the model's wait wakes, finds en high and runs on
  // with its edges where they would have been.
  always #(FLUSH_NS) -> flush;

  // ---------------------------------------------------------------- die table
  real die_c0 [CASES], die_i_ramp [CASES], die_r_t [CASES];
  real die_c_b0 [CASES], die_c_b1 [CASES], die_c_b2 [CASES], die_c_b3 [CASES];
  real die_c_b4 [CASES], die_c_b5 [CASES], die_c_b6 [CASES];
  real die_t_d_slow [CASES], die_t_d_fast [CASES];
  real die_t_rec_0 [CASES], die_t_rec_64 [CASES], die_t_rec_127 [CASES];

  task automatic load_dies(input string path);
    int file, read;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    for (int i = 0; i < CASES; i++) begin
      read = $fscanf(file, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f\n", die_c0[i],
                     die_i_ramp[i], die_r_t[i], die_c_b0[i], die_c_b1[i], die_c_b2[i], die_c_b3[i],
                     die_c_b4[i], die_c_b5[i], die_c_b6[i], die_t_d_slow[i], die_t_d_fast[i],
                     die_t_rec_0[i], die_t_rec_64[i], die_t_rec_127[i]);
      if (read != 15) $fatal(1, "%s: die %0d has %0d of 15 fields", path, i, read);
    end
    $fclose(file);
  endtask

  // ---------------------------------------------------------------- lanes
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic        en = 1'b0;
    logic        start = 1'b0;
    logic        win = 1'b0;
    logic        clk;
    logic [6:0]  code;
    logic [11:0] count;
    logic        done, too_slow, too_fast;

    pc_model model (.en(en), .t(code), .vdd(VDD), .temp(TEMP), .clk(clk));

    pc_search #(.TARGET(TARGET), .COUNT_BITS(12)) search (
      .clk(clk), .rst_n(rst_n), .start(start), .win(win), .code(code), .count(count),
      .done(done), .too_slow(too_slow), .too_fast(too_fast));

    always @(flush)
      if (en) begin
        en = 1'b0;
        en = 1'b1;
      end

    int    kind, near;
    real   counts [CODES];

    function automatic real counts_at(input int k);
      return WINDOW_NS * 1e-9 / (2.0 * model.half_period(k, TEMP, VDD));
    endfunction

    function automatic real offset(input real r_t);
      model.r_t = r_t;
      case (kind)
        CENTRE:    return counts_at(near) - TARGET;
        MID_ABOVE: return (counts_at(near) + counts_at(near + 1)) / 2.0 - (TARGET + 1);
        MID_BELOW: return (counts_at(near) + counts_at(near + 1)) / 2.0 - (TARGET - 1);
        SLOW_NEAR: return counts_at(0) - (TARGET - 2);
        SLOW_FAR:  return counts_at(0) - TARGET / 2;
        FAST_NEAR: return counts_at(CODES - 1) - (TARGET + 2);
        FAST_FULL: return counts_at(CODES - 1) - 2.2 * TARGET;
        default:   return counts_at(LATE_CODE) - TARGET;
      endcase
    endfunction

    // Cases move r_t alone. dV/S then scales while t_d(S) and t_rec stay as
    // the model has them, so every count falls with r_t and bisects cleanly.
    task automatic place();
      real low, high, middle;
      low  = 1.0e3;
      high = 1.0e6;
      repeat (80) begin
        middle = (low + high) / 2.0;
        if (offset(middle) > 0.0) low = middle;
        else high = middle;
      end
      model.r_t = (low + high) / 2.0;
    endtask

    task automatic apply_die(input int index);
      model.c0        = die_c0[index];
      model.i_ramp    = die_i_ramp[index];
      model.r_t       = die_r_t[index];
      model.c_bank[0] = die_c_b0[index];
      model.c_bank[1] = die_c_b1[index];
      model.c_bank[2] = die_c_b2[index];
      model.c_bank[3] = die_c_b3[index];
      model.c_bank[4] = die_c_b4[index];
      model.c_bank[5] = die_c_b5[index];
      model.c_bank[6] = die_c_b6[index];
      model.t_d_slow  = die_t_d_slow[index];
      model.t_d_fast  = die_t_d_fast[index];
      model.t_rec_0   = die_t_rec_0[index];
      model.t_rec_64  = die_t_rec_64[index];
      model.t_rec_127 = die_t_rec_127[index];
    endtask

    function automatic string name_of(input int index);
      case (kind)
        CENTRE:    return $sformatf("code %0d on target", near);
        MID_ABOVE: return $sformatf("midpoint %0d-%0d, target 1 count below", near, near + 1);
        MID_BELOW: return $sformatf("midpoint %0d-%0d, target 1 count above", near, near + 1);
        SLOW_NEAR: return "code 0 2 counts slow";
        SLOW_FAR:  return "code 0 at half the target";
        FAST_NEAR: return "code 127 2 counts fast";
        FAST_FULL: return "code 127 past the counter's range";
        LATE:      return $sformatf("code %0d on target, started inside a window", LATE_CODE);
        default:   return $sformatf("die %0d", index);
      endcase
    endfunction

    // ---------------------------------------------------------------- expectation
    function automatic int best_code();
      int best;
      best = 0;
      for (int k = 1; k < CODES; k++)
        if (magnitude(counts[k] - TARGET) < magnitude(counts[best] - TARGET)) best = k;
      return best;
    endfunction

    // A flag is owed when the end code counts a whole count past the target and
    // barred when it is a whole count short; within one count it may go either way.
    function automatic string verdict();
      int    best;
      real   excess, expected;
      bit    slow_owed, slow_barred, fast_owed, fast_barred;
      string faults;

      best        = best_code();
      slow_owed   = counts[0] <= TARGET - 1;
      slow_barred = counts[0] >= TARGET + 1;
      fast_owed   = counts[CODES - 1] >= TARGET + 1;
      fast_barred = counts[CODES - 1] <= TARGET - 1;

      faults = "";
      if (done !== 1'b1) faults = {faults, " no done"};
      // a reduction, not $isunknown: Icarus 13 reports some known
      // concatenations as unknown
      if ((^{code, count, too_slow, too_fast}) === 1'bx) return {faults, " unknown output"};

      excess = magnitude(counts[code] - TARGET) - magnitude(counts[best] - TARGET);
      if (excess > 1.0)
        faults = {faults, $sformatf(" code %0d is %.2f counts off best %0d", code, excess, best)};

      expected = counts[code] > FULL ? FULL : counts[code];
      if (magnitude(count - expected) >= 1.0)
        faults = {faults, $sformatf(" count %0d for %.2f", count, expected)};

      if (slow_owed && !too_slow) faults = {faults, " too_slow missing"};
      if (slow_barred && too_slow) faults = {faults, " too_slow false"};
      if (too_slow && code != 0) faults = {faults, " too_slow off code 0"};
      if (fast_owed && !too_fast) faults = {faults, " too_fast missing"};
      if (fast_barred && too_fast) faults = {faults, " too_fast false"};
      if (too_fast && code != CODES - 1) faults = {faults, " too_fast off code 127"};
      return faults;
    endfunction

    // ---------------------------------------------------------------- tester
    task automatic pulse_start();
      start = 1'b1;
      #(PULSE_NS) start = 1'b0;
    endtask

    task automatic search_case(input int index);
      string faults, outcome;
      int    best;

      en = 1'b0;
      #(IDLE_NS);
      kind = dies_mode ? DIE : kind_of(index);
      near = near_of(index);
      if (dies_mode) apply_die(index);
      else place();
      for (int k = 0; k < CODES; k++) counts[k] = counts_at(k);

      en = 1'b1;
      #(model.t_run * 1e9 + GAP_NS);

      // the late case starts halfway into a window, which must not count
      if (kind == LATE) begin
        win = 1'b1;
        #(WINDOW_NS / 2) pulse_start();
        #(WINDOW_NS / 2 - PULSE_NS) win = 1'b0;
      end else begin
        pulse_start();
      end
      #(GAP_NS);

      for (int w = 0; w < WINDOWS && done !== 1'b1; w++) begin
        win = 1'b1;
        #(WINDOW_NS) win = 1'b0;
        #(GAP_NS);
      end

      faults = verdict();
      cases++;
      if (faults != "") failures++;
      if (dies_mode) begin
        best    = best_code();
        outcome = faults == "" ? "ok" : "missed";
        $display("die %0d code %0d best %0d count %0d too_slow %b too_fast %b err_pct %.4f excess %.3f %s",
                 index, code, best, count, too_slow, too_fast, (counts[code] / TARGET - 1.0) * 100.0,
                 magnitude(counts[code] - TARGET) - magnitude(counts[best] - TARGET), outcome);
      end else if (faults != "") begin
        $display("FAIL case %0d (%s):%s", index, name_of(index), faults);
      end
    endtask

    initial begin
      wait (set_up);
      for (int index = lane; index < CASES; index += LANES) search_case(index);
      en = 1'b0;
      lanes_done++;
    end
  end

  // ---------------------------------------------------------------- reset lane
  // Reset is held with the inputs in each state the tester can leave them in:
  // low, high, floating and not yet driven, with the clock stopped and running.
  logic        reset_rst_n = 1'b1;
  logic        reset_en    = 1'b0;
  logic        reset_start = 1'bx;
  logic        reset_win   = 1'bx;
  logic        reset_clk;
  logic [6:0]  reset_code;
  logic [11:0] reset_count;
  logic        reset_done, reset_too_slow, reset_too_fast;
  int          reset_faults = 0;

  pc_model reset_model (.en(reset_en), .t(reset_code), .vdd(VDD), .temp(TEMP), .clk(reset_clk));

  pc_search #(.TARGET(TARGET), .COUNT_BITS(12)) reset_search (
    .clk(reset_clk), .rst_n(reset_rst_n), .start(reset_start), .win(reset_win),
    .code(reset_code), .count(reset_count), .done(reset_done), .too_slow(reset_too_slow),
    .too_fast(reset_too_fast));

  task automatic tally(input string where);
    logic [21:0] outputs;
    outputs = {reset_code, reset_count, reset_done, reset_too_slow, reset_too_fast, reset_clk};
    for (int b = 0; b < $bits(outputs); b++)
      if (outputs[b] === 1'bx || outputs[b] === 1'bz) unknown_outputs++;
    if (outputs[21:1] !== '0) begin
      reset_faults++;
      $display("reset (%s): code %b count %b done %b too_slow %b too_fast %b", where,
               reset_code, reset_count, reset_done, reset_too_slow, reset_too_fast);
    end
  endtask

  initial begin : reset_test
    logic states [4];
    states = '{1'b0, 1'b1, 1'bz, 1'bx};

    #5 reset_rst_n = 1'b0;
    for (int running = 0; running < 2; running++) begin
      reset_en = running;
      #6_000;
      foreach (states[s]) foreach (states[w]) begin
        reset_start = states[s];
        reset_win   = states[w];
        #1_000 tally($sformatf("held, en %0d start %b win %b", running, states[s], states[w]));
      end
    end

    // release with the inputs held: a start already high launches nothing
    for (int s = 0; s < 2; s++) for (int w = 0; w < 2; w++) begin
      reset_rst_n = 1'b0;
      reset_start = s;
      reset_win   = w;
      #1_000 reset_rst_n = 1'b1;
      #15_000 tally($sformatf("released, start %0d win %0d", s, w));
    end

    // reset in the middle of a count
    reset_start = 1'b0;
    reset_win   = 1'b0;
    #2_000 reset_start = 1'b1;
    #2_000 reset_win   = 1'b1;
    #10_000 reset_rst_n = 1'b0;
    #1 tally("asserted while counting");
    #2_000 tally("held after counting");
    reset_en = 1'b0;
    reset_finished = 1'b1;
  end

  // ---------------------------------------------------------------- sequence
  // rst_n is released before any clock runs; each search synchronises the
  // release on its own clock when its lane's en first rises.
  initial begin : timeline
    dies_mode = $value$plusargs("dies=%s", dies_path);
    if (dies_mode) load_dies(dies_path);

    #10    rst_n = 1'b0;
    #1_000 rst_n = 1'b1;
    set_up = 1'b1;

    wait (lanes_done == LANES && reset_finished);
    cases++;
    if (reset_faults != 0) begin
      failures++;
      $display("FAIL case reset: outputs not zero at %0d checks in or after reset", reset_faults);
    end
    if (dies_mode) $display("dies = %0d", CASES);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
