// SAR logic co-simulation wrapper

`timescale 1ns / 1ps

// Pack ports into vectors
// The ngspice generator of Verilator reorders scalar ports, so the logic is
// seen through vectors whose order both simulators keep. The Icarus shim of
// d_cosim passes one 32-bit word a port and fails on wider ones, so the 53
// outputs are split in two. A deck lists out_high and then out_low, left
// index first, as one list of 53 nodes.
module sar_cosim (
    input  logic [4:0]  in,
    output logic [24:0] out_high,
    output logic [27:0] out_low
);

  sar_logic logic_core (
      .clk        (in[4]),
      .rst_n      (in[3]),
      .test       (in[2]),
      .cmp_p      (in[1]),
      .cmp_n      (in[0]),
      .sample     (out_high[24]),
      .clk_cmp    (out_high[23]),
      .low_noise  (out_high[22]),
      .phi1       (out_high[21]),
      .phi2       (out_high[20]),
      .reset      (out_high[19]),
      .residue_off(out_high[18]),
      .up_p       (out_high[17:9]),
      .dn_p       (out_high[8:0]),
      .up_n       (out_low[27:19]),
      .dn_n       (out_low[18:10]),
      .dout       (out_low[9:1]),
      .dvalid     (out_low[0])
  );

endmodule
