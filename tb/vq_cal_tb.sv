`timescale 1ns / 1ps

module vq_cal_tb;

  localparam real CLOCK_PERIOD = 40.0;
  localparam int WAKE_CYCLES = 25;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic en = 1'b1;
  logic cmp;
  logic active, done, cal_error, cmp_en;
  logic code4, code3, code2, code1, code0;
  logic [4:0] code;

  // detector model: the skew is positive below the target code
  int target = 16;
  logic carrier = 1'b1;
  logic stuck_level = 1'b0;

  int failures = 0;
  int gated_edges_in_pd = 0;

  vq_cal dut (.*);

  assign code = {code4, code3, code2, code1, code0};

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // the comparator decides while clk is high and holds until the next rising edge
  always @(posedge clk) begin
    #2;
    if (!cmp_en) cmp <= cmp;
    else if (!carrier) cmp <= stuck_level;
    else cmp <= (code < target);
  end

  always @(posedge dut.gated_clk)
    if (pd) gated_edges_in_pd++;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s (code %0d, done %b, cal_error %b, active %b)",
               $time, what, code, done, cal_error, active);
    end
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic power_down();
    pd = 1'b1;
    en = 1'b0;
    wait_cycles(3);
    check(!done && !cal_error && !active && !cmp_en, "outputs low in power-down");
    check(code == 5'b10000, "code at mid-scale in power-down");
  endtask

  task automatic wake_and_check(input int expected_target, input bit expect_error);
    pd = 1'b0;
    #7 en = 1'b1;
    wait_cycles(WAKE_CYCLES - 1);
    check(!done, "done not before the 25th cycle");
    wait_cycles(1);
    check(done, "done on the 25th cycle after en");
    if (expect_error) begin
      check(cal_error, "cal_error after a search that ends at a rail");
    end else begin
      check(!cal_error, "no cal_error");
      check(code == expected_target - 1,
            $sformatf("search lands one below the target %0d", expected_target));
    end
    check(!cmp_en, "comparator clock stopped after the search");
  endtask

  initial begin
    cmp = 1'b0;
    // an edge on pd, because an asynchronous reset held from time 0 has no event to start it
    #1 pd = 1'b1;
    en = 1'b0;
    wait_cycles(2);

    // every reachable target, from power-down each time
    // the search keeps a bit while the code is below the target, so it lands one below it
    for (int value = 2; value <= 31; value++) begin
      power_down();
      target = value;
      wake_and_check(value, 1'b0);
    end

    // no carrier: the comparator holds one level, the search ends at a rail
    for (int level = 0; level < 2; level++) begin
      power_down();
      carrier = 1'b0;
      stuck_level = level[0];
      wake_and_check(0, 1'b1);
      carrier = 1'b1;
    end

    // no flop clock while pd is high
    power_down();
    gated_edges_in_pd = 0;
    wait_cycles(10);
    check(gated_edges_in_pd == 0, "gated clock stopped in power-down");

    // en rising before pd falls still calibrates
    target = 11;
    en = 1'b1;
    wait_cycles(2);
    pd = 1'b0;
    wait_cycles(WAKE_CYCLES + 2);
    check(done && code == 10, "en before pd ends in a calibration");

    // a 30 ns glitch on en mid-search restarts the search
    power_down();
    target = 21;
    pd = 1'b0;
    #7 en = 1'b1;
    wait_cycles(14);
    #5 en = 1'b0;
    #30 en = 1'b1;
    #1 check(!active, "active drops with the en glitch");
    wait_cycles(WAKE_CYCLES);
    check(done && code == 20, "search after the glitch lands on the target");

    // a short en low while transmitting: done falls at once and returns only after a new search
    target = 7;
    #3 en = 1'b0;
    #20 en = 1'b1;
    #1 check(!done, "done falls with en");
    wait_cycles(WAKE_CYCLES - 3);
    check(!done, "done stays low until the new search ends");
    wait_cycles(3);
    check(done && code == 6, "new search lands on the new target");

    // a second enable cycle
    en = 1'b0;
    wait_cycles(4);
    check(!done && code == 5'b10000, "en low clears done and the code");
    target = 25;
    en = 1'b1;
    wait_cycles(WAKE_CYCLES);
    check(done && code == 24, "second enable calibrates again");

    // pd mid-search resets, and the next release calibrates
    power_down();
    pd = 1'b0;
    en = 1'b1;
    wait_cycles(12);
    pd = 1'b1;
    #1 check(!done && !active, "pd mid-search resets at once");
    wait_cycles(3);
    target = 3;
    pd = 1'b0;
    wait_cycles(WAKE_CYCLES + 2);
    check(done && code == 2, "calibration after pd mid-search");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
