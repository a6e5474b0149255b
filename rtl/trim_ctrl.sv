// Etavolt trim controller

`timescale 1ns/1ps

module trim_ctrl #(
  parameter int SETTLE = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       verdict_valid,
  input  logic       above,
  output logic [3:0] trim,
  output logic       measure,
  output logic       done
);

  localparam int COUNT_WIDTH = $clog2(SETTLE + 1);

  typedef enum logic [1:0] {IDLE, SETTLING, AWAITING, FINISHED} state_t;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [2:0] start_sync, verdict_sync;
  logic [1:0] above_sync, measure_age;
  logic       start_rise, verdict_rise;
  state_t     state;
  logic [3:0] bit_mask;
  logic [COUNT_WIDTH-1:0] count;

  // release the reset on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // synchronise the tester's pins
  // The third stage of start and verdict_valid gives their edge detectors the previous value.
  // start_sync resets to ones, so a start held high through reset is not taken as a rising edge.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync   <= '1;
      verdict_sync <= '0;
      above_sync   <= '0;
      measure_age  <= '0;
    end else begin
      start_sync   <= {start_sync[1:0], start};
      verdict_sync <= {verdict_sync[1:0], verdict_valid};
      above_sync   <= {above_sync[0], above};
      measure_age  <= {measure_age[0], measure};
    end

  assign start_rise = start_sync[1] & ~start_sync[2];

  // Count a verdict edge only once measure has been high for the synchroniser's two cycles,
  // so an edge that reached the pin before measure rose is ignored.
  assign verdict_rise = verdict_sync[1] & ~verdict_sync[2] & measure_age[1];

  // search one bit a verdict, from bit 3 down
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state    <= IDLE;
      trim     <= 4'b1000;
      bit_mask <= 4'b1000;
      count    <= '0;
      measure  <= 1'b0;
      done     <= 1'b0;
    end else begin
      case (state)
        IDLE, FINISHED:
          if (start_rise) begin
            state    <= SETTLING;
            trim     <= 4'b1000;
            bit_mask <= 4'b1000;
            count    <= '0;
            done     <= 1'b0;
          end

        SETTLING:
          if (count == COUNT_WIDTH'(SETTLE - 1)) begin
            state   <= AWAITING;
            measure <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end

        AWAITING:
          if (verdict_rise) begin
            measure <= 1'b0;
            count   <= '0;

            // clear the trial bit when the current is above the target, then try the next
            if (bit_mask[0]) begin
              state <= FINISHED;
              done  <= 1'b1;
              trim  <= above_sync[1] ? trim & ~bit_mask : trim;
            end else begin
              state    <= SETTLING;
              trim     <= (above_sync[1] ? trim & ~bit_mask : trim) | (bit_mask >> 1);
              bit_mask <= bit_mask >> 1;
            end
          end

        default:
          state <= IDLE;
      endcase
    end

endmodule
