`timescale 1ns / 1ps

module sequencer_tb;

  logic clk = 0, pd = 0, rst_n = 1, clock_on = 1;
  logic bias_en, int_rst, clk_en, dac_en, valid;
  int errors = 0;
  int cycle = 0;

  sequencer dut (.*);

  always #10 if (clock_on) clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  task automatic expect_state(input string when, input logic [4:0] state);
    if ({bias_en, int_rst, clk_en, dac_en, valid} !== state) begin
      $display("FAIL %s: bias_en int_rst clk_en dac_en valid = %b, expected %b",
               when, {bias_en, int_rst, clk_en, dac_en, valid}, state);
      errors++;
    end
  endtask

  localparam logic [4:0] PowerDown = 5'b01000;

  // rising-edge count after pd falls at which each output should change
  task automatic check_schedule(input string label);
    int edges = 0;
    @(negedge clk) pd = 0;
    repeat (40) begin
      @(posedge clk);
      #1 edges++;
      if (edges == 2 || edges == 22 || edges == 24 || edges == 32)
        $display("%s: edge %0d after pd falls: bias_en %b int_rst %b clk_en %b dac_en %b valid %b",
                 label, edges, bias_en, int_rst, clk_en, dac_en, valid);
      case (1'b1)
        edges < 2:  expect_state($sformatf("%s edge %0d", label, edges), PowerDown);
        edges < 22: expect_state($sformatf("%s edge %0d", label, edges), 5'b11000);
        edges < 24: expect_state($sformatf("%s edge %0d", label, edges), 5'b11110);
        edges < 32: expect_state($sformatf("%s edge %0d", label, edges), 5'b10110);
        default:    expect_state($sformatf("%s edge %0d", label, edges), 5'b10111);
      endcase
    end
  endtask

  initial begin
    #1 rst_n = 0;
    pd = 1;
    #4 expect_state("reset", PowerDown);
    #30 rst_n = 1;
    #40 expect_state("pd high", PowerDown);

    check_schedule("wake");

    // pd with the clock stopped
    @(negedge clk) clock_on = 0;
    #100 pd = 1;
    #1 expect_state("pd with the clock stopped", PowerDown);
    #100 clock_on = 1;
    check_schedule("wake after a stopped-clock pd");

    // pd pulse inside a clock stop
    @(negedge clk) clock_on = 0;
    #100 pd = 1;
    #5 pd = 0;
    #1 expect_state("after a pd pulse inside a clock stop", PowerDown);
    #100 clock_on = 1;
    check_schedule_after_pulse();

    // pd and rst_n during conversion
    @(negedge clk) pd = 1;
    #1 expect_state("pd during conversion", PowerDown);
    check_schedule("wake after pd during conversion");
    #3 rst_n = 0;
    #1 expect_state("rst_n during conversion", PowerDown);

    if (errors != 0) $fatal(1, "FAIL %0d mismatches", errors);
    $display("PASS sequencer schedule and power-down cases");
    $finish;
  end

  // pd is already low: the schedule restarts from the first edge
  task automatic check_schedule_after_pulse();
    int edges = 0;
    repeat (40) begin
      @(posedge clk);
      #1 edges++;
      case (1'b1)
        edges < 2:  expect_state($sformatf("pulse edge %0d", edges), PowerDown);
        edges < 22: expect_state($sformatf("pulse edge %0d", edges), 5'b11000);
        edges < 24: expect_state($sformatf("pulse edge %0d", edges), 5'b11110);
        edges < 32: expect_state($sformatf("pulse edge %0d", edges), 5'b10110);
        default:    expect_state($sformatf("pulse edge %0d", edges), 5'b10111);
      endcase
    end
  endtask

endmodule
