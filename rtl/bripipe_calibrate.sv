// -----------------------------------------------------------------------------
// bripipe_calibrate.sv  foreground calibration sequencer of stages 3, 2, 1
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module bripipe_calibrate (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                cal_start,
  input  logic [2:0][12:0]    backend,
  output logic [20:0]         ctl,
  output logic                cal_busy,
  output logic                active,
  output logic [2:0]          write,
  output logic [9:0]          new_weight_lo,
  output logic [9:0]          new_weight_hi,
  output logic signed [10:0]  new_offset
);

  // The sequence runs over 36 sample slots, 12 for each of stages 3, 2 and 1:
  // A, B and C four times each. Slot s is the sample that stage 1 would take
  // in the s-th period after the start, so stage k handles it (k - 1) / 2
  // periods later, the flash three periods later, and its code is collected
  // five periods after it. A stage's coefficients are written as its last code
  // is collected, before the next stage's first code arrives.

  localparam int Conversions = 12;
  localparam int Slots       = 3 * Conversions;
  localparam int Latency     = 5;
  localparam int FlashDelay  = 3;

  localparam logic [5:0] ConfigA = 6'b111011;
  localparam logic [5:0] ConfigB = 6'b101011;
  localparam logic [5:0] ConfigC = 6'b101101;

  // ---------------------------------------------------------------------------
  // slot decoding
  // ---------------------------------------------------------------------------

  // stage (3, 2 or 1) and position 0..11 of a slot
  function automatic logic [1:0] slot_stage(input logic [5:0] slot);
    if (slot >= 2 * Conversions) return 2'd1;
    else if (slot >= Conversions) return 2'd2;
    else                          return 2'd3;
  endfunction

  function automatic logic [3:0] slot_position(input logic [5:0] slot);
    if (slot >= 2 * Conversions) return 4'(slot - 2 * Conversions);
    else if (slot >= Conversions) return 4'(slot - Conversions);
    else                          return 4'(slot);
  endfunction

  // controls of one stage in one slot: cal_en, inj_pos, inj_neg, force_en,
  // force_hi, force_lo from bit 0 up
  function automatic logic [5:0] slot_control(input logic valid, input logic [5:0] slot,
                                              input logic [1:0] stage);
    logic [3:0] position;
    position = slot_position(slot);
    if (!valid || slot >= Slots || slot_stage(slot) != stage)
      return 6'd0;
    case (position[3:2])
      2'd0:    return ConfigA;
      2'd1:    return ConfigB;
      default: return ConfigC;
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // sequence
  // ---------------------------------------------------------------------------

  // cal_busy covers the calibration samples only. Their last codes are still
  // collected for Latency - 1 periods after it falls, and a sample taken after
  // it falls leaves the logic after the last coefficient write. active covers
  // the whole run, from the edge that starts it to the last write.

  logic       running, running_next;
  logic [5:0] slot, slot_next;
  logic       start_q, start;
  logic       collect;
  logic [5:0] collected;
  logic       finish;

  assign start     = cal_start && !start_q && !running;
  assign collect   = running && slot >= Latency - 1;
  assign collected = slot - 6'(Latency - 1);
  assign finish    = collect && collected == Slots - 1;
  assign active    = start || running;

  always_comb begin
    running_next = start || (running && !finish);
    slot_next    = start ? 6'd0 : running ? slot + 6'd1 : 6'd0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_q  <= 1'b0;
      running  <= 1'b0;
      slot     <= '0;
      cal_busy <= 1'b0;
    end else begin
      start_q  <= cal_start;
      running  <= running_next;
      slot     <= slot_next;
      cal_busy <= running_next && slot_next < Slots;
    end

  // ---------------------------------------------------------------------------
  // controls
  // ---------------------------------------------------------------------------

  // Stages 1 and 3 and the dither change after the rising edge, so that an odd
  // stage samples on p1 and amplifies on p2 with one setting. Stage 2 changes
  // after the falling edge, so that it keeps one setting from p2 to the next p1.
  // The dither is enabled only in the periods in which the flash compares a
  // calibration sample.

  logic [1:0] dither;
  logic [5:0] control1, control2, control3;
  logic [2:0] dither_out;
  logic       dither_on;

  assign dither_on = running_next && slot_next >= FlashDelay && slot_next < Slots + FlashDelay;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dither     <= '0;
      control1   <= '0;
      control3   <= '0;
      dither_out <= '0;
    end else begin
      dither     <= dither + 2'd1;
      control1   <= slot_control(running_next, slot_next, 2'd1);
      control3   <= slot_control(running, slot, 2'd3);
      dither_out <= dither_on ? {1'b1, dither + 2'd1} : 3'b000;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      control2 <= '0;
    else
      control2 <= slot_control(running, slot, 2'd2);

  assign ctl = {dither_out, control3, control2, control1};

  // ---------------------------------------------------------------------------
  // collection
  // ---------------------------------------------------------------------------

  // Sums of the four back-end codes of A, B and C, in quarter LSB, with the
  // code being collected already added
  logic [2:0][14:0] sum, sum_next;
  logic [1:0]       stage_collected;
  logic [3:0]       position_collected;
  logic [1:0]       config_collected;
  logic [12:0]      code_collected;
  logic             collecting;
  logic             first_code;

  assign stage_collected    = slot_stage(collected);
  assign position_collected = slot_position(collected);
  assign config_collected   = position_collected[3:2];
  assign code_collected     = backend[stage_collected - 2'd1];
  assign collecting         = collect && collected < Slots;
  assign first_code         = position_collected[1:0] == 2'd0;

  always_comb begin
    sum_next = sum;
    if (first_code)
      sum_next[config_collected] = 15'(code_collected);
    else
      sum_next[config_collected] = sum[config_collected] + 15'(code_collected);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sum <= '0;
    else if (collecting)
      sum <= sum_next;

  // ---------------------------------------------------------------------------
  // coefficients
  // ---------------------------------------------------------------------------

  // B and C inject equal and opposite charges with the same decision, so their
  // mean is the residue of a zero input. The mean of four dithered codes lies
  // half an LSB below the residue, so the offset takes back that half LSB
  // (2 in quarter LSB) and reads 0 for an ideal stage, as its reset value does.

  logic signed [17:0] sum_a, sum_b, sum_c;
  logic signed [17:0] difference_hi, difference_lo, offset_full;

  assign sum_a = $signed({3'b0, sum_next[0]});
  assign sum_b = $signed({3'b0, sum_next[1]});
  assign sum_c = $signed({3'b0, sum_next[2]});

  assign difference_hi = (sum_b - sum_a + 18'sd2) >>> 2;
  assign difference_lo = (sum_b - sum_c + 18'sd2) >>> 2;
  assign offset_full   = ((sum_b + sum_c + 18'sd4) >>> 3) - (18'sd4 <<< (3'd7 - 3'(stage_collected))) + 18'sd2;

  assign new_weight_lo = difference_lo < 0 ? 10'd0 : difference_lo > 1023 ? 10'd1023 : 10'(difference_lo);
  assign new_weight_hi = difference_hi < 0 ? 10'd0 : difference_hi > 1023 ? 10'd1023 : 10'(difference_hi);
  assign new_offset    = offset_full < -1024 ? -11'sd1024 : offset_full > 1023 ? 11'sd1023 : 11'(offset_full);

  always_comb begin
    write = '0;
    if (collecting && position_collected == Conversions - 1)
      write[stage_collected - 2'd1] = 1'b1;
  end

endmodule
