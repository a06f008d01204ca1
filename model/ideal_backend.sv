// Ideal 8-bit back end
`timescale 1ns/1ps

module ideal_backend #(
  parameter real VREF = 0.5
) (
  input  real        residue,
  input  logic       sample,
  output logic [7:0] code
);

  // quantise +-VREF into 256 levels at the fall of sample
  always @(negedge sample) begin : quantise
    real level;
    level = $floor((residue / VREF + 1.0) * 128.0);
    if (level < 0.0)
      code <= 8'd0;
    else if (level > 255.0)
      code <= 8'd255;
    else
      code <= $rtoi(level);
  end

endmodule
