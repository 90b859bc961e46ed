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
code. A twice as wide M_CM and the trim law with 24 fixed units later brought the offset there to 12.7 mV
(Trim range, below).

Trim range
----------

The trim search must hold a code within 2 to 29 at every combination of process (tt, ss, ff, sf, fs), passives
(bcs or wcs, with res, cap and hbt together), supply (1.08 or 1.32 V) and temperature (-40 or 85 C), and the
replica's drains must stay within 30 mV of the taps' midpoint over all 32 codes there. You run both benches at
the 40 combinations of signoff/trim_range.toml with::

    make trim-range

which prints the table below and fails when a combination is out of range or has no figure. CI does not run it,
and signoff/crossings.toml keeps the two extreme combinations as rows (code at ss_hot_low_r, drain offset at
fs_cold_high_r and ff_hot_low). The names read process, passives, supply (low 1.08 V, high 1.32 V) and
temperature. The figures were printed by ``make trim-range`` on the trim law I1 = I_unit*(24 + code) with the
replica's wider tail mirror and M_CM (ac bench: code and I1; replica bench: the drains' greatest offset and the
ratio's rise over the codes). The held codes span 7 to 23 and the greatest offset is 21.8 mV.

================ ==== ======= =========== ===========
combination      code I1 (mA) offset (mV) ratio rises
================ ==== ======= =========== ===========
tt_bcs_low_cold  14   5.16    13.4        yes
tt_bcs_low_hot   18   6.16    13.1        yes
tt_bcs_high_cold 12   5.14    12.8        yes
tt_bcs_high_hot  16   6.19    12.5        yes
tt_wcs_low_cold  11   4.03    17.0        yes
tt_wcs_low_hot   14   4.78    11.9        yes
tt_wcs_high_cold 9    3.99    16.7        yes
tt_wcs_high_hot  13   4.87    11.5        yes
ss_bcs_low_cold  16   4.96    12.0        yes
ss_bcs_low_hot   23   6.25    10.6        yes
ss_bcs_high_cold 14   5.02    11.1        yes
ss_bcs_high_hot  20   6.30    10.8        yes
ss_wcs_low_cold  12   3.81    16.6        yes
ss_wcs_low_hot   16   4.64    11.9        yes
ss_wcs_high_cold 11   3.91    16.2        yes
ss_wcs_high_hot  15   4.77    9.9         yes
ff_bcs_low_cold  11   5.15    14.5        yes
ff_bcs_low_hot   15   6.17    14.1        yes
ff_bcs_high_cold 10   5.22    13.9        yes
ff_bcs_high_hot  14   6.29    13.2        yes
ff_wcs_low_cold  8    3.98    17.9        yes
ff_wcs_low_hot   11   4.73    12.7        yes
ff_wcs_high_cold 7    4.02    17.6        yes
ff_wcs_high_hot  10   4.80    12.0        yes
sf_bcs_low_cold  15   5.10    11.4        yes
sf_bcs_low_hot   19   6.08    13.4        yes
sf_bcs_high_cold 13   5.10    11.1        yes
sf_bcs_high_hot  18   6.27    13.2        yes
sf_wcs_low_cold  11   3.89    15.6        yes
sf_wcs_low_hot   15   4.73    12.5        yes
sf_wcs_high_cold 10   3.96    15.6        yes
sf_wcs_high_hot  13   4.72    12.3        yes
fs_bcs_low_cold  13   5.21    19.2        yes
fs_bcs_low_hot   17   6.22    17.0        yes
fs_bcs_high_cold 11   5.17    14.6        yes
fs_bcs_high_hot  15   6.22    11.3        yes
fs_wcs_low_cold  10   4.06    21.8        yes
fs_wcs_low_hot   13   4.80    18.7        yes
fs_wcs_high_cold 8    4.00    18.3        yes
fs_wcs_high_hot  12   4.89    10.1        yes
================ ==== ======= =========== ===========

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
  (`signoff sim signoff/crossings.toml whole --corner ss_cold_high --samples 0`). On the present circuit, with M_HOLD
  holding the cascode node while the core is off, the same run holds code 14 (code error 0) in 44 cycles with a gm error of -3.96% and 20.20 dB of tone gain, in 92.6 s of analysis time.

Bypass and mode changes
-----------------------

The bypass and modes benches ran at the four crossings with ``make crossings`` (the bypass and modes lines of
its output), on the circuit with the bypass path and the bias power-down but before the replica's tap string
gained its power-down switches, which changes only the power-down current. The modes bench also ran at fast
with the temperature at 85 C (``signoff sim signoff/mulra.toml modes --corner fast --at temp=85 --samples 0``).

================ ======== ========= ======== ====== ====== ====== ========= ===========
Crossing         Gain dB  S11 dB    IIP3 dBm Enter  Exit   Wake   Bypass mW Pd current
================ ======== ========= ======== ====== ====== ====== ========= ===========
ff_hot_low       4.58     -11.9     13.5     0.25   1      1      0.76      4.91 uA
ss_cold_high     2.83     -15.0     16.0     0.1    1      0.5    0.98      0.002 uA
ff_high_r        4.57     -12.1     12.5     0.25   1      1      0.79      0.55 uA
ss_low_r         2.86     -15.8     17.0     0.1    1      1      0.96      0.014 uA
ff, 1.32 V, 85 C                                     0.1    0.5    0.5    1.25      5.47 uA
================ ======== ========= ======== ====== ====== ====== ========= ===========

Two cases failed:

- The power-down current at ff, 1.32 V, 85 C read 5.47 uA against 5 uA, through the replica pair (Design
  failures, "Power-down leakage through the replica at ff, 1.32 V, 85 C"). After the fix the same run read
  0.83 uA, and the case is kept as the row pd_current_ff_hot_high at the crossing ff_hot_high of
  signoff/crossings.toml. M_HOLD, which now holds the cascode node while the core is off, lets M2's off
  current bypass M1, and the same run reads 1.28 uA
  (``signoff sim signoff/crossings.toml modes --corner ff_hot_high --samples 0``).
- The bypass bench at ss_cold_high did not finish within 30 minutes, because the cascode node floated while the
  core was off (Design failures, "Whole bench stalls at -40 C during the supply ramp"). With M_HOLD in lna_core
  and the bench split into its small-signal part and its two-tone part, the small-signal bench finished there in
  9 s of wall time and the two-tone bench in 58 s of analysis time. Their figures are the ss_cold_high row above
  (``signoff sim signoff/crossings.toml bypass --corner ss_cold_high --samples 0`` and the same with
  bypass_iip3), and every one meets its limit: the noise figure read 3.93 dB and the least Rollett K 1.33.

First decision after power-down
-------------------------------

The first-decision bench, in which the comparator idles at the power-down levels and then decides 5 mV of
overdrive each way, decided rightly at all seven crossings of signoff/crossings.toml, with the tails'
equaliser in place (``signoff sim signoff/crossings.toml first_decision --corner CROSSING --samples 0``, one
crossing at a time). The bench runs at the crossings in CI and in ``make crossings``.
