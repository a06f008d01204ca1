// AURIS control logic reset test
`timescale 1ns/1ps

module reset_tb #(
  parameter real FCLK = 5e6,
  parameter RESET_CYCLES = 8,
  parameter CYCLES = 400,
  parameter SEED = 5
);

  localparam integer OUTPUTS = 10;
  localparam logic [OUTPUTS-1:0] RESET_VALUE = 10'b10000_00000;

  real half_period;
  logic clk, rst_n, dp, dm, trim_start, error_valid, code_load;
  logic signed [15:0] gain_error;
  logic [4:0] code_in;
  logic trim4, trim3, trim2, trim1, trim0;
  logic force_d0, trim_busy, trim_done, decision_p, decision_m;

  wire [OUTPUTS-1:0] outputs = {trim4, trim3, trim2, trim1, trim0, force_d0, trim_busy,
                                trim_done, decision_p, decision_m};
  string names [OUTPUTS-1:0] = '{"trim4", "trim3", "trim2", "trim1", "trim0", "force_d0",
                                 "trim_busy", "trim_done", "decision_p", "decision_m"};

  logic [OUTPUTS-1:0] failed;
  integer seed;
  integer checks;

  auris_ctrl control (
    .clk(clk), .rst_n(rst_n), .dp(dp), .dm(dm),
    .trim_start(trim_start), .error_valid(error_valid), .gain_error(gain_error),
    .code_load(code_load), .code_in(code_in),
    .trim4(trim4), .trim3(trim3), .trim2(trim2), .trim1(trim1), .trim0(trim0),
    .force_d0(force_d0), .trim_busy(trim_busy), .trim_done(trim_done),
    .decision_p(decision_p), .decision_m(decision_m));

  // mark each output that is unknown, or off its reset value when one is given
  task automatic check(input string moment, input logic at_reset);
    integer bit_index;
    for (bit_index = 0; bit_index < OUTPUTS; bit_index = bit_index + 1) begin
      if ($isunknown(outputs[bit_index]) ||
          (at_reset && outputs[bit_index] !== RESET_VALUE[bit_index])) begin
        if (!failed[bit_index])
          $display("  FAIL at %.1f ns: %0s is %b %0s", $realtime, names[bit_index],
                   outputs[bit_index], moment);
        failed[bit_index] = 1'b1;
      end
    end
    checks = checks + 1;
  endtask

  // Search starts and code loads are kept rare, so that most searches run to trim_done.
  task automatic drive_random;
    dp = $random(seed);
    dm = $random(seed);
    trim_start = ($random(seed) & 15) == 0;
    error_valid = $random(seed);
    gain_error = $random(seed);
    code_load = ($random(seed) & 15) == 0;
    code_in = $random(seed);
  endtask

  task automatic drive_all(input logic level);
    dp = level;
    dm = level;
    trim_start = level;
    error_valid = level;
    gain_error = {16{level}};
    code_load = level;
    code_in = {5{level}};
  endtask

  // one clock, inputs changed at the falling edge, outputs checked 1 ns after the rising one
  task automatic clock_cycle(input integer mode, input string moment, input logic at_reset);
    case (mode)
      0: drive_all(1'b0);
      1: drive_all(1'b1);
      default: drive_random();
    endcase
    #(half_period) clk = 1'b1;
    #1 check(moment, at_reset);
    #(half_period - 1.0) clk = 1'b0;
  endtask

  initial begin : run
    integer cycle, count;
    integer done_count, load_count, busy_cycles;
    logic busy;

    half_period = 1e9 / FCLK / 2.0;
    seed = SEED;
    failed = '0;
    checks = 0;
    clk = 1'b0;
    rst_n = 1'b1;
    drive_random();

    // Assert the reset with no clock edge, so that only the asynchronous path clears the
    // registers.
    #10 rst_n = 1'b0;
    #1 check("after rst_n fell with no clock edge", 1'b1);

    // clock every kind of input value into the held reset
    for (cycle = 0; cycle < RESET_CYCLES; cycle = cycle + 1)
      clock_cycle(cycle < 2 ? 0 : (cycle < 4 ? 1 : 2), "in reset", 1'b1);
    $display("reset held for %0d cycles of zeros, ones and random inputs", RESET_CYCLES);

    // release between clock edges
    drive_random();
    #(half_period / 2.0) rst_n = 1'b1;
    #1 check("right after the release of rst_n", 1'b1);
    #(half_period / 2.0 - 1.0);

    done_count = 0;
    load_count = 0;
    busy_cycles = 0;
    busy = 1'b0;
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      clock_cycle(2, "after reset", 1'b0);
      done_count = done_count + (trim_done && busy);
      load_count = load_count + (code_load && !trim_start && !busy);
      busy_cycles = busy_cycles + trim_busy;
      busy = trim_busy;
    end
    $display("%0d random cycles: %0d busy, %0d searches finished, %0d code loads", CYCLES,
             busy_cycles, done_count, load_count);

    count = 0;
    for (cycle = 0; cycle < OUTPUTS; cycle = cycle + 1)
      count = count + failed[cycle];
    $display("%0d checks of %0d outputs", checks, OUTPUTS);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
