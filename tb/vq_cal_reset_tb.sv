`timescale 1ns / 1ps

module vq_cal_reset_tb;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic en = 1'bx;
  logic cmp = 1'bx;
  logic active, done, cal_error, cmp_en;
  logic code4, code3, code2, code1, code0;

  int unknown_outputs = 0;
  int checks = 0;

  vq_cal dut (.*);

  always #20 clk = ~clk;

  task automatic check_outputs();
    logic [8:0] outputs;
    outputs = {active, done, cal_error, cmp_en, code4, code3, code2, code1, code0};
    checks++;
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("unknown output at %0t: %b", $time, outputs);
    end
  endtask

  initial begin
    // every flop powers up unknown, and en and cmp float until pd is asserted
    #3 pd = 1'b1;
    #1 check_outputs();
    repeat (5) @(negedge clk) check_outputs();

    en = 1'b0;
    repeat (3) @(negedge clk) check_outputs();

    // released into a search with the comparator alternating
    pd = 1'b0;
    #5 en = 1'b1;
    repeat (30) begin
      @(posedge clk) #2 cmp = $random;
      @(negedge clk) check_outputs();
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
