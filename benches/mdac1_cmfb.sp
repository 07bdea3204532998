* mdac1_cmfb  stage-1 common-mode start-up from either rail
* ------------------------------------------------------------------------------
* mdac1_cmfb.sp  stage-1 output common mode after a start at a rail
* ------------------------------------------------------------------------------
* One run with the clocks running and full-scale residues of alternating
* sign. With high_start = 1 it starts with both outputs at vdda and the CMFB
* control node at vss, with 0 the other way round; both are self-consistent
* railed states. benches/mdac1_cmfb.tcl runs both starts side by side and
* takes the worse. The first sampling phase is 1 ns longer, so 1 us falls at
* the end of an amplify phase, where the common mode is also sampled every
* period. The waveform is resampled every 0.5 ns, so index 2000 is 1 us.

* reltol is relaxed to 1e-3 and the step limit raised to 0.5 ns, which moves
* the figure by less than 0.1 mV and cuts the run time to a third.
.option reltol=1e-3

.param high_start = 1

* ------------------------------------------------------------------------------
* supplies, bias and references
* ------------------------------------------------------------------------------
vsa   vdda 0 {vdd}
vsc   vddc 0 {vddc}
iref  vdda ibias 10u
xbias vdda 0 ibias vbp vbpc vbnc vbn vcmi vrst bias

vrp   refps 0 {0.55+vref/2}
rrp   refps refpl 10
lrp   refpl refp 1n
vrn   refns 0 {0.55-vref/2}
rrn   refns refnl 10
lrn   refnl refn 1n
xcref refp refn cap_cmim w=81.6u l=81.6u
vcms  vcms 0 0.55
rcm   vcms vcml 10
lcm   vcml vcm 1n
xccm  vcm 0 cap_cmim w=57.7u l=57.7u

* ------------------------------------------------------------------------------
* phases, decisions and input
* ------------------------------------------------------------------------------
vp1 p1s 0 pwl(
+ 0 {vddc}  25.5n {vddc}  25.6n 0  51n 0  51.1n {vddc}  75.5n {vddc}
+ 75.6n 0  101n 0  101.1n {vddc}  125.5n {vddc}  125.6n 0  151n 0
+ 151.1n {vddc}  175.5n {vddc}  175.6n 0  201n 0  201.1n {vddc}  225.5n {vddc}
+ 225.6n 0  251n 0  251.1n {vddc}  275.5n {vddc}  275.6n 0  301n 0
+ 301.1n {vddc}  325.5n {vddc}  325.6n 0  351n 0  351.1n {vddc}  375.5n {vddc}
+ 375.6n 0  401n 0  401.1n {vddc}  425.5n {vddc}  425.6n 0  451n 0
+ 451.1n {vddc}  475.5n {vddc}  475.6n 0  501n 0  501.1n {vddc}  525.5n {vddc}
+ 525.6n 0  551n 0  551.1n {vddc}  575.5n {vddc}  575.6n 0  601n 0
+ 601.1n {vddc}  625.5n {vddc}  625.6n 0  651n 0  651.1n {vddc}  675.5n {vddc}
+ 675.6n 0  701n 0  701.1n {vddc}  725.5n {vddc}  725.6n 0  751n 0
+ 751.1n {vddc}  775.5n {vddc}  775.6n 0  801n 0  801.1n {vddc}  825.5n {vddc}
+ 825.6n 0  851n 0  851.1n {vddc}  875.5n {vddc}  875.6n 0  901n 0
+ 901.1n {vddc}  925.5n {vddc}  925.6n 0  951n 0  951.1n {vddc}  975.5n {vddc}
+ 975.6n 0  1001n 0  1001.1n {vddc}  1025.5n {vddc}  1025.6n 0
+ )
vp1e p1es 0 pwl(
+ 0 {vddc}  25.2n {vddc}  25.3n 0  51n 0  51.1n {vddc}  75.2n {vddc}
+ 75.3n 0  101n 0  101.1n {vddc}  125.2n {vddc}  125.3n 0  151n 0
+ 151.1n {vddc}  175.2n {vddc}  175.3n 0  201n 0  201.1n {vddc}  225.2n {vddc}
+ 225.3n 0  251n 0  251.1n {vddc}  275.2n {vddc}  275.3n 0  301n 0
+ 301.1n {vddc}  325.2n {vddc}  325.3n 0  351n 0  351.1n {vddc}  375.2n {vddc}
+ 375.3n 0  401n 0  401.1n {vddc}  425.2n {vddc}  425.3n 0  451n 0
+ 451.1n {vddc}  475.2n {vddc}  475.3n 0  501n 0  501.1n {vddc}  525.2n {vddc}
+ 525.3n 0  551n 0  551.1n {vddc}  575.2n {vddc}  575.3n 0  601n 0
+ 601.1n {vddc}  625.2n {vddc}  625.3n 0  651n 0  651.1n {vddc}  675.2n {vddc}
+ 675.3n 0  701n 0  701.1n {vddc}  725.2n {vddc}  725.3n 0  751n 0
+ 751.1n {vddc}  775.2n {vddc}  775.3n 0  801n 0  801.1n {vddc}  825.2n {vddc}
+ 825.3n 0  851n 0  851.1n {vddc}  875.2n {vddc}  875.3n 0  901n 0
+ 901.1n {vddc}  925.2n {vddc}  925.3n 0  951n 0  951.1n {vddc}  975.2n {vddc}
+ 975.3n 0  1001n 0  1001.1n {vddc}  1025.2n {vddc}  1025.3n 0
+ )
vp2 p2s 0 pwl(
+ 0 0  26n 0  26.1n {vddc}  50.5n {vddc}  50.6n 0  76n 0
+ 76.1n {vddc}  100.5n {vddc}  100.6n 0  126n 0  126.1n {vddc}  150.5n {vddc}
+ 150.6n 0  176n 0  176.1n {vddc}  200.5n {vddc}  200.6n 0  226n 0
+ 226.1n {vddc}  250.5n {vddc}  250.6n 0  276n 0  276.1n {vddc}  300.5n {vddc}
+ 300.6n 0  326n 0  326.1n {vddc}  350.5n {vddc}  350.6n 0  376n 0
+ 376.1n {vddc}  400.5n {vddc}  400.6n 0  426n 0  426.1n {vddc}  450.5n {vddc}
+ 450.6n 0  476n 0  476.1n {vddc}  500.5n {vddc}  500.6n 0  526n 0
+ 526.1n {vddc}  550.5n {vddc}  550.6n 0  576n 0  576.1n {vddc}  600.5n {vddc}
+ 600.6n 0  626n 0  626.1n {vddc}  650.5n {vddc}  650.6n 0  676n 0
+ 676.1n {vddc}  700.5n {vddc}  700.6n 0  726n 0  726.1n {vddc}  750.5n {vddc}
+ 750.6n 0  776n 0  776.1n {vddc}  800.5n {vddc}  800.6n 0  826n 0
+ 826.1n {vddc}  850.5n {vddc}  850.6n 0  876n 0  876.1n {vddc}  900.5n {vddc}
+ 900.6n 0  926n 0  926.1n {vddc}  950.5n {vddc}  950.6n 0  976n 0
+ 976.1n {vddc}  1000.5n {vddc}  1000.6n 0  1026n 0  1026.1n {vddc}  1050.5n {vddc}
+ 1050.6n 0
+ )
vp2e p2es 0 pwl(
+ 0 0  26n 0  26.1n {vddc}  50.2n {vddc}  50.3n 0  76n 0
+ 76.1n {vddc}  100.2n {vddc}  100.3n 0  126n 0  126.1n {vddc}  150.2n {vddc}
+ 150.3n 0  176n 0  176.1n {vddc}  200.2n {vddc}  200.3n 0  226n 0
+ 226.1n {vddc}  250.2n {vddc}  250.3n 0  276n 0  276.1n {vddc}  300.2n {vddc}
+ 300.3n 0  326n 0  326.1n {vddc}  350.2n {vddc}  350.3n 0  376n 0
+ 376.1n {vddc}  400.2n {vddc}  400.3n 0  426n 0  426.1n {vddc}  450.2n {vddc}
+ 450.3n 0  476n 0  476.1n {vddc}  500.2n {vddc}  500.3n 0  526n 0
+ 526.1n {vddc}  550.2n {vddc}  550.3n 0  576n 0  576.1n {vddc}  600.2n {vddc}
+ 600.3n 0  626n 0  626.1n {vddc}  650.2n {vddc}  650.3n 0  676n 0
+ 676.1n {vddc}  700.2n {vddc}  700.3n 0  726n 0  726.1n {vddc}  750.2n {vddc}
+ 750.3n 0  776n 0  776.1n {vddc}  800.2n {vddc}  800.3n 0  826n 0
+ 826.1n {vddc}  850.2n {vddc}  850.3n 0  876n 0  876.1n {vddc}  900.2n {vddc}
+ 900.3n 0  926n 0  926.1n {vddc}  950.2n {vddc}  950.3n 0  976n 0
+ 976.1n {vddc}  1000.2n {vddc}  1000.3n 0  1026n 0  1026.1n {vddc}  1050.2n {vddc}
+ 1050.3n 0
+ )
vp1b p1bs 0 pwl(
+ 0 0  25.5n 0  25.6n {vddc}  51n {vddc}  51.1n 0  75.5n 0
+ 75.6n {vddc}  101n {vddc}  101.1n 0  125.5n 0  125.6n {vddc}  151n {vddc}
+ 151.1n 0  175.5n 0  175.6n {vddc}  201n {vddc}  201.1n 0  225.5n 0
+ 225.6n {vddc}  251n {vddc}  251.1n 0  275.5n 0  275.6n {vddc}  301n {vddc}
+ 301.1n 0  325.5n 0  325.6n {vddc}  351n {vddc}  351.1n 0  375.5n 0
+ 375.6n {vddc}  401n {vddc}  401.1n 0  425.5n 0  425.6n {vddc}  451n {vddc}
+ 451.1n 0  475.5n 0  475.6n {vddc}  501n {vddc}  501.1n 0  525.5n 0
+ 525.6n {vddc}  551n {vddc}  551.1n 0  575.5n 0  575.6n {vddc}  601n {vddc}
+ 601.1n 0  625.5n 0  625.6n {vddc}  651n {vddc}  651.1n 0  675.5n 0
+ 675.6n {vddc}  701n {vddc}  701.1n 0  725.5n 0  725.6n {vddc}  751n {vddc}
+ 751.1n 0  775.5n 0  775.6n {vddc}  801n {vddc}  801.1n 0  825.5n 0
+ 825.6n {vddc}  851n {vddc}  851.1n 0  875.5n 0  875.6n {vddc}  901n {vddc}
+ 901.1n 0  925.5n 0  925.6n {vddc}  951n {vddc}  951.1n 0  975.5n 0
+ 975.6n {vddc}  1001n {vddc}  1001.1n 0  1025.5n 0  1025.6n {vddc}
+ )
vp2b p2bs 0 pwl(
+ 0 {vddc}  26n {vddc}  26.1n 0  50.5n 0  50.6n {vddc}  76n {vddc}
+ 76.1n 0  100.5n 0  100.6n {vddc}  126n {vddc}  126.1n 0  150.5n 0
+ 150.6n {vddc}  176n {vddc}  176.1n 0  200.5n 0  200.6n {vddc}  226n {vddc}
+ 226.1n 0  250.5n 0  250.6n {vddc}  276n {vddc}  276.1n 0  300.5n 0
+ 300.6n {vddc}  326n {vddc}  326.1n 0  350.5n 0  350.6n {vddc}  376n {vddc}
+ 376.1n 0  400.5n 0  400.6n {vddc}  426n {vddc}  426.1n 0  450.5n 0
+ 450.6n {vddc}  476n {vddc}  476.1n 0  500.5n 0  500.6n {vddc}  526n {vddc}
+ 526.1n 0  550.5n 0  550.6n {vddc}  576n {vddc}  576.1n 0  600.5n 0
+ 600.6n {vddc}  626n {vddc}  626.1n 0  650.5n 0  650.6n {vddc}  676n {vddc}
+ 676.1n 0  700.5n 0  700.6n {vddc}  726n {vddc}  726.1n 0  750.5n 0
+ 750.6n {vddc}  776n {vddc}  776.1n 0  800.5n 0  800.6n {vddc}  826n {vddc}
+ 826.1n 0  850.5n 0  850.6n {vddc}  876n {vddc}  876.1n 0  900.5n 0
+ 900.6n {vddc}  926n {vddc}  926.1n 0  950.5n 0  950.6n {vddc}  976n {vddc}
+ 976.1n 0  1000.5n 0  1000.6n {vddc}  1026n {vddc}  1026.1n 0  1050.5n 0
+ 1050.6n {vddc}
+ )
vdlp dlps 0 pwl(
+ 0 0  27.5n 0  27.6n {vddc}  50.5n {vddc}  50.6n 0  127.5n 0
+ 127.6n {vddc}  150.5n {vddc}  150.6n 0  227.5n 0  227.6n {vddc}  250.5n {vddc}
+ 250.6n 0  327.5n 0  327.6n {vddc}  350.5n {vddc}  350.6n 0  427.5n 0
+ 427.6n {vddc}  450.5n {vddc}  450.6n 0  527.5n 0  527.6n {vddc}  550.5n {vddc}
+ 550.6n 0  627.5n 0  627.6n {vddc}  650.5n {vddc}  650.6n 0  727.5n 0
+ 727.6n {vddc}  750.5n {vddc}  750.6n 0  827.5n 0  827.6n {vddc}  850.5n {vddc}
+ 850.6n 0  927.5n 0  927.6n {vddc}  950.5n {vddc}  950.6n 0  1027.5n 0
+ 1027.6n {vddc}  1050.5n {vddc}  1050.6n 0
+ )
vdln dlns 0 pwl(
+ 0 0  77.5n 0  77.6n {vddc}  100.5n {vddc}  100.6n 0  177.5n 0
+ 177.6n {vddc}  200.5n {vddc}  200.6n 0  277.5n 0  277.6n {vddc}  300.5n {vddc}
+ 300.6n 0  377.5n 0  377.6n {vddc}  400.5n {vddc}  400.6n 0  477.5n 0
+ 477.6n {vddc}  500.5n {vddc}  500.6n 0  577.5n 0  577.6n {vddc}  600.5n {vddc}
+ 600.6n 0  677.5n 0  677.6n {vddc}  700.5n {vddc}  700.6n 0  777.5n 0
+ 777.6n {vddc}  800.5n {vddc}  800.6n 0  877.5n 0  877.6n {vddc}  900.5n {vddc}
+ 900.6n 0  977.5n 0  977.6n {vddc}  1000.5n {vddc}  1000.6n 0
+ )
vdhp dhps 0 pwl(
+ 0 0  27.5n 0  27.6n {vddc}  50.5n {vddc}  50.6n 0  127.5n 0
+ 127.6n {vddc}  150.5n {vddc}  150.6n 0  227.5n 0  227.6n {vddc}  250.5n {vddc}
+ 250.6n 0  327.5n 0  327.6n {vddc}  350.5n {vddc}  350.6n 0  427.5n 0
+ 427.6n {vddc}  450.5n {vddc}  450.6n 0  527.5n 0  527.6n {vddc}  550.5n {vddc}
+ 550.6n 0  627.5n 0  627.6n {vddc}  650.5n {vddc}  650.6n 0  727.5n 0
+ 727.6n {vddc}  750.5n {vddc}  750.6n 0  827.5n 0  827.6n {vddc}  850.5n {vddc}
+ 850.6n 0  927.5n 0  927.6n {vddc}  950.5n {vddc}  950.6n 0  1027.5n 0
+ 1027.6n {vddc}  1050.5n {vddc}  1050.6n 0
+ )
vdhn dhns 0 pwl(
+ 0 0  77.5n 0  77.6n {vddc}  100.5n {vddc}  100.6n 0  177.5n 0
+ 177.6n {vddc}  200.5n {vddc}  200.6n 0  277.5n 0  277.6n {vddc}  300.5n {vddc}
+ 300.6n 0  377.5n 0  377.6n {vddc}  400.5n {vddc}  400.6n 0  477.5n 0
+ 477.6n {vddc}  500.5n {vddc}  500.6n 0  577.5n 0  577.6n {vddc}  600.5n {vddc}
+ 600.6n 0  677.5n 0  677.6n {vddc}  700.5n {vddc}  700.6n 0  777.5n 0
+ 777.6n {vddc}  800.5n {vddc}  800.6n 0  877.5n 0  877.6n {vddc}  900.5n {vddc}
+ 900.6n 0  977.5n 0  977.6n {vddc}  1000.5n {vddc}  1000.6n 0
+ )
vd2 d2s 0 pwl(
+ 0 0  2.5n 0  2.6n {vddc}  25.5n {vddc}  25.6n 0  52.5n 0
+ 52.6n {vddc}  75.5n {vddc}  75.6n 0  102.5n 0  102.6n {vddc}  125.5n {vddc}
+ 125.6n 0  152.5n 0  152.6n {vddc}  175.5n {vddc}  175.6n 0  202.5n 0
+ 202.6n {vddc}  225.5n {vddc}  225.6n 0  252.5n 0  252.6n {vddc}  275.5n {vddc}
+ 275.6n 0  302.5n 0  302.6n {vddc}  325.5n {vddc}  325.6n 0  352.5n 0
+ 352.6n {vddc}  375.5n {vddc}  375.6n 0  402.5n 0  402.6n {vddc}  425.5n {vddc}
+ 425.6n 0  452.5n 0  452.6n {vddc}  475.5n {vddc}  475.6n 0  502.5n 0
+ 502.6n {vddc}  525.5n {vddc}  525.6n 0  552.5n 0  552.6n {vddc}  575.5n {vddc}
+ 575.6n 0  602.5n 0  602.6n {vddc}  625.5n {vddc}  625.6n 0  652.5n 0
+ 652.6n {vddc}  675.5n {vddc}  675.6n 0  702.5n 0  702.6n {vddc}  725.5n {vddc}
+ 725.6n 0  752.5n 0  752.6n {vddc}  775.5n {vddc}  775.6n 0  802.5n 0
+ 802.6n {vddc}  825.5n {vddc}  825.6n 0  852.5n 0  852.6n {vddc}  875.5n {vddc}
+ 875.6n 0  902.5n 0  902.6n {vddc}  925.5n {vddc}  925.6n 0  952.5n 0
+ 952.6n {vddc}  975.5n {vddc}  975.6n 0  1002.5n 0  1002.6n {vddc}  1025.5n {vddc}
+ 1025.6n 0
+ )
vinps inps 0 pwl(
+ 0 {0.55+0.2250}  26.2n {0.55+0.2250}  26.7n {0.55-0.2250}  76.2n {0.55-0.2250}  76.7n {0.55+0.2250}
+ 126.2n {0.55+0.2250}  126.7n {0.55-0.2250}  176.2n {0.55-0.2250}  176.7n {0.55+0.2250}  226.2n {0.55+0.2250}
+ 226.7n {0.55-0.2250}  276.2n {0.55-0.2250}  276.7n {0.55+0.2250}  326.2n {0.55+0.2250}  326.7n {0.55-0.2250}
+ 376.2n {0.55-0.2250}  376.7n {0.55+0.2250}  426.2n {0.55+0.2250}  426.7n {0.55-0.2250}  476.2n {0.55-0.2250}
+ 476.7n {0.55+0.2250}  526.2n {0.55+0.2250}  526.7n {0.55-0.2250}  576.2n {0.55-0.2250}  576.7n {0.55+0.2250}
+ 626.2n {0.55+0.2250}  626.7n {0.55-0.2250}  676.2n {0.55-0.2250}  676.7n {0.55+0.2250}  726.2n {0.55+0.2250}
+ 726.7n {0.55-0.2250}  776.2n {0.55-0.2250}  776.7n {0.55+0.2250}  826.2n {0.55+0.2250}  826.7n {0.55-0.2250}
+ 876.2n {0.55-0.2250}  876.7n {0.55+0.2250}  926.2n {0.55+0.2250}  926.7n {0.55-0.2250}  976.2n {0.55-0.2250}
+ 976.7n {0.55+0.2250}
+ )
vinns inns 0 pwl(
+ 0 {0.55-0.2250}  26.2n {0.55-0.2250}  26.7n {0.55+0.2250}  76.2n {0.55+0.2250}  76.7n {0.55-0.2250}
+ 126.2n {0.55-0.2250}  126.7n {0.55+0.2250}  176.2n {0.55+0.2250}  176.7n {0.55-0.2250}  226.2n {0.55-0.2250}
+ 226.7n {0.55+0.2250}  276.2n {0.55+0.2250}  276.7n {0.55-0.2250}  326.2n {0.55-0.2250}  326.7n {0.55+0.2250}
+ 376.2n {0.55+0.2250}  376.7n {0.55-0.2250}  426.2n {0.55-0.2250}  426.7n {0.55+0.2250}  476.2n {0.55+0.2250}
+ 476.7n {0.55-0.2250}  526.2n {0.55-0.2250}  526.7n {0.55+0.2250}  576.2n {0.55+0.2250}  576.7n {0.55-0.2250}
+ 626.2n {0.55-0.2250}  626.7n {0.55+0.2250}  676.2n {0.55+0.2250}  676.7n {0.55-0.2250}  726.2n {0.55-0.2250}
+ 726.7n {0.55+0.2250}  776.2n {0.55+0.2250}  776.7n {0.55-0.2250}  826.2n {0.55-0.2250}  826.7n {0.55+0.2250}
+ 876.2n {0.55+0.2250}  876.7n {0.55-0.2250}  926.2n {0.55-0.2250}  926.7n {0.55+0.2250}  976.2n {0.55+0.2250}
+ 976.7n {0.55-0.2250}
+ )
rp1   p1s  p1  50
rp1e  p1es p1e 50
rp2   p2s  p2  50
rp2e  p2es p2e 50
rp1b  p1bs p1b 50
rp2b  p2bs p2b 50
rdlp  dlps dlp 50
rdln  dlns dln 50
rdhp  dhps dhp 50
rdhn  dhns dhn 50
rd2   d2s  d2  50
rinp  inps inp 50
rinn  inns inn 50
xwip  inp 0 cparasitic c=5f
xwin  inn 0 cparasitic c=5f

* ------------------------------------------------------------------------------
* stage 1 and its load
* ------------------------------------------------------------------------------
xdut  vdda vddc 0 inp inn outp outn refp refn vcm vcmi vbp vbpc vbnc vbn
+     p1 p1e p2 0 0 0 dlp dln dhp dhn mdac1
xwop  outp 0 cparasitic c=10f
xwon  outn 0 cparasitic c=10f

xnext vdda vddc 0 outp outn out2p out2n refp refn vcm vcmi vbp vbpc vbnc vbn
+     p2 p2e p1 0 0 0 d2 0 0 d2 mdac2
xc2p  out2p 0 cap_cmim w=10u l=10u
xc2n  out2n 0 cap_cmim w=10u l=10u

* stage-2 comparator inputs: sample on p2, return to vcm on p1, through copies
* of mdac1_tgs, which the drawn mdac1's flat extracted netlist does not define
.subckt cmp_tgs a b en enb vdda vss
xn     a en b vss sg13_lv_nmos w=6u l=0.26u ng=1
xp     a enb b vdda sg13_lv_pmos w=12u l=0.26u ng=2
.ends cmp_tgs
xtsp  outp cmpp p2 p2b vdda 0 cmp_tgs
xtsn  outn cmpn p2 p2b vdda 0 cmp_tgs
xtrp  vcm  cmpp p1 p1b vdda 0 cmp_tgs
xtrn  vcm  cmpn p1 p1b vdda 0 cmp_tgs
xk1p  cmpp vcm cap_cmim w=4u l=4u                        $ 74 fF a side, two comparators of 35 fF
xk2p  cmpp vcm cap_cmim w=4u l=4u
xk3p  cmpp vcm cap_cmim w=4u l=4u
xk1n  cmpn vcm cap_cmim w=4u l=4u
xk2n  cmpn vcm cap_cmim w=4u l=4u
xk3n  cmpn vcm cap_cmim w=4u l=4u

* railed start of both stages
.ic v(outp)={high_start*vdd} v(outn)={high_start*vdd} v(xdut.ctrl)={(1-high_start)*vdd}
.ic v(out2p)={high_start*vdd} v(out2n)={high_start*vdd} v(xnext.ctrl)={(1-high_start)*vdd}

.control
set num_threads=1
set norefvalue
save v(outp) v(outn)
tran 0.5n 1000n 0 500p
linearize v(outp) v(outn)
let vc = (v(outp)+v(outn))/2
let cm_1us = vc[2000]
let settled = 0
let k = 0
while k < 20
  let cm_k = vc[100*k + 100]
  if abs(cm_k - 0.55) > 0.02
    let settled = k + 1
  end
  let k = k + 1
end
echo "cm_1us_v = $&cm_1us"
echo "settle_periods = $&settled"
rusage time
.endc
.end
