* ------------------------------------------------------------------------------
* mdac1.spice  stage-1 flip-around MDAC with split DAC
* ------------------------------------------------------------------------------
* Sizes are plain numbers throughout, because this cell is drawn and compared
* by LVS.

.include ota1.spice
.include cmfb.spice

* ------------------------------------------------------------------------------
* switches
* ------------------------------------------------------------------------------
* Switches that pass levels near vcm use L = 0.26 um: its lower threshold
* keeps a gate near vcm below 3 kohm per 4 um in ss_cold, where L = 0.13 um
* gives 13 kohm. Reference and reset switches pass a level near one rail and
* are single devices.

.subckt mdac1_tgl a b en enb vdda vss
xn     a en b vss sg13_lv_nmos w=12u l=0.26u ng=2              $ feedback and output short, 1 kohm at vcm in ss_cold
xp     a enb b vdda sg13_lv_pmos w=24u l=0.26u ng=4            $ twice the NMOS for equal conductance at vcm
.ends mdac1_tgl

.subckt mdac1_tgs a b en enb vdda vss
xn     a en b vss sg13_lv_nmos w=6u l=0.26u ng=1               $ input and vcm, 2 kohm at vcm in ss_cold
xp     a enb b vdda sg13_lv_pmos w=12u l=0.26u ng=2            $ twice the NMOS for equal conductance at vcm
.ends mdac1_tgs

* ------------------------------------------------------------------------------
* drivers
* ------------------------------------------------------------------------------

.subckt mdac1_inv in out vddc vss
xn     out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1           $ local buffer
xp     out in vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1         $ balanced edges
.ends mdac1_inv

.subckt mdac1_invx in out vddc vss
xn     out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1           $ drives six switch gates in 50 ps
xp     out in vddc vddc sg13_lv_pmos w=4u l=0.13u ng=1         $ balanced edges
.ends mdac1_invx

.subckt mdac1_nand2 a b out vddc vss
xna    out a mid vss sg13_lv_nmos w=2u l=0.13u ng=1            $ series pair, doubled
xnb    mid b vss vss sg13_lv_nmos w=2u l=0.13u ng=1            $ series pair, doubled
xpa    out a vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1          $ parallel pull-up
xpb    out b vddc vddc sg13_lv_pmos w=2u l=0.13u ng=1          $ parallel pull-up
.ends mdac1_nand2

.subckt mdac1_nor2 a b out vddc vss
xna    out a vss vss sg13_lv_nmos w=2u l=0.13u ng=1            $ falls fast, opens six input switches
xnb    out b vss vss sg13_lv_nmos w=2u l=0.13u ng=1            $ as xna
xpa    mid a vddc vddc sg13_lv_pmos w=4u l=0.13u ng=1          $ slow rise is only a switch closing
xpb    out b mid vddc sg13_lv_pmos w=4u l=0.13u ng=1           $ as xpa
.ends mdac1_nor2

.subckt mdac1_nor3 a b c out vddc vss
xna    out a vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ parallel pull-down
xnb    out b vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ parallel pull-down
xnc    out c vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ parallel pull-down
xpa    mid1 a vddc vddc sg13_lv_pmos w=3u l=0.13u ng=1         $ series stack, slow rise is only a switch closing
xpb    mid2 b mid1 vddc sg13_lv_pmos w=3u l=0.13u ng=1         $ series stack
xpc    out c mid2 vddc sg13_lv_pmos w=3u l=0.13u ng=1          $ series stack
.ends mdac1_nor3

.subckt mdac1_aoi22 a1 a2 b1 b2 out vddc vss
xna1   out a1 mida vss sg13_lv_nmos w=2u l=0.13u ng=1          $ a branch, series
xna2   mida a2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1          $ a branch, series
xnb1   out b1 midb vss sg13_lv_nmos w=2u l=0.13u ng=1          $ b branch, series
xnb2   midb b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1          $ b branch, series
xpa1   top a1 vddc vddc sg13_lv_pmos w=4u l=0.13u ng=1         $ a pair, parallel
xpa2   top a2 vddc vddc sg13_lv_pmos w=4u l=0.13u ng=1         $ a pair, parallel
xpb1   out b1 top vddc sg13_lv_pmos w=4u l=0.13u ng=1          $ b pair, in series with the a pair
xpb2   out b2 top vddc sg13_lv_pmos w=4u l=0.13u ng=1          $ b pair, in series with the a pair
.ends mdac1_aoi22

* ------------------------------------------------------------------------------
* stage-1 MDAC
* ------------------------------------------------------------------------------

.subckt mdac1 vdda vddc vss inp inn outp outn refp refn vcm vcmi vbp vbpc vbnc vbn
+ ps pse pa cal injp injn dlp dln dhp dhn

* phase buffers
xips1  ps   psb   vddc vss mdac1_invx
xips2  psb  pst   vddc vss mdac1_invx
xipa1  pa   pab   vddc vss mdac1_invx
xipa2  pab  pat   vddc vss mdac1_invx

* sampling controls
xgin   psb cal int vddc vss mdac1_nor2
xiin   int  inb   vddc vss mdac1_invx
xgcm   ps cal cmb  vddc vss mdac1_nand2
xicm   cmb  cmt   vddc vss mdac1_inv
xgcma  cmb injp injn cmat vddc vss mdac1_nor3
xicma  cmat cmab  vddc vss mdac1_inv

* loop-test mode: injp and injn are never high together in conversion or
* calibration, so that pair opens the feedback and sense switches for the
* loop-gain bench
xgtst  injp injn tstb vddc vss mdac1_nand2
xitst  tstb tst   vddc vss mdac1_inv
xgfb   pa tstb fbb  vddc vss mdac1_nand2
xifb   fbb  fbt   vddc vss mdac1_invx

* DAC controls
xgap   pa dlp cmt injp apb vddc vss mdac1_aoi22
xiap   apb  apt   vddc vss mdac1_inv
xgan   pa dln cmt injn anb vddc vss mdac1_aoi22
xian   anb  ant   vddc vss mdac1_inv
xgbp   pa dhp bpb vddc vss mdac1_nand2
xibp   bpb  bpt   vddc vss mdac1_inv
xgbn   pa dhn bnb vddc vss mdac1_nand2
xibn   bnb  bnt   vddc vss mdac1_inv

* capacitor array, top plates on the summing nodes
xcf1p  sump botfp cap_cmim w=5.8u l=5.8u                       $ Cf unit, 50 fF
xcf2p  sump botfp cap_cmim w=5.8u l=5.8u                       $ Cf unit
xcf3p  sump botfp cap_cmim w=5.8u l=5.8u                       $ Cf unit
xcf4p  sump botfp cap_cmim w=5.8u l=5.8u                       $ Cf unit
xca1p  sump botap cap_cmim w=5.8u l=5.8u                       $ Cs_a unit
xca2p  sump botap cap_cmim w=5.8u l=5.8u                       $ Cs_a unit
xcb1p  sump botbp cap_cmim w=5.8u l=5.8u                       $ Cs_b unit
xcb2p  sump botbp cap_cmim w=5.8u l=5.8u                       $ Cs_b unit
xcf1n  sumn botfn cap_cmim w=5.8u l=5.8u                       $ Cf unit
xcf2n  sumn botfn cap_cmim w=5.8u l=5.8u                       $ Cf unit
xcf3n  sumn botfn cap_cmim w=5.8u l=5.8u                       $ Cf unit
xcf4n  sumn botfn cap_cmim w=5.8u l=5.8u                       $ Cf unit
xca1n  sumn botan cap_cmim w=5.8u l=5.8u                       $ Cs_a unit
xca2n  sumn botan cap_cmim w=5.8u l=5.8u                       $ Cs_a unit
xcb1n  sumn botbn cap_cmim w=5.8u l=5.8u                       $ Cs_b unit
xcb2n  sumn botbn cap_cmim w=5.8u l=5.8u                       $ Cs_b unit

* summing-node reset, straight from the early phase
xssp   sump pse vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1        $ vcmi stays below 0.56 V, so NMOS alone
xssn   sumn pse vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1        $ matched to xssp

* positive side bottom plates
xsfip  botfp inp  int  inb  vdda vss mdac1_tgs
xsfcp  botfp vcm  cmt  cmb  vdda vss mdac1_tgs
xsfop  botfp outp fbt  fbb  vdda vss mdac1_tgl
xsaip  botap inp  int  inb  vdda vss mdac1_tgs
xsacp  botap vcm  cmat cmab vdda vss mdac1_tgs
xsahp  botap apb refp vdda sg13_lv_pmos w=4u l=0.13u ng=1      $ refp is high, PMOS alone
xsalp  botap ant refn vss sg13_lv_nmos w=2u l=0.13u ng=1       $ refn is low, NMOS alone
xsbip  botbp inp  int  inb  vdda vss mdac1_tgs
xsbcp  botbp vcm  cmt  cmb  vdda vss mdac1_tgs
xsbhp  botbp bpb refp vdda sg13_lv_pmos w=4u l=0.13u ng=1      $ as xsahp
xsblp  botbp bnt refn vss sg13_lv_nmos w=2u l=0.13u ng=1       $ as xsalp

* negative side bottom plates
xsfin  botfn inn  int  inb  vdda vss mdac1_tgs
xsfcn  botfn vcm  cmt  cmb  vdda vss mdac1_tgs
xsfon  botfn outn fbt  fbb  vdda vss mdac1_tgl
xsain  botan inn  int  inb  vdda vss mdac1_tgs
xsacn  botan vcm  cmat cmab vdda vss mdac1_tgs
xsahn  botan apt refn vss sg13_lv_nmos w=2u l=0.13u ng=1       $ as xsalp
xsaln  botan anb refp vdda sg13_lv_pmos w=4u l=0.13u ng=1      $ as xsahp
xsbin  botbn inn  int  inb  vdda vss mdac1_tgs
xsbcn  botbn vcm  cmt  cmb  vdda vss mdac1_tgs
xsbhn  botbn bpt refn vss sg13_lv_nmos w=2u l=0.13u ng=1       $ as xsalp
xsbln  botbn bnb refp vdda sg13_lv_pmos w=4u l=0.13u ng=1      $ as xsahp

* output short while sampling, so every amplify phase starts from zero
xsout  outp outn pst psb vdda vss mdac1_tgl

* amplifier and common-mode feedback
xota   vdda vss sumn sump outp outn ctrl vbp vbpc vbnc vbn ota1
xcmfb  vdda vss outp outn ctrl vcm vbn pst psb pat pab tstb tst cmfb

.ends mdac1
