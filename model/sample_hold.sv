// Real-number model of the sample-and-hold, one conversion per sampling edge.
`timescale 1ns/1ps
module sample_hold (
  input  logic       sample,       // rising edge: the input is sampled and its held value set
  input  real        vin,          // differential input at the sampling instant (V)
  input  real        slope,        // d(vin)/dt at the sampling instant (V/s)
  input  logic [4:0] trim,
  input  logic       half,
  input  logic       quarter,
  output real        held          // differential output at the end of the hold (V)
);

  // PARAMETERS
  // Every figure comes from a block run and is given as +name=value; a missing one stops the run.
  real cs_f;                 // sampling capacitor per side
  real r0_ohm;               // track-path resistance at mid-scale
  real r2_ohm_per_v2;        // its curvature over one side's swing
  real r4_ohm_per_v4;        // its fourth-order term
  real h0_v;                 // held output at zero input, centre trim code
  real h1;                   // hold-loop gain
  real h2_per_v;             // hold-loop second-order term
  real h3_per_v2;            // hold-loop third-order term
  real lsb_v;                // output step of one DAC unit
  real half_lsb;             // output step of the half cell, in LSB
  real quarter_lsb;          // output step of a quarter cell, in LSB
  real unit_sigma;           // relative mismatch of one DAC unit
  real noise_v;              // input-referred noise, rms, differential
  integer mismatch_seed;
  integer noise_seed;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $fatal(1, "sample_hold: +%s=VALUE is not given", name);
    end
    return value;
  endfunction

  function automatic integer required_integer(input string name);
    integer value;
    if (!$value$plusargs({name, "=%d"}, value)) begin
      $fatal(1, "sample_hold: +%s=VALUE is not given", name);
    end
    return value;
  endfunction

  // TRIM DAC UNITS
  // Fifteen thermometer segments of two units, the LSB unit, the half cell (two
  // units in series), the steered quarter and the fixed quarter (four in series).
  // The series cells are scaled to their measured steps, and the fixed quarter is
  // taken equal to the steered one, which has the same stack.
  real segment_weight [1:15];
  real lsb_weight, half_weight, quarter_weight, fixed_weight;
  real centre_difference;    // steered units at the centre code without mismatch

  integer mismatch_state;

  function automatic real unit();
    return 1.0 + unit_sigma * $dist_normal(mismatch_state, 0, 1_000_000) / 1.0e6;
  endfunction

  // A stack of units in series follows the mean of its units
  function automatic real stack(input int count);
    real sum = 0.0;
    for (int i = 0; i < count; i++) sum += unit();
    return sum / count;
  endfunction

  initial begin
    cs_f           = required("cs_f");
    r0_ohm         = required("r0_ohm");
    r2_ohm_per_v2  = required("r2_ohm_per_v2");
    r4_ohm_per_v4  = required("r4_ohm_per_v4");
    h0_v           = required("h0_v");
    h1             = required("h1");
    h2_per_v       = required("h2_per_v");
    h3_per_v2      = required("h3_per_v2");
    lsb_v          = required("lsb_v");
    half_lsb       = required("half_lsb");
    quarter_lsb    = required("quarter_lsb");
    unit_sigma     = required("unit_sigma");
    noise_v        = required("noise_v");
    mismatch_seed  = required_integer("mismatch_seed");
    noise_seed     = required_integer("noise_seed");

    mismatch_state = mismatch_seed;
    for (int s = 1; s <= 15; s++) segment_weight[s] = unit() + unit();
    lsb_weight     = unit();
    half_weight    = half_lsb * stack(2);
    quarter_weight = quarter_lsb * stack(4);
    fixed_weight   = quarter_lsb * stack(4);
    centre_difference = 2.0 * quarter_lsb + half_lsb - 1.0;
    held = 0.0;
  end

  // Current steered to foldn less that to foldp, in units
  function automatic real steered(input logic [4:0] code, input logic half_on, input logic quarter_on);
    real difference = fixed_weight;
    for (int s = 1; s <= 15; s++) difference += (s <= code[4:1]) ? segment_weight[s] : -segment_weight[s];
    difference += code[0]    ? lsb_weight     : -lsb_weight;
    difference += half_on    ? half_weight    : -half_weight;
    difference += quarter_on ? quarter_weight : -quarter_weight;
    return difference;
  endfunction

  // TRACK PATH
  // Each side lags its input by tau = R(u)·Cs, u being the side's swing from the
  // common mode, so the differential sample lags by the mean of the two. A term
  // odd in u cancels in that mean and is left out.
  function automatic real track_resistance(input real u);
    return r0_ohm + r2_ohm_per_v2 * u * u + r4_ohm_per_v4 * u * u * u * u;
  endfunction

  function automatic real sampled(input real v, input real dv_dt);
    real tau_p = track_resistance(v / 2.0) * cs_f;
    real tau_n = track_resistance(-v / 2.0) * cs_f;
    return v - dv_dt * (tau_p + tau_n) / 2.0;
  endfunction

  // HOLD LOOP
  function automatic real hold_transfer(input real v);
    return h1 * v + h2_per_v * v * v + h3_per_v2 * v * v * v;
  endfunction

  // CONVERSION
  // The hold-loop terms are read at the end of the hold, so they already hold what
  // the loop has not settled by then. h0 is read at the centre code, from which the
  // DAC term counts.
  always @(posedge sample) begin
    real offset, noise;
    offset = h0_v + lsb_v / 2.0 * (steered(trim, half, quarter) - centre_difference);
    noise  = noise_v * $dist_normal(noise_seed, 0, 1_000_000) / 1.0e6;
    held   = hold_transfer(sampled(vin, slope)) + offset + h1 * noise;
  end

endmodule
