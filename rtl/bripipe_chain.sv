// -----------------------------------------------------------------------------
// bripipe_chain.sv  scan chain over the coefficient and control registers
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module bripipe_chain (
  input  logic                     scan_clk,
  input  logic                     rst_n,
  input  logic                     scan_en,
  input  logic                     scan_in,
  input  logic [1:0]               control,
  input  logic [2:0][9:0]          weight_lo,
  input  logic [2:0][9:0]          weight_hi,
  input  logic signed [2:0][10:0]  offset,
  output logic [1:0]               chain_control,
  output logic [2:0][9:0]          chain_weight_lo,
  output logic [2:0][9:0]          chain_weight_hi,
  output logic signed [2:0][10:0]  chain_offset,
  output logic                     scan_out
);

  // Capture reads registers of the lclk domain without synchronisation. The
  // tester captures only while the converter is idle, when they are static.

  localparam int Bits  = 95;
  localparam int Stage = 31;

  logic [Bits-1:0] chain;
  logic [Bits-1:0] capture;

  // ---------------------------------------------------------------------------
  // register map
  // ---------------------------------------------------------------------------

  assign capture[1:0]  = control;
  assign chain_control = chain[1:0];

  for (genvar k = 0; k < 3; k++) begin : stage
    assign capture[2 + Stage * k +: Stage] = {offset[k], weight_hi[k], weight_lo[k]};
    assign {chain_offset[k], chain_weight_hi[k], chain_weight_lo[k]} = chain[2 + Stage * k +: Stage];
  end

  // ---------------------------------------------------------------------------
  // shift and capture
  // ---------------------------------------------------------------------------

  always_ff @(posedge scan_clk or negedge rst_n)
    if (!rst_n)
      chain <= '0;
    else if (scan_en)
      chain <= {scan_in, chain[Bits-1:1]};
    else
      chain <= capture;

  assign scan_out = chain[0];

endmodule
