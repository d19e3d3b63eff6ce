// Reset of tune_fsm from unknown inputs, counting unknown outputs in Icarus.
`timescale 1ns / 1ps

module fsm_reset_tb;

  localparam int CYCLES = 100;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [3:0] start_code = 4'bx;
  logic       a_above_b = 1'bx;
  logic [3:0] code;
  logic       sample_a, sample_b, det_reset, compare, done, tuned;

  tune_fsm dut (.*);

  always #25 clk = !clk;

  // SAMPLING
  bit sampling = 0;
  int samples = 0;
  int unknown = 0;

  task automatic check(input string signal, input logic [3:0] value);
    samples++;
    if ($isunknown(value)) begin
      unknown++;
      if (unknown <= 20) $display("# %0.1f ns: %s is %b", $realtime, signal, value);
    end
  endtask

  always @(clk)
    if (sampling) begin
      check("code", code);
      check("sample_a", sample_a);
      check("sample_b", sample_b);
      check("det_reset", det_reset);
      check("compare", compare);
      check("done", done);
      check("tuned", tuned);
    end

  // A comparator answer that alternates keeps the climb moving.
  always @(posedge compare) #2 a_above_b = !a_above_b;

  // SEQUENCE
  // code follows start_code while rst_n is low, so start_code is made known 5 ns
  // after reset is asserted, before the first sampled edge.
  initial begin
    repeat (5) @(posedge clk);
    #10 rst_n = 1'b0;
    sampling = 1;
    #5 start_code = 4'd9;
    a_above_b = 1'b0;
    repeat (4) @(posedge clk);
    #25 rst_n = 1'b1;
    repeat (CYCLES) @(posedge clk);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
