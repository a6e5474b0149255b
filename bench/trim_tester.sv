// Production tester around the trim controller

`timescale 1ns/1ps

module trim_tester #(
  parameter real CLOCK_NS      = 20.0,
  parameter int  RESET_CYCLES  = 4,
  parameter int  START_CYCLE   = 10,
  parameter int  VERDICT_DELAY = 4
) (
  input  logic       above,
  output logic [5:0] pins
);

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       verdict_valid = 1'b0;
  logic [3:0] trim;
  logic       measure, done;
  int         cycle = 0;
  int         wait_count = 0;

  trim_ctrl controller (
    .clk, .rst_n, .start, .verdict_valid, .above,
    .trim, .measure, .done
  );

  assign pins = {trim, measure, done};

  // tester clock, 50 MHz
  always #(CLOCK_NS / 2) clk = ~clk;

  // reset, then one start held high to the end
  always @(negedge clk) begin
    cycle <= cycle + 1;
    if (cycle == RESET_CYCLES) rst_n <= 1'b1;
    if (cycle == START_CYCLE)  start <= 1'b1;
  end

  // strobe the comparator for two cycles, VERDICT_DELAY cycles after measure rises
  always @(negedge clk) begin
    if (!measure) begin
      wait_count    <= 0;
      verdict_valid <= 1'b0;
    end else begin
      if (wait_count < VERDICT_DELAY + 2) wait_count <= wait_count + 1;
      verdict_valid <= wait_count >= VERDICT_DELAY && wait_count < VERDICT_DELAY + 2;
    end
  end

  always @(posedge done)
    $display("trim_tester: done at %0.1f ns with trim %b", $realtime, trim);

endmodule
