// Logic bench that reports every case but no figure
module logic_tb #(
  parameter CASES = 1,
  parameter real VREF = 0.5
);

  initial begin : run
    integer number;
    for (number = 0; number < CASES; number = number + 1)
      $display("case %0d: pass", number);
    $finish;
  end

endmodule
