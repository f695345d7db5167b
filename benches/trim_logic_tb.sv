// Self-checking testbench of trim_sar around the sample-and-hold model and the host comparator.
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

  // SEARCH, MODEL AND COMPARATOR
  logic       trk = 1'b0;
  logic       sample = 1'b0;
  logic       rst_n;
  logic       latch;                   // host comparator decision
  logic       scripted;
  source_t    source = LATCH;
  wire        cmp;
  logic [4:0] trim;
  logic       half, quarter, cal_busy, done;
  real        offset = 0.0;            // input-referred offset under test (V)
  real        held;

  assign cmp = source == LATCH      ? latch :
               source == STUCK_LOW  ? 1'b0 :
               source == STUCK_HIGH ? 1'b1 :
               source == UNKNOWN    ? 1'bx :
               source == FLOATING   ? 1'bz : scripted;

  trim_sar #(.VOTES(VOTES)) search (
    .clk(trk), .rst_n, .cmp, .trim, .half, .quarter, .cal_busy, .done
  );

  sample_hold model (
    .sample, .vin(offset), .slope(0.0), .trim, .half, .quarter, .held
  );

  // CLOCKS AND HOST COMPARATOR
  // trk rises at 0 ns of each 1 us cycle, the input is sampled at 525 ns and the
  // comparator latches at 989 ns and holds its decision through the next track.
  // A latch powers up in an unknown state.
  initial begin
    latch = 1'bx;
    forever begin
      trk = 1'b1;
      #525 sample = 1'b1;
      #5   trk = 1'b0;
      #5   sample = 1'b0;
      #454 latch = held > THRESHOLD;
      #11;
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
    return $sformatf("trim %b half %b quarter %b cal_busy %b done %b",
                     trim, half, quarter, cal_busy, done);
  endfunction

  function automatic string code_text(input int code);
    return $sformatf("trim %0d half %0d", code >> 1, code & 1);
  endfunction

  // UNKNOWN OUTPUTS
  // Sampled 100 ps after every trk edge and 1 ps after every reset change, from
  // the first reset on.
  task automatic sample_outputs(input string when);
    output_samples++;
    if ((^{trim, half, quarter, cal_busy, done}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN %s: %s %s", case_name, when, outputs());
    end
  endtask

  always @(posedge trk) begin
    if (reset_seen) begin
      #0.1 sample_outputs("after trk edge");
    end
  end

  always @(rst_n) begin
    if (rst_n === 1'b0) reset_seen = 1'b1;
    if (reset_seen) begin
      #0.001 sample_outputs("after reset change");
    end
  end

  // POWER-UP
  function automatic bit at_reset_values();
    return trim === 5'd15 && half === 1'b1 && quarter === 1'b1 &&
           cal_busy === 1'b1 && done === 1'b0;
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

  // RUN
  initial begin
    string cases;
    int count;
    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "+cases=directed|mismatch|vote is not given");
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
