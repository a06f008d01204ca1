// AURIS model on a list of sampled inputs
`timescale 1ns/1ps

module model_tb #(
  parameter MODEL_PARAMETERS = "auris_model.params",
  parameter real VREF = 0.5
);

  real vin;
  real vout;
  logic ph1e, ph2, ph2e;
  logic force_d0;
  logic [4:0] trim;
  logic dp, dm;
  logic [7:0] back_code;

  auris_model #(.PARAMETERS(MODEL_PARAMETERS)) stage (
    .vin(vin), .ph1e(ph1e), .ph2(ph2), .force_d0(force_d0),
    .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
    .vout(vout), .dp(dp), .dm(dm));

  ideal_backend #(.VREF(VREF)) back_end (.residue(vout), .sample(ph2e), .code(back_code));

  initial begin : run
    string inputs, outputs;
    real fclk, period, level;
    integer code, forced, source, sink, sample, decision, corrected;

    if (!$value$plusargs("inputs=%s", inputs) || !$value$plusargs("outputs=%s", outputs))
      $fatal(1, "model_tb: give +inputs=FILE and +outputs=FILE");
    if (!$value$plusargs("fclk=%f", fclk))
      fclk = 5e6;
    if (!$value$plusargs("code=%d", code))
      code = 15;
    if (!$value$plusargs("force_d0=%d", forced))
      forced = 0;
    period = 1e9 / fclk;

    source = $fopen(inputs, "r");
    if (source == 0)
      $fatal(1, "model_tb: cannot open %0s", inputs);
    sink = $fopen(outputs, "w");
    if (sink == 0)
      $fatal(1, "model_tb: cannot write %0s", outputs);
    $fdisplay(sink, "sample vin_v d residue_v code");

    trim = code;
    force_d0 = forced != 0;
    ph1e = 1'b1;
    ph2 = 1'b0;
    ph2e = 1'b0;
    sample = 0;

    // one cycle per input, phases as the stage's clocks
    while ($fscanf(source, "%f", level) == 1) begin
      vin = level;
      #(period / 2 - 5.5) ph1e = 1'b0;
      #5.5 ph2 = 1'b1;
      ph2e = 1'b1;
      #(period / 2 - 5.5) ph2e = 1'b0;
      #0.1;

      // correct digitally and write
      decision = dp ? 1 : (dm ? -1 : 0);
      corrected = back_code + 128 * (decision + 1);
      $fdisplay(sink, "%0d %.9f %0d %.9f %0d", sample, level, decision, vout, corrected);

      #1.4 ph2 = 1'b0;
      #4 ph1e = 1'b1;
      sample = sample + 1;
    end

    $fclose(source);
    $fclose(sink);
    $display("model_tb: %0d samples", sample);
    $finish;
  end

endmodule
