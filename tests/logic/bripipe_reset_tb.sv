// -----------------------------------------------------------------------------
// bripipe_reset_tb.sv  reset test: no output unknown after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module bripipe_reset_tb;

  logic        lclk        = 1'b0;
  logic        rst_n       = 1'bx;
  logic        cal_start   = 1'bx;
  logic        force1      = 1'bx;
  logic        scan_clk    = 1'b0;
  logic        scan_en     = 1'bx;
  logic        scan_in     = 1'bx;
  logic        scan_update = 1'bx;
  logic [14:0] dec         = 'x;
  logic [20:0] ctl;
  logic [7:0]  code;
  logic        cal_busy;
  logic        scan_out;
  int          unknown = 0;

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

  // clocks, scan_clk asynchronous to lclk
  always #25 lclk = ~lclk;
  always #7.3 scan_clk = ~scan_clk;

  // count every unknown output bit at every check
  task automatic check(input string when);
    int bits;
    bits = 0;
    for (int i = 0; i < 21; i++) bits += $isunknown(ctl[i]);
    for (int i = 0; i < 8; i++)  bits += $isunknown(code[i]);
    bits += $isunknown(cal_busy);
    bits += $isunknown(scan_out);
    if (bits)
      $display("bripipe_reset_tb: %0d unknown output bits %s: ctl %b code %b cal_busy %b scan_out %b",
               bits, when, ctl, code, cal_busy, scan_out);
    unknown += bits;
  endtask

  // Checks fall 10 ns after a clock edge, clear of the registers' own updates.
  initial begin
    // reset asserted at power-up, with unknown inputs and the clock running
    #0.5 rst_n = 1'b0;
    #0.5 check("1 ns into reset");
    repeat (4) begin
      @(negedge lclk) #10 check("in reset");
      @(posedge lclk) #10 check("in reset");
    end

    // inputs become known, then reset is released
    dec         = '0;
    cal_start   = 1'b0;
    force1      = 1'b0;
    scan_en     = 1'b0;
    scan_in     = 1'b0;
    scan_update = 1'b0;
    @(negedge lclk) #10 check("in reset, inputs known");
    rst_n = 1'b1;
    repeat (12) begin
      @(negedge lclk) #10 check("after reset");
      @(posedge lclk) #10 check("after reset");
    end

    // tester pins active
    force1      = 1'b1;
    scan_en     = 1'b1;
    scan_in     = 1'b1;
    repeat (8) begin
      @(negedge lclk) #10 check("shifting and forcing");
      @(posedge lclk) #10 check("shifting and forcing");
    end
    scan_en     = 1'b0;
    scan_update = 1'b1;
    repeat (8) begin
      @(negedge lclk) #10 check("after an update");
      @(posedge lclk) #10 check("after an update");
    end

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
