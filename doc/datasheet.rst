.. ------------------------------------------------------------------------------
.. datasheet.rst  bripipe 8-bit 20 MS/s pipelined ADC
.. ------------------------------------------------------------------------------

=========================================
bripipe, 8-bit 20 MS/s pipelined ADC
=========================================

1. Description
==============

bripipe converts a 1 Vpp differential baseband signal to 8 bits at 20 MS/s in
IHP SG13G2, using sg13_lv devices only. It runs from the 1.2 V supply that it
shares with the modem's logic, takes its full scale from a 0.5 V reference
and its bias from a 10 uA current.

Six 1.5-bit stages and a 2-bit flash resolve 6 + 2 = 8 bits. Each stage is a
bottom-plate-sampled flip-around MDAC on cap_cmim, with a fully differential
folded-cascode OTA, switched-capacitor common-mode feedback and two dynamic
latched comparators. The comparator thresholds of +-Vref/4 are set by a
capacitor ratio and are never trimmed; the +-125 mV redundancy of each stage
absorbs their error.

The first three stages are calibrated in the foreground. The stages behind a
stage measure its two DAC weights and its offset while extra switching in its
MDAC injects +-Vref/4 and forces its decision. The coefficients are held in
registers, and the digital pipeline adds them to form the corrected code.

2. Operation
============

2.1 Stage
---------

Per side, Cf, Cs_a and Cs_b all sample the input, with Cs_a = Cs_b and
Cf = Cs_a + Cs_b. In the amplify phase Cf is flipped around the OTA, so the
residue is 2 vin - D Vref with a feedback factor of about 0.43. The two
capacitor halves form a thermometer DAC driven directly by the comparators:
the low comparator steers Cs_a to refp or refn and the high comparator steers
Cs_b. The DAC lines come from the latch outputs, which are both low in reset,
so a bottom plate floats until its comparator has decided and a stale decision
never reaches the DAC.

The capacitor sizes and the OTA currents that the sizes are drawn for (tail
plus both loads, without the cascode boosters) are listed below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Cs_a = Cs_b
     - Cf
     - Unit capacitor
     - OTA current, design
   * - 1
     - 100 fF
     - 200 fF
     - 50 fF, 16 units
     - 150 + 2 x 50 uA
   * - 2
     - 50 fF
     - 100 fF
     - 50 fF, 8 units
     - 80 + 2 x 27.5 uA
   * - 3 to 6
     - 25 fF
     - 50 fF
     - 25 fF, 8 units
     - 50 + 2 x 22.5 uA

2.2 Correction
--------------

The corrected code is the sum over stages 1 to 3 of lo W_lo + hi W_hi, plus
(lo + hi) 2^(7-k) for stages 4 to 6, plus the count of flash decisions, minus
the stage-1 offset O_1, rounded to 8 bits and clipped. Weights carry two
fractional bits. With the reset values (W = 64, 32 and 16 LSB, O = 0) this is
plain redundancy correction. The code of a sample leaves the logic five
periods after the sample is taken.

2.3 Calibration
---------------

Calibration is started by a rising edge on cal_start and runs stages 3, 2 and
1 in turn. Each stage is converted in three configurations, each four times
while the flash thresholds step through -3/8, -1/8, +1/8 and +3/8 LSB, and
the sums of four back-end codes give each coefficient to a quarter LSB.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Sampled
     - Forced decision
     - Residue
   * - A
     - +Vref/4
     - +1
     - about -Vref/2
   * - B
     - +Vref/4
     - 0
     - about +Vref/2
   * - C
     - -Vref/4
     - 0
     - about -Vref/2

W_hi = B - A, W_lo = B - C and O = (B + C)/2 - 2^(7-k), since B and C inject
equal and opposite charges with the same decision. cal_busy is high for the 36
calibration samples. The last coefficients are written four periods after
cal_busy falls, before the code of any later sample leaves the logic, so the
first sample after cal_busy falls is already calibrated. The common-mode
loops need time after power-up, reset or a stop of the clock, so at least
1 us of running clock must pass before cal_start.
The logic never asserts inj_pos and inj_neg of one stage together; that
combination is the MDAC's loop-test state, which opens its feedback and sense
switches for the loop-gain bench.

3. Pins
=======

The analog top ``bripipe`` has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdda, vss
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - OTAs, comparators, bias, switches' signal side
   * - vddc
     - supply
     - same value as vdda, separate net
     - clock generator, switch drivers, decision gates
   * - vinp, vinn
     - in
     - vcm +- 0.25 V
     - input, 1 Vpp differential full scale
   * - refp, refn
     - in
     - vcm +- 0.25 V
     - reference, 10 pF decoupling on chip
   * - vcm
     - in
     - 0.55 V
     - common mode of input, reference and residues
   * - ibias
     - in
     - 10 uA into the pin
     - bias current
   * - clk
     - in
     - 20 MHz, 50 %
     - conversion clock
   * - dec[14:0]
     - out
     - CMOS
     - SR-latched decisions: stage k low at 2k-2, high at 2k-1; flash at 12 to 14
   * - ctl[20:0]
     - in
     - CMOS
     - per stage s = 1 to 3 at 6(s-1): cal_en, inj_pos, inj_neg, force_en,
       force_hi, force_lo; dither d0, d1 and enable at 18 to 20
   * - lclk
     - out
     - CMOS
     - logic clock, in phase with p1

The logic ``bripipe_logic`` (rtl/) has the ports below. It runs from lclk,
except for the scan chain, which shifts on scan_clk.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - lclk
     - in
     - logic clock from the analog top, 20 MHz, both edges used
   * - rst_n
     - in
     - asynchronous reset, active low: coefficients to their reset values,
       chain and control register to zero
   * - cal_start
     - in
     - a rising edge starts calibration
   * - force1
     - in
     - forces stage 1's decision to the value in the control register
       (Section 7), synchronised to lclk
   * - scan_clk, scan_en, scan_in
     - in
     - scan chain clock (200 MHz at most), shift enable (low: capture),
       serial data
   * - scan_update
     - in
     - a rising edge loads the registers from the chain, synchronised to
       lclk
   * - dec[14:0]
     - in
     - decisions from the analog top
   * - ctl[20:0]
     - out
     - calibration, force and dither controls to the analog top
   * - code[7:0]
     - out
     - corrected code, five periods after its sample
   * - cal_busy
     - out
     - high for the 36 calibration samples
   * - scan_out
     - out
     - serial data, chain[0]

3.1 Register map
----------------

One 95-bit chain covers the control register and every coefficient register.
It shifts towards chain[0] on the rising edge of scan_clk while scan_en is
high, so bit 0 is shifted out first and the first bit shifted in ends in
chain[0] after 95 clocks. With scan_en low, a rising edge of scan_clk
captures the registers into the chain. Weights are unsigned and offsets are
two's complement, both in quarter LSB.

.. list-table::
   :header-rows: 1

   * - Chain bits
     - Register
     - Reset value
   * - 1:0
     - control: force_lo (bit 0), force_hi (bit 1)
     - 0
   * - 11:2
     - stage 1 weight_lo (W_lo,1)
     - 256 (64 LSB)
   * - 21:12
     - stage 1 weight_hi (W_hi,1)
     - 256
   * - 32:22
     - stage 1 offset (O_1)
     - 0
   * - 42:33
     - stage 2 weight_lo
     - 128 (32 LSB)
   * - 52:43
     - stage 2 weight_hi
     - 128
   * - 63:53
     - stage 2 offset
     - 0
   * - 73:64
     - stage 3 weight_lo
     - 64 (16 LSB)
   * - 83:74
     - stage 3 weight_hi
     - 64
   * - 94:84
     - stage 3 offset
     - 0

The chain is written and read under these rules, which the tester must keep:

- scan_clk stops while scan_update is high, and capture is used only while
  the converter is idle, since the registers are read across clock domains.
- scan_update stays high for at least 4 lclk periods and low for at least 2
  before its next rise. The registers load at the third rising edge of lclk
  after scan_update rises.
- An update is ignored while calibration runs and for 5 lclk periods after
  cal_busy falls, while the last coefficients are still written.

4. Characteristics
==================

Corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and
ff_cold (1.32 V, -20 C), the reference fixed at 0.5 V. Stage 1's MDAC is
drawn (Section 6); every other block is simulated from its schematic.

- "Extracted" figures simulate stage 1's layout, extracted by Magic with
  capacitance only, with the other blocks from their schematics. They come
  from ``signoff run signoff/bripipe.toml`` in the CI run of 2026-12-21 on a
  clean clone of commit 89b7545 ("CI run", SIGNOFF OPEN, every spec item
  passed but the one on signoff/pending, the planted faults caught), as do
  the figures of the blocks that are not drawn, the comparator and stages 2
  to 6, and those of the model, the logic and its flow. The CI run of commit
  4f386c0 the same day gave the same figures, and is the source of the table
  in Section 4.2 and of the settling and spectrum plots.
- "Schematic" figures of stage 1 come from ``signoff sim
  signoff/bripipe.toml BENCH --corner CORNER`` of mdac1_settle, mdac1_loop
  (which then also broke the booster loops) and mdac1_cmfb at each corner,
  run on 2026-12-20 on the tree of commit 55bd5ed with stage 1 from its
  schematic ("loop runs").

Each figure is the worst over the corners that its row names, and the corner
is given. Every row at every corner and in each mismatch sample is listed in
Section 4.2.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Schematic
     - Extracted
     - Run
   * - Resolution
     -
     - 8 bits
     -
     - 8 bits
     - CI run, static and calibrate
   * - Conversion rate
     -
     - 20 MS/s
     -
     - 20 MS/s
     - CI run, static and calibrate
   * - Latency
     - sample to code
     -
     -
     - 5 periods
     - CI run, static (each code read 5 periods after its sample)
   * - Largest code error, raw
     - 16 DC inputs at code centres, endpoint fit, reset coefficients on the
       same decisions
     - 4 LSB
     -
     - 0 LSB (every corner)
     - CI run, static
   * - Largest code error, raw, mismatch
     - tt, 3 samples
     - 4 LSB
     -
     - 0.87 LSB (samples 1 and 3)
     - CI run, static
   * - Largest code error, calibrated
     - tt
     - 1 LSB
     -
     - 0.6 LSB
     - CI run, calibrate
   * - Largest code error, calibrated
     - every corner
     - 2 LSB
     -
     - 0.6 LSB (tt, ss_hot, ss_cold; 0 at ff_cold)
     - CI run, calibrate
   * - Largest code error, calibrated, mismatch
     - tt, 3 samples
     - 1 LSB
     -
     - 1.0 LSB (sample 1)
     - CI run, calibrate
   * - Calibrated full-scale gain error
     - end codes against 8 and 248
     - +-3 % (own row)
     -
     - -0.42 % (tt, ss_hot, ss_cold; 0 at ff_cold); -1.25 % in sample 1
     - CI run, calibrate
   * - Code change under supply ripple
     - 50 mVpp, 3.1 MHz square on vdda, coefficients loaded through the chain
     - 1 LSB
     -
     - 0 LSB (every corner)
     - CI run, static
   * - Model SNDR after calibration
     - 9.956 MHz at 0.98 of full scale, 4096 points
     - 46 dB (stretch 48)
     -
     - 48.80 dB (ss_cold); 48.88 (tt), 49.01 (ss_hot), 48.87 dB (ff_cold)
     - CI run, model (model, from block runs with stage 1 extracted)
   * - Model against transistor codes
     - 16 DC inputs, same loaded coefficients
     - 1 LSB
     -
     - 1 LSB (ss_cold); 0 at tt, ss_hot and ff_cold
     - CI run, static
   * - Logic bench
     - failed checks
     - 0
     -
     - 0
     - CI run, logic (RTL around the model)
   * - Outputs unknown after reset
     -
     - 0
     -
     - 0
     - CI run, logic (RTL)
   * - Logic layout: violations, setup and hold slack
     - slow and fast corners, 5 % derate
     - 0, >= 0 ns, >= 0 ns
     -
     - 0, 1.777 ns, 0.135 ns
     - CI run, flow (Section 9)
   * - Analog and clock power
     - tt, 20 MS/s
     - 12 mW
     -
     - 1.34 mW
     - CI run, static
   * - Power at the other corners
     - 20 MS/s
     -
     -
     - 1.10 (ss_cold) to 1.57 mW (ff_cold)
     - CI run, static
   * - Common-mode error at cal_start
     - stage-1 output, 1 ns before the calibration starts
     -
     -
     - 28.3 mV (tt, mismatch sample 2); 14.4 mV (ss_cold)
     - CI run, calibrate
   * - Stage-1 settling error
     - 22 ns into amplify, worst of +-0.475 and +-0.15 V after the opposite decision
     - 0.2 %
     - 0.013 % (ss_cold)
     - 0.034 % (ff_cold)
     - loop runs; CI run, mdac1_settle
   * - Stage-1 settling tail
     - 70 ns into a 500 ns amplify phase, from its final value
     - 0.02 %
     - 0.00003 % (ss_cold)
     - 0.0049 % (ss_hot)
     - loop runs; CI run, mdac1_settle
   * - Stage-1 phase margin
     - with the sampling load, zero and full-scale residue
     - 60 deg (stretch 75)
     - 75.7 deg (ss_cold, zero residue; ff_cold, full residue)
     - 74.8 deg (ss_cold, zero residue)
     - loop runs; CI run, mdac1_loop
   * - Stage-1 DC loop gain
     - zero residue
     -
     - 56.7 dB (tt)
     - 49.0 to 49.9 dB (every corner)
     - loop runs; CI run, mdac1_loop
   * - Common-mode phase margin
     - with the sampling load, zero and full-scale residue
     - 60 deg
     - 95.4 deg (ss_cold)
     - 95.1 deg (ss_cold)
     - loop runs; CI run, mdac1_loop
   * - Output common mode after a rail start
     - 1 us, from either rail
     - 20 mV
     - 8.5 mV (ss_cold)
     - 9.5 mV (ss_cold)
     - loop runs; CI run, mdac1_cmfb
   * - Comparator threshold error
     - mean +- 3 sigma, 30 mismatch samples, input held near each threshold
     - +-70 mV
     - -50.3 to +38.6 mV (low threshold, ss_cold); high threshold -27.3 (ss_cold) to +28.0 mV (ss_hot)
     -
     - CI run, comparator
   * - Comparator decision delay
     - lat to output, tt
     -
     - 0.42 ns (mean of the 30 samples)
     -
     - CI run, comparator

Right after a full-scale sample on the far side of its threshold, the high
comparator's threshold lies higher, which the threshold figures above do not
include.

The extracted stage 1 settles to 0.034 % where its schematic settles to
0.013 %, and its DC loop gain is 7 dB lower; the lower gain is not explained
yet and stands in signoff/pending as extracted_loop_gain. Its differential
loop keeps 74.8 degrees at ss_cold, 0.2 degrees short of the stretch, which
gates nothing (phase_margin_stretch_extracted in signoff/pending).

The static codes of the 16 inputs at tt are plotted below, less their ideal
codes: raw, with the loaded coefficients, and from the model with the same
coefficients (make convert by hand on the tree of commit 4f386c0, stage 1 from
its schematic, 2026-12-21). The raw codes are exact, and the loaded set moves
ten codes up by one. Stage 1's residue in mdac1_settle at ff_cold follows
(CI run, extracted).

.. image:: static_transfer.png
   :width: 480px

.. image:: settling.png
   :width: 480px

4.1 Loop stability
------------------

Every feedback loop of each OTA is broken in its own MDAC in the amplify phase,
with the next stage (or the flash) as its load: the differential loop at the
feedback switches, the common-mode loop at the CMFB, and each booster loop
between the booster output and its cascode gate. Each is measured at zero
residue and at a full-scale residue of about +0.55 V (D = +1, input
+0.525 V), which puts the outputs beyond vcm +- 0.25 V. The project asks 60
degrees of every loop. The smallest margin of each loop over both residues and
the four corners is listed below, with its corner. Stage 1 is given from its
schematic (loop runs) and from its extracted layout (CI run); stages 2 to 6
are not drawn, and their figures come from the CI run.

.. list-table::
   :header-rows: 1

   * - Stage
     - Load
     - Differential
     - Common mode
     - Boosters
     - Run
   * - 1, schematic
     - stage-2 MDAC and comparator inputs
     - 75.7 deg (ss_cold)
     - 95.4 deg (ss_cold)
     - 70.1 deg (ff_cold)
     - loop runs, mdac1_loop
   * - 1, extracted
     - stage-2 MDAC and comparator inputs
     - 74.8 deg (ss_cold)
     - 95.1 deg (ss_cold)
     - no figure: mdac1_booster names the schematic's cascode devices, which
       the extracted netlist splits into fingers (signoff/pending)
     - CI run, mdac1_loop
   * - 2
     - stage-3 MDAC and two comparators
     - 76.3 deg (ss_cold)
     - 93.4 deg (ff_cold)
     - 72.3 deg (ss_cold)
     - CI run, stage2_loop
   * - 3 to 5
     - next MDAC and two comparators
     - 78.9 deg (ff_cold)
     - 92.0 deg (ff_cold)
     - 66.6 deg (ff_cold)
     - CI run, stage3_loop
   * - 6
     - flash
     - 79.5 deg (ss_cold)
     - 92.0 deg (ff_cold)
     - 66.7 deg (ff_cold)
     - CI run, stage6_loop

The booster mirrors run at L = 1 um. At L = 2 um their pole lay near the 70
to 100 MHz crossover of the booster loops, and the loop benches, run before
the change, gave 62.2 to 63.9 degrees for the stage-1 boosters, 59.7 degrees
for the stage-3 boosters at tt and 73.0 degrees for stage 1's differential
loop at ss_cold. Settling gained as well. mdac1_settle gave 0.067 % at ss_hot
and 0.025 % at ss_cold with the long mirrors, against 0.005 % and 0.013 % now
(same deck, schematic, runs of 2026-12-20). The OTA gain at full swing fell by
0.4 dB to 57.6 dB at ss_hot (make ota-gain, schematic, same day).

4.2 Every row at every corner
-----------------------------

The table below gives each row's figure at each corner and in each mismatch
sample at tt, as the CI run printed them (rows named as in
signoff/bripipe.limits.toml and signoff/bripipe.toml). A statistic over 30
samples is given as mean - 3 sigma to mean + 3 sigma, and the 30 comparator
samples of each corner are not listed one by one.

.. include:: results_by_corner.rst

5. Timing
=========

Odd stages and the flash sample on p1 and amplify on p2; even stages do the
reverse. The events of one period at the typical corner are listed below.

.. list-table::
   :header-rows: 1

   * - Event
     - Time in the 50 ns period
   * - p1 high (stage 1 samples)
     - 0 to 24.5 ns
   * - p1e falls (top plates open)
     - about 0.3 ns before p1 falls
   * - p2 high (stage 1 amplifies)
     - 25.0 to 49.5 ns
   * - lat1 rises (odd comparators decide)
     - 0.60 ns after p2 rises (0.75 ns at ss_cold, 0.92 ns at ss_hot,
       0.42 ns at ff_cold; clockgen bench by hand, schematic, with the latch
       delay line at 0.3 um; the same bench put the present 0.4 um line
       within 0.01 ns of these at the four corners, as Blocks at crossed
       corners, section 3, records)
   * - settling figure taken
     - 22 ns after p2 rises

Odd-stage and flash decisions are registered on the rising edge of lclk and
even-stage decisions on the falling edge, half a period after their latch.

6. Layout of stage 1's MDAC
===========================

.. image:: mdac1_layout.png
   :width: 320px

Stage 1's MDAC (cell mdac1: OTA, CMFB, switches with their drivers and the
capacitor array) is drawn by layout/mdac1.tcl, which places the kit's own
device generators in Magic; `make layout` writes build/layout/mdac1.gds and
`make layout-png` the picture above. The cell measures 104.4 x 165.0 um
(bounding box of the GDS built in the CI run).

- The 16 capacitor units of cap_cmim sit in four rows inside a ring of 20
  dummies whose plates are tied to vss. Each side's Cf, Cs_a and Cs_b are
  interleaved about the centre of the array, so that each group's centroid
  is the centre. The summing nodes leave the array through its middle gap.
- The OTA's input pair is cross-coupled over two rows, and the floor plan is
  mirror-symmetric about the array's middle, with the right-hand device of
  each matched pair drawn mirrored.
- The switches sit between the array and the OTA, with the resets and the
  output short in the middle of their rows. The drivers of each side's DAC
  gates form a block on that side of the OTA, inside a guard ring.
- Wiring runs on Metal3 to Metal5 tracks above each row of transistors, with
  the capacitor array on Metal4, Metal5 and TopMetal1.

signoff/mdac1.toml checks the layout with the kit's DRC and with LVS against
spice/mdac1.spice, extracts its capacitance with Magic (no resistance or
inductance), and judges the phase-margin row on the extracted netlist at the
four corners. A planted fault, one Cf unit joined to the Cs bottom-plate bus
(tests/faults/mdac1_cf_unit_on_cs_bus.patch), must make LVS fail. In
signoff/bripipe.toml mdac1 has its layout key, so every stage-1 row and both
whole-converter benches simulate the extracted netlist.

7. Production test
==================

A tester reaches the converter through cal_start, force1 and the scan chain
of Section 3.1, while it drives the analog input with its own DC levels and
reads code[7:0]. The clock runs throughout, and at least 1 us of running clock
must pass after power-up or reset before the first step.

1. Calibrate. Raise cal_start for one period. cal_busy rises and then falls
   36 periods later. Wait 5 more periods before reading codes or using the
   chain.
2. Read back every coefficient. With scan_en low, give one scan_clk edge to
   capture the registers. Then, with scan_en high, read scan_out (chain bit
   0) and give a scan_clk edge, 95 times. Bit i of the image is the value read
   before the i-th edge, counted from 0.
3. Load coefficients. With scan_en high, shift the 95-bit image in, bit 0
   first. Hold scan_en and scan_clk low, raise scan_update for at least 4
   periods, then lower it. A second read-back shows the loaded image.
4. Force stage 1. Load the control register (bits 1:0 of the image, with the
   coefficients read back in step 2 around them) with one of the three
   values below, raise force1 and apply a DC level. From the third period
   after force1 rises, stage 1 amplifies every sample with the forced
   decision, and the logic corrects the code with the same decision. Read
   the codes, then repeat for the other values. force1 is ignored while
   calibration runs.

.. list-table::
   :header-rows: 1

   * - Value
     - force_hi, force_lo
     - DC levels for which the residue stays in range
   * - -1
     - 0, 0
     - -7Vref/8 to -Vref/8 (differential, -437.5 to -62.5 mV)
   * - 0
     - 0, 1
     - -3Vref/8 to +3Vref/8
   * - +1
     - 1, 1
     - +Vref/8 to +7Vref/8

The ranges keep stage 1's residue within +-7Vref/8, inside the range of the
stages behind it. The combination force_hi = 1 with force_lo = 0 is not
allowed. With a forced value, a level on the far side of a comparator
threshold still converts, since the stages behind stage 1 convert any residue
within +-Vref. The codes of one level under different values agree only up to
rounding, because the weights are held to a quarter LSB and the stages behind
stage 1 quantise a residue that moves with the value. They can differ by one
code in a good part, and only a larger difference measures an error in the
DAC step or in the weight of that segment of stage 1.

8. Real-number model
====================

model/bripipe_model.sv models the analog pipeline for the chip's simulations,
and the logic of rtl/ runs around it unchanged, calibration included. Inputs
and residues are in units of vref. Stage k takes its input x, decides and
forms its residue as

    lo = x > t_lo,k        hi = x > t_hi,k
    r  = G_k (x + n_k) + O_k + S_lo,k (1 - lo) - S_hi,k hi

where n_k is a Gaussian of the stage's sampled-noise rms from a seeded
generator, and the residue is clipped at +-1.2. The flash compares the
residue of stage 6 with t_i + (d - 1.5) S_d while the dither is enabled, d
being the dither state. The calibration switches of stages 1 to 3 act as in
the circuit: cal_en replaces the input by zero or, with inj_pos or inj_neg, by
+-S_lo,k / 2G_k, and force_en replaces the decisions in the residue, not in
dec.

The parameters come from transistor-level block runs at the corner that the
bench runs at (benches/blocks.tcl). Each of stages 1 to 4 is run with its
clock generator, bias cell and next stage for eight periods, two to start and
six with chosen inputs and decisions, and G, O, S_lo and S_hi are fitted to
the six residues by least squares. Stages 5 and 6 take stage 4's values.
Both comparators of a stage and the three flash comparators are searched by
bisection to 2 mV, the flash at each dither state. The noise is an estimate
from .noise, since ngspice has no periodic noise analysis: the charge that the
sampling network holds when the top plates open, plus the amplifier's output
noise in the amplify phase referred back through G, integrated from 10 kHz to
100 GHz. Stage 1 is the extracted cell under signoff. The block runs of one
corner take about 3.5 CPU minutes.

The parameters of the typical corner are listed below (make model, stage 1
from its schematic, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Stage
     - G
     - S_lo
     - S_hi
     - O
     - t_lo
     - t_hi
     - noise (rms)
   * - 1
     - 1.9969
     - 0.9985
     - 0.9985
     - 0.0000
     - -0.244
     - 0.248
     - 0.00048 (0.24 mV)
   * - 2
     - 1.9970
     - 0.9985
     - 0.9985
     - 0.0000
     - -0.244
     - 0.248
     - 0.00064
   * - 3
     - 1.9958
     - 0.9983
     - 0.9982
     - 0.0000
     - -0.244
     - 0.248
     - 0.00083
   * - 4 to 6
     - 1.9961
     - 0.9982
     - 0.9982
     - 0.0000
     - -0.244
     - 0.248
     - 0.00083

The flash thresholds are -0.520, +0.004 and +0.528 with a dither step of
0.125.

The model bench (``signoff run``, bench model) runs the block runs, then the
model with calibration first and a coherent tone of 2039 cycles in 4096
samples (9.956 MHz at 20 MS/s) at 0.98 of full scale, and prints the SNDR from
a fit of the tone at its known frequency. `make model` runs it at the typical
corner in about two minutes. The static bench runs the same block runs beside
its transient and converts its 16 inputs in the model with the coefficients
that it loads through the chain, and the largest difference between the
model's codes and the transistors' is the model-agreement row. In a mismatch
sample the block runs would take the sample's seed but instantiate other
devices than the whole converter, so they would draw a mismatch of their own,
and the model and the transistors of one sample would not share a draw. The
agreement row is therefore judged at the four corners only. A mismatch sample
of the static bench converts its 16 inputs once, clean, for the raw-code row,
without the ripple pass, the block runs and the model.

.. image:: model_spectrum.png
   :width: 480px

8.1 Mismatch draws
------------------

Three transistor samples cannot show yield, so `make model-yield` runs the
model with calibration over 200 seeded mismatch draws. The spreads come from
the block runs at the typical corner repeated with the PDK's mismatch models
under eight seeds (stage 1 from its schematic). Each draw adds to the nominal
parameters an independent Gaussian of each value's spread (gain, steps,
offset and both thresholds of each stage, and the flash thresholds), and
keeps the nominal noise. Each draw gives the SNDR of the tone above and the
largest calibrated code error of the 16 DC inputs after an endpoint fit.

The results of the run of 2026-12-21 on commit 4f386c0 (model, spreads from
schematic block runs) are given below, failures included.

.. list-table::
   :header-rows: 1

   * - Figure, 200 draws
     - Limit
     - Median
     - 1 % or 99 %
     - Worst
     - Draws outside the limit
   * - SNDR after calibration
     - 46 dB
     - 47.26 dB
     - 45.77 dB (1 %)
     - 45.52 dB
     - 4 (2 %)
   * - Calibrated code error, 16 DC inputs
     - 1 LSB at tt
     - 0.80 LSB
     - 1.60 LSB (99 %)
     - 1.73 LSB
     - 43 (21.5 %)

The spreads found, in units of vref (rms over the eight seeds), were about
0.001 to 0.0025 for the gains and steps of every stage, 0.008 to 0.011 for
the offsets, 0.015 to 0.022 for the comparator thresholds and 0.013 to 0.022
for the flash thresholds. The model gives 48.9 dB with no mismatch, so the
mismatch costs about 1.6 dB at the median. The calibrated codes of a fifth of
the draws lie more than 1 LSB from their places, against the specification's
1 LSB for calibrated codes in mismatch at tt, which the three transistor
samples of CI meet (1.0 LSB worst). The draws are independent Gaussians, so
they leave out correlations between parameters, and eight seeds give each
spread to about a quarter of its value.

9. Logic layout
===============

The logic ``bripipe_logic`` is placed and routed by the stock OpenROAD flow of
the ihp-sg13g2 platform (flow/, `make flow`), from synthesis through detailed
routing. The die is 380 x 380 um with the core 20 um inside it, and the 316
flip-flops and about 2,450 other cells fill 36 % of the core after timing
repair. The flow repairs setup and hold at the slow and fast corners of the
cell library, and the finished layout is then timed at each corner on its
own, with the flow's extracted parasitics and a derate of 0.95 early and 1.05
late.

The constraints are listed below.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - lclk
     - 50 ns (20 MHz), both edges used
   * - scan_clk
     - 5 ns (200 MHz), the fastest tester rate
   * - lclk and scan_clk
     - asynchronous, no path between them is timed
   * - Input and output delays
     - 30 % of the port's clock period (15 ns on lclk, 1.5 ns on scan_clk)
   * - dec of odd stages and flash
     - counted from the falling edge of lclk
   * - Clock uncertainty
     - 0.2 ns setup, 0.05 ns hold

The results of the CI run (Section 4) are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Worst path
   * - Routing and antenna violations
     - 0
     - 0
     -
   * - Setup slack, slow and fast corners
     - >= 0 ns
     - 1.777 ns
     - slow corner, scan_en into the chain
   * - Hold slack, slow and fast corners
     - >= 0 ns
     - 0.135 ns
     - fast corner, chain shift

The flow took 11.2 minutes in the CI run (13.5 in that of commit 4f386c0),
on two cores beside the whole-converter runs, and about 5 minutes alone.

10. Planted faults
==================

Each planted fault is a patch that signoff applies to a copy of the project,
and the check named must then fail where it passes without the patch.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Must fail
   * - tests/faults/cmfb_refresh_swap.patch
     - stage 1's CMFB refresh switches take vcm and vbn the wrong way round
     - cm_startup (mdac1_cmfb)
   * - tests/faults/mdac4_cs_a_half_unit.patch
     - the Cs_a units of the stage-4 to 6 MDAC drawn at half their length
     - model_sndr (the model, through stage 4's block run)
   * - tests/faults/logic_forced_decision_early.patch
     - the forced decision reaches the correction one period before stage 1's
       controls
     - logic_bench
   * - tests/faults/mdac1_cf_unit_on_cs_bus.patch (signoff/mdac1.toml)
     - one Cf unit of the drawn array joined to the Cs bottom-plate bus
     - lvs

In the CI run of commit 4f386c0 the two new faults were not taken as caught. The patched logic
printed each failed check as an error line, which voids a run, so the bench
gave no figure, and the patched stage-4 MDAC stopped the block run at ss_cold
and ff_cold, so the model gave none there (at tt and ss_hot it gave 28.25 and
27.65 dB). The logic bench now prints its misses as such, and stage 4's transfer
fits the decisions that its comparators made and runs at reltol 2e-3. In
``signoff run signoff/bripipe.toml --only faults`` on a clean clone of commit
c1b83f7 (2026-12-21, stopped before its clean reruns of the stage-1 benches
had ended), the patched logic gave 40 failures and the patched model 28.25
(tt), 27.65 (ss_hot), 27.57 (ss_cold) and 28.25 dB (ff_cold). In the CI run
all three faults of signoff/bripipe.toml were caught.
