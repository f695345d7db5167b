// Coherent single-tone record of held samples through the sample-and-hold model.
`timescale 1ns/1ps
module model_record;

  localparam real PI = 3.14159265358979;

  integer length, tone_bin, file;
  real    amplitude_v, period_s, first_sample_s, frequency_hz;
  string  path;

  logic sample = 1'b0;
  real  vin = 0.0;
  real  slope = 0.0;
  real  held;

  // Trim at the centre code, as in the transistor benches
  sample_hold dut (
    .sample (sample),
    .vin    (vin),
    .slope  (slope),
    .trim   (5'd15),
    .half   (1'b1),
    .quarter(1'b1),
    .held   (held)
  );

  initial begin
    if (!$value$plusargs("record_length=%d", length) || !$value$plusargs("tone_bin=%d", tone_bin) ||
        !$value$plusargs("amplitude_v=%f", amplitude_v) || !$value$plusargs("sample_period_s=%f", period_s) ||
        !$value$plusargs("first_sample_s=%f", first_sample_s) || !$value$plusargs("record_file=%s", path)) begin
      $fatal(1, "model_record: +record_length +tone_bin +amplitude_v +sample_period_s +first_sample_s +record_file are required");
    end
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_record: cannot write %s", path);
    frequency_hz = tone_bin / (length * period_s);

    // One conversion per sample; simulated time is only an ordering here
    #1;
    for (int k = 0; k < length; k++) begin
      real t;
      t     = first_sample_s + k * period_s;
      vin   = amplitude_v * $sin(2.0 * PI * frequency_hz * t);
      slope = 2.0 * PI * frequency_hz * amplitude_v * $cos(2.0 * PI * frequency_hz * t);
      #1 sample = 1'b1;
      #1 sample = 1'b0;
      $fwrite(file, "%0d %.15e\n", k, held);
    end
    $fclose(file);
    $finish;
  end

endmodule
