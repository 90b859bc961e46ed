Mulra datasheet
===============

Mulra is a 2.44 GHz low-noise amplifier macro for the receive path of an SoC on IHP SG13G2. It is an
inductively degenerated cascode of sg13_lv nMOS devices at 1.2 V, with a cap_cmim capacitor Ce across the gate
and source of the input device, so that the noise match and the 50 ohm input match hold together at one bias
current. It drives a mixer input directly and gives about 21 dB of voltage gain with a noise figure under
2.5 dB at every corner.

The macro sets its own bias at start-up. A replica of the input device, scaled by four, senses gm against rppd
loads while a 100 mV step is applied between its gates. A StrongARM comparator judges the replica's drain
difference against that step, and a 5-bit successive-approximation search over the bias trim brings gm times
R_REP to one. The core draws no current during the search. When the search ends, the code is held, the core is
switched on and done is asserted.

Block diagram
-------------

::

     rf_in ─Lg─ Cin ─┬─ M1 gate (lna_core)        vdd ─ Ld ∥ R_SH ∥ Cd ─┐
     (50 ohm)        Ce    M2 drain ── rf_out ──────────────────────────┴─ mixer input
                     └─ M1 source ─ Ls ─ vss     M2 gate ◄─ vcg, or vss until done
     vref ─► replica ─ dp, dn, sp, sn ─► StrongARM ─ cmp ─► mulra_cal ─ code[4:0], done ─┐
                ▲ itail, rep_en              ▲ cmp_clk                                     │
                └────────────────── bias_trim ◄──────────────────────────────────────────┘
                                     └─► vbias (through R_G to M1's gate), vcg

Lg, Ls and Ld are not part of the macro. They are modelled as lumped inductors with a Q of 10 at 2.44 GHz
(Lg 5.52 nH, Ls 0.978 nH, Ld 4.55 nH), and your inductors must match these values for the figures below to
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
       sg13_lv nMOS gate (20 um by 0.13 um) biased at 0.55 V through 10 kohm, which is the load of every
       figure below.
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
   * - done
     - output
     - high when the code is held and the core is on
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
   * - done asserted, code held
     - 41, or 42 when rst_n rises on a clock edge
   * - specification limit
     - 60

With done the replica is switched off, the comparator clock stops, a half-unit bias leg is switched on to centre
the search's last step, and M2's gate joins the cascode bias vcg. The supply current then rises to about 10 mA
for a few hundred ns while the core and its decoupling settle, and falls to its final value within about 1 us.
You may stop clk after done. A new calibration needs rst_n to be pulsed low.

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
