Mulra datasheet
===============

Mulra is a 2.44 GHz low-noise amplifier macro for the receive path of an SoC on IHP SG13G2. It is an
inductively degenerated cascode of sg13_lv nMOS devices at 1.2 V, with a cap_cmim capacitor Ce across the gate
and source of the input device, so that the noise match and the 50 ohm input match hold together at one bias
current. It drives a mixer input directly and gives about 21 dB of voltage gain with a noise figure of at most
2.5 dB at every corner (2.50 dB at slow).

The macro sets its own bias at start-up. A replica of the input device, scaled by four, senses gm against rppd
loads while a 100 mV step is applied between its gates. A StrongARM comparator judges the replica's drain
difference against that step, and a 5-bit successive-approximation search over the bias trim brings gm times
R_REP to one. The core draws no current during the search. When the search ends, the code is held, the core is
switched on and done is asserted.

For strong signals the macro has a bypass mode, in which the core is off and a switched passive path carries
the input to the mixer with about 4 dB of gain, and a power-down, in which every current stops and the held
code survives.

Block diagram
-------------

::

     rf_in ─Lg─ pad ─ Cin ─┬─ M1 gate (lna_core)   vdd ─ Ld ∥ R_SH ∥ Cd ─┐
     (50 ohm)    │          Ce    M2 drain ── rf_out ─────────────────────┴─ mixer input
                 │          └─ M1 source ─ Ls ─ vss   M2 gate ◄─ vcg with core_on, else vss
                 └── S_BP ─ C_BP ──────────────► rf_out   (bypass path, on with byp_on)
     vref ─► replica ─ dp, dn, sp, sn ─► StrongARM ─ cmp ─► mulra_cal ─ code[4:0], done ─┐
                ▲ itail, rep_en              ▲ cmp_clk       ▲ bypass, pd              │
                └────────────── bias_trim (bias_on) ◄──────────────────────────────────┘
                                 └─► vbias (through R_G to M1's gate), vcg

Lg, Ls and Ld are not part of the macro. They are modelled as lumped inductors with a Q of 10 at 2.44 GHz
(Lg 5.36 nH, Ls 0.978 nH, Ld 4.55 nH), and your inductors must match these values for the figures below to
hold. The drawn part of the core is shown in `Layout`_.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Level and load
   * - rf_in
     - input
     - 50 ohm source at 0 V DC, through Lg. The macro blocks DC with Cin.
   * - rf_out
     - output
     - tank node at vdd DC. It must feed the mixer through a coupling capacitor of about 1 pF into an
       sg13_lv nMOS gate (20 um by 0.13 um) biased at 0.55 V through 10 kohm: the mixer input. S11 and
       Rollett K of the amplifying mode, and Rollett K in bypass, are taken with a 50 ohm port on the mixer
       gate. Every other figure has the mixer input as its only load.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vref
     - input
     - 1.0 V from the SoC reference, source resistance up to 100 ohm. It sets the bias current and the
       replica's gate step.
   * - clk
     - input
     - 10 MHz, 0 to vdd. Needed only until done.
   * - rst_n
     - input
     - active low, asynchronous assertion, synchronised release. A rising edge starts a calibration.
   * - bypass
     - input
     - active high, asynchronous, 0 to vdd. Selects the bypass path (see `Modes`_).
   * - pd
     - input
     - active high, asynchronous, 0 to vdd. Powers the macro down (see `Modes`_).
   * - done
     - output
     - high when the code is held. The core is on when done is high and bypass and pd are low.
   * - cal_sat
     - output
     - raised with done when the search ended at code 0 or 31
   * - code[4:0]
     - output
     - the held trim code, for test

Calibration
-----------

While rst_n is low the logic holds code 10000, the replica is on and M2's gate is held at vss, so the core is
off. After rst_n rises, two clock cycles synchronise the release. Each of the five bits then takes eight cycles,
MSB first: the logic waits six cycles for the replica to settle, raises cmp_clk for one cycle, and reads the
comparator one full cycle after cmp_clk rose. A high comparator output means gm times R_REP is above one, and
the bit is cleared.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Step
     - Clock cycles after rst_n rises
   * - reset synchronised
     - 2
   * - bits 4 to 0 judged
     - 8 each, 40 in all
   * - guard cycles after the last reading
     - 2
   * - done asserted, code held
     - 44 after the first clock edge that sees rst_n high
   * - specification limit
     - 60

With done the replica is switched off, the comparator clock stops, a half-unit bias leg is switched on to centre
the search's last step, and M2's gate joins the cascode bias vcg. The supply current then rises to about 10 mA
for a few hundred ns while the core and its decoupling settle, and falls to its final value within about 1 us.
You may stop clk after done. A new calibration needs rst_n to be pulsed low.

Start-up and restart
--------------------

The benches ramp the supply from 0 to its full value in 0.5 us and release rst_n 0.8 us after the ramp ends. The
reference switch is a pMOS at vref's end, so the bias comes up early in the ramp, and vbias and vcg are within
1% of their final values less than 0.01 us after the ramp ends at all four corners (row bias_startup, at most
0.8 us, the final values read just before the first strobe). While the
core is off, M_HOLD in lna_core holds the node between M1 and M2 on M1's source, so no node floats in
calibration, bypass or power-down.

A pd pulse during the search restarts it. The comparator's tails are equalised while its clock is low, so the
first decision after pd or reset starts from the same state whatever the inputs did before. The restart bench
pulses pd high for 0.3 us during the first bit, from the whole bench's start, and the held code equals the trim
search's at all four corners:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Restart after a 0.3 us pd in the first bit
     - tt
     - slow
     - fast
     - slow_cold
   * - held code (trim search's code)
     - 13 (13)
     - 16 (16)
     - 10 (10)
     - 12 (12)
   * - clock cycles from pd's fall to done
     - 45.0
     - 45.0
     - 45.0
     - 45.0

These figures come from the restart runs' logs of the CI run named in `Performance`_ (the held code and the trim
search's code are printed there beside the rows). The limit of restart_done is 60 cycles. The first-decision
bench, in which the comparator idles 2 us at the power-down levels and then decides 5 mV of overdrive each way,
decides rightly at all four corners and at the seven crossings (Crossings).

Modes
-----

bypass and pd are decoded by mulra_cal without the clock, so a mode changes within a few nanoseconds of the pin.

.. list-table::
   :header-rows: 1
   :widths: 8 10 8 12 12 12 38

   * - pd
     - bypass
     - done
     - core_on
     - byp_on
     - bias_on
     - the macro
   * - 1
     - any
     - any
     - 0
     - 0
     - 0
     - powered down. After done the code and done are held. A search under way restarts when pd falls.
   * - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - calibrating, core off, no RF path
   * - 0
     - 1
     - 0
     - 0
     - 1
     - 1
     - calibrating, bypass path on
   * - 0
     - 0
     - 1
     - 1
     - 0
     - 1
     - amplifying
   * - 0
     - 1
     - 1
     - 0
     - 1
     - 1
     - bypass

In bypass, M2's gate is held at vss and M1's gate is taken to 0 V through R_G, so the core is off and its input
capacitance leaves the pad. Lg and the pad's remaining shunt branch then match the 50 ohm source to the tank,
which S_BP (a 40 um nMOS switch, 16 ohm on) and C_BP (4 pF) join to the pad. The bias stays on, so the macro
returns to the calibrated gain on leaving bypass without a new search. In power-down the reference, the
mirrors, vbias, vcg, the replica's tap string and the comparator's tail are switched off.

The mode changes are timed by the modes bench, which feeds a -40 dBm tone in 12 ns windows at fixed delays
after each change and reads the gain of each window. A time in the table is the first window from which every
later window stays within the tolerance: 1 dB of the bypass gain on entering bypass, 0.5 dB of the calibrated
gain on leaving it and on waking. The figures below were printed by `signoff sim signoff/mulra.toml BENCH
--corner C --samples 0` with BENCH modes, bypass and bypass_iip3 on the circuit with M_HOLD (lna_core), and the
sign-off run's table in `Performance`_ holds every row.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
     - Limit
   * - Bypass gain, input pin to mixer gate (dB)
     - 3.92
     - 4.73
     - 2.71
     - 4.73
     - 0 to 6
   * - Worst bypass S11, 2.40 to 2.48 GHz (dB)
     - -18.5
     - -12.4
     - -15.8
     - -12.8
     - at most -10
   * - Bypass noise figure (dB)
     - 4.67
     - 5.40
     - 3.96
     - 4.04
     - at most 6
   * - Bypass IIP3 (dBm)
     - 16.3
     - 15.9
     - 14.9
     - 13.6
     - at least 5, 10 at tt
   * - Least Rollett K in bypass, 0.1 to 10 GHz
     - 1.36
     - 1.43
     - 1.34
     - 1.39
     - at least 1
   * - Into bypass, within 1 dB (us)
     - 0.1
     - 0.25
     - 0.1
     - 0.1
     - at most 0.5
   * - Out of bypass, within 0.5 dB (us)
     - 1
     - 1
     - 0.5
     - 1.5
     - at most 2
   * - Wake from power-down, within 0.5 dB (us)
     - 1
     - 1
     - 0.5
     - 1
     - at most 5
   * - Supply power in bypass (mW)
     - 0.88
     - 0.72
     - 1.05
     - 0.59
     - at most 1.5 at tt
   * - Supply current in power-down (uA)
     - 0.032
     - 0.075
     - 0.018
     - 0.001
     - at most 5, 1 at tt

The curves below were drawn by ``python3 doc/plots/make_plots.py modes`` from copies of the ac, sparam, bypass
and modes benches with a frequency sweep or a waveform dump added: the gain and S11 against frequency in both
modes at the four corners, and the gain of each tone window with the macro's supply current across the mode
changes at tt.

.. image:: plots/gain_modes.png

.. image:: plots/s11_modes.png

.. image:: plots/mode_changes.png

Note that the bypass gain read by the modes bench 2.5 us after entering bypass (4.56 dB at tt) is about 0.65 dB
above the bypass bench's figure from the operating point in bypass (3.92 dB). The cascode node between M1 and
M2, which once floated there, is now held by M_HOLD, and the difference stayed. In a copy of the modes deck cut
at 3.52 us, a time step held under 10 ps through that window gave 4.43 dB against 4.56 dB with the bench's own
step, so the step accounts for about 0.13 dB of it. The cause of the rest has not been established. The row
bypass_enter compares each window with the modes bench's own last bypass window, so it does not depend on this
difference.

.. image:: plots/calibration.png

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Typical
   * - Supply vdd
     - 1.08 to 1.32 V
     - 1.2 V
   * - Junction temperature
     - -40 to 85 C
     - 27 C
   * - vref
     - 1.0 V
     - 1.0 V
   * - Clock
     - 10 MHz
     - 10 MHz
   * - Frequency band
     - 2.40 to 2.48 GHz
     - 2.44 GHz

Every figure is given at four corners of process, supply and temperature, with the poly resistors and the MIM
capacitors at their matching corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C, high-R), fast (ff, 1.32 V,
-40 C, low-R) and slow_cold (ss, 1.08 V, -40 C, high-R).

Performance
-----------

The table lists every row of the specification and of the project at the four corners, from the sign-off run
named in its first line. lna_core and replica_pair are simulated as extracted from their layouts (capacitance
only), the other cells as schematics with estimated wire loads. Each RF bench first finds the code that the
calibration would hold, so every RF figure is taken after trim.

.. include:: datasheet_rows.rst

The gain, noise figure and S11 against frequency below come from the same benches at the same corners.

.. image:: plots/gain.png

.. image:: plots/noise_figure.png

.. image:: plots/s11.png

The real-number model of the macro (Model) predicts the calibrated gain within the row model_gain of the
transistors at every corner.

.. image:: plots/model_gain.png

Noise figures come from .noise of the calibrated core, which is continuous-time after done. ngspice has no
periodic noise analysis, and the calibration circuits are off or idle after done, so their noise is not part of
these figures.

Layout
------

lna_core (M1, M2 and Ce) and replica_pair (both replica sides with their loads) are drawn. The other cells exist
as schematics only.

.. image:: layout_lna_core.png

.. image:: layout_replica_pair.png
