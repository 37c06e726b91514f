// Oscillator Gm code search with amplitude tracking, clocked by ref_clk.
module gm_search #(
    parameter int WAIT_BITS = 16,        // 1.31 ms a step, about 15 amplitude time constants
    parameter int TIMEOUT_BITS = 20,     // 21 ms for code 15 to trip
    parameter logic [3:0] TOP_CODE = 4'd15
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trip,
    input  logic       over,
    output logic [3:0] gm,
    output logic       done,
    output logic       \weak        // weak is a keyword since SystemVerilog 2009
);

  typedef enum logic [1:0] {
    START,
    SEARCH,
    TRACK
  } state_t;

  // SYNCHRONISERS
  logic [1:0] trip_sync;
  logic [1:0] over_sync;
  logic tripped;
  logic above;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trip_sync <= '0;
      over_sync <= '0;
    end else begin
      trip_sync <= {trip_sync[0], trip};
      over_sync <= {over_sync[0], over};
    end

  assign tripped = trip_sync[1];
  assign above = over_sync[1];

  // SEARCH AND TRACKING
  state_t state;
  logic [TIMEOUT_BITS-1:0] count;
  logic held;                            // trip held since the last search step
  logic rising;                          // tracking wait counts a release, not an over
  logic waited;

  assign waited = &count[WAIT_BITS-1:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= START;
      gm <= TOP_CODE;
      done <= 1'b0;
      \weak  <= 1'b0;
      count <= '0;
      held <= 1'b0;
      rising <= 1'b0;
    end else begin
      case (state)
        START: begin
          count <= count + 1'b1;
          if (tripped) begin
            state <= SEARCH;
            count <= '0;
            held <= 1'b1;
            if (gm != 4'd0) gm <= gm - 1'b1;
          end else if (&count) begin
            state <= TRACK;
            count <= '0;
            done <= 1'b1;
            \weak  <= 1'b1;
          end
        end

        // Each step re-arms held, and a release at any time in the wait rejects the code.
        SEARCH: begin
          count <= count + 1'b1;
          if (!tripped) held <= 1'b0;
          if (waited) begin
            count <= '0;
            if (held && tripped && gm != 4'd0) begin
              gm <= gm - 1'b1;
            end else begin
              if (!(held && tripped)) gm <= gm + 1'b1;
              state <= TRACK;
              done <= 1'b1;
            end
          end
        end

        // Tracking steps do not re-arm. After a step down by over, trip stays asserted while the
        // amplitude decays towards the lower code, and the window keeps it above release.
        TRACK: begin
          if (!tripped || above) begin
            count <= (rising == !tripped) ? count + 1'b1 : '0;
            rising <= !tripped;
            if (waited && rising == !tripped) begin
              count <= '0;
              if (!tripped && gm != TOP_CODE) gm <= gm + 1'b1;
              if (tripped && above && gm != 4'd0) gm <= gm - 1'b1;
            end
          end else begin
            count <= '0;
          end
        end

        default: state <= START;
      endcase
    end

endmodule
