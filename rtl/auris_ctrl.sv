// AURIS trim and decision control
module auris_ctrl (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               dp,
  input  logic               dm,
  input  logic               trim_start,
  input  logic               error_valid,
  input  logic signed [15:0] gain_error,
  input  logic               code_load,
  input  logic        [4:0]  code_in,
  output logic               trim4,
  output logic               trim3,
  output logic               trim2,
  output logic               trim1,
  output logic               trim0,
  output logic               force_d0,
  output logic               trim_busy,
  output logic               trim_done,
  output logic               decision_p,
  output logic               decision_m
);

  localparam logic [4:0] MIDDLE_CODE = 5'd16;

  typedef enum logic [2:0] {
    IDLE,
    SEARCH,
    MEASURE_LOW,
    CHOOSE
  } state_t;

  state_t state;
  logic [4:0] code;
  logic [4:0] bit_mask;
  logic [4:0] trial;
  logic signed [15:0] low_error;
  logic signed [15:0] high_error;
  logic low_known;
  logic [15:0] low_magnitude;
  logic [15:0] high_magnitude;

  assign {trim4, trim3, trim2, trim1, trim0} = trial;
  assign force_d0 = state != IDLE;
  assign trim_busy = state != IDLE;

  // magnitudes for the final choice
  assign low_magnitude = low_error < 0 ? 16'(-low_error) : 16'(low_error);
  assign high_magnitude = high_error < 0 ? 16'(-high_error) : 16'(high_error);

  // decisions at the end of the hold phase
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      decision_p <= 1'b0;
      decision_m <= 1'b0;
    end else begin
      decision_p <= dp;
      decision_m <= dm;
    end

  // Binary search from the top bit, keeping a bit while the gain error stays negative, then
  // the nearer of the code found and the one above it. Every measured code is used once, and
  // each new trial code is presented on the edge that takes the last measurement. The last
  // trial that was not kept is always the code above the one found, so its error is held
  // and that code is never measured again.
  logic kept;
  logic [4:0] found;

  assign kept = gain_error < 0;
  assign found = kept ? trial : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      code <= 5'd0;
      bit_mask <= 5'd0;
      trial <= MIDDLE_CODE;
      low_error <= '0;
      high_error <= '0;
      low_known <= 1'b0;
      trim_done <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (trim_start) begin
            state <= SEARCH;
            code <= 5'd0;
            bit_mask <= 5'b10000;
            trial <= 5'b10000;
            low_known <= 1'b0;
            trim_done <= 1'b0;
          end else if (code_load) begin
            trial <= code_in;
            trim_done <= 1'b0;
          end
        end

        SEARCH: begin
          if (error_valid) begin
            code <= found;
            if (kept) begin
              low_error <= gain_error;
              low_known <= 1'b1;
            end else begin
              high_error <= gain_error;
            end
            if (bit_mask != 5'b00001) begin
              bit_mask <= bit_mask >> 1;
              trial <= found | (bit_mask >> 1);
            end else if (kept || low_known) begin
              state <= CHOOSE;
            end else begin
              state <= MEASURE_LOW;
              trial <= found;
            end
          end
        end

        // code 0, when no bit was kept
        MEASURE_LOW: begin
          if (error_valid) begin
            low_error <= gain_error;
            state <= CHOOSE;
          end
        end

        CHOOSE: begin
          if (code != 5'd31 && high_magnitude < low_magnitude)
            trial <= code + 5'd1;
          else
            trial <= code;
          state <= IDLE;
          trim_done <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
