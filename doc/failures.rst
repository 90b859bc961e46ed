Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that was made. A failure
that is still open says so and names its row on the pending list.

Comparator kickback over its budget
-----------------------------------

Seen: the comparator bench at tt, with the real replica, read kickback_mv = 1.89 against the budget of 1 mV,
while the taps had 4 pF each to ground.

Cause: when x and y fall, the two devices of the tap pair leave saturation at different moments, because their
gates are 100 mV apart, so they draw unequal charge from sp and sn (about 7 fC between them). The drains follow the
taps through the replica, so both differences moved by about 1.7 mV before the latch decided.

Fix: C_SPN, two 5.4 pF cap_cmim instances across sp and sn in gm_replica, which raises the differential
capacitance of the taps from 2 pF to about 13 pF. The same bench then read 0.51 mV at tt and 0.63 mV at fast.

Input capacitor larger than one kit capacitor
---------------------------------------------

Seen: Cin was one 80 um by 80 um cap_cmim, 9.6 pF; the kit's cmim cell allows at most 8 pF.

Fix: two instances of 56.6 um by 56.6 um, 4.8 pF each. The match and the RF figures are unchanged.

Calibration logic spent before the transient
--------------------------------------------

Seen: the whole bench ended with no done_cycles, code 0 and warnings that the co-simulated logic had 0 inputs
and 0 outputs; the log said that the Icarus simulation had already run and could not be reused.

Cause: Icarus runs once in an ngspice process. The reference trim search on the copy of bias_trim and
gm_replica loads the circuit several times before the transient, and its first operating point took the one run
of the logic. Each later load, and even a second analysis without a reload, found it spent.

Fix: the logic instance and its bridges stand under ``.if (cal_logic == 1)`` in the co-simulation netlist. The
whole bench sets cal_logic to 0 for its operating points and to 1 for its last load, so the logic joins only
the transient. With cal_logic at 0 the outputs are held low through the same buffers.

Core gm read low against the replica
------------------------------------

Seen: the whole bench at tt read gm_error_pct = -10.45 (code 9), outside the project row of +/-10%.

Cause: the probe reads the current through Ls against the gate-source voltage, so it sees M1's gds acting on
the cascode node, whose impedance is 1/(gm2 + gmb2). With M2 as wide as M1, gds1/(gm2 + gmb2 + gds2) was 5.5%
(from an operating point at code 10), a loss that the replica, loaded by only 108 ohm, does not have. The rest
came from the bias mirror: MB's diode runs at Vds = Vgs (0.66 V) while M1 sits under the cascode at 0.50 V, so
M1 carried 8.5% less than eight times MB's current.

Fix: M2 twice as wide as M1. Its gm rose only by about a fifth, so the share fell from 5.5% to 4.1%, and the
whole bench at tt then read -7.45% at code 9. The gain, noise figure and match at tt moved by under 0.1 dB,
0.03 dB and 4 dB (S11 from -25.4 to -21.9 dB). The mirror error is still open: at 1.08 V it reaches 15 to 17%
in current, and the row gm_error misses at slow and slow_cold (pending list).

Comparator trip point at 1.08 V
-------------------------------

Seen: the comparator bench at slow_cold read trip_error_pct = -8.63, against +/-3%, and one side of the 0.1 mV
overdrive test did not decide within 300 ns; at slow the same side did not decide either. The whole bench at
slow held code 8 where the reference search found 14, and read gm_error_pct = -21.9.

Cause: at 1.08 V the replica's common-mode loop ran out of range: its pMOS source M_CM was fully on and the
drains sat at 0.85 V, 73 mV under the taps' 0.92 V (slow_cold). The latch's nMOS engage only when x and y fall
near 0.5 V, and by then both input pairs are close to triode, where a pair's gain depends on its common mode, so
the pair on the drains and the pair on the taps no longer weighed the same difference alike. The drop on R_REP
is about I1/(c gm1), 0.1 V, so drains at 0.92 V needed the top of R_REP above 1.02 V, out of reach at 1.08 V.

Fix: the taps moved down to 0.82 V (R_TA of 3.25 kohm from vref, R_TB2 and R_TX resized), and the loop now
holds the drains at the taps' midpoint (its reference pair sits on sp and sn) instead of 25 mV under it. At the
calibrated code the drains then sat 12 mV under the taps at slow_cold and 27 mV under at slow, and the
comparator bench read +0.59% at slow_cold, -1.50% at slow, +0.02% at tt and +0.07% at fast, with every
overdrive decided (18.5 ns at slow_cold). Both corners still show the loop at the end of its range at the
highest codes (drains down to 0.77 V at code 31), which the monotonic-ratio row watches.

Netlister exit status
---------------------

Seen: ``xschem -n`` returned exit status 10 on a leaf cell whose netlist looked complete.

Cause: the symbol declared some pins as in or out while the schematic's pins were inout, and the netlister
reports the mismatch only through its exit status.

Fix: every symbol pin and every schematic pin is inout; the Makefile fails on any non-zero status and checks
that the netlist holds the subcircuit.

Third-order products below the simulator's accuracy
---------------------------------------------------

Seen: with reltol 1e-4 the two-tone bench read the third-order products 3 to 4 times too high, and IIP3 too low.

Cause: at -25 dBm a tone's products are about 60 dB under the fundamentals, under what the time-step control
resolves at that tolerance.

Fix: the iip3 bench sets reltol 1e-6 for its own run, which makes it the slowest of the small-signal benches.

Bias diode away from M1's drain voltage
---------------------------------------

Seen: the whole bench read gm_error_pct of -11.6 at slow and -14.3 at slow_cold, with I_M1/(8 I_MB) of 0.83 at
slow_cold from an operating point.

Cause: MB was a diode at Vds = Vgs, while M1 sits under its cascode at 0.4 to 0.56 V. At L = 0.13 um the drain
voltage moves the current by 8 to 17%.

Fix: MB, in four instances, now sits under MB2, a 1/8 copy of M2, and MB2 and M2 take their gates from one
cascode gate voltage vcg, so MB's drain follows M1's at every supply. The pMOS mirror that feeds MB and the
replica tail is a self-biased cascode, and a source resistor under each MB instance copies the Ls model's DC
drop. An operating point of the trim copy with the RF path (schematic, tt and slow_cold) then read I_M1/(8 I_MB)
of 1.012 to 1.017. The remaining 1.5% comes from the drain of M2 sitting near vdd while MB2's drain is at MB's
gate, so M2's lower threshold under drain-induced barrier lowering puts M1's drain 15 to 30 mV above MB's.

Replica tail mirror off by the tail's drain voltage
---------------------------------------------------

Seen: with the bias diode fixed, the replica tail read 3 to 5% above I1/2 at codes 10 to 20 (operating point,
tt and slow_cold).

Cause: at 1.08 V the replica tail node sits near 0.1 V, so M_T and its diode M_TD run in triode, where the
current follows the drain voltage almost in proportion. The diode's drain was held by one device with its gate
on the taps' midpoint, which settles 6 to 10 mV below the tail of the unbalanced pair.

Fix: the diode's drain is held by two devices, 1/16 of each replica side, with their gates on sp and sn, so
they split the current like the pair. The tail then read 1.8 to 2.0% above I1/2 at codes 10 and 11.

Whole bench stalled at the start of its transient
-------------------------------------------------

Seen: the whole bench ended its transient at 20 ps with "timestep too small" on the node between MB and MB2 of
the copy that measures c.

Cause: the copies of bias_trim and the replica used by the trim search and by the measurement of c kept their
full supply at the start of the transient from zero, and the node between MB and MB2 had no path while every
other node started at zero.

Fix: the copies' supplies are piecewise-linear sources that hold vdd for their operating points and ramp with
the macro's supply in the transient.

Comparator trip point under mismatch at 1.08 V and -40 C
--------------------------------------------------------

Seen: the whole bench with 30 mismatch samples at slow_cold spread the held code from 5 to 31, while the trim
search on the same samples, which compares the differences directly, held 9 to 14. A comparator bench with
mismatch at slow_cold read a trip-error sigma of 19% over 13 samples.

Cause: each input pair (32 um by 0.5 um at 10 uA) ran in weak inversion at about 0.35 V of gate-source voltage,
so the 100 mV step switched it nearly fully (45 to 1). The two pairs then compare two saturated currents, and a
1% mismatch of their tails moves the trip point by about 6 mV.

Fix: the input devices are 4 um by 4 um (the same 16 um2 of gate) on tails of 20 uA, 24 um by 4 um. The pairs
leave weak inversion and the same bench read a sigma of 4.7% over 10 samples at slow_cold. The kickback grew
(see below).

Kickback from the replica's operating point
--------------------------------------------

Seen: the comparator bench at the crossing of slow devices with low-R passives (ss, 1.2 V, 27 C, bcs) read
kickback_mv of 1.00, all of it on dp - dn. Two 5.4 pF capacitors across the drains raised it to 1.13 mV. A second
pair of 4 pF capacitors on sp and sn brought the crossing to 0.66 mV, but with the comparator inputs resized to 4
um by 4 um the bench read 0.76 mV at tt, 0.75 mV at fast, 1.07 mV at slow, 1.73 mV at slow_cold and 1.56 mV at the
crossing. Four 4 pF capacitors a tap moved slow_cold only to 1.63 mV.

Cause: the first reading was taken as the replica tail following the taps. The taps' common mode fell by 8 mV as
the comparator's pair on the taps drew gate charge, and the replica tail, in triode, lowered the replica current by
1.6%. With the resized inputs, a transient of one decision within 0.2 mV of the trip point at slow_cold (a scratch
copy of the comparator bench's deck with 9 bisection steps and the nodes saved) showed a different picture. The
taps' common mode fell by 5 mV but the replica current moved by only 0.2%, and nearly all of the kick was on the
drains, in the direction of the decision. Pair A is 100 mV out of balance, so while tail_a pulls its sources down
it draws more gate current on its high side, and the drain difference dropped 0.6 mV within 3 ns of the clock edge.
When x and y part at the decision, the pair couples them onto its gates through its gate-drain capacitance, and at
the decision the drain difference stood 1.74 mV under its value before the clock on one side and 0.94 mV over it on
the other. R_REP holds the drains at only 214 ohm differentially, so a few microamperes of gate current show
directly. Isolating the taps alone (series rppd and local capacitors for pair B) brought the taps' movement to 0.05
mV but left 1.50 mV on the drains. It also moved the trip error from -0.51% to -1.19%, because pair B's kick, which
had partly cancelled pair A's in the comparison, no longer reached the taps.

Fix: both pairs take their gates from local nodes inside strongarm (dp_in, dn_in for pair A, sp_in, sn_in for pair
B). Each local node sits behind an 11 kohm rppd (R_IDP, R_IDN, R_ISP, R_ISN) and has a 4 pF cap_cmim to vss, and
0.9 pF stands across each pair of local nodes. The charge of a decision now comes from the local capacitors and
reaches the drains and taps over a 45 ns common-mode time constant. The differential time constant read from the
recovery after the clock falls at slow_cold is about 80 ns, so more than seven time constants pass in the 600 ns
that the logic waits after each code change. No DC current flows in the resistors, so the trip point is not moved
at DC. The two local networks are equal, and both pairs are out of balance in the same sense, so each kicks its
local nodes differentially by about 2.1 mV at slow_cold and the two cancel to about 0.1 mV in (dp - dn) - (sp - sn)
before the decision. The comparator bench (`signoff sim signoff/mulra.toml comparator --corner C`, and the
crossings configuration for ss_low_r) then read:

.. list-table::
   :header-rows: 1

   * - Corner
     - kickback_mv
     - trip_error_pct
     - resolve_ns
   * - tt
     - 0.081
     - -0.11
     - 10.9
   * - slow
     - 0.099
     - -1.34
     - 15.0
   * - fast
     - 0.073
     - +0.003
     - 8.3
   * - slow_cold
     - 0.090
     - -0.69
     - 14.8
   * - ss_low_r
     - 0.161
     - -0.29
     - 11.8

With the local nodes in place, `signoff sim signoff/mulra.toml whole --corner tt --samples 0` held code 11, equal to
the trim search on the reference copy (code_error_lsb 0), with gm_error_pct -0.38. The whole bench was not run at
the other corners, and the comparator's offset sigma was not measured again with mismatch.

Sizing sweep with wrong DC figures
----------------------------------

Seen: the sizing script's first fit gave gd0 below gm for every instance.

Cause: a port source of the .sp analysis keeps its z0 in series at DC as well, so the drain sat 50 ohm times the
drain current under its intended voltage.

Fix: the DC figures come from a copy of the device on plain sources, and the drain port's DC voltage is raised by
z0 times the drain current.

Noise parameters that rose with width
-------------------------------------

Seen: gamma fitted from 0.9 to 2.3 and beta grew in step as the instance width went from 8 to 64 um.

Cause: every instance of the kit's RF device carries its own gate resistance, about 100 ohm whatever its width,
so its noise weighs more in a wide instance.

Fix: the script fits one instance and builds M1 from equal instances in parallel. M1 became 16 instances of
8 um, which the model puts 0.25 dB under four instances of 32 um.

Noise match off with the device's own optimum
---------------------------------------------

Seen: the first closed-form Ce put Zopt at 174 ohm on the sparam bench.

Cause: it matched the device's own noise optimum, which Ls, Cgd and the loss of Lg move.

Fix: Ce is found by bisection on the noise parameters of the whole input network. An exact match cost 0.17 dB of
noise figure against a Gamma_opt magnitude of 0.08 (2.21 against 2.04 dB at tt), so Ce is sized for 0.08.

Gain lost after the Ce resize
-----------------------------

Seen: the noise bench read 2.35 dB at 16.7 dB of gain after Ce grew, and the sizing model read 0.1 to 0.2 dB
better than the benches.

Cause: the larger input capacitance lowered the stage's transconductance, so the tank's noise rose to a fifth of
the noise factor, and the model left out M2's noise (0.03 to 0.09 of the noise factor).

Fix: the tank was retuned for 20 dB (R_SH 300 ohm, Ld 4.55 nH, Cd 0.61 pF), and the model gained the tank's and
M2's noise.

Input resonance moved by the drawn core
---------------------------------------

Seen: on the extracted lna_core the sparam bench put the input resonance at 2.414 GHz at tt against 2.439 GHz on
the schematic, outside the 20 MHz budget.

Cause: the drawn gate frame and Ce's straps add about 30 fF at the gate that the schematic's estimate lacks.

Fix: Lg was retuned on the extracted core from 5.645 to 5.52 nH, which put the resonance at 2.4405 GHz at tt
(sparam bench). Once the bias repairs raised the held current to 5.04 mA, the CI run read 2.456 GHz.

Whole bench slowed by the extracted core
----------------------------------------

Seen: the whole bench took 449 s of ngspice analysis time at tt on the extracted cells against 105 s on the
schematic.

Cause: Magic extracts every finger of an RF transistor as its own rfmode=1 device (192 in lna_core against 20
instances), and device evaluation took three quarters of the run. Two copies of the bias and replica, used only
by the operating points before the transient, were also simulated through it.

Fix: the copies leave the circuit before the transient, the transient uses the KLU solver, and the benches
simulate the project's own extraction of lna_core, in which the fingers of each drawn instance are merged into
one device with m (doc/layout.rst). It gives the same figures and took the whole bench at tt from 400 s to
142 s in runs made side by side.

Finger merge with wrong diffusion areas
---------------------------------------

Seen: Magic's own merge of parallel devices gave M1 as one device of m = 64 with the drain area of one end
finger, and the first version of the project's merge swapped drain and source on every device.

Cause: Magic merges per net and copies one finger's areas to the merged device, and the merge script's test of
a finger's orientation was inverted.

Fix: layout/merge_fingers.py merges per drawn instance, gives each merged device the mean areas and perimeters of
its fingers, and orients every finger from the schematic's gate, drain and source. tests/test_merge_fingers.py
checks it on a small case. Magic also exits 0 when its script fails, so the make rule deletes the old extraction
first and checks the log for the script's last line.

Whole bench stalled at -40 C
----------------------------

Seen: on the extracted cells, the whole bench did not finish in ten minutes at slow_cold and at ss, 1.32 V,
-40 C, while it took under three minutes at tt. Its first 0.3 us did not finish in ten minutes either, with the
time step near 2 fs from about 130 ns into the supply ramp.

Cause: during the ramp M1's gate is still low and M2's gate is held at vss, so both are off and the cascode node
hangs on capacitance alone. The extracted core couples it to out by 90 fF, most of it between M2's own source
and drain fingers, and out rises with the supply. At -40 C the kit's RF model (rfmode=1) then took femtosecond
steps. The same window ran in 3 to 5 s with that capacitance at 30 fF or less, with rfmode=0, or with the
schematic core. Tolerances (abstol, gmin, rshunt, trtol, maxord, trapezoidal integration) did not help.

Tried: the bench started from the operating point at full supply with reset held. The cold window then ran in
3.4 s, but at tt the comparator's first decision never regenerated (the drains 110.5 mV apart against a
98.6 mV step, the latch left low), so the search held code 16. The operating point had left the StrongARM in a
state that its first clock did not resolve, and the bench went back to the supply ramp.

Fix: the supply ramps in 2 us instead of 0.2 us, and reset is released 0.8 us after the ramp as before. The
slower ramp drags the cascode node to 0.14 V at most before M1's gate comes up through R_G and M1 pulls it to
the source. A ramp of 0.5 us still stalled at 0.38 us, and 2 us ran the first 2.3 us at slow_cold in 30 s. The
whole bench at slow_cold then held code 11 in 41 cycles with a gm error of -3.81%
(`signoff sim signoff/mulra.toml whole --corner slow_cold --samples 0`, 125 s of analysis), and at ss, 1.32 V,
-40 C it held code 12 with -1.39%.

Later, M_HOLD gave the cascode node a DC path while the core is off ("Whole bench stalls at -40 C during the
supply ramp"), and the whole and restart benches went back to a 0.5 us ramp with reset 0.8 us after it. Neither
stalled at slow_cold or fast (`signoff sim signoff/mulra.toml whole --corner C --samples 0`).

Mismatch sample lost in the tone window
---------------------------------------

Seen: in the 30 samples of the gm_sigma row at tt, sample 11 stopped with "timestep too small" at 8.535 us, 15 ns
into the 2.44 GHz tone, on node rf_in, so the row had no value.

Cause: the gear integration of the whole transient could not find a step through the tone's start on that
sample's extracted core. The same deck finished with trapezoidal integration, with a looser reltol and without
the pulse that forces a fine step, but only trapezoidal integration kept every figure: without the pulse, done
was read a cycle later, and reltol 1e-3 moved the tone gain by 0.15 dB.

Tried: the whole bench integrates with the trapezoidal method. Sample 11 then finished, but sample 24 stopped
the same way 17 ns into the tone (8.53726 us, a step of 2.5e-21 s on rf_in). A tone whose amplitude rises over
4 ns stopped sample 24 at the same instant, so the tone's onset was not the cause.

Fix: the pulse source that forced one fine step at the tone's start became a pulse train with a 40 ps period
through the whole tone window, so the step never grows past 40 ps there. Sample 24 then finished in 75 s of
analysis with a tone gain of 21.44 dB. With the 2 us supply ramp above, all 30 samples at tt finished, with a
gm-error sigma of 3.97% (`signoff sim signoff/mulra.toml whole --corner tt`).

Trim unit current following the supply
---------------------------------------

Seen: the model bench read the core current 10% (tt) to 16% (fast) under the transistors' at the held code,
while it matched at slow_cold. The chain from the reference to M1 ran at 124 (tt) and 133 (fast) times a tenth of
the reference diode's current, against 112 by design.

Cause: the legs of the trim sat with their drains on nleg, the pMOS mirror's input, at 0.53 V at tt and 0.69 V
at fast, while the reference diode sat at 0.32 V. In weak inversion at L = 2 um that difference raised every
leg's current by 9% at tt and 19% at fast, so the unit current followed vdd. MB against M1 was within 1.5% at
tt (their drains 28 mV apart).

Fix: a cascode M_LC under nleg holds the legs' common drain node one Vgs(M_CB1) up, biased from vdd through
R_CB and a stack of two diodes at the reference's and the cascode's current densities. R_CB first hung from vref,
which put its current into the model bench's reading of the reference current (the model then read I1 50% high
at fast), and vref should feed only R_REF and the taps. The legs' drains now sit
7 mV under the reference diode at tt and 23 mV over it at fast, and 36 mV (tt) to 59 mV (slow_cold) under it at
1.08 V, where M_LC leaves saturation, against 0.21 V over it at tt before (a scratch copy of the ac bench that
prints the bias nodes, not kept, run at the corners and with --at vdd=1.08,1.32), and the trim search holds codes 13, 16, 11 and 12 at tt, slow, fast and slow_cold instead of 11, 15, 8 and 11
(`signoff sim signoff/mulra.toml ac --corner CORNER --samples 0`).

Replica wiring over the kit's current density
---------------------------------------------

Seen: the first run of layout/current_density.py at fast, at the search's first trial (code 16), found the
replica's 1 um Metal4 tail trunk carrying 3.67 mA against 2.0 mA, the dp and dn trunks 2.46 mA against 2.0 mA,
the outer R_REP head tracks (0.37 um Metal3, two Via3 cuts) 2.46 mA against 0.74 mA, and each row's 0.37 um
Metal3 tail track about 0.9 mA against 0.74 mA (SG13G2 process specification, section 2.15).

Cause: the replica's trunks and tracks were sized before its current was known, and five tracks shared each
2 um row, so the tail track could not simply be widened.

Fix: 2 um trunks, 1.5 um head tracks with 12 to 16 Via3 cuts, and the tail taken off Metal3: each device's tail
strip rises through a short pad to a 0.99 um Metal4 strap that runs straight into the tail trunk, now placed
first. Every path of both cells is within its limit (`make current-density`), DRC and LVS stay clean, and the
extraction shows the dn and dp couplings to the tail equal (14.0 fF each, against 20.5 and 21.3 fF before).

Slow return from bypass through an nMOS pass
--------------------------------------------

Seen: the modes bench at tt, with R_G's bias end fed from vbias through a 1 um nMOS pass, took 2 us after the
bypass fell to bring the gain within 0.5 dB of its calibrated value (21.07 dB at 2 us against 21.36 dB). Node
voltages at 0.5 us after the change showed R_G's bias end at 0.598 V while vbias sat at 0.686 V.

Cause: the pass carried vbias (0.69 V) with its gate on vdd, so it had only about 0.5 V of drive, less with
body effect and at 1.08 V, and its channel of about 20 kohm nearly doubled the time constant of R_G and Cin.

Fix: a transmission gate (M_RGON, 2 um nMOS, with M_RGONP, 4 um pMOS). The same bench then read the gain back
within 0.5 dB 1 us after the bypass fell.

Third-order products of the bypass path at the numerical floor
--------------------------------------------------------------

Seen: in the first cut of the bypass bench, two tones of -20 dBm and -15 dBm gave third-order products of
7.7e-5 V and 8.7e-5 V at the mixer gate, nearly equal, and two tones of -5 dBm gave smaller products than two
of -10 dBm.

Cause: below about -12 dBm the products sit at a floor of about 8e-5 V set by the record's settling and the
integration, not by the path, and above -10 dBm higher-order terms cancel part of the third-order one.

Fix: the bench uses two tones of -10 dBm, 30 ns of settling and a 50 ns record, where the products rose 13 dB
for 5 dB of tone from -15 dBm (a slope close to 3). Products near the floor read high, so the figure can only
be pessimistic.

Trim code at the end of its range at ss, 1.08 V, 85 C
-----------------------------------------------------

Seen: at ss, 1.08 V, 85 C with low-R passives the trim search held code 31 with I1 at 7.99 mA, while the same
corner at 1.32 V held 22 (`make trim-range`, first run, stopped after the ac bench and seven replica corners).
The replica bench there read a tail current of 2.52 mA at code 13 and only 3.11 mA at code 31, against 4.7 mA
for a linear trim.

Cause: the replica's tail sat near 50 to 90 mV, so M_T (128 um) ran in deep triode, and its diode M_TD, held at
the same drain voltage, needed a gate of 0.86 V at code 31. That left the tail feed (M_PT, M_PTC and M_TSW in
series) 0.17 V under vdd and the replica's tail current fell away from the core's, so the search kept raising
the code.

Fix: M_T and M_TD four times wider (512 um and 32 um at L = 0.5 um), which held ss, 1.08 V, 85 C at code 19 and
put the 40 combinations at codes 9 to 19. The trim law then moved to I1 = I_unit*(24 + code) with a unit of
1.2 uA (R_REF 236 squares, M_FIX 24 units, M_CB1 8 units and M_CN 17 units to keep their densities and the
comparator's 20 uA), which centres the range at codes 7 to 23 and halves the search's step. The bias chain still
compresses above the held codes at ss, 1.08 V, 85 C (nleg 0.25 V at code 31 on a scratch deck, so the legs'
cascode M_LC leaves saturation), which the ratio's monotonic row watches.

Replica drains under the taps at the top codes
----------------------------------------------

Seen: at fs, 1.08 V, -40 C with high-R passives the replica's drains fell 51 mV under the taps' midpoint at the
top codes, and 36.5 mV at ff, 1.08 V, 85 C (row 30 mV).

Cause: at code 31 R_REP dropped up to 0.30 V on one side, which left M_CM 67 mV, and the common-mode amplifier's
output could not go under its tail node (0.45 V) to turn M_CM further on.

Fix: M_CM twice as wide (1920 um) and the new trim law, whose code 31 carries 1.5 times the current held at tt
instead of 1.7. The replica bench at fs, 1.08 V, -40 C, wcs then read 21.7 mV, and the loop's phase margin at tt
rose from 75.2 to 80.4 degrees.

Replica pair feeding leakage in power-down
------------------------------------------

Seen: the bias power-down bench at ff, 1.32 V, 85 C with low-R passives read 6.85 uA from vdd with bias_on and
rep_en low, against 5 uA.

Cause: with the tap string off, sp and sn rise to vref and turn the replica pair on, so R_CM feeds the tail
node from vdd and the four times wider M_T leaks with 0.73 V across it (a scratch operating point, which also
showed a far larger total than the transient and so only points at the path).

Fix: M_RCMSW opens R_CM's feed with rep_en low. With it, the new trim law and the wider M_CM the bench read
5.49 uA (`signoff sim signoff/mulra.toml bias_pd --corner fast --at temp=85 --samples 0`), still over the limit.
The rest of the leakage has not been located, so the case is open.

Values lost between operating points
------------------------------------

Seen: the first whole run with the large-signal factor measured by alter in place of reset stopped with "no
assignment found" on every line that set the forced copy's code and steps.

Cause: each op starts a new plot, and a vector made with let before it is no longer found after it.

Fix: benches/c_large.inc keeps the supply level, the taps and the four outputs in variables (set), as the
search already did for its trial code.

Logic asked to go back in time
------------------------------

Seen: the whole bench at fast stopped on "time reversal in Icarus Shim VPI" at 15 clock edges of the calibration
with the transient's step control at trtol 7 (set xtrtol=7), and at 29 edges with 4. With 2 it ran clean at tt
and fast, and stopped twice at slow_cold. The figures were those of a clean run, but any ngspice error voids a
run.

Cause: ngspice tightens trtol to 1 wherever XSPICE devices sit. With a looser step control, a step taken just
after a clock edge is rejected after the co-simulated logic has already advanced to its end, and Icarus cannot
step back.

Fix: benches/whole.sp keeps ngspice's trtol of 1.

Two-tone figure and the step control
------------------------------------

Seen: with a step that follows the waveform, the iip3 bench gave -3.16 dBm at gear and reltol 1e-5 and -2.43 dBm
at trapezoidal and reltol 1e-5, against -2.06 dBm at gear and reltol 1e-6 (copies of the tt deck run with
ngspice). The last took 262 s of analysis time.

Cause: the products sit 46 dB under the tones, and both the Newton tolerance and a step that changes size
through the tone period add errors at that level.

Fix: the bench keeps reltol 1e-6 and holds the step at the record's 12.5 ps grid (trtol 1000). That gave
-2.08 dBm in 42 s at tt. Note that the same settings at 6.25 ps gave -1.67 dBm, and reltol 1e-5 at 12.5 ps gave
-1.71 dBm, so the figure carries about 0.4 dB of numerical uncertainty, as it did before.

Power-down leakage through the replica at ff, 1.32 V, 85 C
---------------------------------------------------------

Seen: the modes bench at fast with the temperature at 85 C read pd_current_ua = 5.47 against 5 uA, after R_CM's
feed from vdd had been opened with the replica. An operating point of the macro with each block on a supply of
its own gave 4.8 uA into the replica.

Cause: with rep_en low the tap string was open only at its bottom, so sp and sn rose to vref and held the pair
on. M_CM's leakage (1920 um with its gate on vdd) then flowed through R_REP and the pair into M_T's leakage
(512 um), two wide devices in series with nothing between them.

Fix: the string is opened at its top by M_TTOP (pMOS, on with the replica) and its bottom is pulled to vss by
M_TPD while the replica is off, so the pair's gates sit at 0 V. The same run then read 0.83 uA. The comparator's
trip error (0.12%) and kickback (0.074 mV) at tt were unchanged.

Whole bench stalls at -40 C during the supply ramp
--------------------------------------------------

Seen: after the bias gained its power-down and the RF path its bypass switch, the whole bench at slow_cold did
not finish within signoff's 10 minutes. A copy of its deck with every node saved crowded 4,000 time points into
10 ns from about 1.45 us, near 0.78 V of a 2 us supply ramp, and 14,000 into each 10 ns by 1.6 us. The nodes
that moved were smooth. Only picovolt-level noise showed on the RF-model copies MB2 and on the logic's input
buffers. The same deck with the clock starting at 2.3 us, with the bias started at 1.44 us or held powered down
through the ramp (pd following the supply), with a 1 us ramp (stalled near 0.85 V), and with MB and MB2 on the
plain model (rfmode=0) stalled in the same way. A first reading blamed the late clock, but it was made on a copy
whose co-simulated logic had not loaded, and it was wrong.

A start from an operating point at full supply with pd high until 2.1 us (or 0.5 us) finished in about 70 s at
tt and slow_cold, but the first comparator decision (code 16, 5 mV of overdrive) then came out low at every
corner, so the search held code 16 (code error 3 LSB at tt, 4 at slow_cold, 6 at fast). The earlier op start
showed the same first decision. An initial state of the comparator's output latch (nodeset) did not change it.

The bypass bench, whose two-tone transient runs with the core off, took 132 to 225 s at slow_cold and did not
finish at the crossing ss, 1.32 V, -40 C, low-R.

Cause: while core_on is low (calibration, bypass and power-down) the cascode node between M1 and M2 had no DC
path, since M2's gate is held at vss and M1 is off or nearly so. Under the kit's non-quasi-static RF model
(rfmode=1) M2's internal states then follow numerical noise at -40 C, and the time step collapses. Only M2 on
the plain model cleared the stall, and changes to the logic, the solver (KLU), gear, xmu and abstol did not.
The earlier entry "Whole bench stalled at -40 C" met the same node during a fast ramp.

Fix: M_HOLD in lna_core, an nMOS of 1 um by 2 um from the cascode node to M1's source, gated by core_n, the
inverted core_on that lna_passives already made for M2's gate switch. lna_core has core_n as its sixth port. The
device is long so that its resistance stays high, because in bypass it loads the tank through M2's off capacitance:
at L = 0.13 um it took 0.36 dB off the bypass gain at tt, at 2 um it takes 0.04 dB. In power-down M_HOLD passes
M2's off current straight to the source instead of through M1, so the power-down current at the crossing ff, 1.32
V, 85 C, low-R rose from 0.83 uA to 1.28 uA (limit 5 uA), and at tt from 0.0285 uA (CI run of ff98f09) to 0.0315
uA. At ss, -40 C it reads 1.4 nA, which signoff's unit check would take for a figure without its prefix, so the
modes bench lists pd_current_ua under as_printed. The figures below come from ``signoff sim signoff/mulra.toml
BENCH --corner CORNER --samples 0`` on the extracted core with M_HOLD:

================================ ======== ========== ======================
figure                           tt       slow_cold  limit
================================ ======== ========== ======================
done cycles                      44.0     44.0       at most 60
held code, code error (LSB)      13, 0    12, 0      2 to 29, at most 1
gm error (%)                     -1.34    -3.91      within +/-10
tone gain (dB)                   21.13    21.58      at least 14
power after done (mW)            6.83     4.73       at most 10
analysis time (s)                78.0     77.3
================================ ======== ========== ======================

A copy of the slow_cold deck that saved the cascode node showed it within 1.4 mV of the source from 1.2 us of
the ramp until done. Earlier in the ramp it reached 109 mV at 0.9 us, where the supply (0.49 V) is still too
low for core_n to turn M_HOLD on. Near 1.45 us the ramp now takes 26 time points in each 10 ns. M2's gate
stayed below 0.2 mV from 1.2 us until done and was within 1% of vcg 0.27 us after it. At tt the figures equal
those of the CI run of ff98f09, before M_HOLD (code 13, -1.34%, 21.13 dB, 6.83 mW).

Mode-change settling read 0 us for a change that never settled
--------------------------------------------------------------

Seen: the modes bench's measure block, run on a known-answer deck (tests/cases/modes_measure_known.sp) in which
the gain after the bypass falls never comes back within 0.5 dB of the amplifying gain, printed bypass_exit_us = 0
where it must print no figure. A wake that never settled printed 1 us.

Cause: the settling times started from ``vector(3) - 1``, which is -1, 0 and 1 in ngspice, because ``vector(n)``
holds 0 to n - 1 and not zeros. Only the entry into bypass started at the -1 that means "never settled", so an
exit or a wake that never came back would have passed its row.

Fix: the times start from ``-1 * unitvec(3)``. The known-answer test now covers an exit and a wake that never
settle, and both fail on the old line. On the landed circuit every change had settled in its windows: the modes
runs at tt and slow_cold made for this note (`signoff sim signoff/mulra.toml modes`) read the exit 1 and 1.5 us
after the bypass fell and the wake 1 us after pd fell, each from a window inside its tolerance.

Late bias start in the supply ramp at -40 C
-------------------------------------------

Seen: at ss and -40 C the bias came up late in every supply ramp. The bias power-down bench at slow_cold, whose
1 us ramp raises bias_on with the supply, read vbias within 1% of its final value 1.18 us and vcg 1.38 us after
the start of the ramp (`signoff sim signoff/mulra.toml bias_pd --corner slow_cold --samples 0` on the commit
before the fix).

Cause: M_REFSW, the nMOS that opened the reference branch, sat between R_REF and the diode M_REF with its gate on
bias_on. Its drive was the supply less the diode's voltage and its own threshold, which at ss and -40 C leaves
almost nothing until late in the ramp, and at 1.08 V its drop added to R_REF.

Fix: M_REFSW is now a pMOS at vref's end, gated by bias_off as the tap string's M_TTOP is, and R_REF runs from
it to the diode. Its gate sits at vss, so all of vref drives it at any supply. It adds about 0.5% to R_REF, and
in power-down vref carries no current. Note that a switch at the diode's ground end cannot open the branch:
with M_REFOFF holding nref low, vref would drive about 15 uA through R_REF, and without M_REFOFF the floating
diode would turn M_CN on. The same bias power-down run then read 1.10 us for vbias and 1.29 us for vcg, and
its power-down current, vdd's and vref's, stayed under 1 nA. The whole bench now prints bias_startup_us, the
time from the ramp's end until vbias and vcg stay within 1% of their values 10 ns before the reset's release
(row bias_startup, at most 0.8 us), and the modes bench adds vref's current to pd_current_ua. At tt the whole
bench read 0 us, both being within 1% before the ramp's end (`signoff sim signoff/mulra.toml whole --corner tt
--samples 0`). At slow_cold it too reads 0 us, now that the stall described in "Whole bench stalls at -40 C during the supply ramp" is fixed.

Wrong first decision after power-down
-------------------------------------

Seen: the first-decision bench, in which the comparator idles for 2 us at the power-down levels (drains at vdd,
taps at 0 V) and then decides once with 5 mV of overdrive each way, read first_decision_right = 0 at tt and
slow_cold: both decisions came out low. At slow_cold the tails sat at 1.09 V (tail_a) and 0.65 V (tail_b) at
the strobe. The restart bench, with pd high for 0.3 us in the first bit of the search, held code 16 against the
trim search's 13 at tt (`signoff sim signoff/mulra.toml first_decision --corner slow_cold --samples 0` and
`signoff sim signoff/mulra.toml restart --corner tt --samples 0` on the circuit before the fix).

Cause: the StrongARM's two tails floated while the clock was low. In power-down the drain pair's gates sit near
vdd and charge tail_a close to the supply, while the tap pair's gates sit at 0 V and leave tail_b low. When the
levels return, the tap pair starts with the larger overdrive and conducts first, so the first decision goes its
way whatever the inputs. The wrong first decision of the operating-point start in "Whole bench stalls at -40 C
during the supply ramp" fits the same cause.

Fix: MEQ, a pMOS between tail_a and tail_b with its gate on clk, equalises the tails while the clock is low and
is off during the decision. The tails are not pulled to vss instead, because with x and y precharged each input
device would then draw about 0.1 mA for as long as the clock stays low, in power-down and after done. With MEQ
the tails start equal, both decisions are right at all four corners, and the restart bench holds the trim
search's code at tt, slow and fast (13, 16 and 10), with done 45 cycles after pd falls. The comparator bench read
a trip error of -0.03% and 0.074 mV of kickback at tt, and +0.02% and 0.079 mV at slow_cold. The planted fault
tests/faults/comparator_equaliser_nmos.patch types MEQ as an nMOS, and first_decision_right catches it at slow
and slow_cold.
