// AURIS stage model
`timescale 1ns/1ps

module auris_model #(
  parameter PARAMETERS = "auris_model.params",
  parameter real TICK = 0.25
) (
  input  real  vin,
  input  logic ph1e,
  input  logic ph2,
  input  logic force_d0,
  input  logic trim4, trim3, trim2, trim1, trim0,
  output real  vout,
  output logic dp,
  output logic dm
);

  real vref;
  real a0;
  real beta;
  real tau;
  real offset;
  real odd;
  real threshold_high;
  real threshold_low;
  real ratio [0:31];

  real sampled;
  real settled;
  real hold_start;
  integer decision;

  wire [4:0] code = {trim4, trim3, trim2, trim1, trim0};

  // read the block figures
  initial begin : load
    integer file, count, index;
    reg [8*32-1:0] key;
    real value;

    for (index = 0; index < 32; index = index + 1)
      ratio[index] = -1.0;
    tau = -1.0;
    file = $fopen(PARAMETERS, "r");
    if (file == 0)
      $fatal(1, "auris_model: cannot open %0s", PARAMETERS);
    while ($fscanf(file, "%s", key) == 1) begin
      if (key == "ratio") begin
        count = $fscanf(file, "%d %f", index, value);
        if (count != 2 || index < 0 || index > 31)
          $fatal(1, "auris_model: bad ratio line in %0s", PARAMETERS);
        ratio[index] = value;
      end else begin
        count = $fscanf(file, "%f", value);
        if (count != 1)
          $fatal(1, "auris_model: no value for %0s in %0s", key, PARAMETERS);
        case (key)
          "vref": vref = value;
          "a0": a0 = value;
          "beta": beta = value;
          "tau_ns": tau = value;
          "offset_v": offset = value;
          "odd_per_v2": odd = value;
          "threshold_high_v": threshold_high = value;
          "threshold_low_v": threshold_low = value;
          default: $fatal(1, "auris_model: unknown parameter %0s in %0s", key, PARAMETERS);
        endcase
      end
    end
    $fclose(file);

    for (index = 0; index < 32; index = index + 1)
      if (ratio[index] <= 0.0)
        $fatal(1, "auris_model: ratio of code %0d missing in %0s", index, PARAMETERS);
    if (tau <= 0.0 || a0 <= 0.0 || beta <= 0.0 || vref <= 0.0)
      $fatal(1, "auris_model: vref, a0, beta or tau_ns missing in %0s", PARAMETERS);
  end

  // decide and sample at the fall of ph1e
  always @(negedge ph1e) begin
    sampled = vin;
    if (force_d0)
      decision = 0;
    else if (vin > threshold_high)
      decision = 1;
    else if (vin < threshold_low)
      decision = -1;
    else
      decision = 0;
    dp <= decision == 1;
    dm <= decision == -1;
  end

  // settled residue of the hold phase
  function automatic real residue(input real vin_held, input integer d, input real r);
    real linear;
    linear = ((1.0 + r) * vin_held - r * d * vref) / (1.0 + 1.0 / (a0 * beta));
    return linear + offset + odd * linear * linear * linear;
  endfunction

  // settle with one time constant while ph2 is high
  always @(posedge ph2) begin
    settled = residue(sampled, decision, ratio[code]);
    hold_start = $realtime;
    while (ph2) begin
      vout = settled * (1.0 - $exp(-($realtime - hold_start) / tau));
      #(TICK);
    end
    vout = 0.0;
  end

  // short the outputs outside the hold phase
  always @(negedge ph2)
    vout = 0.0;

  initial begin
    vout = 0.0;
    dp = 1'b0;
    dm = 1'b0;
    decision = 0;
    sampled = 0.0;
  end

endmodule
