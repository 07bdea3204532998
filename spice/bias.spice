* ------------------------------------------------------------------------------
* bias.spice  OTA and comparator bias from a 10 uA reference
* ------------------------------------------------------------------------------
* Each replica uses the finger width and length of the OTA devices that it
* biases, because sg13_lv current density changes with finger width.

.subckt bias vdda vss ibias vbp vbpc vbnc vbn vcmi vrst

* reference input and NMOS mirrors
xmin   ibias ibias vss vss sg13_lv_nmos w=5u l=2u ng=1         $ takes the 10 uA reference
xmm1   vbp ibias vss vss sg13_lv_nmos w=5u l=2u ng=1           $ 10 uA into the vbp diode
xmm2   vbpc ibias vss vss sg13_lv_nmos w=5u l=2u ng=1          $ 10 uA into the vbpc diode
xmm3   vcmi ibias vss vss sg13_lv_nmos w=5u l=2u ng=1          $ 10 uA through the vcmi replica

* PMOS current-source gate
xmbp   vbp vbp vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4        $ 0.5 uA/um, the density of every vbp device

* PMOS cascode gate
xmpc   vbpc vbpc vdda vdda sg13_lv_pmos w=4u l=1u ng=1         $ Vsg sets 0.15 to 0.19 V across the OTA loads

* OTA input common mode: tail replica over input replica
xmct   tailr tailr vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4    $ diode, so the real tail keeps about its own Vsg
xmci   vcmi vcmi tailr tailr sg13_lv_pmos w=16u l=0.13u ng=4   $ input-pair finger and length

* folding-node level and sink gate
xmsb   vbnl vbp vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4       $ 10 uA into the sink replica, one OTA load
xmsc   vbn vbpc vbnl vdda sg13_lv_pmos w=20u l=0.5u ng=4       $ cascode gives it the Vsd of the OTA loads
xmcr   vbn vcas vbnc vss sg13_lv_nmos w=5u l=0.5u ng=1         $ cascode replica, one OTA cascode finger
xmsr   vbnc vbn vss vss sg13_lv_nmos w=5u l=1u ng=1            $ sink replica, one OTA sink finger, at Vds = vbnc
xmvb   vcas vbp vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2       $ 5 uA into the vcas diode
xmvc   vcas vcas vss vss sg13_lv_nmos w=1.5u l=4u ng=1         $ weak device puts vbnc near 0.16 V

* comparator reset level
xmrs   vrst vbp vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2       $ 5 uA into the diode stack
xmr1   vrst vrst vrst1 vss sg13_lv_nmos w=2.5u l=1u ng=1       $ two NMOS Vgs, about 0.75 V at tt
xmr2   vrst1 vrst1 vss vss sg13_lv_nmos w=2.5u l=1u ng=1       $ lower diode

* decoupling
xdbp   vbp vdda cap_cmim w=25.8u l=25.8u                       $ 1 pF, holds vbp against tail and load drains
xdpc   vbpc vdda cap_cmim w=18.2u l=18.2u                      $ 0.5 pF
xdbn   vbn vss cap_cmim w=25.8u l=25.8u                        $ 1 pF, holds the sink gates of six OTAs
xdnc   vbnc vss cap_cmim w=18.2u l=18.2u                       $ 0.5 pF
xdcm   vcmi vss cap_cmim w=36.5u l=36.5u                       $ 2 pF, takes the summing-node reset charge
xdrs   vrst vss cap_cmim w=36.5u l=36.5u                       $ 2 pF, takes the comparator reset charge

.ends bias
