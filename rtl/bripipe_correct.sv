// -----------------------------------------------------------------------------
// bripipe_correct.sv  weighted sum, offset, rounding and clipping
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module bripipe_correct (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [5:0]         lo,
  input  logic [5:0]         hi,
  input  logic [2:0]         flash,
  input  logic [2:0][9:0]    weight_lo,
  input  logic [2:0][9:0]    weight_hi,
  input  logic signed [10:0] offset,
  output logic [2:0][12:0]   backend,
  output logic [7:0]         code
);

  // Sums are in quarter LSB. backend[k-1] is the code that the stages behind
  // stage k give, and is what calibration of stage k collects.

  // ---------------------------------------------------------------------------
  // back end
  // ---------------------------------------------------------------------------

  logic [12:0] tail;
  logic [2:0][12:0] front;

  assign tail = 13'((lo[3] + hi[3]) * 32 + (lo[4] + hi[4]) * 16 + (lo[5] + hi[5]) * 8
              + (flash[0] + flash[1] + flash[2]) * 4);

  always_comb
    for (int k = 0; k < 3; k++)
      front[k] = (lo[k] ? 13'(weight_lo[k]) : 13'd0) + (hi[k] ? 13'(weight_hi[k]) : 13'd0);

  assign backend[2] = tail;
  assign backend[1] = tail + front[2];
  assign backend[0] = tail + front[2] + front[1];

  // ---------------------------------------------------------------------------
  // code
  // ---------------------------------------------------------------------------

  logic signed [14:0] total;
  logic signed [12:0] rounded;

  assign total   = 15'(backend[0] + front[0]) - 15'(offset);
  assign rounded = 13'((total + 15'sd2) >>> 2);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      code <= '0;
    else if (rounded < 0)
      code <= 8'd0;
    else if (rounded > 255)
      code <= 8'd255;
    else
      code <= rounded[7:0];

endmodule
