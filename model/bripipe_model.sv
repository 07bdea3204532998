// -----------------------------------------------------------------------------
// bripipe_model.sv  real-number model of the analog pipeline
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module bripipe_model (
  input  logic        lclk,
  input  logic [20:0] ctl,
  input  real         vin,
  output logic [14:0] dec
);

  // Voltages are in units of vref, so the stage-1 input spans -1 to +1. Stage k
  // amplifies sample n in half period 2n + k, counted from the rising edge that
  // starts period 0, and the flash is stage 7. Stage 1 takes vin at the falling
  // edge that starts its amplify half, and every stage decides 1 ns after that
  // edge, as the logic expects its decisions.
  //
  //   lo, hi   = x > threshold_lo, x > threshold_hi
  //   residue  = gain x + offset + step_lo (1 - lo) - step_hi hi
  //   flash    = residue of stage 6 > threshold_i + (d - 1.5) dither_step
  //
  // x carries the stage's sampled noise, a Gaussian of the rms that .noise
  // gives. The comparators see the input without it.

  localparam int   Samples = 32768;
  localparam real  Swing   = 1.2;

  real gain [1:6];
  real step_lo [1:6];
  real step_hi [1:6];
  real offset [1:6];
  real threshold_lo [1:6];
  real threshold_hi [1:6];
  real noise [1:6];
  real flash_threshold [0:2];
  real dither_step;

  real        input_of [0:Samples-1];
  logic [5:0] lo_of [0:Samples-1];
  logic [5:0] hi_of [0:Samples-1];
  logic [2:0] flash_of [0:Samples-1];

  real        residue [1:6];
  int         period = -1;
  int         errors = 0;
  int         seed = 1;
  logic [5:0] held [1:3];

  // ---------------------------------------------------------------------------
  // parameters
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

  task automatic set_noise(input int k, input real rms);
    noise[k] = rms;
  endtask

  task automatic set_flash(input real t0, input real t1, input real t2, input real step);
    flash_threshold[0] = t0;
    flash_threshold[1] = t1;
    flash_threshold[2] = t2;
    dither_step        = step;
  endtask

  task automatic set_seed(input int value);
    seed = value;
  endtask

  task automatic set_ideal();
    for (int k = 1; k <= 6; k++) begin
      set_stage(k, 2.0, 1.0, 1.0, 0.0, -0.25, 0.25);
      set_noise(k, 0.0);
    end
    set_flash(-0.5, 0.0, 0.5, 0.125);
  endtask

  // Lines "stage k gain step_lo step_hi offset threshold_lo threshold_hi noise"
  // for k = 1 to 6 and "flash t0 t1 t2 dither_step"; # starts a comment. Any
  // other line, or a stage or the flash left out, stops the simulation.
  task automatic load_parameters(input string path);
    int          file, k, count;
    bit [6:0]    seen;
    string       line, word;
    real         values [0:6];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "bripipe_model: cannot open parameter file %s", path);
    seen = '0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
        continue;
      if (word == "stage") begin
        count = $sscanf(line, "stage %d %f %f %f %f %f %f %f", k, values[0], values[1],
                        values[2], values[3], values[4], values[5], values[6]);
        if (count != 8 || k < 1 || k > 6)
          $fatal(1, "bripipe_model: %s: cannot read '%s'", path, line);
        set_stage(k, values[0], values[1], values[2], values[3], values[4], values[5]);
        set_noise(k, values[6]);
        seen[k - 1] = 1'b1;
      end else if (word == "flash") begin
        count = $sscanf(line, "flash %f %f %f %f", values[0], values[1], values[2], values[3]);
        if (count != 4)
          $fatal(1, "bripipe_model: %s: cannot read '%s'", path, line);
        set_flash(values[0], values[1], values[2], values[3]);
        seen[6] = 1'b1;
      end else
        $fatal(1, "bripipe_model: %s: cannot read '%s'", path, line);
    end
    $fclose(file);
    if (seen != '1)
      $fatal(1, "bripipe_model: %s lacks stages or the flash (seen %b)", path, seen);
  endtask

  initial begin
    set_ideal();
    for (int n = 0; n < Samples; n++) begin
      input_of[n] = 0.0;
      lo_of[n]    = '0;
      hi_of[n]    = '0;
      flash_of[n] = '0;
    end
    for (int k = 1; k <= 6; k++)
      residue[k] = 0.0;
    for (int k = 1; k <= 3; k++)
      held[k] = '0;
    dec = '0;
  end

  // ---------------------------------------------------------------------------
  // stages
  // ---------------------------------------------------------------------------

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real stage_residue(input int k, input real x, input logic lo, input logic hi);
    real r;
    r = gain[k] * x + offset[k] + step_lo[k] * (1 - lo) - step_hi[k] * hi;
    if (r > Swing)  r = Swing;
    if (r < -Swing) r = -Swing;
    return r;
  endfunction

  task automatic amplify(input int k, input int n);
    real        x_in, x;
    logic [5:0] control;
    logic       lo, hi, lo_compared, hi_compared;

    x_in    = k == 1 ? input_of[n % Samples] : residue[k - 1];
    control = k <= 3 ? ctl[6 * (k - 1) +: 6] : 6'd0;

    // cal_en puts vcm on the bottom plates, and inj_pos or inj_neg puts Cs_a on
    // the references, a charge of a quarter of the DAC step
    x = x_in;
    if (control[0]) begin
      x = 0.0;
      if (control[1]) x = step_lo[k] / (2.0 * gain[k]);
      if (control[2]) x = -step_lo[k] / (2.0 * gain[k]);
    end
    if (noise[k] > 0.0)
      x += noise[k] * gaussian();

    lo_compared = x_in > threshold_lo[k];
    hi_compared = x_in > threshold_hi[k];
    lo = control[3] ? control[5] : lo_compared;
    hi = control[3] ? control[4] : hi_compared;

    residue[k]               = stage_residue(k, x, lo, hi);
    lo_of[n % Samples][k-1]  = lo_compared;
    hi_of[n % Samples][k-1]  = hi_compared;
    dec[2*k - 2]             = lo_compared;
    dec[2*k - 1]             = hi_compared;
  endtask

  task automatic compare_flash(input int n);
    real        shift;
    logic [2:0] q;
    shift = ctl[20] ? ((2 * ctl[19] + ctl[18]) - 1.5) * dither_step : 0.0;
    for (int i = 0; i < 3; i++)
      q[i] = residue[6] > flash_threshold[i] + shift;
    flash_of[n % Samples] = q;
    dec[14:12]            = q;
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
        $display("bripipe_model: stage %0d controls moved within a slot at %0t: %b then %b",
                 k, $time, held[k], control);
      end
    end
  endtask

  always @(lclk) begin
    int half;
    if (lclk) period++;
    half = 2 * period + (lclk ? 0 : 1);
    if (!lclk && period >= 0)
      input_of[period % Samples] = vin;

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
