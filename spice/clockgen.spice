* ------------------------------------------------------------------------------
* clockgen.spice  two-phase non-overlapping clocks, early and latch phases
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* gates
* ------------------------------------------------------------------------------

.subckt ck_inv a y vdd vss nwidth=0.5u pwidth=1u nlength=0.13u plength=0.13u
xmn y a vss vss sg13_lv_nmos w={nwidth} l={nlength} ng=1   $ sized per instance
xmp y a vdd vdd sg13_lv_pmos w={pwidth} l={plength} ng=1   $ sized per instance
.ends ck_inv

* Input a sits next to the output in both stacks, so the late input of a pair
* sets the edge through the same device position in every branch.
.subckt ck_nand2 a b y vdd vss nwidth=1u pwidth=1u
xmna y a mid vss sg13_lv_nmos w={nwidth} l=0.13u ng=1     $ sized per instance
xmnb mid b vss vss sg13_lv_nmos w={nwidth} l=0.13u ng=1    $ sized per instance
xmpa y a vdd vdd sg13_lv_pmos w={pwidth} l=0.13u ng=1      $ sized per instance
xmpb y b vdd vdd sg13_lv_pmos w={pwidth} l=0.13u ng=1      $ sized per instance
.ends ck_nand2

.subckt ck_nor2 a b y vdd vss nwidth=0.5u pwidth=2u
xmna y a vss vss sg13_lv_nmos w={nwidth} l=0.13u ng=1      $ sized per instance
xmnb y b vss vss sg13_lv_nmos w={nwidth} l=0.13u ng=1      $ sized per instance
xmpa y a mid vdd sg13_lv_pmos w={pwidth} l=0.13u ng=1      $ sized per instance
xmpb mid b vdd vdd sg13_lv_pmos w={pwidth} l=0.13u ng=1    $ sized per instance
.ends ck_nor2

* ------------------------------------------------------------------------------
* one phase: steering, early and late edges, drivers
* ------------------------------------------------------------------------------
* sel low and the other phase low start the phase. phase_b falls at the start
* and rises at the end; late_b follows it through the lead delay line, and
* latch_b follows late_b through the latch delay line.

.subckt ck_phase sel other vdd vss ph phe lat phe_x
xfb1  other fb_b   vdd vss ck_inv   nwidth=0.3u pwidth=0.3u nlength=0.4u plength=0.2u   $ non-overlap delay, long L
xfb2  fb_b  fb     vdd vss ck_inv   nwidth=0.3u pwidth=0.3u nlength=0.4u plength=0.2u   $ non-overlap delay, long L
xsteer fb sel start vdd vss ck_nor2 nwidth=0.5u pwidth=2u                     $ PMOS stack 4x for equal edges
xab   start phase_b vdd vss ck_inv  nwidth=1u   pwidth=2u                     $ drives four gates
xdl1  phase_b dl_b  vdd vss ck_inv  nwidth=0.3u pwidth=0.3u nlength=0.55u plength=0.28u $ 0.3 ns lead line, long L
xdl2  dl_b  late_b  vdd vss ck_inv  nwidth=0.3u pwidth=0.3u nlength=0.55u plength=0.28u $ 0.3 ns lead line, long L

* The latch clock waits one more delay line after late_b. Plates that go to
* refn do so through NMOS gated by the phase, which turn on only near the top
* of its edge at ss_cold; a latch clock 0.2 ns behind the phase resolved the
* partly formed difference there, wrongly for inputs far from threshold.
* The line is 0.4 um wide. A stop of the whole converter at ff_cold was first
* put down to the 0.3 um width; it came from the receiver's first inverter
* (doc/failures/converter_clock_receiver_nan.md), and 0.4 um was kept.
xll1  late_b ll_b   vdd vss ck_inv  nwidth=0.4u pwidth=0.4u nlength=0.8u plength=0.4u   $ latch delay line, long L, 0.4 um wide
xll2  ll_b  latch_b vdd vss ck_inv  nwidth=0.4u pwidth=0.4u nlength=0.8u plength=0.4u   $ as xll1

* late phase
xnl   late_b phase_b ph_n vdd vss ck_nand2 nwidth=1u pwidth=1u                $ drives the predriver only
xpl   ph_n  ph_x   vdd vss ck_inv   nwidth=1u   pwidth=2u                     $ fan-out 4 to the driver
xdl   ph_x  ph     vdd vss ck_inv   nwidth=4u   pwidth=8u                     $ 250 fF in about 0.2 ns

* early phase, b tied high to match the late NAND
xne   phase_b vdd phe_n vdd vss ck_nand2 nwidth=1u pwidth=1u                  $ same as the late NAND
xpe   phe_n phe_x  vdd vss ck_inv   nwidth=1u   pwidth=2u                     $ fan-out 4 to the driver
xde   phe_x phe    vdd vss ck_inv   nwidth=4u   pwidth=8u                     $ 250 fF in about 0.2 ns

* latch clock of the other stage group
xnt   latch_b phase_b lat_n vdd vss ck_nor2 nwidth=0.5u pwidth=1u             $ weak rise adds to the latch delay
xpt   lat_n lat_x  vdd vss ck_inv   nwidth=0.5u pwidth=1u                     $ fan-out 6, slows the latch edge
xdt   lat_x lat    vdd vss ck_inv   nwidth=2.5u pwidth=5u                     $ 150 fF in about 0.2 ns
.ends ck_phase

* ------------------------------------------------------------------------------
* clockgen
* ------------------------------------------------------------------------------

.subckt clockgen vddc vss clk p1 p1e p2 p2e lat1 lat2 lclk

* receiver
xrx1  clk   clk_b  vddc vss ck_inv  nwidth=0.5u pwidth=1u                     $ small load on the 50 ohm line
xrx2  clk_b ck     vddc vss ck_inv  nwidth=1u   pwidth=2u                     $ drives one NOR and one inverter
xrx3  ck    ck_b   vddc vss ck_inv  nwidth=1u   pwidth=2u                     $ drives one NOR

* phases, each held off by the other
xph1  ck_b  p2  vddc vss p1 p1e lat2 p1e_x ck_phase
xph2  ck    p1  vddc vss p2 p2e lat1 p2e_x ck_phase

* logic clock, from the early-phase predriver of p1
xlc   p1e_x lclk  vddc vss ck_inv nwidth=0.5u pwidth=1u                    $ one bridge and 20 fF
.ends clockgen
