// -----------------------------------------------------------------------------
// bripipe_logic_tb.sv  development test of the logic on a behavioural pipeline
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// This bench checks the logic alone. The pipeline behind it is an ideal
// behavioural stand-in with chosen gain, offset and threshold errors, not the
// transistor circuit, and the bench proves nothing about the converter.

module bripipe_logic_tb;

  localparam int Samples       = 32768;
  localparam int CalibrationPeriods = 36;

  logic        lclk      = 1'b0;
  logic        rst_n;
  logic        cal_start = 1'b0;
  logic [14:0] dec;
  logic [20:0] ctl;
  logic [7:0]  code;
  logic        cal_busy;

  // -1: not checked, -2: plain redundancy sum of the sample's decisions,
  // otherwise the exact code
  int expected [0:Samples-1];
  int observed [0:Samples-1];
  int early [0:15];
  int errors = 0;
  bit reset_seen = 1'b0;
  int seed = 12345;

  bripipe_logic dut (
    .lclk      (lclk),
    .rst_n     (rst_n),
    .cal_start (cal_start),
    .dec       (dec),
    .ctl       (ctl),
    .code      (code),
    .cal_busy  (cal_busy)
  );

  bripipe_standin standin (
    .lclk (lclk),
    .ctl  (ctl),
    .dec  (dec)
  );

  always #25 lclk = ~lclk;

  // ---------------------------------------------------------------------------
  // helpers
  // ---------------------------------------------------------------------------

  function automatic real centre(input int c);
    return (c + 0.5) / 128.0 - 1.0;
  endfunction

  function automatic int redundancy(input int n);
    int sum;
    sum = 0;
    for (int k = 1; k <= 6; k++)
      sum += (standin.lo_of[n][k-1] + standin.hi_of[n][k-1]) << (7 - k);
    sum += standin.flash_of[n][0] + standin.flash_of[n][1] + standin.flash_of[n][2];
    return sum;
  endfunction

  function automatic real uniform();
    seed = seed * 1103515245 + 12345;
    return ((seed >>> 8) & 24'hffffff) / 16777216.0;
  endfunction

  // Weights of an exact calibration, one whose every reading is unquantized
  real exact_lo [1:3];
  real exact_hi [1:3];
  real exact_offset;

  function automatic real weight(input int j, input bit high, input bit exact = 1'b0);
    if (j > 3) return 2.0 ** (7 - j);
    if (exact) return high ? exact_hi[j] : exact_lo[j];
    return (high ? dut.weight_hi[j-1] : dut.weight_lo[j-1]) / 4.0;
  endfunction

  // back end behind stage k for residue r, in LSB, before quantization
  function automatic real continuous(input int k, input real r, input bit exact = 1'b0);
    real  value, x;
    logic lo, hi;
    value = 0.0;
    x     = r;
    for (int j = k + 1; j <= 6; j++) begin
      lo = x > standin.threshold_lo[j];
      hi = x > standin.threshold_hi[j];
      value += (lo ? weight(j, 0, exact) : 0.0) + (hi ? weight(j, 1, exact) : 0.0);
      x = standin.stage_residue(j, x, lo, hi);
    end
    return value + 2.0 * (x + 1.0);
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic fail(input string message);
    errors++;
    $display("ERROR: %s", message);
  endtask

  // ---------------------------------------------------------------------------
  // monitors
  // ---------------------------------------------------------------------------

  always @(posedge lclk) begin
    int n;
    #2;
    n = standin.period - 5;
    if (n >= 0) begin
      observed[n] = code;
      if (expected[n] == -2 && code !== redundancy(n))
        fail($sformatf("sample %0d: code %0d, redundancy sum %0d", n, code, redundancy(n)));
      else if (expected[n] >= 0 && code !== expected[n])
        fail($sformatf("sample %0d: code %0d, expected %0d", n, code, expected[n]));
    end
  end

  always @(lclk) begin
    repeat (2) begin
      #2;
      if (reset_seen && ($isunknown(ctl) || $isunknown(code) || $isunknown(cal_busy)))
        fail($sformatf("unknown output at %0t: ctl %b code %b cal_busy %b", $time, ctl, code, cal_busy));
      if (reset_seen && cal_busy === 1'b0 && ctl[17:0] !== '0)
        fail($sformatf("stage controls %b outside calibration at %0t", ctl[17:0], $time));
      if (reset_seen && dut.calibrate.running === 1'b0 && ctl[20:18] !== '0)
        fail($sformatf("dither %b outside calibration at %0t", ctl[20:18], $time));
      #10;
    end
  end

  // ---------------------------------------------------------------------------
  // steps
  // ---------------------------------------------------------------------------

  task automatic reset();
    rst_n = 1'b0;
    #1 reset_seen = 1'b1;
    repeat (3) @(posedge lclk);
    #10 rst_n = 1'b1;
    for (int k = 0; k < 3; k++)
      if (dut.weight_lo[k] !== 10'd256 >> k || dut.weight_hi[k] !== 10'd256 >> k || dut.offset[k] !== '0)
        fail($sformatf("stage %0d coefficients not nominal after reset", k + 1));
  endtask

  // convert values from the next period on, and wait for the last code
  task automatic convert(input real values [], input int codes []);
    int first, last;
    first = standin.period + 2;
    last  = first + values.size() + 6;
    if (last >= Samples)
      $fatal(1, "bripipe_logic_tb: sample records end at %0d, the sequence needs %0d", Samples, last);
    foreach (values[i]) begin
      standin.sample_input[first + i] = values[i];
      expected[first + i] = codes[i];
    end
    while (standin.period < last)
      @(posedge lclk);
    #5;
    foreach (values[i])
      observed[i] = observed[first + i];
  endtask

  task automatic calibrate();
    int  started;
    real values [];
    int  codes [];
    @(posedge lclk);
    #2 cal_start = 1'b1;
    @(posedge lclk);
    #2 cal_start = 1'b0;
    started = standin.period;
    if (cal_busy !== 1'b1)
      fail("cal_busy not set by cal_start");
    while (cal_busy === 1'b1)
      @(posedge lclk) #2;
    if (standin.period - started != CalibrationPeriods)
      fail($sformatf("cal_busy held for %0d periods, expected %0d", standin.period - started, CalibrationPeriods));
    $display("calibration: cal_busy held for %0d periods", standin.period - started);

    // The last coefficients are written while these samples are in the pipe,
    // and report_centres compares their codes with a later conversion.
    values = new[16];
    codes  = new[16];
    for (int i = 0; i < 16; i++) begin
      values[i] = centre(8 + 16 * i);
      codes[i]  = -1;
    end
    convert(values, codes);
    for (int i = 0; i < 16; i++)
      early[i] = observed[i];
    if (dut.calibrate.running !== 1'b0)
      fail("calibration still collecting after the first converted samples");
  endtask

  // coefficients against the residues of A, B and C read by the back end
  task automatic check_coefficients();
    real injection, a, b, c, measured, target, scale;
    string name;
    for (int k = 3; k >= 1; k--) begin
      injection = standin.step_lo[k] / (2.0 * standin.gain[k]);
      a = continuous(k, standin.stage_residue(k, injection, 1'b1, 1'b1));
      b = continuous(k, standin.stage_residue(k, injection, 1'b1, 1'b0));
      c = continuous(k, standin.stage_residue(k, -injection, 1'b1, 1'b0));
      scale = 2.0 ** (7 - k);
      for (int j = k + 1; j <= 3; j++)
        scale *= standin.gain[j] / 2.0;
      for (int item = 0; item < 3; item++) begin
        case (item)
          0: begin name = "W_hi"; measured = dut.weight_hi[k-1] / 4.0; target = b - a; end
          1: begin name = "W_lo"; measured = dut.weight_lo[k-1] / 4.0; target = b - c; end
          default: begin
            name = "O"; measured = $signed(dut.offset[k-1]) / 4.0; target = 0.5 * (b + c) - 2.0 ** (7 - k);
          end
        endcase
        $display("stage %0d %-4s %8.3f LSB, back end reads %8.3f, analog %8.3f", k, name, measured, target,
                 item == 0 ? scale * standin.step_hi[k] : item == 1 ? scale * standin.step_lo[k]
                                                        : scale * standin.offset[k]);
        if (magnitude(measured - target) > 0.25)
          fail($sformatf("stage %0d %s off by %0.3f LSB", k, name, measured - target));
      end
    end
  endtask

  // Own error of the calibration: the unquantized corrected value with the
  // measured coefficients against the same with an exact calibration, over the
  // input range, after an endpoint fit. The gain between the two is the part
  // that the fit removes. Printed, not checked.
  task automatic report_own_error(input string name);
    localparam int Points = 4096;
    real injection, a, b, c, x, own, first, last, line, worst, span, measured_offset;
    for (int k = 3; k >= 1; k--) begin
      injection   = standin.step_lo[k] / (2.0 * standin.gain[k]);
      a           = continuous(k, standin.stage_residue(k, injection, 1'b1, 1'b1), 1'b1);
      b           = continuous(k, standin.stage_residue(k, injection, 1'b1, 1'b0), 1'b1);
      c           = continuous(k, standin.stage_residue(k, -injection, 1'b1, 1'b0), 1'b1);
      exact_hi[k] = b - a;
      exact_lo[k] = b - c;
      if (k == 1)
        exact_offset = 0.5 * (b + c) - 64.0;
    end

    measured_offset = $signed(dut.offset[0]) / 4.0;
    first = (continuous(0, centre(0)) - measured_offset) - (continuous(0, centre(0), 1'b1) - exact_offset);
    last  = (continuous(0, centre(255)) - measured_offset) - (continuous(0, centre(255), 1'b1) - exact_offset);
    span  = continuous(0, centre(255), 1'b1) - continuous(0, centre(0), 1'b1);
    worst = 0.0;
    for (int i = 0; i < Points; i++) begin
      x    = centre(0) + (centre(255) - centre(0)) * i / (Points - 1);
      own  = (continuous(0, x) - measured_offset) - (continuous(0, x, 1'b1) - exact_offset);
      line = first + (last - first) * i / (Points - 1);
      if (magnitude(own - line) > magnitude(worst)) worst = own - line;
    end
    $display("%s: calibration's own error %0.3f LSB after an endpoint fit, gain error %0.2f %% (aim: below 0.25 LSB, not checked)",
             name, worst, 100.0 * (last - first) / span);
  endtask

  // Ramp of 16 steps an LSB. Transition levels come from the code histogram,
  // and the endpoint fit runs through the first and last transitions.
  task automatic check_ramp(input string name, input bit calibrated);
    localparam int Steps = 16;
    real values [];
    int  codes [];
    int  count, low, high, below;
    real first_level, last_level, width, level, error, worst;
    count  = 2 * 124 * Steps;
    values = new[count];
    codes  = new[count];
    for (int i = 0; i < count; i++) begin
      values[i] = centre(4) + real'(i) / (128.0 * Steps);
      codes[i]  = -1;
    end
    convert(values, codes);

    low  = 255;
    high = 0;
    for (int i = 0; i < count; i++) begin
      if (observed[i] < low)  low  = observed[i];
      if (observed[i] > high) high = observed[i];
    end
    worst = 0.0;
    for (int pass = 0; pass < 2; pass++)
      for (int k = low + 1; k <= high; k++) begin
        below = 0;
        for (int i = 0; i < count; i++)
          if (observed[i] < k) below++;
        level = real'(below) / Steps;
        if (k == low + 1) first_level = level;
        if (k == high)    last_level  = level;
        if (pass == 1) begin
          width = (last_level - first_level) / (high - low - 1);
          error = (level - first_level) / width - (k - low - 1);
          if (magnitude(error) > magnitude(worst)) worst = error;
        end
      end
    $display("%s: codes %0d to %0d, worst transition error %0.3f LSB after an endpoint fit",
             name, low, high, worst);
    if (calibrated && magnitude(worst) > 1.0)
      fail($sformatf("%s: transition error %0.3f LSB exceeds 1 LSB", name, worst));
    if (!calibrated && magnitude(worst) <= 1.0)
      fail($sformatf("%s: error %0.3f LSB, the set is too mild to test calibration", name, worst));
  endtask

  // The 16 code centres of the static bench, for information only: the codes
  // at the two ends carry their own rounding into the fit.
  task automatic report_centres(input string name);
    real values [];
    int  codes [];
    real slope, error, worst;
    values = new[16];
    codes  = new[16];
    for (int i = 0; i < 16; i++) begin
      values[i] = centre(8 + 16 * i);
      codes[i]  = -1;
    end
    convert(values, codes);
    for (int i = 0; i < 16; i++)
      if (observed[i] != early[i])
        fail($sformatf("%s: code %0d of the centre of %0d, %0d right after calibration", name, observed[i],
                       8 + 16 * i, early[i]));
    slope = real'(observed[15] - observed[0]) / 15.0;
    worst = 0.0;
    for (int i = 0; i < 16; i++) begin
      error = observed[i] - (observed[0] + slope * i);
      if (magnitude(error) > magnitude(worst)) worst = error;
    end
    $display("%s: 16 code centres, worst code error %0.3f LSB after an endpoint fit (not checked)",
             name, worst);
  endtask

  // ---------------------------------------------------------------------------
  // error sets
  // ---------------------------------------------------------------------------

  // gain, Cs_a step, Cs_b step, offset at D = 0, low and high thresholds
  task automatic errors_first();
    standin.set_ideal();
    standin.set_stage(1, 1.994, 1.025,          0.978, 0.012,          -0.20, 0.22);
    standin.set_stage(2, 2.006, 31.87 / 32.0,  1.004, -0.45 / 32.0,   -0.31, 0.29);
    standin.set_stage(3, 1.990, 0.992,          1.013, 0.020,          -0.23, 0.32);
    standin.set_stage(4, 2.0,   1.0,            1.0,   0.0,            -0.30, 0.20);
    standin.set_stage(5, 2.0,   1.0,            1.0,   0.0,            -0.21, 0.27);
    standin.set_stage(6, 2.0,   1.0,            1.0,   0.0,            -0.27, 0.30);
  endtask

  task automatic errors_second();
    standin.set_ideal();
    standin.set_stage(1, 2.007, 0.986,          1.015, -0.015,         -0.30, 0.19);
    standin.set_stage(2, 1.992, 1.009,          0.990, 0.018,          -0.19, 0.31);
    standin.set_stage(3, 2.011, 1.012,          0.984, -0.025,         -0.28, 0.21);
    standin.set_stage(4, 2.0,   1.0,            1.0,   0.0,            -0.22, 0.28);
    standin.set_stage(5, 2.0,   1.0,            1.0,   0.0,            -0.29, 0.23);
    standin.set_stage(6, 2.0,   1.0,            1.0,   0.0,            -0.24, 0.26);
  endtask

  // ---------------------------------------------------------------------------
  // sequence
  // ---------------------------------------------------------------------------

  initial begin
    real values [];
    int  codes [];

    foreach (expected[n]) expected[n] = -1;
    reset();

    // ideal pipeline, thresholds off by up to 0.08 vref: every code exact
    standin.set_ideal();
    for (int k = 1; k <= 6; k++)
      standin.set_stage(k, 2.0, 1.0, 1.0, 0.0, -0.25 + 0.08 * ((k % 3) - 1), 0.25 - 0.07 * ((k % 2) * 2 - 1));
    values = new[256];
    codes  = new[256];
    for (int c = 0; c < 256; c++) begin
      values[c] = centre(c);
      codes[c]  = c;
    end
    convert(values, codes);
    $display("ideal pipeline, nominal coefficients: 256 code centres converted");

    // first error set, nominal coefficients: codes are the redundancy sums
    errors_first();
    values = new[400];
    codes  = new[400];
    foreach (values[i]) begin
      values[i] = 2.0 * uniform() - 1.0;
      codes[i]  = -2;
    end
    convert(values, codes);
    $display("first error set, nominal coefficients: 400 random inputs converted");
    check_ramp("first error set, nominal coefficients", 1'b0);

    calibrate();
    check_coefficients();
    report_own_error("first error set");
    check_ramp("first error set, calibrated", 1'b1);
    report_centres("first error set");

    // second error set, from reset
    reset();
    errors_second();
    check_ramp("second error set, nominal coefficients", 1'b0);
    calibrate();
    check_coefficients();
    report_own_error("second error set");
    check_ramp("second error set, calibrated", 1'b1);
    report_centres("second error set");

    errors += standin.errors;
    if (errors != 0)
      $fatal(1, "bripipe_logic_tb: %0d errors", errors);
    $display("bripipe_logic_tb: PASS");
    $finish;
  end

endmodule
