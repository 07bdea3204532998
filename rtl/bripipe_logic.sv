// -----------------------------------------------------------------------------
// bripipe_logic.sv  digital back end: alignment, correction, calibration
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module bripipe_logic (
  input  logic        lclk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic [14:0] dec,
  output logic [20:0] ctl,
  output logic [7:0]  code,
  output logic        cal_busy
);

  logic [5:0] lo, hi;
  logic [2:0] flash;

  logic [2:0][9:0]         weight_lo, weight_hi;
  logic signed [2:0][10:0] offset;
  logic [2:0][12:0]        backend;

  logic [2:0]         write;
  logic [9:0]         new_weight_lo, new_weight_hi;
  logic signed [10:0] new_offset;

  // ---------------------------------------------------------------------------
  // datapath
  // ---------------------------------------------------------------------------

  bripipe_align align (
    .clk   (lclk),
    .rst_n (rst_n),
    .dec   (dec),
    .lo    (lo),
    .hi    (hi),
    .flash (flash)
  );

  bripipe_correct correct (
    .clk       (lclk),
    .rst_n     (rst_n),
    .lo        (lo),
    .hi        (hi),
    .flash     (flash),
    .weight_lo (weight_lo),
    .weight_hi (weight_hi),
    .offset    (offset[0]),
    .backend   (backend),
    .code      (code)
  );

  bripipe_calibrate calibrate (
    .clk           (lclk),
    .rst_n         (rst_n),
    .cal_start     (cal_start),
    .backend       (backend),
    .ctl           (ctl),
    .cal_busy      (cal_busy),
    .write         (write),
    .new_weight_lo (new_weight_lo),
    .new_weight_hi (new_weight_hi),
    .new_offset    (new_offset)
  );

  // ---------------------------------------------------------------------------
  // coefficient registers
  // ---------------------------------------------------------------------------

  // Quarter LSB. Weights reset to 64, 32 and 16 LSB, offsets to 0.
  always_ff @(posedge lclk or negedge rst_n)
    if (!rst_n) begin
      weight_lo <= {10'd64, 10'd128, 10'd256};
      weight_hi <= {10'd64, 10'd128, 10'd256};
      offset    <= '0;
    end else
      for (int k = 0; k < 3; k++)
        if (write[k]) begin
          weight_lo[k] <= new_weight_lo;
          weight_hi[k] <= new_weight_hi;
          offset[k]    <= new_offset;
        end

endmodule
