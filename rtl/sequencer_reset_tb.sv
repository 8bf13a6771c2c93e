`timescale 1ns / 1ps

module sequencer_reset_tb;

  // every input and flop starts unknown
  logic clk;
  logic pd_only, rst_n_high;
  logic pd_low, rst_n_only;
  logic [4:0] by_pd, by_rst_n;
  int unknown = 0, known_at_start = 0, samples = 0;

  sequencer reset_by_pd (
      .clk    (clk),
      .pd     (pd_only),
      .rst_n  (rst_n_high),
      .bias_en(by_pd[4]),
      .int_rst(by_pd[3]),
      .clk_en (by_pd[2]),
      .dac_en (by_pd[1]),
      .valid  (by_pd[0])
  );

  sequencer reset_by_rst_n (
      .clk    (clk),
      .pd     (pd_low),
      .rst_n  (rst_n_only),
      .bias_en(by_rst_n[4]),
      .int_rst(by_rst_n[3]),
      .clk_en (by_rst_n[2]),
      .dac_en (by_rst_n[1]),
      .valid  (by_rst_n[0])
  );

  task automatic count(input string when);
    int found = 0;
    for (int i = 0; i < 5; i++) begin
      if ($isunknown(by_pd[i])) found++;
      if ($isunknown(by_rst_n[i])) found++;
    end
    samples++;
    unknown += found;
    if (found != 0)
      $display("reset test: %0d unknown outputs %s (by pd %b, by rst_n %b)", found, when, by_pd, by_rst_n);
  endtask

  initial begin
    // the test proves nothing unless the outputs start unknown
    #1 for (int i = 0; i < 5; i++)
      if (!$isunknown(by_pd[i]) || !$isunknown(by_rst_n[i])) known_at_start++;

    // reset with the clock still unknown
    pd_only = 1'b1;
    rst_n_high = 1'b1;
    pd_low = 1'b0;
    rst_n_only = 1'b0;
    #1 count("after reset with no clock");

    clk = 1'b0;
    repeat (3) begin
      #10 clk = 1'b1;
      #1 count("after a clock edge in reset");
      #9 clk = 1'b0;
    end

    #3 pd_only = 1'b0;
    rst_n_only = 1'b1;
    #1 count("after release");

    repeat (40) begin
      #6 clk = 1'b1;
      #1 count("during the schedule");
      #9 clk = 1'b0;
      #4;
    end
    count("after the schedule");
    if (by_pd !== 5'b10111 || by_rst_n !== 5'b10111)
      $display("reset test: not converting after the schedule (by pd %b, by rst_n %b)", by_pd, by_rst_n);

    $display("reset test: %0d samples of 10 outputs", samples);
    $display("RESULT known_at_start %0d", known_at_start);
    $display("RESULT unknown_outputs %0d", unknown);
    $finish;
  end

endmodule
