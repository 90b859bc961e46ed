Crossings
=========

The four locked corners pair slow devices with a low supply and fast devices with a high one. The crossings below
pair them the other way and set the passives against the transistors, so that a block that depends on a
ratio of unlike devices is seen at its worst. Each is a corner of signoff/crossings.toml:

============== ======= ====== ====== ================
crossing       devices supply temp   passives
============== ======= ====== ====== ================
ff_hot_low     ff      1.08 V 85 C   high R (wcs)
ss_cold_high   ss      1.32 V -40 C  low R (bcs)
ff_high_r      ff      1.2 V  27 C   high R (wcs)
ss_low_r       ss      1.2 V  27 C   low R (bcs)
============== ======= ====== ====== ================

You run the shortest bench of each block at every crossing, and the whole circuit at the first two, with::

    make crossings

which runs ``signoff sim signoff/crossings.toml BENCH --corner CROSSING`` for every pair and prints the figures.
The figures below were printed by ``make crossings`` on the circuit with the cascoded trim legs, one bench at
one crossing (lna_core and replica_pair extracted). signoff/crossings.toml keeps as rows the cases that once
failed: the kickback at ss_low_r and ss_cold_high, and the held code and gm error at ff_hot_low. ``make test``
signs it off, and only the benches of those rows run there.

Results
-------

============================ ========== ============ ========= ========
figure                       ff_hot_low ss_cold_high ff_high_r ss_low_r
============================ ========== ============ ========= ========
trim code (ac)               12         14           10        17
core current I1 (mA)         4.84       5.19         4.36      5.90
gain (dB)                    21.48      20.74        21.56     20.76
ratio rises over 32 codes    yes        yes          yes       yes
drains' greatest offset (mV) 36.5       14.1         22.6      13.0
loop phase margin (deg)      none (1)   73.7         75.1      75.3
comparator trip error (%)    0.02       -0.08        0.08      -0.29
kickback (mV)                0.06       0.13         0.06      0.16
held code, reference (whole) 12, 12     14, 14
gm error (%) (whole)         -0.43      -1.87
tone gain (dB) (whole)       21.45      20.77
============================ ========== ============ ========= ========

(1) At ff_hot_low the common-mode loop has no unity-gain crossing at code 31, where the bench prints no margin,
and the drains fall up to 36.5 mV under the taps' midpoint at the highest codes. There R_REP drops 0.25 V at code 31, which leaves M_CM 48 mV, so
holding the drains at taps of 0.82 V would need M_CM to work with about 8 mV across it. The calibration holds
code 12 at this crossing, where the drains sit within 1 mV of the taps and the ratio still rises over every
code. The case is on the pending list, with the taps' common mode as the remedy to weigh against the replica
tail's headroom.

Failures met
------------

The first runs at the crossings found three cases:

- The kickback read 1.57 mV at ss_low_r and 1.03 mV at ss_cold_high, after the comparator's inputs had been
  resized for offset. Both pairs now take their gates from local capacitors behind series rppd (Design
  failures, "Kickback from the replica's operating point"), and the rows are kept here.
- The common-mode loop's range at ff_hot_low, above.
- The whole bench at ss_cold_high did not finish in its ten minutes, and neither did slow_cold: from a supply
  ramp with uic, the kit's RF model stalled at -40 C while M1 and M2 were both off and the cascode node hung on
  the extracted core's 90 fF to out (Design failures, "Whole bench stalled at -40 C"). The supply now ramps
  in 2 us, and the whole bench at ss_cold_high holds code 12 in 41 cycles with a gm error of -1.39%
  (`signoff sim signoff/crossings.toml whole --corner ss_cold_high --samples 0`).
