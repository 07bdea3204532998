* ------------------------------------------------------------------------------
* cmfb2.spice  stage-2 switched-capacitor common-mode feedback
* ------------------------------------------------------------------------------
* The refresh capacitors sit on vcm and vbn during the amplify phase and are
* put across the sense capacitors while the outputs are shorted, so the
* charge sharing never lands on a settling residue.

.subckt cmfb2 vdda vss outp outn ctrl vcm vbn ps psb pa pab

* sense capacitors
xcsp   ctrl outp cap_cmim w=4.1u l=4.1u                        $ 25 fF sense, above the CM sink gate
xcsn   ctrl outn cap_cmim w=4.1u l=4.1u                        $ matched to xcsp

* refresh capacitors
xcrp   refrp outrp cap_cmim w=5.8u l=5.8u                      $ 50 fF, outweighs the sink gate at a railed start
xcrn   refrn outrn cap_cmim w=5.8u l=5.8u                      $ matched to xcrp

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

.ends cmfb2
