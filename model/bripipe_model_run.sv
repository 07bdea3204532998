// -----------------------------------------------------------------------------
// bripipe_model_run.sv  the model and the logic on one input record
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module bripipe_model_run;

  localparam real HalfPeriod = 25.0;
  localparam real ScanHalf   = 2.5;
  localparam int  Latency    = 5;
  localparam int  ChainBits  = 95;

  logic        lclk        = 1'b0;
  logic        rst_n       = 1'b0;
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

  real         record [$];
  int          codes [$];

  bripipe_model model (
    .lclk (lclk),
    .ctl  (ctl),
    .vin  (vin),
    .dec  (dec)
  );

  bripipe_logic logic_top (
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

  always #(HalfPeriod) lclk = ~lclk;

  // A run that has not ended after its record, calibration and chain load
  // have had twice their time has hung.
  int periods = 0;
  int period_limit = 1000;

  always @(posedge lclk) begin
    periods++;
    if (periods > period_limit)
      $fatal(1, "bripipe_model_run: no end after %0d periods", period_limit);
  end

  // ---------------------------------------------------------------------------
  // coefficients through the chain
  // ---------------------------------------------------------------------------

  task automatic load_coefficients(input string path);
    int                     file, stage, weight_lo, weight_hi, offset, count;
    string                  line, word;
    logic [ChainBits-1:0]   bits;
    bit [2:0]               seen;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "bripipe_model_run: cannot open %s", path);
    bits = '0;
    seen = '0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "stage %d %d %d %d", stage, weight_lo, weight_hi, offset);
      if (count != 4 || stage < 1 || stage > 3)
        $fatal(1, "bripipe_model_run: %s: cannot read '%s'", path, line);
      bits[2 + 31 * (stage - 1) +: 31] = {11'(offset), 10'(weight_hi), 10'(weight_lo)};
      seen[stage - 1] = 1'b1;
    end
    $fclose(file);
    if (seen != '1)
      $fatal(1, "bripipe_model_run: %s lacks a stage (seen %b)", path, seen);

    // chain[0] leaves first, so bit 0 goes in first and is shifted furthest
    scan_en = 1'b1;
    for (int i = 0; i < ChainBits; i++) begin
      scan_in = bits[i];
      #(ScanHalf) scan_clk = 1'b1;
      #(ScanHalf) scan_clk = 1'b0;
    end
    scan_en = 1'b0;
    scan_in = 1'b0;
    #(ScanHalf) scan_update = 1'b1;
    repeat (4) @(posedge lclk);
    scan_update = 1'b0;
    repeat (2) @(posedge lclk);
  endtask

  // ---------------------------------------------------------------------------
  // input record
  // ---------------------------------------------------------------------------

  task automatic read_levels(input string path);
    int    file;
    real   level;
    string line, word;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "bripipe_model_run: cannot open %s", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
        continue;
      if ($sscanf(line, "%f", level) != 1)
        $fatal(1, "bripipe_model_run: %s: cannot read '%s'", path, line);
      record.push_back(level);
    end
    $fclose(file);
    if (record.size() == 0)
      $fatal(1, "bripipe_model_run: %s holds no level", path);
  endtask

  // Sample n is taken at the falling edge of the n-th period of the record, and
  // its code is read just after the rising edge Latency periods later.
  task automatic convert();
    fork
      begin
        foreach (record[n]) begin
          @(posedge lclk);
          vin = record[n];
        end
      end
      begin
        repeat (Latency + 1) @(posedge lclk);
        foreach (record[n]) begin
          #1;
          if ($isunknown(code))
            $fatal(1, "bripipe_model_run: code of sample %0d is unknown", n);
          codes.push_back(code);
          @(posedge lclk);
        end
      end
    join
  endtask

  // ---------------------------------------------------------------------------
  // run
  // ---------------------------------------------------------------------------

  // +coefficients names lines "stage k weight_lo weight_hi offset" in
  // quarter LSB, +levels one input a line in units of vref, and +tone=N with
  // +bin=M a sine of M cycles in N samples.
  initial begin
    string parameters, coefficients, levels, output_path;
    int    seed, points, bin, file;
    real   amplitude, pi;

    pi = 3.14159265358979323846;
    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "bripipe_model_run: no +parameters");
    if (!$value$plusargs("codes=%s", output_path))
      $fatal(1, "bripipe_model_run: no +codes");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("amplitude=%f", amplitude))
      amplitude = 0.98;

    model.load_parameters(parameters);
    model.set_seed(seed);

    if ($value$plusargs("levels=%s", levels))
      read_levels(levels);
    else if ($value$plusargs("tone=%d", points)) begin
      if (!$value$plusargs("bin=%d", bin))
        $fatal(1, "bripipe_model_run: +tone needs +bin");
      for (int n = 0; n < points; n++)
        record.push_back(amplitude * $sin(2.0 * pi * bin * n / points));
    end else
      $fatal(1, "bripipe_model_run: no +levels or +tone");

    period_limit = 2 * (record.size() + 200);
    #(4 * HalfPeriod + 1) rst_n = 1'b1;
    repeat (4) @(posedge lclk);

    if ($value$plusargs("coefficients=%s", coefficients))
      load_coefficients(coefficients);

    if ($test$plusargs("calibrate")) begin
      @(negedge lclk) cal_start = 1'b1;
      @(negedge lclk) cal_start = 1'b0;
      wait (cal_busy);
      wait (!cal_busy);
      repeat (Latency + 1) @(posedge lclk);
    end

    convert();

    file = $fopen(output_path, "w");
    if (file == 0)
      $fatal(1, "bripipe_model_run: cannot write %s", output_path);
    foreach (codes[n])
      $fdisplay(file, "%0d", codes[n]);
    $fclose(file);

    if (model.errors != 0)
      $fatal(1, "bripipe_model_run: %0d control errors in the model", model.errors);
    for (int k = 0; k < 3; k++)
      $display("stage%0d_coefficients = %0d %0d %0d", k + 1, logic_top.weight_lo[k],
               logic_top.weight_hi[k], $signed(logic_top.offset[k]));
    $display("bripipe_model_run: %0d codes written", codes.size());
    $finish;
  end

endmodule
