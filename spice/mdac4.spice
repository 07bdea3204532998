* ------------------------------------------------------------------------------
* mdac4.spice  stage-4 to 6 MDAC, stage-3 core without calibration
* ------------------------------------------------------------------------------
* The capacitors, switches, OTA and CMFB are those of mdac3. Stages 4 to 6 are
* never calibrated or forced, so the injection and vcm switches and the gates
* that steer them are left out, which saves 36 transistors a stage in every
* whole-converter run.

.include mdac3.spice

.subckt mdac4 vdda vddc vss inp inn outp outn refp refn vcm vcmi vbp vbpc vbnc vbn
+ ps pse pa dlp dln dhp dhn

* phase buffers
xips1  ps   psb   vddc vss mdac3_invx
xips2  psb  pst   vddc vss mdac3_invx
xipa1  pa   pab   vddc vss mdac3_invx
xipa2  pab  pat   vddc vss mdac3_invx

* sampling controls, two stages behind psb as in mdac3
xiin   psb  int   vddc vss mdac3_invx
xiib   int  inb   vddc vss mdac3_invx

* DAC controls
xgap   pa dlp apb vddc vss mdac3_nand2
xiap   apb  apt   vddc vss mdac3_inv
xgan   pa dln anb vddc vss mdac3_nand2
xian   anb  ant   vddc vss mdac3_inv
xgbp   pa dhp bpb vddc vss mdac3_nand2
xibp   bpb  bpt   vddc vss mdac3_inv
xgbn   pa dhn bnb vddc vss mdac3_nand2
xibn   bnb  bnt   vddc vss mdac3_inv

* capacitor array, top plates on the summing nodes
xcf1p  sump botfp cap_cmim w=4.1u l=4.1u                       $ Cf unit, 25 fF
xcf2p  sump botfp cap_cmim w=4.1u l=4.1u                       $ Cf unit
xca1p  sump botap cap_cmim w=4.1u l=4.1u                       $ Cs_a unit
xcb1p  sump botbp cap_cmim w=4.1u l=4.1u                       $ Cs_b unit
xcf1n  sumn botfn cap_cmim w=4.1u l=4.1u                       $ Cf unit
xcf2n  sumn botfn cap_cmim w=4.1u l=4.1u                       $ Cf unit
xca1n  sumn botan cap_cmim w=4.1u l=4.1u                       $ Cs_a unit
xcb1n  sumn botbn cap_cmim w=4.1u l=4.1u                       $ Cs_b unit

* summing-node reset, straight from the early phase
xssp   sump pse vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1        $ vcmi stays below 0.56 V, so NMOS alone
xssn   sumn pse vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1        $ matched to xssp

* positive side bottom plates
xsfip  botfp inp  int  inb  vdda vss mdac3_tgs
xsfop  botfp outp pat  pab  vdda vss mdac3_tgl
xsaip  botap inp  int  inb  vdda vss mdac3_tgs
xsahp  botap apb refp vdda sg13_lv_pmos w=1u l=0.13u ng=1      $ refp is high, PMOS alone
xsalp  botap ant refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ refn is low, NMOS alone
xsbip  botbp inp  int  inb  vdda vss mdac3_tgs
xsbhp  botbp bpb refp vdda sg13_lv_pmos w=1u l=0.13u ng=1      $ as xsahp
xsblp  botbp bnt refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ as xsalp

* negative side bottom plates
xsfin  botfn inn  int  inb  vdda vss mdac3_tgs
xsfon  botfn outn pat  pab  vdda vss mdac3_tgl
xsain  botan inn  int  inb  vdda vss mdac3_tgs
xsahn  botan apt refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ as xsalp
xsaln  botan anb refp vdda sg13_lv_pmos w=1u l=0.13u ng=1      $ as xsahp
xsbin  botbn inn  int  inb  vdda vss mdac3_tgs
xsbhn  botbn bpt refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ as xsalp
xsbln  botbn bnb refp vdda sg13_lv_pmos w=1u l=0.13u ng=1      $ as xsahp

* output short while sampling, so every amplify phase starts from zero
xsout  outp outn pst psb vdda vss mdac3_tgl

* amplifier and common-mode feedback
xota   vdda vss sumn sump outp outn ctrl vbp vbpc vbnc vbn ota3
xcmfb  vdda vss outp outn ctrl vcm vbn pst psb pat pab cmfb3

* estimated wire loads
xwsp   sump vss cparasitic c=3f                                $ array to OTA gate
xwsn   sumn vss cparasitic c=3f                                $ as xwsp
xwfp   botfp vss cparasitic c=3f                               $ bottom-plate buses
xwap   botap vss cparasitic c=3f                               $ as xwfp
xwbp   botbp vss cparasitic c=3f                               $ as xwfp
xwfn   botfn vss cparasitic c=3f                               $ as xwfp
xwan   botan vss cparasitic c=3f                               $ as xwfp
xwbn   botbn vss cparasitic c=3f                               $ as xwfp
xwop   outp vss cparasitic c=5f                                $ OTA to feedback switch
xwon   outn vss cparasitic c=5f                                $ as xwop
xwct   ctrl vss cparasitic c=2f                                $ CMFB to sink gates

.ends mdac4
