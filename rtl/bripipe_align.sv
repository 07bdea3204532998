// -----------------------------------------------------------------------------
// bripipe_align.sv  lines up the decisions of one sample
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module bripipe_align (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] dec,
  output logic [5:0]  lo,
  output logic [5:0]  hi,
  output logic [2:0]  flash
);

  // Odd stages and the flash latch in the second half of the period and are
  // taken at the rising edge, even stages at the falling edge. Each sample is
  // complete just before the rising edge five periods after it was taken.

  // ---------------------------------------------------------------------------
  // capture
  // ---------------------------------------------------------------------------

  logic [3:0][1:0] stage1;
  logic [2:0][1:0] stage3;
  logic [1:0][1:0] stage5;
  logic [2:0]      flash_q;

  logic [1:0] stage2_n, stage4_n, stage6_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      stage2_n <= '0;
      stage4_n <= '0;
      stage6_n <= '0;
    end else begin
      stage2_n <= dec[3:2];
      stage4_n <= dec[7:6];
      stage6_n <= dec[11:10];
    end

  // ---------------------------------------------------------------------------
  // delay lines
  // ---------------------------------------------------------------------------

  logic [2:0][1:0] stage2;
  logic [1:0][1:0] stage4;
  logic [1:0]      stage6;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage1  <= '0;
      stage2  <= '0;
      stage3  <= '0;
      stage4  <= '0;
      stage5  <= '0;
      stage6  <= '0;
      flash_q <= '0;
    end else begin
      stage1  <= {stage1[2:0], dec[1:0]};
      stage2  <= {stage2[1:0], stage2_n};
      stage3  <= {stage3[1:0], dec[5:4]};
      stage4  <= {stage4[0], stage4_n};
      stage5  <= {stage5[0], dec[9:8]};
      stage6  <= stage6_n;
      flash_q <= dec[14:12];
    end

  // ---------------------------------------------------------------------------
  // outputs
  // ---------------------------------------------------------------------------

  assign lo    = {stage6[0], stage5[1][0], stage4[1][0], stage3[2][0], stage2[2][0], stage1[3][0]};
  assign hi    = {stage6[1], stage5[1][1], stage4[1][1], stage3[2][1], stage2[2][1], stage1[3][1]};
  assign flash = flash_q;

endmodule
