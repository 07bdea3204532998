* ------------------------------------------------------------------------------
* cmfb.spice  stage-1 switched-capacitor common-mode feedback
* ------------------------------------------------------------------------------
* The refresh capacitors sit on vcm and vbn during the amplify phase and are
* put across the sense capacitors while the outputs are shorted, so the
* charge sharing never lands on a settling residue.

.subckt cmfb vdda vss outp outn ctrl vcm vbn ps psb pa pab on onb

* sense capacitors
xcsp   ctrl sensep cap_cmim w=5.8u l=5.8u                      $ 50 fF sense, above the CM sink gate
xcsn   ctrl sensen cap_cmim w=5.8u l=5.8u                      $ matched to xcsp

* sense switches, on except in the loop-gain bench
xn9    sensep on outp vss sg13_lv_nmos w=2u l=0.26u ng=1       $ 6 kohm with 50 fF in ss_cold, pole near 500 MHz
xp9    sensep onb outp vdda sg13_lv_pmos w=4u l=0.26u ng=1     $ PMOS half for outputs near 0.8 V
xn10   sensen on outn vss sg13_lv_nmos w=2u l=0.26u ng=1       $ as xn9
xp10   sensen onb outn vdda sg13_lv_pmos w=4u l=0.26u ng=1     $ as xp9

* refresh capacitors
xcrp   refrp outrp cap_cmim w=8.2u l=8.2u                      $ 100 fF, outweighs the sink gate at a railed start
xcrn   refrn outrn cap_cmim w=8.2u l=8.2u                      $ matched to xcrp

* refresh during the amplify phase
xn1    outrp pa vcm vss sg13_lv_nmos w=0.5u l=0.26u ng=1       $ 23 kohm at vcm in ss_cold, settles Cr in 24 ns
xp1    outrp pab vcm vdda sg13_lv_pmos w=1u l=0.26u ng=1       $ PMOS half for vcm at 1.08 V
xn2    refrp pa vbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1       $ vbn is low, NMOS carries it
xp2    refrp pab vbn vdda sg13_lv_pmos w=0.6u l=0.13u ng=1     $ PMOS half of the gate
xn3    outrn pa vcm vss sg13_lv_nmos w=0.5u l=0.26u ng=1       $ as xn1
xp3    outrn pab vcm vdda sg13_lv_pmos w=1u l=0.26u ng=1       $ as xp1
xn4    refrn pa vbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1       $ as xn2
xp4    refrn pab vbn vdda sg13_lv_pmos w=0.6u l=0.13u ng=1     $ as xp2

* sharing during the sampling phase
xn5    outrp ps outp vss sg13_lv_nmos w=0.5u l=0.26u ng=1      $ small, loads outp only during ps
xp5    outrp psb outp vdda sg13_lv_pmos w=1u l=0.26u ng=1      $ PMOS half
xn6    refrp ps ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ small charge kick on ctrl
xp6    refrp psb ctrl vdda sg13_lv_pmos w=0.6u l=0.13u ng=1    $ PMOS half
xn7    outrn ps outn vss sg13_lv_nmos w=0.5u l=0.26u ng=1      $ as xn5
xp7    outrn psb outn vdda sg13_lv_pmos w=1u l=0.26u ng=1      $ as xp5
xn8    refrn ps ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ as xn6
xp8    refrn psb ctrl vdda sg13_lv_pmos w=0.6u l=0.13u ng=1    $ as xp6

.ends cmfb
