* Mixer input model

* The 1 pF cap_cmim is the only coupling capacitor between the tank and the
* mixer, so the tank node keeps its DC path through Ld.
.subckt mixer_input in gate vb vdd vss
* 1 pF coupling at 1.5 fF/um2
XCc in gate cap_cmim w=25.8u l=25.8u
* 10 kohm gate bias from vb, well above the gate's 2.44 GHz impedance
XRb vb gate vss rppd w=0.5u l=19.2u b=0
* 1 kohm drain load
XRd vdd drain vss rppd w=1u l=3.6u b=0
* mixer input device, W = 20 um and L = 0.13 um
XM1 drain gate vss vss sg13_lv_nmos w=20u l=0.13u ng=10
.ends mixer_input
