// Reset test that reports nothing
module reset_tb;

  initial $finish;

endmodule
