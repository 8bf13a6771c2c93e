`timescale 1ns / 1ps

module sequencer_check_tb;

  localparam int Slots = 10000;
  localparam logic [4:0] PowerDown = 5'b01000;

  logic clk = 1'b0, pd = 1'b1, rst_n = 1'b0;
  logic bias_en, int_rst, clk_en, dac_en, valid;

  sequencer dut (.*);

  int seed = 1913;
  int edges = 0;
  int checks = 0, mismatches = 0, reported = 0;
  int clock_stops = 0, stop_events = 0, pd_pulses = 0, rst_pulses = 0, short_pulses = 0;
  int valid_reached = 0, async_events = 0;
  int pd_left = 0, rst_left = 0, stop_left = 0;
  bit clock_on = 1'b1;

  function automatic int pick(input int low, input int high);
    int span = high - low + 1;
    int draw = $random(seed);
    return low + ((draw % span) + span) % span;
  endfunction

  // reference model: rising edges since the clear was last released
  function automatic logic [4:0] expected();
    if (pd || !rst_n) return PowerDown;
    return {edges >= 2, edges < 24, edges >= 22, edges >= 22, edges >= 32};
  endfunction

  task automatic compare(input string when);
    logic [4:0] want, got;
    want = expected();
    got  = {bias_en, int_rst, clk_en, dac_en, valid};
    checks++;
    for (int i = 0; i < 5; i++)
      if (got[i] !== want[i]) mismatches++;
    if (got !== want && reported < 20) begin
      reported++;
      $display("mismatch at %0t ps %s: bias_en int_rst clk_en dac_en valid %b, model %b, edges %0d",
               $time, when, got, want, edges);
    end
  endtask

  task automatic clear_model();
    if (pd || !rst_n) edges = 0;
  endtask

  task automatic rise();
    if (!clk) begin
      if (!pd && rst_n && edges < 40) edges++;
      if (edges == 32 && !pd && rst_n) valid_reached++;
      clk = 1'b1;
    end
  endtask

  // pulse length in half cycles, zero for a pulse inside one half cycle
  function automatic int pulse_halves();
    case (pick(0, 3))
      0, 1:    return 0;
      2:       return pick(1, 4);
      default: return pick(5, 90);
    endcase
  endfunction

  task automatic wait_ps(input int ps);
    #(ps / 1000.0);
  endtask

  // one asynchronous change, checked right after it
  task automatic toggle(input bit is_pd, input logic level, input string what);
    if (is_pd) pd = level;
    else rst_n = level;
    clear_model();
    async_events++;
    if (!clock_on) stop_events++;
    #0.1 compare(what);
  endtask

  // asynchronous events between two clock edges, kept at least 0.8 ns from both
  task automatic half_cycle();
    int spent = 0;
    int pd_rate = clock_on ? 160 : 4;
    int rst_rate = clock_on ? 400 : 10;
    int step, width, halves;

    // pd
    if (pd && pd_left == 0) begin
      step = pick(200, 3500);
      wait_ps(step);
      spent += step + 100;
      toggle(1'b1, 1'b0, "after pd falls");
    end else if (!pd && pick(1, pd_rate) == 1) begin
      halves = pulse_halves();
      step = pick(200, 3500);
      wait_ps(step);
      spent += step + 100;
      pd_pulses++;
      toggle(1'b1, 1'b1, "after pd rises");
      if (halves == 0) begin
        short_pulses++;
        width = pick(50, 2500);
        wait_ps(width);
        spent += width + 100;
        toggle(1'b1, 1'b0, "after a short pd pulse");
      end else pd_left = halves;
    end

    // rst_n
    if (!rst_n && rst_left == 0) begin
      step = pick(100, 1000);
      wait_ps(step);
      spent += step + 100;
      toggle(1'b0, 1'b1, "after rst_n rises");
    end else if (rst_n && pick(1, rst_rate) == 1) begin
      halves = pulse_halves();
      step = pick(100, 1000);
      wait_ps(step);
      spent += step + 100;
      rst_pulses++;
      toggle(1'b0, 1'b0, "after rst_n falls");
      if (halves == 0) begin
        short_pulses++;
        width = pick(50, 800);
        wait_ps(width);
        spent += width + 100;
        toggle(1'b0, 1'b1, "after a short rst_n pulse");
      end else rst_left = halves;
    end

    wait_ps(9000 - spent);
    if (pd_left > 0) pd_left--;
    if (rst_left > 0) rst_left--;

    // clock stops at either level
    if (stop_left > 0) begin
      stop_left--;
      if (stop_left == 0) clock_on = 1'b1;
    end else if (pick(1, 80) == 1) begin
      clock_on = 1'b0;
      stop_left = pick(1, 40);
      clock_stops++;
    end
  endtask

  initial begin
    pd_left = 3;
    rst_left = 1;
    for (int slot = 0; slot < Slots; slot++) begin
      if (clock_on) rise();
      #1 compare("after the rising edge");
      half_cycle();

      if (clock_on) clk = 1'b0;
      #1 compare("after the falling edge");
      half_cycle();
    end

    $display("sequencer check: %0d comparisons, %0d asynchronous events (%0d in clock stops)",
             checks, async_events, stop_events);
    $display("sequencer check: %0d pd pulses, %0d rst_n pulses, %0d inside one half cycle, %0d clock stops, valid reached %0d times",
             pd_pulses, rst_pulses, short_pulses, clock_stops, valid_reached);

    // too few cases would pass on a broken schedule
    if (valid_reached < 20 || stop_events < 20 || short_pulses < 20 || rst_pulses < 10) begin
      $display("sequencer check: the random sequence missed a case");
      mismatches++;
    end
    $display("RESULT mismatches %0d", mismatches);
    $finish;
  end

endmodule
