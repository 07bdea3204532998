// -----------------------------------------------------------------------------
// bripipe_standin.sv  behavioural pipeline for the logic testbench
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module bripipe_standin (
  input  logic        lclk,
  input  logic [20:0] ctl,
  output logic [14:0] dec
);

  // Stage k amplifies sample n in half period 2n + k, counted from the rising
  // edge that starts period 0, and the flash is stage 7. Every stage decides
  // 1 ns after the edge that starts its amplify half. Voltages are in units of
  // vref, so the stage-1 input spans -1 to +1.

  localparam int Samples = 32768;

  real gain [1:6];
  real step_lo [1:6];
  real step_hi [1:6];
  real offset [1:6];
  real threshold_lo [1:6];
  real threshold_hi [1:6];
  real flash_threshold [0:2];

  real        sample_input [0:Samples-1];
  logic [5:0] lo_of [0:Samples-1];
  logic [5:0] hi_of [0:Samples-1];
  logic [2:0] flash_of [0:Samples-1];

  real        residue [1:6];
  int         period = -1;
  int         errors = 0;
  logic [5:0] held [1:3];

  // ---------------------------------------------------------------------------
  // set-up
  // ---------------------------------------------------------------------------

  task automatic set_stage(input int k, input real stage_gain, input real lo_step,
                           input real hi_step, input real stage_offset,
                           input real lo_threshold, input real hi_threshold);
    gain[k]         = stage_gain;
    step_lo[k]      = lo_step;
    step_hi[k]      = hi_step;
    offset[k]       = stage_offset;
    threshold_lo[k] = lo_threshold;
    threshold_hi[k] = hi_threshold;
  endtask

  task automatic set_ideal();
    for (int k = 1; k <= 6; k++)
      set_stage(k, 2.0, 1.0, 1.0, 0.0, -0.25, 0.25);
    flash_threshold[0] = -0.5;
    flash_threshold[1] = 0.0;
    flash_threshold[2] = 0.5;
  endtask

  initial begin
    set_ideal();
    for (int n = 0; n < Samples; n++) begin
      sample_input[n] = 0.0;
      lo_of[n]        = '0;
      hi_of[n]        = '0;
      flash_of[n]     = '0;
    end
    for (int k = 1; k <= 6; k++)
      residue[k] = 0.0;
    for (int k = 1; k <= 3; k++)
      held[k] = '0;
    dec = '0;
  end

  // ---------------------------------------------------------------------------
  // stage models
  // ---------------------------------------------------------------------------

  // residue of stage k for decisions lo and hi
  function automatic real stage_residue(input int k, input real x, input logic lo, input logic hi);
    real r;
    r = gain[k] * x + offset[k] + step_lo[k] * (1 - lo) - step_hi[k] * hi;
    if (r > 1.2)  r = 1.2;
    if (r < -1.2) r = -1.2;
    return r;
  endfunction

  task automatic amplify(input int k, input int n);
    real        x_in, x;
    logic [5:0] control;
    logic       lo, hi, lo_compared, hi_compared;

    x_in    = k == 1 ? sample_input[n] : residue[k - 1];
    control = k <= 3 ? ctl[6 * (k - 1) +: 6] : 6'd0;

    // cal_en replaces the input by zero or by the charge that Cs_a injects
    x = x_in;
    if (control[0]) begin
      x = 0.0;
      if (control[1]) x = step_lo[k] / (2.0 * gain[k]);
      if (control[2]) x = -step_lo[k] / (2.0 * gain[k]);
    end

    lo_compared = x_in > threshold_lo[k];
    hi_compared = x_in > threshold_hi[k];
    lo = control[3] ? control[5] : lo_compared;
    hi = control[3] ? control[4] : hi_compared;

    residue[k]     = stage_residue(k, x, lo, hi);
    lo_of[n][k-1]  = lo_compared;
    hi_of[n][k-1]  = hi_compared;
    dec[2*k - 2]   = lo_compared;
    dec[2*k - 1]   = hi_compared;
  endtask

  task automatic compare_flash(input int n);
    real  shift;
    logic [2:0] q;
    shift = 0.0;
    if (ctl[20])
      shift = ((2 * ctl[19] + ctl[18]) - 1.5) / 4.0 * 0.5;
    for (int i = 0; i < 3; i++)
      q[i] = residue[6] > flash_threshold[i] + shift;
    flash_of[n]  = q;
    dec[14:12]   = q;
  endtask

  // ---------------------------------------------------------------------------
  // half periods
  // ---------------------------------------------------------------------------

  // The controls of stage k must not move from the start of its sampling half
  // to the end of its amplify half.
  task automatic check_controls(input int half, input bit first);
    logic [5:0] control;
    for (int k = 1; k <= 3; k++) begin
      control = ctl[6 * (k - 1) +: 6];
      if ((half - k) % 2 != 0 && first)
        held[k] = control;
      else if (control !== held[k]) begin
        errors++;
        $display("ERROR: stage %0d controls moved within a slot at %0t: %b then %b",
                 k, $time, held[k], control);
      end
    end
  endtask

  always @(lclk) begin
    int half;
    if (lclk) period++;
    half = 2 * period + (lclk ? 0 : 1);

    #1;
    if (half >= 1)
      check_controls(half, 1'b1);
    for (int k = 1; k <= 7; k++)
      if (half - k >= 0 && (half - k) % 2 == 0) begin
        if (k == 7)
          compare_flash((half - k) / 2);
        else
          amplify(k, (half - k) / 2);
      end

    #22;
    if (half >= 1)
      check_controls(half, 1'b0);
  end

endmodule
