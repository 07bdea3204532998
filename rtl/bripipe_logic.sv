// -----------------------------------------------------------------------------
// bripipe_logic.sv  digital back end: correction, calibration, scan chain
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module bripipe_logic (
  input  logic        lclk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic        force1,
  input  logic        scan_clk,
  input  logic        scan_en,
  input  logic        scan_in,
  input  logic        scan_update,
  input  logic [14:0] dec,
  output logic [20:0] ctl,
  output logic [7:0]  code,
  output logic        cal_busy,
  output logic        scan_out
);

  logic [5:0] lo, hi;
  logic [2:0] flash;

  logic [2:0][9:0]         weight_lo, weight_hi;
  logic signed [2:0][10:0] offset;
  logic [2:0][12:0]        backend;

  logic [2:0]         write;
  logic [9:0]         new_weight_lo, new_weight_hi;
  logic signed [10:0] new_offset;
  logic [20:0]        calibration_ctl;
  logic               active;

  logic [1:0]              control, chain_control;
  logic [2:0][9:0]         chain_weight_lo, chain_weight_hi;
  logic signed [2:0][10:0] chain_offset;
  logic                    update;

  logic        forcing;
  logic [1:0]  forced;
  logic [14:0] decision;

  // ---------------------------------------------------------------------------
  // datapath
  // ---------------------------------------------------------------------------

  bripipe_align align (
    .clk   (lclk),
    .rst_n (rst_n),
    .dec   (decision),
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
    .ctl           (calibration_ctl),
    .cal_busy      (cal_busy),
    .active        (active),
    .write         (write),
    .new_weight_lo (new_weight_lo),
    .new_weight_hi (new_weight_hi),
    .new_offset    (new_offset)
  );

  // ---------------------------------------------------------------------------
  // forced decision of stage 1
  // ---------------------------------------------------------------------------

  // forced holds the decision that stage 1 is given for the sample of this
  // period. Stage 1's decision of that sample is taken into the alignment at
  // the next rising edge, before forced moves on, so every sample carries
  // exactly the decision it was amplified with.

  logic [1:0] force_sync;

  always_ff @(posedge lclk or negedge rst_n)
    if (!rst_n) begin
      force_sync <= '0;
      forcing    <= 1'b0;
      forced     <= '0;
    end else begin
      force_sync <= {force_sync[0], force1};
      forcing    <= force_sync[1] && !active;
      forced     <= control;
    end

  assign decision = {dec[14:2], forcing ? forced : dec[1:0]};
  assign ctl      = {calibration_ctl[20:6], forcing ? {forced[0], forced[1], 4'b1000} : calibration_ctl[5:0]};

  // ---------------------------------------------------------------------------
  // scan chain
  // ---------------------------------------------------------------------------

  bripipe_chain scan_chain (
    .scan_clk        (scan_clk),
    .rst_n           (rst_n),
    .scan_en         (scan_en),
    .scan_in         (scan_in),
    .control         (control),
    .weight_lo       (weight_lo),
    .weight_hi       (weight_hi),
    .offset          (offset),
    .chain_control   (chain_control),
    .chain_weight_lo (chain_weight_lo),
    .chain_weight_hi (chain_weight_hi),
    .chain_offset    (chain_offset),
    .scan_out        (scan_out)
  );

  // The synchroniser resets high, so that a scan_update held high through
  // reset loads nothing when reset is released.
  logic [2:0] update_sync;

  always_ff @(posedge lclk or negedge rst_n)
    if (!rst_n)
      update_sync <= '1;
    else
      update_sync <= {update_sync[1:0], scan_update};

  assign update = update_sync[1] && !update_sync[2] && !active;

  always_ff @(posedge lclk or negedge rst_n)
    if (!rst_n)
      control <= '0;
    else if (update)
      control <= chain_control;

  // ---------------------------------------------------------------------------
  // coefficient registers
  // ---------------------------------------------------------------------------

  // Quarter LSB. Weights reset to 64, 32 and 16 LSB, offsets to 0. The chain
  // loads them only while calibration is idle, so its writes never meet the
  // calibration's.
  always_ff @(posedge lclk or negedge rst_n)
    if (!rst_n) begin
      weight_lo <= {10'd64, 10'd128, 10'd256};
      weight_hi <= {10'd64, 10'd128, 10'd256};
      offset    <= '0;
    end else if (update) begin
      weight_lo <= chain_weight_lo;
      weight_hi <= chain_weight_hi;
      offset    <= chain_offset;
    end else
      for (int k = 0; k < 3; k++)
        if (write[k]) begin
          weight_lo[k] <= new_weight_lo;
          weight_hi[k] <= new_weight_hi;
          offset[k]    <= new_offset;
        end

endmodule
