`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_START = 2,
    parameter int LOOP_START = 22,
    parameter int RELEASE    = 24,
    parameter int VALID      = 32
) (
    input  logic clk,
    input  logic pd,
    input  logic rst_n,
    output logic bias_en,
    output logic int_rst,
    output logic clk_en,
    output logic dac_en,
    output logic valid
);

  localparam int Last = VALID - BIAS_START;

  // pd and rst_n clear every flop at once, with or without a clock
  logic clear_n;
  assign clear_n = rst_n & ~pd;

  // release of pd only
  logic [1:0] release_sync;
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) release_sync <= '0;
    else          release_sync <= {release_sync[0], 1'b1};

  // cycles since bias start, saturating
  logic [$clog2(Last + 1)-1:0] count, count_next;
  assign count_next = (release_sync[1] && count != Last) ? count + 1'b1 : count;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) count <= '0;
    else          count <= count_next;

  // registered outputs, cleared to the power-down state
  logic loop_on, released;
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      bias_en  <= 1'b0;
      loop_on  <= 1'b0;
      released <= 1'b0;
      valid    <= 1'b0;
    end else begin
      bias_en  <= release_sync[0];
      loop_on  <= release_sync[1] && count_next >= LOOP_START - BIAS_START;
      released <= release_sync[1] && count_next >= RELEASE - BIAS_START;
      valid    <= release_sync[1] && count_next >= VALID - BIAS_START;
    end

  assign clk_en  = loop_on;
  assign dac_en  = loop_on;
  assign int_rst = ~released;

endmodule
