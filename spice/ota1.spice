* ------------------------------------------------------------------------------
* ota1.spice  stage-1 folded-cascode OTA, boosted NMOS cascodes
* ------------------------------------------------------------------------------
* Sizes are unit fingers that match the replicas in bias.spice: vbp devices
* 5 um at 0.5 uA/um, vbn sinks 5 um at L = 1 um, cascode NMOS 5 um. Each sink
* finger carries four load fingers. Half the tail plus one load come to 30 + 20
* fingers against 13 sink fingers, two short of 52 because the tail fingers
* carry about 7 % more than the loads at their higher Vsd.
* The NMOS cascodes are regulated by local boosters that hold the folding
* nodes at vbnc, because sg13_lv NMOS give an intrinsic gain of only 20 to 40
* at the available 0.15 V of drain voltage.

.subckt ota1 vdda vss inp inn outp outn ctrl vbp vbpc vbnc vbn

* tail and input pair
xmt    tail vbp vdda vdda sg13_lv_pmos w=300u l=0.5u ng=60     $ 150 uA, 0.5 uA/um like the vbp diode
xmi1   foldn inp tail tail sg13_lv_pmos w=96u l=0.13u ng=24    $ gm/Id 19 at 75 uA, short L keeps Cgs down for beta
xmi2   foldp inn tail tail sg13_lv_pmos w=96u l=0.13u ng=24    $ matched to xmi1

* PMOS cascoded loads
xml1   loadp vbp vdda vdda sg13_lv_pmos w=100u l=0.5u ng=20    $ 50 uA, weak inversion for 0.14 V of headroom
xml2   loadn vbp vdda vdda sg13_lv_pmos w=100u l=0.5u ng=20    $ matched to xml1
xmc1   outp vbpc loadp vdda sg13_lv_pmos w=100u l=0.5u ng=20   $ low Vdsat, output reaches 0.80 V at 1.08 V
xmc2   outn vbpc loadn vdda sg13_lv_pmos w=100u l=0.5u ng=20   $ matched to xmc1

* NMOS folding cascodes
xmn1   outp gatep foldp vss sg13_lv_nmos w=80u l=0.5u ng=16    $ 50 uA, Vdsat 0.13 V for the 0.30 V low swing
xmn2   outn gaten foldn vss sg13_lv_nmos w=80u l=0.5u ng=16    $ matched to xmn1

* NMOS sinks, fixed part and common-mode part
xms1   foldp vbn vss vss sg13_lv_nmos w=55u l=1u ng=11         $ 110 uA, replica of the vbn sink at the same Vds
xms2   foldn vbn vss vss sg13_lv_nmos w=55u l=1u ng=11         $ matched to xms1
xmf1   foldp ctrl vss vss sg13_lv_nmos w=10u l=1u ng=2         $ 20 uA under CMFB control, small gate for the CMFB divider
xmf2   foldn ctrl vss vss sg13_lv_nmos w=10u l=1u ng=2         $ matched to xmf1

* booster on the positive folding node
xbt1   boostp vbp vdda vdda sg13_lv_pmos w=30u l=0.5u ng=6     $ 15 uA, booster loop crosses over near 100 MHz
xbi1   gatep foldp boostp vdda sg13_lv_pmos w=8u l=1u ng=1     $ bulk at vdda raises Vsg so the pair stays saturated
xbr1   mirp vbnc boostp vdda sg13_lv_pmos w=8u l=1u ng=1       $ reference side, matched to xbi1
xbd1   mirp mirp vss vss sg13_lv_nmos w=2u l=1u ng=1           $ mirror load, its pole far above the booster crossover
xbm1   gatep mirp vss vss sg13_lv_nmos w=2u l=1u ng=1          $ matched to xbd1

* booster on the negative folding node
xbt2   boostn vbp vdda vdda sg13_lv_pmos w=30u l=0.5u ng=6     $ as xbt1
xbi2   gaten foldn boostn vdda sg13_lv_pmos w=8u l=1u ng=1     $ as xbi1
xbr2   mirn vbnc boostn vdda sg13_lv_pmos w=8u l=1u ng=1       $ as xbr1
xbd2   mirn mirn vss vss sg13_lv_nmos w=2u l=1u ng=1           $ as xbd1
xbm2   gaten mirn vss vss sg13_lv_nmos w=2u l=1u ng=1          $ as xbm1

.ends ota1
