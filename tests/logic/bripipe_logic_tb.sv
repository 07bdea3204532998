// -----------------------------------------------------------------------------
// bripipe_logic_tb.sv  self-checking logic bench on the real-number model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The pipeline behind the logic is the real-number model with chosen gain,
// offset and threshold errors, not the transistor circuit, so the bench proves
// nothing about the converter. Every failed check is counted and the count is
// printed last. Running out of records or periods stops the run with an error.

module bripipe_logic_tb;

  localparam int  Samples            = 32768;
  localparam int  PeriodLimit        = 32000;
  localparam int  CalibrationPeriods = 36;
  localparam int  Latency            = 5;
  localparam int  ChainBits          = 95;
  localparam real ScanHalf           = 7.1;

  logic        lclk        = 1'b0;
  logic        rst_n;
  logic        cal_start   = 1'b0;
  logic        force1      = 1'b0;
  logic        scan_clk    = 1'b0;
  logic        scan_en     = 1'b0;
  logic        scan_in     = 1'b0;
  logic        scan_update = 1'b0;
  logic [14:0] dec;
  logic [20:0] ctl;
  logic [7:0]  code;
  logic        cal_busy;
  logic        scan_out;
  real         vin = 0.0;

  // expected code: -1 not checked, -2 coefficient sum of the sample's own
  // decisions, -3 the same with stage 1's decision forced, otherwise exact
  int  expected [0:Samples-1];
  int  observed [0:Samples-1];
  real input_of [0:Samples-1];
  int  early [0:15];
  int  failures = 0;
  bit  reset_seen = 1'b0;
  int  seed = 12345;

  // coefficients of the -2 and -3 codes, quarter LSB
  int         sum_lo [0:2];
  int         sum_hi [0:2];
  int         sum_offset;
  logic [1:0] sum_forced;

  // stage-1 controls while forced, from the control register last loaded
  logic [5:0] force_pattern;

  // coefficients of the first calibration of the first error set
  logic [94:0] calibrated_image;

  bripipe_logic dut (
    .lclk        (lclk),
    .rst_n       (rst_n),
    .cal_start   (cal_start),
    .force1      (force1),
    .scan_clk    (scan_clk),
    .scan_en     (scan_en),
    .scan_in     (scan_in),
    .scan_update (scan_update),
    .dec         (dec),
    .ctl         (ctl),
    .code        (code),
    .cal_busy    (cal_busy),
    .scan_out    (scan_out)
  );

  bripipe_model model (
    .lclk (lclk),
    .ctl  (ctl),
    .vin  (vin),
    .dec  (dec)
  );

  always #25 lclk = ~lclk;

  initial begin
    repeat (PeriodLimit) @(posedge lclk);
    $fatal(1, "bripipe_logic_tb: no end after %0d periods", PeriodLimit);
  end

  // ---------------------------------------------------------------------------
  // helpers
  // ---------------------------------------------------------------------------

  function automatic real centre(input int c);
    return (c + 0.5) / 128.0 - 1.0;
  endfunction

  function automatic real uniform();
    seed = seed * 1103515245 + 12345;
    return ((seed >>> 8) & 24'hffffff) / 16777216.0;
  endfunction

  function automatic int random_bits(input int bits);
    return int'($floor(uniform() * (2.0 ** bits)));
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // A failed check is counted and printed as a miss, not as an error: signoff
  // voids a run that prints an error, and the count is the bench's figure.
  task automatic fail(input string message);
    failures++;
    $display("miss: %s", message);
  endtask

  // decisions of a control value: -1, 0 and +1
  function automatic logic [1:0] control_of(input int value);
    return value > 0 ? 2'b11 : value == 0 ? 2'b01 : 2'b00;
  endfunction

  function automatic logic [5:0] pattern_of(input logic [1:0] control);
    return {control[0], control[1], 4'b1000};
  endfunction

  // code of sample n from its recorded decisions, as the correction forms it
  function automatic int coefficient_sum(input int n, input bit forced);
    logic [5:0] lo, hi;
    int         total;
    lo = model.lo_of[n];
    hi = model.hi_of[n];
    if (forced) begin
      lo[0] = sum_forced[0];
      hi[0] = sum_forced[1];
    end
    total = 0;
    for (int k = 0; k < 3; k++)
      total += (lo[k] ? sum_lo[k] : 0) + (hi[k] ? sum_hi[k] : 0);
    for (int k = 3; k < 6; k++)
      total += (lo[k] + hi[k]) * (32 >> (k - 3));
    total += 4 * (model.flash_of[n][0] + model.flash_of[n][1] + model.flash_of[n][2]);
    total = (total - sum_offset + 2) >>> 2;
    return total < 0 ? 0 : total > 255 ? 255 : total;
  endfunction

  // ---------------------------------------------------------------------------
  // register images
  // ---------------------------------------------------------------------------

  function automatic logic [94:0] image_of(input logic [1:0] control, input logic [2:0][9:0] lo,
                                           input logic [2:0][9:0] hi, input logic [2:0][10:0] offset);
    logic [94:0] image;
    image[1:0] = control;
    for (int k = 0; k < 3; k++)
      image[2 + 31 * k +: 31] = {offset[k], hi[k], lo[k]};
    return image;
  endfunction

  function automatic logic [94:0] reset_image();
    logic [2:0][9:0]  lo, hi;
    logic [2:0][10:0] offset;
    for (int k = 0; k < 3; k++) begin
      lo[k]     = 256 >> k;
      hi[k]     = 256 >> k;
      offset[k] = 0;
    end
    return image_of(2'b00, lo, hi, offset);
  endfunction

  // present registers, read through the hierarchy
  function automatic logic [94:0] register_image();
    return image_of(dut.control, dut.weight_lo, dut.weight_hi, dut.offset);
  endfunction

  // the -2 and -3 codes follow the coefficients of an image
  task automatic sum_with(input logic [94:0] image);
    for (int k = 0; k < 3; k++) begin
      sum_lo[k] = image[2 + 31 * k +: 10];
      sum_hi[k] = image[12 + 31 * k +: 10];
    end
    sum_offset = $signed(image[22 +: 11]);
  endtask

  // one failure for every register that differs
  task automatic compare_images(input string name, input logic [94:0] seen, input logic [94:0] wanted);
    string field;
    if (seen[1:0] !== wanted[1:0])
      fail($sformatf("%s: control reads %b, expected %b", name, seen[1:0], wanted[1:0]));
    for (int k = 0; k < 3; k++)
      for (int item = 0; item < 3; item++) begin
        int first, width;
        case (item)
          0:       begin field = "weight_lo"; first = 2 + 31 * k;  width = 10; end
          1:       begin field = "weight_hi"; first = 12 + 31 * k; width = 10; end
          default: begin field = "offset";    first = 22 + 31 * k; width = 11; end
        endcase
        if ((seen >> first) % (1 << width) !== (wanted >> first) % (1 << width))
          fail($sformatf("%s: stage %0d %s reads %0d, expected %0d", name, k + 1, field,
                         (seen >> first) % (1 << width), (wanted >> first) % (1 << width)));
      end
  endtask

  // ---------------------------------------------------------------------------
  // scan
  // ---------------------------------------------------------------------------

  // Bit 0 of an image goes in first and comes out first. A capture, when
  // asked for, comes before the shift.
  task automatic scan(input logic [94:0] shift_in, output logic [94:0] shifted_out, input bit capture);
    if (capture) begin
      scan_en = 1'b0;
      #(ScanHalf) scan_clk = 1'b1;
      #(ScanHalf) scan_clk = 1'b0;
    end
    scan_en = 1'b1;
    for (int i = 0; i < ChainBits; i++) begin
      shifted_out[i] = scan_out;
      scan_in        = shift_in[i];
      #(ScanHalf) scan_clk = 1'b1;
      #(ScanHalf) scan_clk = 1'b0;
    end
    scan_en = 1'b0;
    scan_in = 1'b0;
  endtask

  task automatic read_chain(output logic [94:0] image);
    scan('0, image, 1'b1);
  endtask

  task automatic pulse_update();
    #(ScanHalf) scan_update = 1'b1;
    repeat (4) @(posedge lclk);
    #3 scan_update = 1'b0;
    repeat (2) @(posedge lclk);
  endtask

  task automatic load_chain(input logic [94:0] image);
    logic [94:0] ignored;
    scan(image, ignored, 1'b0);
    pulse_update();
    force_pattern = pattern_of(image[1:0]);
  endtask

  // The chain is filled with the complement first, so that every bit read
  // back comes from the capture.
  task automatic check_readback(input string name, input logic [94:0] wanted);
    logic [94:0] image;
    scan(~wanted, image, 1'b0);
    read_chain(image);
    compare_images(name, image, wanted);
  endtask

  // ---------------------------------------------------------------------------
  // monitors
  // ---------------------------------------------------------------------------

  always @(posedge lclk) begin
    #2;
    if (model.period >= Samples)
      $fatal(1, "bripipe_logic_tb: the model's records end at %0d samples", Samples);
    if (model.period >= 0)
      vin = input_of[model.period];
  end

  always @(posedge lclk) begin
    int n;
    #2;
    n = model.period - Latency;
    if (n >= 0) begin
      observed[n] = code;
      if (expected[n] == -2 && code !== coefficient_sum(n, 1'b0))
        fail($sformatf("sample %0d: code %0d, coefficient sum %0d", n, code, coefficient_sum(n, 1'b0)));
      else if (expected[n] == -3 && code !== coefficient_sum(n, 1'b1))
        fail($sformatf("sample %0d: code %0d, coefficient sum with stage 1 forced %0d", n, code,
                       coefficient_sum(n, 1'b1)));
      else if (expected[n] >= 0 && code !== expected[n])
        fail($sformatf("sample %0d: code %0d, expected %0d", n, code, expected[n]));
    end
  end

  // Outside calibration the stage controls are off, except stage 1's while
  // forced.
  always @(lclk) begin
    repeat (2) begin
      #2;
      if (reset_seen && ($isunknown(ctl) || $isunknown(code) || $isunknown(cal_busy) || $isunknown(scan_out)))
        fail($sformatf("unknown output at %0t: ctl %b code %b cal_busy %b scan_out %b", $time, ctl, code,
                       cal_busy, scan_out));
      if (reset_seen && cal_busy === 1'b0 && ctl[17:6] !== '0)
        fail($sformatf("stage controls %b outside calibration at %0t", ctl[17:0], $time));
      if (reset_seen && dut.calibrate.running === 1'b0 && ctl[5:0] !== '0 && ctl[5:0] !== force_pattern)
        fail($sformatf("stage-1 controls %b outside calibration at %0t", ctl[5:0], $time));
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
    force_pattern = pattern_of(2'b00);
    sum_with(reset_image());
    repeat (3) @(posedge lclk);
    #10 rst_n = 1'b1;
    if (register_image() !== reset_image())
      fail("coefficient or control registers not at their reset values after reset");
  endtask

  // convert values from the next period on, and wait for the last code
  task automatic convert(input real values [], input int codes []);
    int first, last;
    first = model.period + 2;
    last  = first + values.size() + Latency + 1;
    if (last >= Samples)
      $fatal(1, "bripipe_logic_tb: sample records end at %0d, the sequence needs %0d", Samples, last);
    foreach (values[i]) begin
      input_of[first + i] = values[i];
      expected[first + i] = codes[i];
    end
    while (model.period < last)
      @(posedge lclk);
    #5;
    foreach (values[i])
      observed[i] = observed[first + i];
  endtask

  task automatic convert_random(input int count, input int kind);
    real values [];
    int  codes [];
    values = new[count];
    codes  = new[count];
    foreach (values[i]) begin
      values[i] = 2.0 * uniform() - 1.0;
      codes[i]  = kind;
    end
    convert(values, codes);
  endtask

  task automatic calibrate();
    int  started;
    real values [];
    int  codes [];
    @(posedge lclk);
    #2 cal_start = 1'b1;
    @(posedge lclk);
    #2 cal_start = 1'b0;
    started = model.period;
    if (cal_busy !== 1'b1)
      fail("cal_busy not set by cal_start");
    while (cal_busy === 1'b1)
      @(posedge lclk) #2;
    if (model.period - started != CalibrationPeriods)
      fail($sformatf("cal_busy held for %0d periods, expected %0d", model.period - started, CalibrationPeriods));
    $display("calibration: cal_busy held for %0d periods", model.period - started);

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

  // ---------------------------------------------------------------------------
  // calibration checks
  // ---------------------------------------------------------------------------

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
      lo = x > model.threshold_lo[j];
      hi = x > model.threshold_hi[j];
      value += (lo ? weight(j, 0, exact) : 0.0) + (hi ? weight(j, 1, exact) : 0.0);
      x = model.stage_residue(j, x, lo, hi);
    end
    return value + 2.0 * (x + 1.0);
  endfunction

  // coefficients against the residues of A, B and C read by the back end
  task automatic check_coefficients();
    real injection, a, b, c, measured, target, scale;
    string name;
    for (int k = 3; k >= 1; k--) begin
      injection = model.step_lo[k] / (2.0 * model.gain[k]);
      a = continuous(k, model.stage_residue(k, injection, 1'b1, 1'b1));
      b = continuous(k, model.stage_residue(k, injection, 1'b1, 1'b0));
      c = continuous(k, model.stage_residue(k, -injection, 1'b1, 1'b0));
      scale = 2.0 ** (7 - k);
      for (int j = k + 1; j <= 3; j++)
        scale *= model.gain[j] / 2.0;
      for (int item = 0; item < 3; item++) begin
        case (item)
          0: begin name = "W_hi"; measured = dut.weight_hi[k-1] / 4.0; target = b - a; end
          1: begin name = "W_lo"; measured = dut.weight_lo[k-1] / 4.0; target = b - c; end
          default: begin
            name = "O"; measured = $signed(dut.offset[k-1]) / 4.0; target = 0.5 * (b + c) - 2.0 ** (7 - k);
          end
        endcase
        $display("stage %0d %-4s %8.3f LSB, back end reads %8.3f, analog %8.3f", k, name, measured, target,
                 item == 0 ? scale * model.step_hi[k] : item == 1 ? scale * model.step_lo[k]
                                                     : scale * model.offset[k]);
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
      injection   = model.step_lo[k] / (2.0 * model.gain[k]);
      a           = continuous(k, model.stage_residue(k, injection, 1'b1, 1'b1), 1'b1);
      b           = continuous(k, model.stage_residue(k, injection, 1'b1, 1'b0), 1'b1);
      c           = continuous(k, model.stage_residue(k, -injection, 1'b1, 1'b0), 1'b1);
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
  // force1
  // ---------------------------------------------------------------------------

  // control register through the chain, coefficients kept
  task automatic set_control(input logic [1:0] control);
    logic [94:0] image;
    read_chain(image);
    image[1:0] = control;
    load_chain(image);
  endtask

  task automatic check_stage1(input string name, input logic [5:0] wanted);
    if (ctl[5:0] !== wanted)
      fail($sformatf("%s: stage-1 controls %b, expected %b at %0t", name, ctl[5:0], wanted, $time));
  endtask

  // A DC level is held while force1 is raised and dropped at several phases
  // of lclk, once for a single period. On an ideal pipeline every sample has
  // the code of the level, whether forced or not, as long as the forced
  // residue stays in range. A sample amplified with one decision and corrected
  // with the other is 2^6 codes off.
  task automatic check_forced(input int value, input int level);
    string      name;
    logic [5:0] pattern;
    real        values [];
    int         codes [];

    name    = $sformatf("force1 at %0d, code %0d", value, level);
    pattern = pattern_of(control_of(value));
    set_control(control_of(value));
    values = new[100];
    codes  = new[100];
    foreach (values[i]) begin
      values[i] = centre(level);
      codes[i]  = level;
    end

    fork
      convert(values, codes);
      begin
        repeat (8) @(posedge lclk);
        #0.3 force1 = 1'b1;
        repeat (6) @(posedge lclk);
        #4 check_stage1(name, pattern);
        @(negedge lclk);
        #3.1 force1 = 1'b0;
        repeat (6) @(posedge lclk);
        #4 check_stage1(name, 6'b000000);
        @(posedge lclk);
        #24.9 force1 = 1'b1;
        repeat (6) @(posedge lclk);
        #4 check_stage1(name, pattern);
        @(negedge lclk);
        #24.8 force1 = 1'b0;
        repeat (6) @(posedge lclk);
        #4 check_stage1(name, 6'b000000);
        @(posedge lclk);
        #10 force1 = 1'b1;
        #50 force1 = 1'b0;
        repeat (8) @(posedge lclk);
        #4 check_stage1(name, 6'b000000);
        #10 force1 = 1'b1;
        #75 force1 = 1'b0;
        repeat (6) @(posedge lclk);
        #4 check_stage1(name, 6'b000000);
      end
    join
    force1 = 1'b0;
    repeat (4) @(posedge lclk);
    $display("%s: 100 samples converted with force1 raised and dropped", name);
  endtask

  // forced value held through a conversion of random inputs, codes from the
  // present coefficients with stage 1's decision replaced
  task automatic check_forced_sum(input int value);
    logic [5:0] pattern;
    real        values [];
    int         codes [];
    pattern    = pattern_of(control_of(value));
    sum_forced = control_of(value);
    set_control(control_of(value));
    sum_with(register_image());
    force1 = 1'b1;
    repeat (5) @(posedge lclk);
    #4 check_stage1($sformatf("force1 at %0d, calibrated", value), pattern);
    values = new[60];
    codes  = new[60];
    foreach (values[i]) begin
      values[i] = 0.49 * value + 0.9 * (uniform() - 0.5);
      codes[i]  = -3;
    end
    convert(values, codes);
    force1 = 1'b0;
    repeat (4) @(posedge lclk);
    $display("force1 at %0d, calibrated coefficients: 60 inputs converted", value);
  endtask

  // ---------------------------------------------------------------------------
  // update during calibration
  // ---------------------------------------------------------------------------

  // The complement of the present registers waits in the chain, and
  // scan_update rises while calibration runs, 10 periods in or as cal_busy
  // falls. It stays high to the end, so no later edge loads it.
  task automatic check_update_ignored(input bit late);
    logic [94:0] present, ignored;
    present = register_image();
    scan(~present, ignored, 1'b0);
    fork
      calibrate();
      begin
        if (late)
          @(negedge cal_busy);
        else begin
          @(posedge cal_busy);
          repeat (10) @(posedge lclk);
        end
        #2 scan_update = 1'b1;
      end
    join
    repeat (2) @(posedge lclk);
    #3 scan_update = 1'b0;
    repeat (4) @(posedge lclk);
    compare_images($sformatf("update %s calibration", late ? "as cal_busy falls in" : "10 periods into"),
                   register_image(), {calibrated_image[94:2], present[1:0]});
  endtask

  // ---------------------------------------------------------------------------
  // chain loads
  // ---------------------------------------------------------------------------

  // A random image, or one near the nominal weights, is shifted in, loaded,
  // read back and used to convert random inputs.
  task automatic check_load(input string name, input bit plausible);
    logic [94:0]      image;
    logic [2:0][9:0]  lo, hi;
    logic [2:0][10:0] offset;
    for (int k = 0; k < 3; k++)
      if (plausible) begin
        lo[k]     = (256 >> k) + random_bits(6) - 32;
        hi[k]     = (256 >> k) + random_bits(6) - 32;
        offset[k] = random_bits(7) - 64;
      end else begin
        lo[k]     = random_bits(10);
        hi[k]     = random_bits(10);
        offset[k] = random_bits(11) - 1024;
      end
    image = image_of(2'(random_bits(2)), lo, hi, offset);
    load_chain(image);
    compare_images($sformatf("%s, registers", name), register_image(), image);
    check_readback($sformatf("%s, read back", name), image);
    sum_with(image);
    convert_random(200, -2);
    $display("%s: loaded, read back, 200 inputs converted", name);
  endtask

  // ---------------------------------------------------------------------------
  // error sets
  // ---------------------------------------------------------------------------

  // gain, Cs_a step, Cs_b step, offset at D = 0, low and high thresholds
  task automatic errors_first();
    model.set_ideal();
    model.set_stage(1, 1.994, 1.025,          0.978, 0.012,          -0.20, 0.22);
    model.set_stage(2, 2.006, 31.87 / 32.0,  1.004, -0.45 / 32.0,   -0.31, 0.29);
    model.set_stage(3, 1.990, 0.992,          1.013, 0.020,          -0.23, 0.32);
    model.set_stage(4, 2.0,   1.0,            1.0,   0.0,            -0.30, 0.20);
    model.set_stage(5, 2.0,   1.0,            1.0,   0.0,            -0.21, 0.27);
    model.set_stage(6, 2.0,   1.0,            1.0,   0.0,            -0.27, 0.30);
  endtask

  task automatic errors_second();
    model.set_ideal();
    model.set_stage(1, 2.007, 0.986,          1.015, -0.015,         -0.30, 0.19);
    model.set_stage(2, 1.992, 1.009,          0.990, 0.018,          -0.19, 0.31);
    model.set_stage(3, 2.011, 1.012,          0.984, -0.025,         -0.28, 0.21);
    model.set_stage(4, 2.0,   1.0,            1.0,   0.0,            -0.22, 0.28);
    model.set_stage(5, 2.0,   1.0,            1.0,   0.0,            -0.29, 0.23);
    model.set_stage(6, 2.0,   1.0,            1.0,   0.0,            -0.24, 0.26);
  endtask

  // ---------------------------------------------------------------------------
  // sequence
  // ---------------------------------------------------------------------------

  initial begin
    real         values [];
    int          codes [];
    logic [94:0] image;

    foreach (expected[n]) begin
      expected[n] = -1;
      input_of[n] = 0.0;
    end
    reset();

    // chain after reset: cleared, then the registers captured
    scan('0, image, 1'b0);
    if (image !== '0)
      fail($sformatf("chain after reset reads %b", image));
    check_readback("after reset", reset_image());

    // ideal pipeline, thresholds off by up to 0.08 vref: every code exact
    model.set_ideal();
    for (int k = 1; k <= 6; k++)
      model.set_stage(k, 2.0, 1.0, 1.0, 0.0, -0.25 + 0.08 * ((k % 3) - 1), 0.25 - 0.07 * ((k % 2) * 2 - 1));
    values = new[256];
    codes  = new[256];
    for (int c = 0; c < 256; c++) begin
      values[c] = centre(c);
      codes[c]  = c;
    end
    convert(values, codes);
    $display("ideal pipeline, nominal coefficients: 256 code centres converted");

    // Forced values on an ideal pipeline, on levels that the comparators
    // decide otherwise and on levels that they decide alike
    model.set_ideal();
    check_forced(+1, 153);
    check_forced(+1, 140);
    check_forced(0, 170);
    check_forced(0, 90);
    check_forced(-1, 115);
    check_forced(+1, 200);
    check_forced(-1, 50);
    check_forced(0, 128);

    // {hi 1, lo 0} is passed on unchanged
    set_control(2'b10);
    force1 = 1'b1;
    repeat (5) @(posedge lclk);
    #4 check_stage1("force1 with hi 1, lo 0", 6'b011000);
    force1 = 1'b0;
    repeat (4) @(posedge lclk);
    set_control(2'b00);

    // first error set, nominal coefficients: codes are the coefficient sums
    errors_first();
    convert_random(400, -2);
    $display("first error set, nominal coefficients: 400 random inputs converted");
    check_ramp("first error set, nominal coefficients", 1'b0);

    calibrate();
    check_coefficients();
    report_own_error("first error set");
    check_ramp("first error set, calibrated", 1'b1);
    report_centres("first error set");
    calibrated_image = register_image();
    check_readback("first error set, after calibration", calibrated_image);

    // forced values on the calibrated coefficients
    check_forced_sum(+1);
    check_forced_sum(0);
    check_forced_sum(-1);

    // update while calibration runs, from reset
    reset();
    check_update_ignored(1'b0);
    check_update_ignored(1'b1);

    // calibration with force1 held: stage 1 is not forced while it runs
    reset();
    set_control(2'b11);
    force1 = 1'b1;
    repeat (5) @(posedge lclk);
    calibrate();
    compare_images("calibration with force1 held", register_image(), {calibrated_image[94:2], 2'b11});
    #4 check_stage1("force1 held after calibration", pattern_of(2'b11));
    force1 = 1'b0;
    repeat (4) @(posedge lclk);

    // loads through the chain
    check_load("random image", 1'b0);
    check_load("near-nominal image", 1'b1);
    check_load("second near-nominal image", 1'b1);

    // reset clears the chain, the control register and the coefficients
    set_control(2'b11);
    scan(~reset_image(), image, 1'b0);
    reset();
    scan('0, image, 1'b0);
    if (image !== '0)
      fail($sformatf("chain after a reset from loaded registers reads %b", image));
    if (register_image() !== reset_image())
      fail("registers not at their reset values after a reset from loaded registers");
    check_readback("after a reset from loaded registers", reset_image());
    force1 = 1'b1;
    repeat (5) @(posedge lclk);
    #4 check_stage1("force1 after reset", pattern_of(2'b00));
    force1 = 1'b0;
    repeat (4) @(posedge lclk);
    convert_random(200, -2);
    $display("reset from loaded registers: chain and registers cleared, 200 inputs converted");

    // second error set, from reset
    reset();
    errors_second();
    check_ramp("second error set, nominal coefficients", 1'b0);
    calibrate();
    check_coefficients();
    report_own_error("second error set");
    check_ramp("second error set, calibrated", 1'b1);
    report_centres("second error set");
    check_readback("second error set, after calibration", register_image());

    if (model.errors != 0)
      fail($sformatf("%0d stage controls moved within a slot", model.errors));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
