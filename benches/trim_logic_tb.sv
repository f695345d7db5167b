// Self-checking testbench of the trim search and the channel sequencer around the sample-and-hold model.
`timescale 1ns/1ps
module trim_logic_tb;

  parameter int VOTES = 15;

  localparam real THRESHOLD    = 0.1e-3;          // host comparator threshold error (V)
  localparam int  WAIT_EDGES   = 16;
  localparam int  DONE_EDGE    = WAIT_EDGES + 6 * VOTES;
  localparam int  FROZEN_EDGES = 200;
  localparam real LIMIT_V      = 0.6e-3;          // trimmed offset row
  localparam real TOLERANCE_V  = 1.0e-9;

  typedef enum {LATCH, STUCK_LOW, STUCK_HIGH, UNKNOWN, FLOATING, SCRIPTED} source_t;

  // SEARCH, SEQUENCER, MODEL AND COMPARATOR
  logic       trk = 1'b0;
  logic       hld = 1'b0;
  logic       sample = 1'b0;
  logic       rst_n;
  logic       latch;                   // host comparator decision
  logic       scripted;
  source_t    source = LATCH;
  wire        cmp;
  logic [4:0] trim;
  logic       half, quarter, cal_busy, done;
  logic [7:0] mask = 8'b1010_0110;
  logic       fixed = 1'b0;
  logic [2:0] channel = 3'd0;
  logic [7:0] sel;
  logic       short;
  logic [2:0] held_channel;
  logic       held_valid;
  real        offset = 0.0;            // input-referred offset under test (V)
  real        held;

  assign cmp = source == LATCH      ? latch :
               source == STUCK_LOW  ? 1'b0 :
               source == STUCK_HIGH ? 1'b1 :
               source == UNKNOWN    ? 1'bx :
               source == FLOATING   ? 1'bz : scripted;

  pilot_logic #(.VOTES(VOTES)) logic_top (
    .trk, .hld, .rst_n, .cmp, .mask, .fixed, .channel, .trim, .half, .quarter, .cal_busy,
    .done, .sel, .short, .held_channel, .held_valid
  );

  // A second sequencer with its own cal, which the bench can raise in a scan
  logic       lone_cal = 1'b0;
  logic [7:0] lone_sel;
  logic       lone_short;
  logic [2:0] lone_held_channel;
  logic       lone_held_valid;

  channel_sequencer lone (
    .clk(hld), .rst_n, .mask, .fixed, .channel, .cal(lone_cal), .sel(lone_sel),
    .short(lone_short), .held_channel(lone_held_channel), .held_valid(lone_held_valid)
  );

  sample_hold model (
    .sample, .vin(offset), .slope(0.0), .trim, .half, .quarter, .held
  );

  // CLOCKS AND HOST COMPARATOR
  // trk is high from 0 to 530 ns and hld from 540 to 990 ns of each 1 us cycle.
  // The input is sampled at 525 ns, and the comparator latches at 989 ns and holds
  // its decision through the next track. A latch powers up in an unknown state.
  initial begin
    latch = 1'bx;
    forever begin
      trk = 1'b1;
      #525 sample = 1'b1;
      #5   trk = 1'b0;
      #5   sample = 1'b0;
      #5   hld = 1'b1;
      #449 latch = held > THRESHOLD;
      #1   hld = 1'b0;
      #10;
    end
  end

  // NOISE-FREE PROBE
  // A second model instance reads the same plusargs, so it draws the same DAC
  // mismatch. Its noise is switched off before every conversion, which gives the
  // noise-free held value at any code without touching the search.
  logic       probe_sample = 1'b0;
  real        probe_vin = 0.0;
  logic [4:0] probe_trim = '0;
  logic       probe_half = 1'b0, probe_quarter = 1'b0;
  real        probe_held;

  sample_hold probe (
    .sample(probe_sample), .vin(probe_vin), .slope(0.0), .trim(probe_trim),
    .half(probe_half), .quarter(probe_quarter), .held(probe_held)
  );

  task automatic noise_free(input real vin, input int code, input logic quarter_on,
                            output real value);
    probe.noise_v = 0.0;
    probe_vin     = vin;
    {probe_trim, probe_half} = 6'(code);
    probe_quarter = quarter_on;
    #0.001 probe_sample = 1'b1;
    #0.001 probe_sample = 1'b0;
    value = probe_held;
  endtask

  // BOOKKEEPING
  string case_name = "start";
  int    failures = 0;
  int    checks = 0;
  int    powerups = 0;
  int    unknown_outputs = 0;
  int    output_samples = 0;
  bit    reset_seen = 1'b0;

  function automatic void check(input bit ok, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, message);
    end
  endfunction

  function automatic string outputs();
    return $sformatf("trim %b half %b quarter %b cal_busy %b done %b sel %b short %b held_channel %0d held_valid %b",
                     trim, half, quarter, cal_busy, done, sel, short, held_channel, held_valid);
  endfunction

  function automatic string code_text(input int code);
    return $sformatf("trim %0d half %0d", code >> 1, code & 1);
  endfunction

  // UNKNOWN OUTPUTS
  // Sampled 100 ps after every trk and hld edge and 1 ps after every reset change,
  // from the first reset on, for the logic top and the lone sequencer.
  wire [12:0] top_selection  = {held_valid, held_channel, short, sel};
  wire [12:0] lone_selection = {lone_held_valid, lone_held_channel, lone_short, lone_sel};

  task automatic sample_outputs(input string when);
    output_samples++;
    if ((^{trim, half, quarter, cal_busy, done, top_selection}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN %s: %s %s", case_name, when, outputs());
    end
    if ((^lone_selection) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN %s: %s, lone sequencer %b", case_name, when, lone_selection);
    end
  endtask

  always @(posedge trk) begin
    if (reset_seen) begin
      #0.1 sample_outputs("after trk edge");
    end
  end

  always @(posedge hld) begin
    if (reset_seen) begin
      #0.1 sample_outputs("after hld edge");
    end
  end

  always @(rst_n) begin
    if (rst_n === 1'b0) reset_seen = 1'b1;
    if (reset_seen) begin
      #0.001 sample_outputs("after reset change");
    end
  end

  // POWER-UP
  // The sequencer of the top stays at its reset values while cal_busy is high.
  localparam logic [12:0] RESET_SELECTION = 13'b0_000_1_00000000;

  function automatic bit at_reset_values();
    return trim === 5'd15 && half === 1'b1 && quarter === 1'b1 &&
           cal_busy === 1'b1 && done === 1'b0 && top_selection === RESET_SELECTION;
  endfunction

  logic script [1:DONE_EDGE + 1];      // cmp read on each edge after the release

  // Reset is asserted 300 ns into one cycle and released 200 ns into the next.
  task automatic assert_reset();
    @(posedge trk);
    #300 rst_n = 1'b0;
    #0.001 check(at_reset_values(), {"outputs not at reset values at once: ", outputs()});
    @(posedge trk);
    #0.1 check(at_reset_values(), {"outputs left reset values on a trk edge in reset: ", outputs()});
    #199.9 rst_n = 1'b1;
  endtask

  // Search from release to done, each kind of miss counted once
  task automatic run_search(output int code);
    int wait_miss = 0, busy_miss = 0;
    if (source == SCRIPTED) scripted = script[1];
    for (int edge_count = 1; edge_count <= DONE_EDGE; edge_count++) begin
      @(posedge trk);
      #0.1;
      if (source == SCRIPTED) scripted = script[edge_count + 1];
      if (edge_count < WAIT_EDGES && !at_reset_values() && wait_miss == 0) wait_miss = edge_count;
      if (edge_count < DONE_EDGE && !(done === 1'b0 && cal_busy === 1'b1) && busy_miss == 0)
        busy_miss = edge_count;
    end
    check(wait_miss == 0, $sformatf("centre code and flags not held while waiting, edge %0d", wait_miss));
    check(busy_miss == 0, $sformatf("done or cal_busy changed before edge %0d, at edge %0d", DONE_EDGE, busy_miss));
    check(done === 1'b1 && cal_busy === 1'b0 && quarter === 1'b1,
          $sformatf("after edge %0d: %s", DONE_EDGE, outputs()));
    code = (^{trim, half}) === 1'bx ? -1 : int'({trim, half});
    powerups++;
  endtask

  task automatic power_up(input real vin, output int code);
    offset = vin;
    assert_reset();
    run_search(code);
  endtask

  // RESULT AGAINST THE MODEL
  // The search must leave the largest code whose noise-free held value, with the
  // quarter cell off, is at or below the threshold, and all zeros when even code 0
  // is above it. The final value with the quarter cell on is returned.
  task automatic judge_code(input real vin, input int code, output bit right,
                            output string detail, output real final_held);
    real below, above, lowest;
    if (code < 0) begin
      right = 1'b0;
      detail = "unknown code after done";
      final_held = 1.0;
      return;
    end
    noise_free(vin, 0, 1'b0, lowest);
    noise_free(vin, code, 1'b0, below);
    noise_free(vin, code + 1, 1'b0, above);
    noise_free(vin, code, 1'b1, final_held);
    if (lowest > THRESHOLD) right = code == 0;
    else right = below <= THRESHOLD && (code == 63 || above > THRESHOLD);
    detail = $sformatf("offset %.4f mV ends at %s, held %.4f mV there and %.4f mV one step up",
                       vin * 1e3, code_text(code), below * 1e3, code == 63 ? 0.0 : above * 1e3);
  endtask

  task automatic check_code(input real vin, input int code, output real final_held);
    bit right;
    string detail;
    judge_code(vin, code, right, detail, final_held);
    check(right, detail);
  endtask

  // DAC OF THIS SEED
  // The LSB is the span from code 0 to code 31 over 31 codes. Delta is the largest
  // error of the 63 half-LSB steps of the search plus the error of the quarter
  // lift, both in LSB, which bounds the residual at (1/4 + delta) LSB.
  real lsb_v, delta_lsb, delta_major_lsb;
  bit  monotonic;

  task automatic measure_dac();
    real value [0:63];
    real lifted, error;
    // Icarus loses a task's output into an element of an automatic array, so
    // each value goes through a scalar.
    for (int code = 0; code < 64; code++) begin
      noise_free(0.0, code, 1'b0, lifted);
      value[code] = lifted;
    end
    noise_free(0.0, 31, 1'b1, lifted);
    lsb_v = (value[62] - value[0]) / 31.0;
    delta_lsb = 0.0;
    delta_major_lsb = 0.0;
    monotonic = 1'b1;
    for (int code = 0; code < 63; code++) begin
      if (value[code + 1] <= value[code]) monotonic = 1'b0;
      error = (value[code + 1] - value[code] - lsb_v / 2.0) / lsb_v;
      error = error < 0.0 ? -error : error;
      if (error > delta_lsb) delta_lsb = error;
      if (code % 4 == 3 && error > delta_major_lsb) delta_major_lsb = error;
    end
    error = (lifted - value[31] - lsb_v / 4.0) / lsb_v;
    delta_lsb += error < 0.0 ? -error : error;
  endtask

  // CASES
  // Offsets from 20 LSB below to 20 LSB above the threshold, past both ends of the
  // DAC's reach (about 15.75 LSB), at a stride that avoids exact ties.
  task automatic span_case();
    int code;
    real vin, final_held, residual;
    case_name = "span";
    for (real position = -20.0; position <= 20.0; position += 0.137) begin
      vin = THRESHOLD + position * lsb_v;
      power_up(vin, code);
      check_code(vin, code, final_held);
      residual = final_held - THRESHOLD;
      if (position > -15.5 && position < 15.5) begin
        check(residual > -lsb_v / 4.0 - TOLERANCE_V && residual <= lsb_v / 4.0 + TOLERANCE_V,
              $sformatf("offset %.4f mV ends %.4f mV from the threshold at %s, over a quarter LSB",
                        vin * 1e3, residual * 1e3, code_text(code)));
      end
      if (position >= 17.0) begin
        check(code == 0, $sformatf("offset %.4f mV past the top end gives %s", vin * 1e3, code_text(code)));
      end
      if (position <= -17.0) begin
        check(code == 63, $sformatf("offset %.4f mV past the bottom end gives %s", vin * 1e3, code_text(code)));
      end
    end
  endtask

  task automatic mismatch_case();
    int code;
    real vin, final_held, bound, residual_max = 0.0;
    case_name = "mismatch";
    check(monotonic, "the DAC of this seed is not monotonic");
    bound = (0.25 + delta_lsb) * lsb_v + THRESHOLD;
    for (real position = -15.0; position <= 15.0; position += 0.53) begin
      vin = position * lsb_v;
      power_up(vin, code);
      check_code(vin, code, final_held);
      check((final_held < 0.0 ? -final_held : final_held) <= bound + TOLERANCE_V,
            $sformatf("offset %.4f mV leaves %.4f mV at %s, bound %.4f mV",
                      vin * 1e3, final_held * 1e3, code_text(code), bound * 1e3));
      if ((final_held < 0.0 ? -final_held : final_held) > residual_max)
        residual_max = final_held < 0.0 ? -final_held : final_held;
    end
    $display("delta_lsb = %.4f", delta_lsb);
    $display("delta_major_lsb = %.4f", delta_major_lsb);
    $display("bound_mv = %.4f", bound * 1e3);
    $display("residual_max_mv = %.4f", residual_max * 1e3);
  endtask

  // CMP STUCK OR UNKNOWN
  task automatic stuck_case(input source_t stuck, input string name, input int expected);
    int code;
    case_name = name;
    source = stuck;
    power_up(0.0, code);
    check(code == expected, $sformatf("ends at %s, expected %s", code_text(code), code_text(expected)));
    source = LATCH;
  endtask

  // Each decision gets a bare majority of "above" votes or one vote short of it,
  // placed at the end, at the start or on every other vote, with the rest 0, X or Z.
  task automatic majority_case(input int pattern);
    int code, expected = 0, ones, rank;
    logic rest;
    case_name = $sformatf("majority %0d", pattern);
    for (int edge_count = 1; edge_count <= DONE_EDGE + 1; edge_count++) script[edge_count] = 1'bx;
    for (int decision = 0; decision < 6; decision++) begin
      ones = (decision + pattern) % 2 == 0 ? VOTES / 2 + 1 : VOTES / 2;
      rest = decision % 3 == 0 ? 1'b0 : decision % 3 == 1 ? 1'bx : 1'bz;
      for (int vote = 0; vote < VOTES; vote++) begin
        case (decision % 3)
          0:       rank = VOTES - 1 - vote;
          1:       rank = vote;
          default: rank = vote % 2 == 0 ? vote / 2 : (VOTES + 1) / 2 + vote / 2;
        endcase
        script[WAIT_EDGES + 1 + decision * VOTES + vote] = rank < ones ? 1'b1 : rest;
      end
      if (ones <= VOTES / 2) expected |= 1 << (5 - decision);
    end
    source = SCRIPTED;
    power_up(0.0, code);
    source = LATCH;
    check(code == expected, $sformatf("ends at %s, expected %s", code_text(code), code_text(expected)));
  endtask

  // Reset in the wait, in the search, right after done and as a 3 ns pulse between
  // edges. Each one must give the reset values at once and a fresh search that ends
  // DONE_EDGE edges after the release with the right code.
  task automatic reset_case();
    int code;
    real vin, final_held;
    vin = -4.3e-3;
    offset = vin;
    for (int attempt = 0; attempt < 4; attempt++) begin
      int interrupt;
      interrupt = attempt == 0 ? 5 : attempt == 1 ? 50 : attempt == 2 ? DONE_EDGE + 3 : 80;
      case_name = $sformatf("reset at edge %0d%s", interrupt, attempt == 3 ? " as a 3 ns pulse" : "");
      assert_reset();
      repeat (interrupt) @(posedge trk);
      if (attempt == 3) begin
        #400 rst_n = 1'b0;
        #0.001 check(at_reset_values(), {"outputs not at reset values at once: ", outputs()});
        #3 rst_n = 1'b1;
      end else begin
        #300 rst_n = 1'b0;
        #0.001 check(at_reset_values(), {"outputs not at reset values at once: ", outputs()});
        @(posedge trk);
        #0.1 check(at_reset_values(), {"outputs left reset values on a trk edge in reset: ", outputs()});
        #199.9 rst_n = 1'b1;
      end
      run_search(code);
      check_code(vin, code, final_held);
    end
  endtask

  // After done the code must stay frozen whatever the comparator reads.
  task automatic timing_case();
    int code, moved = 0, seed = 7;
    real final_held;
    logic [4:0] frozen_trim;
    logic frozen_half;
    case_name = "timing";
    power_up(2.1e-3, code);
    check_code(2.1e-3, code, final_held);
    frozen_trim = trim;
    frozen_half = half;
    source = SCRIPTED;
    for (int edge_count = 1; edge_count <= FROZEN_EDGES; edge_count++) begin
      case ($unsigned($random(seed)) % 4)
        0:       scripted = 1'b0;
        1:       scripted = 1'b1;
        2:       scripted = 1'bx;
        default: scripted = 1'bz;
      endcase
      @(posedge trk);
      #0.1;
      if (moved == 0 && !(trim === frozen_trim && half === frozen_half && quarter === 1'b1 &&
                          done === 1'b1 && cal_busy === 1'b0))
        moved = edge_count;
    end
    source = LATCH;
    check(moved == 0, $sformatf("outputs moved %0d edges after done: %s", moved, outputs()));
  endtask

  // Shares of noisy power-ups over the span whose noise-free trimmed offset exceeds
  // the row, and that end on another code than a noise-free search would
  task automatic vote_case(input int count);
    int code, over = 0, wrong = 0;
    bit right;
    string detail;
    real vin, final_held;
    case_name = "vote";
    for (int index = 0; index < count; index++) begin
      vin = (-15.0 + 30.0 * (index + 0.5) / count) * lsb_v;
      power_up(vin, code);
      check(code >= 0, "unknown code after done");
      judge_code(vin, code, right, detail, final_held);
      if (!right) wrong++;
      if ((final_held < 0.0 ? -final_held : final_held) > LIMIT_V) over++;
    end
    $display("share_pct = %.2f", 100.0 * over / count);
    $display("wrong_code_pct = %.2f", 100.0 * wrong / count);
  endtask

  // SEQUENCER REFERENCE
  // Unit 0 is the sequencer of the top and unit 1 the lone one. At every hld edge
  // the selection must follow the reference scan, and held_channel and held_valid
  // must describe what was selected at the last sampling instant. Between hld edges
  // nothing may move except on reset.
  localparam int RANDOM_CYCLES = 400;

  int          expected_channel [0:1] = '{-1, -1};   // -1: the short
  int          sampled_channel [0:1] = '{-1, -1};
  logic [12:0] settled [0:1] = '{RESET_SELECTION, RESET_SELECTION};
  realtime     hld_rise_time = -1.0;
  int          top_valid_holds = 0;

  function automatic logic [12:0] selection_of(input int unit);
    return unit == 0 ? top_selection : lone_selection;
  endfunction

  function automatic string unit_name(input int unit);
    return unit == 0 ? "top" : "lone";
  endfunction

  function automatic string selection_text(input logic [12:0] word);
    return $sformatf("sel %b short %b held_channel %0d held_valid %b",
                     word[7:0], word[8], word[11:9], word[12]);
  endfunction

  // -1 for the short, -2 for anything but exactly one of sel and short
  function automatic int channel_of(input logic [12:0] word);
    if (word[8] === 1'b1 && word[7:0] === 8'd0) return -1;
    for (int i = 0; i < 8; i++) begin
      if (word[8] === 1'b0 && word[7:0] === 8'd1 << i) return i;
    end
    return -2;
  endfunction

  function automatic logic [12:0] selection_word(input int present, input int sampled);
    logic [7:0] one_hot;
    one_hot = present < 0 ? 8'd0 : 8'd1 << present;
    return {sampled >= 0, sampled < 0 ? 3'd0 : 3'(sampled), present < 0, one_hot};
  endfunction

  function automatic int next_channel(input int present, input bit calibrating);
    int candidate;
    if (calibrating) return -1;
    if (fixed) return channel;
    for (int step = 1; step <= 8; step++) begin
      candidate = present < 0 ? step - 1 : (present + step) % 8;
      if (mask[candidate]) return candidate;
    end
    return -1;
  endfunction

  always @(posedge sample) begin
    sampled_channel[0] = channel_of(top_selection);
    sampled_channel[1] = channel_of(lone_selection);
  end

  always @(posedge hld) begin
    logic [12:0] word, expected;
    hld_rise_time = $realtime;
    for (int unit = 0; unit < 2; unit++) begin
      if (rst_n !== 1'b1) begin
        expected_channel[unit] = -1;
        sampled_channel[unit] = -1;
      end else begin
        expected_channel[unit] = next_channel(expected_channel[unit],
                                              unit == 0 ? cal_busy !== 1'b0 : lone_cal);
      end
    end
    #0.1;
    for (int unit = 0; unit < 2; unit++) begin
      word = selection_of(unit);
      expected = selection_word(expected_channel[unit], sampled_channel[unit]);
      check(channel_of(word) >= -1,
            $sformatf("%s: not exactly one of sel and short after an hld edge: %s", unit_name(unit),
                      selection_text(word)));
      check(word === expected,
            $sformatf("%s: %s after an hld edge, expected %s", unit_name(unit), selection_text(word),
                      selection_text(expected)));
      if (channel_of(word) >= -1) expected_channel[unit] = channel_of(word);
      settled[unit] = word;
    end
    if (held_valid === 1'b1) top_valid_holds++;
  end

  always @(negedge rst_n) begin
    #0.001;
    for (int unit = 0; unit < 2; unit++) begin
      expected_channel[unit] = -1;
      sampled_channel[unit] = -1;
      settled[unit] = selection_of(unit);
      check(settled[unit] === RESET_SELECTION,
            $sformatf("%s: %s at once after reset", unit_name(unit), selection_text(settled[unit])));
    end
  end

  task automatic check_settled(input string when);
    if (reset_seen) begin
      for (int unit = 0; unit < 2; unit++) begin
        check(selection_of(unit) === settled[unit],
              $sformatf("%s: moved from %s to %s by the %s", unit_name(unit),
                        selection_text(settled[unit]), selection_text(selection_of(unit)), when));
      end
    end
  endtask

  always @(posedge trk) #0.1 check_settled("trk rise");
  always @(negedge trk) #0.1 check_settled("trk fall");
  always @(negedge hld) #0.1 check_settled("hld fall");

  task automatic moved_off_edge(input int unit);
    if (reset_seen && rst_n === 1'b1 && $realtime != hld_rise_time) begin
      check(1'b0, $sformatf("%s: changed to %s at %0t, off the hld edge", unit_name(unit),
                            selection_text(selection_of(unit)), $realtime));
    end
  endtask

  always @(top_selection) moved_off_edge(0);
  always @(lone_selection) moved_off_edge(1);

  // SEQUENCER CASES
  // Sets the lone sequencer's inputs at once, which must be in track, then reads
  // one hld edge for each character of selects and holds (a digit is a channel, s
  // the short) and returns 100 ns after the next trk edge.
  function automatic int channel_code(input byte character);
    return character == "s" ? -1 : int'(character) - int'("0");
  endfunction

  function automatic string channel_text(input int present);
    if (present == -1) return "the short";
    if (present == -2) return "no valid selection";
    return $sformatf("channel %0d", present);
  endfunction

  task automatic scan_case(input string name, input logic [7:0] scan_mask, input logic fixed_on,
                           input int fixed_channel, input logic cal_on, input string selects,
                           input string holds);
    int present, kept;
    case_name = name;
    mask = scan_mask;
    fixed = fixed_on;
    channel = 3'(fixed_channel);
    lone_cal = cal_on;
    for (int index = 0; index < selects.len(); index++) begin
      @(posedge hld);
      #0.2;
      present = channel_of(lone_selection);
      kept = lone_held_valid === 1'b1 ? int'(lone_held_channel) : lone_held_valid === 1'b0 ? -1 : -2;
      check(present == channel_code(selects[index]),
            $sformatf("hld edge %0d selects %s, expected %s", index + 1, channel_text(present),
                      channel_text(channel_code(selects[index]))));
      check(kept == channel_code(holds[index]),
            $sformatf("hld edge %0d holds %s, expected %s", index + 1, channel_text(kept),
                      channel_text(channel_code(holds[index]))));
    end
    @(posedge trk);
    #100;
  endtask

  // Reset asserted in track or in hold, through one hld edge, and released 200 ns
  // into the next cycle, which leaves time for the sampling instant
  task automatic scan_reset(input string name, input real delay);
    case_name = name;
    #delay rst_n = 1'b0;
    if (hld === 1'b0) @(posedge hld);
    else @(posedge trk) @(posedge hld);
    #0.2 check(lone_selection === RESET_SELECTION && top_selection === RESET_SELECTION,
               $sformatf("left reset on an hld edge in reset: lone %s, top %s",
                         selection_text(lone_selection), selection_text(top_selection)));
    @(posedge trk);
    #200 rst_n = 1'b1;
  endtask

  task automatic sequencer_case();
    case_name = "sequencer reset";
    assert_reset();
    scan_case("one channel", 8'b0001_0000, 1'b0, 0, 1'b0, "4444", "s444");
    scan_case("every channel", 8'b1111_1111, 1'b0, 0, 1'b0, "567012345", "456701234");
    scan_case("several channels", 8'b1010_0110, 1'b0, 0, 1'b0, "71257125", "57125712");
    scan_case("mask moved off the present channel", 8'b1000_1001, 1'b0, 0, 1'b0, "7037", "5703");
    scan_case("no channel", 8'b0000_0000, 1'b0, 0, 1'b0, "sss", "7ss");
    scan_case("one channel after none", 8'b0100_0000, 1'b0, 0, 1'b0, "66", "s6");
    scan_case("fixed in the mask", 8'b1010_0110, 1'b1, 5, 1'b0, "555", "655");
    scan_case("fixed channel moved", 8'b1010_0110, 1'b1, 2, 1'b0, "22", "52");
    scan_case("fixed outside the mask", 8'b1010_0110, 1'b1, 3, 1'b0, "333", "233");
    scan_case("fixed with no channel", 8'b0000_0000, 1'b1, 4, 1'b0, "44", "34");
    scan_case("scan after fixed", 8'b1010_0110, 1'b0, 4, 1'b0, "5712", "4571");
    scan_case("cal over a scan", 8'b1010_0110, 1'b0, 0, 1'b1, "sss", "2ss");
    scan_case("scan after cal", 8'b1010_0110, 1'b0, 0, 1'b0, "1257", "s125");
    scan_case("cal over fixed", 8'b1010_0110, 1'b1, 6, 1'b1, "ss", "7s");
    scan_case("fixed after cal", 8'b1010_0110, 1'b1, 6, 1'b0, "66", "s6");
    scan_case("one-edge cal", 8'b1010_0110, 1'b0, 0, 1'b1, "s", "6");
    scan_case("scan after one-edge cal", 8'b1010_0110, 1'b0, 0, 1'b0, "12", "s1");

    scan_reset("reset in track of a scan", 200.0);
    scan_case("scan after reset in track", 8'b1010_0110, 1'b0, 0, 1'b0, "125", "s12");
    scan_reset("reset in hold of a scan", 600.0);
    scan_case("scan after reset in hold", 8'b1010_0110, 1'b0, 0, 1'b0, "125", "s12");
  endtask

  // Random settings from a fixed seed, judged by the reference alone
  task automatic random_case();
    int seed = 23;
    case_name = "random settings";
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      if ($unsigned($random(seed)) % 3 == 0) mask = $random(seed);
      if ($unsigned($random(seed)) % 8 == 0) mask = '0;
      if ($unsigned($random(seed)) % 5 == 0) fixed = !fixed;
      if ($unsigned($random(seed)) % 4 == 0) channel = $random(seed);
      if ($unsigned($random(seed)) % 7 == 0) lone_cal = !lone_cal;
      @(posedge hld);
      @(posedge trk);
      #100;
    end
    lone_cal = 1'b0;
    fixed = 1'b0;
  endtask

  // With the search and the sequencer together, the track of the cycle in which
  // cal_busy falls samples the short, its hold is marked invalid, and the first
  // valid hold is the first channel.
  task automatic handover_case(input string name, input logic [7:0] scan_mask,
                               input logic fixed_on, input int fixed_channel, input int first);
    int code, kept;
    case_name = name;
    mask = scan_mask;
    fixed = fixed_on;
    channel = 3'(fixed_channel);
    assert_reset();
    top_valid_holds = 0;
    run_search(code);
    check(top_valid_holds == 0, $sformatf("%0d holds marked valid during the search", top_valid_holds));
    check(channel_of(top_selection) == -1,
          {"the track in which cal_busy falls does not sample the short: ", outputs()});
    @(posedge hld);
    #0.2 check(held_valid === 1'b0 && held_channel === 3'd0,
               {"the hold of the cycle in which cal_busy falls is not marked invalid: ", outputs()});
    check(channel_of(top_selection) == first,
          $sformatf("selects %s after cal_busy falls, expected %s", channel_text(channel_of(top_selection)),
                    channel_text(first)));
    @(posedge hld);
    #0.2 kept = held_valid === 1'b1 ? int'(held_channel) : -2;
    check(kept == first, $sformatf("the first valid hold is %s, expected %s: %s", channel_text(kept),
                                   channel_text(first), outputs()));
    fixed = 1'b0;
  endtask

  // RUN
  initial begin
    string cases;
    int count;
    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "+cases=directed|sequencer|mismatch|vote is not given");
    rst_n = 1'b0;
    #1;
    measure_dac();
    if (cases == "directed") begin
      check(VOTES == 15, "directed cases expect 15 votes");
      span_case();
      stuck_case(STUCK_LOW, "cmp stuck at 0", 63);
      stuck_case(STUCK_HIGH, "cmp stuck at 1", 0);
      stuck_case(UNKNOWN, "cmp unknown (X)", 63);
      stuck_case(FLOATING, "cmp floating (Z)", 63);
      majority_case(0);
      majority_case(1);
      reset_case();
      timing_case();
    end else if (cases == "sequencer") begin
      sequencer_case();
      random_case();
      handover_case("first channel after the search", 8'b0110_0100, 1'b0, 0, 2);
      handover_case("fixed channel after the search", 8'b0110_0100, 1'b1, 6, 6);
    end else if (cases == "mismatch") begin
      mismatch_case();
    end else if (cases == "vote") begin
      if (!$value$plusargs("powerups=%d", count)) $fatal(1, "+powerups=N is not given");
      vote_case(count);
    end else begin
      $fatal(1, "unknown case set %s", cases);
    end
    check(powerups > 0, "no power-up ran");
    $display("lsb_mv = %.4f", lsb_v * 1e3);
    $display("powerups = %0d", powerups);
    $display("checks = %0d", checks);
    $display("output_samples = %0d", output_samples);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
