`timescale 1ns / 1ps

// d_cosim maps its node lists most significant bit first:
// [clk pd rst_n] and [bias_en int_rst clk_en dac_en valid]
module sequencer_cosim (
    input  logic [2:0] in,
    output logic [4:0] out
);

  // adc_bridge passes through x between its thresholds, which would give two
  // posedges for every rising clock edge, so x reads as low on clk and pd and as high on rst_n
  logic clk, pd, rst_n;
  assign clk   = in[2] === 1'b1;
  assign pd    = in[1] === 1'b1;
  assign rst_n = in[0] !== 1'b0;

  sequencer core (
      .clk    (clk),
      .pd     (pd),
      .rst_n  (rst_n),
      .bias_en(out[4]),
      .int_rst(out[3]),
      .clk_en (out[2]),
      .dac_en (out[1]),
      .valid  (out[0])
  );

endmodule
