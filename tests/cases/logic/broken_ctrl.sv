// Controller that does not compile
module auris_ctrl (
  input  logic clk,
  output logic trim4
);

  always_ff @(posedge clk)
    trim4 <= ;

endmodule
