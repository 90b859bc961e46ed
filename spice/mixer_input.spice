* Mixer input model

* The 1 pF cap_cmim is the only coupling capacitor between the tank and the
* mixer, so the tank node keeps its DC path through Ld.
.subckt mixer_input in gate vb vdd vss
XCc in gate cap_cmim w=25.8u l=25.8u
XRb vb gate vss rppd w=0.5u l=19.2u b=0
XRd vdd drain vss rppd w=1u l=3.6u b=0
XM1 drain gate vss vss sg13_lv_nmos w=20u l=0.13u ng=10
.ends mixer_input
