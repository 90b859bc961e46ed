Drawn cells
===========

Two leaf cells are drawn: lna_core (M1, M2, Ce and M_HOLD) and replica_pair (the two replica sides and R_REP). Each is
typed out by a short Magic Tcl script in layout/ that places the kit's own device generators
(sg13g2::sg13_lv_nmos, cap_cmim and rppd) and paints the straps between them. The device sizes sit in a few
variables at the top of each script, so a resized core is redrawn by changing them. You build both GDS files
with::

    make layout

which writes build/gds/lna_core.gds and build/gds/replica_pair.gds. Magic writes the rppd cells without the
EXTBlock layer (111/0) that marks a poly resistor, so layout/extblock.py adds it over each resistor's poly
after Magic has finished. ``make pictures`` redraws the pictures below with KLayout.

lna_core
--------

.. image:: layout_lna_core.png

M1 is 16 instances of 4 fingers of 2 um at L = 0.13 um, in two rows of eight. Every finger has a poly contact
at both ends, and the gate bars at the top and bottom of every row are joined at both sides into one Metal2
frame. M2's four instances of 32 fingers stand in two rows of two directly above M1, which is centred under
them, and every row shares its guard ring edges with its neighbours. In every row the sources and the drains
are collected by two Metal3 straps. Metal4 trunks on a 2 um pitch then take over: above M1 they alternate
between the cascode node (M1 drains up to M2 sources) and the sources (down to a 3 um Metal5 tab), and the
output trunks stand on the source tracks and on every track beyond M1's ends, joined by a 3 um Metal4 bar
along the top edge. The tab is part of Ce's bottom plate, so Ce's src side has no strap of its own. Ce's top
plate reaches the gate frame through a 4 um TopMetal1 strap and a via staircase beside the M1 rows.

M_HOLD, the nMOS that holds the cascode node on M1's source while core_on is low, stands to the right of the
first M1 row in a guard ring of its own, which a Metal1 tie joins to M1's. It is one finger of 1 um at
L = 2 um. The length keeps its resistance high, because in bypass it loads the tank through M2's off
capacitance: at L = 0.13 um it took 0.36 dB off the bypass gain at tt, at 2 um it takes 0.04 dB. At this
length the generator's Metal2 strips come within 0.105 um of the gate bars unless their via cover is cut to
80% (viasrc and viadrn). Its two strips take Via2 straight onto the row's source and drain straps, which run on
past the gate frame to reach them, so the device needs no trunk of its own. Its upper gate bar carries the
core_n port.

replica_pair
------------

.. image:: layout_replica_pair.png

The 16 replica devices (2 fingers of 2 um each) form a four by four common-centroid array, with a dummy at
both ends of every row. Side P (gate sp, drain dn) and side N (gate sn, drain dp) alternate as follows, bottom
row first:

====== ====================
row    columns
====== ====================
1      D P N N P D
2      D N P P N D
3      D N P P N D
4      D P N N P D
====== ====================

Each dummy has its gate, source and drain shorted to its guard ring, so LVS drops it. Every row carries four
0.37 um Metal3 tracks (sp, dn, dp and sn) out to their 2 um Metal4 trunks beside the array. The tail takes a
wider path because it carries both sides' current. The middle strip of every device rises through a short
Metal3 pad, with a Via3 on either side of its Via2, to a 0.99 um Metal4 strap that fills the space between the
row's dn and dp tracks. The strap runs straight into the tail trunk, which is the first trunk beside the array,
so it crosses no other trunk. It lies centred between the two drain tracks, so both sides see the same wiring.
R_REP1 and R_REP2 are two identical rppd instances stacked beside the trunks in the same orientation. Their
inner heads are joined as top, and their outer heads reach the dp and dn trunks on 1.5 um Metal3 tracks.

Ports
-----

Every port is a label on metal in the top cell.

============ ============================================ ========
cell         port                                         layer
============ ============================================ ========
lna_core     gate (left side of the M1 gate frame)        Metal2
lna_core     src (right end of the source tab)            Metal5
lna_core     cas_gate (left side of the M2 gate frame)    Metal2
lna_core     out (left end of the output bar)             Metal4
lna_core     core_n (above M_HOLD's gate)                 Metal2
lna_core     vss (guard ring)                             Metal1
replica_pair sp, sn, tail, dp, dn (top of each trunk)     Metal4
replica_pair top (between the R_REP heads)                Metal3
replica_pair vss (guard ring)                             Metal1
============ ============================================ ========

Checks
------

Each drawn cell has its own configuration, signoff/lna_core.toml and signoff/replica_pair.toml, which runs the
kit's DRC deck, LVS against the netlist of cells/make_schematics.py, extraction, and one bench on the cell
alone at the four corners of the specification. You run them with::

    signoff run signoff/lna_core.toml
    signoff run signoff/replica_pair.toml

The cell benches check that the drawn cell works on its own. benches/core_cell.sp sweeps M1's gate with out
and cas_gate on the supply and prints gm at 4.5 mA. benches/pair_cell.sp drives the pair's tail with 2 mA and
prints the small-signal gain gm·R_REP for a step about the taps' common mode of 0.82 V.

============================ ======== ======== ======== ========== ============
figure                       tt       slow     fast     slow_cold  limit
============================ ======== ======== ======== ========== ============
core_cell.gm_ms              36.5     33.2     39.4     38.3       at least 30
pair_cell.pair_gain          0.892    0.912    0.870    1.051      0.75 to 1.25
============================ ======== ======== ======== ========== ============

The cell areas are 1447.0 um² (lna_core, at most 1500) and 632.3 um² (replica_pair, at most 800). Each figure
is from ``signoff sim signoff/CELL.toml BENCH --corner CORNER`` or, for the areas, ``signoff run``.

The specification also names two rules that are measured by a script of the project's own,
layout/rules.py, because they depend on distances over the whole layout. It reads the layer numbers from the
kit's layer properties and prints a count of violations for each rule:

- LU.b: every part of an N+ area outside an NWell lies within 20 um of a contacted substrate tie.
- M1.e and Mn.e: 0.22 um on Metal1 beside a line wider than 0.3 um, and 0.24 um on Metal2 to Metal5 beside a
  line wider than 0.39 um, over a parallel run above 1 um.
- M1.f and Mn.f: 0.6 um where the width and the run both pass 10 um.
- TM2.bR: 5 um on TopMetal2 beside a line wider than 5 um, over a run above 50 um.

It exits non-zero on any violation and on a file that is missing or cannot be read. ``make rules`` runs it on
both cells, and ``$PYTHON_EXE tests/test_rules.py`` runs its tests, each of which draws its own small case.

Current density
---------------

The paths that carry the core's and the replica's DC current are compared with the kit's limits for 11 years
at 105 C (SG13G2 process specification, section 2.15 "Maximum Current Densities") by layout/current_density.py.
You run it on both cells with::

    make current-density

The script finds the paths by their layers and their connections in the GDS, starting from the port labels
(src, out and gate in lna_core, tail, dp, dn and top in replica_pair), and separates M1 from M2 by the gate
fingers beside each strip. For every path it measures the narrowest metal across the current and counts the
contacts and vias where the current changes layer, from the kit's device strips (contact, Metal1, Via1, Metal2,
Via2) up to the straps, tracks, pads, trunks, the src tab and the out bar. Each strip carries its share of the
net's current by the gate fingers beside it. M_HOLD's finger (narrower than 1.5 um) is left out, because it
carries only leakage and the cascode node's charge when the core switches off. A strap segment between two trunk vias is taken to carry every
strip current that enters it, and a trunk via all of its own strips and both segments beside it, which bounds
the real division from above. A strip under a trunk via still crosses the strap to reach it, so a strap is
never taken to carry less than its largest strip. A Metal4 strap that joins a trunk from the side (the
replica's tail) is taken to carry every via current that enters it and is measured between its first via and
the trunk. Every figure is capped at the net's whole current.

The currents come from simulations at fast, the corner with the largest currents:

- I1 = 5.293 mA in the core, from ``signoff sim signoff/mulra.toml ac --corner fast --samples 0`` (i1_ma).
- 3.236 mA in the replica's tail and 2.201 mA in its side on sp at the search's largest trial (code 16), from
  ``signoff sim signoff/mulra.toml replica --corner fast --samples 0`` (tail_ma_search_max and
  side_ma_search_max). The replica bench takes both from the voltages across R_REP1 and R_REP2 and the R_REP it
  measures itself. Every replica finger is taken at the current of a finger on the side on sp.

The replica conducts only during the 41 cycles of calibration, so its figures are peaks that the limits for
continuous current treat as if they lasted. The tightest elements of every path, from ``make current-density``
on the GDS files of ``make layout``:

============ ================== ========= =========== ========== ======== ========
cell         path               layer     size        current    limit    margin
============ ================== ========= =========== ========== ======== ========
lna_core     M1 source strip    Metal1    0.260 um    0.165 mA   0.36 mA  54%
lna_core     M1 source strap    Metal3    0.715 um    0.331 mA   1.43 mA  77%
lna_core     M2 source strap    Metal3    0.715 um    0.496 mA   1.43 mA  65%
lna_core     src trunk          Metal4    1.5 um      1.654 mA   3.0 mA   45%
lna_core     cascode trunk      Metal4    1.5 um      1.654 mA   3.0 mA   45%
lna_core     out trunk          Metal4    1.5 um      0.992 mA   3.0 mA   67%
lna_core     src tab            Metal5    3.0 um      5.293 mA   6.0 mA   12%
lna_core     out bar            Metal4    3.0 um      5.293 mA   6.0 mA   12%
replica_pair tail strip         Metal1    0.260 um    0.275 mA   0.36 mA  24%
replica_pair tail strip Via2    Via2      1 cut       0.275 mA   0.4 mA   31%
replica_pair tail pad           Metal3    0.370 um    0.275 mA   0.74 mA  63%
replica_pair tail strap         Metal4    0.990 um    1.101 mA   1.98 mA  44%
replica_pair tail trunk         Metal4    2.0 um      3.236 mA   4.0 mA   19%
replica_pair dp and dn tracks   Metal3    0.370 um    0.550 mA   0.74 mA  26%
replica_pair R_REP head tracks  Metal3    1.5 um      2.201 mA   3.0 mA   27%
replica_pair top plate          Metal3    1.87 um     3.236 mA   3.74 mA  13%
============ ================== ========= =========== ========== ======== ========

Margin is the share of the limit left over. Each replica row holds two devices of each side, so a tail strap
carries a quarter of the tail, 0.809 mA, which the bound above overstates because it takes every finger at the
current of the side on sp. Each pad carries one strip only, so the 0.37 um Metal3 stays well within its
limit. The script exits non-zero when an element exceeds its limit and when a path, a port or the expected
number of fingers (64 for M1, 128 for M2 and 16 for each replica side) is not found. ``make test`` runs it on
both cells. ``$PYTHON_EXE tests/test_current_density.py`` tests its limits, its bound along a strap, its
straps beside a trunk and its cross-sections on known cases, and that a missing file or a cell without its
ports fails.

Planted layout fault
--------------------

tests/faults/replica_left_out.patch draws one side P instance of the bottom row as a dummy, which leaves side P
with seven devices and breaks the common centroid. The [[fault]] entry of signoff/replica_pair.toml rebuilds
the layouts with ``make layout`` and expects LVS to fail. LVS reports side P as W = 28 um in the layout against
32 um in the schematic.

Extracted against schematic
---------------------------

The RF benches and the whole bench simulate extracted netlists of both drawn cells, with wiring capacitance
(306 fF in lna_core). The table compares signoff's own extraction of both cells at tt with the schematic
netlists of the same commit, from ``signoff sim signoff/mulra.toml BENCH --corner tt`` and the same command
with ``--schematic`` (whole with ``--samples 0``). The benches now take lna_core from the merged-finger
extraction below, which gives the same figures.

=================================== =========== ===========
figure                              schematic   extracted
=================================== =========== ===========
ac.gain_db                          20.64       21.27
sparam.s11_max_db                   -30.40      -25.37
sparam.k_min                        24.76       12.65
sparam.gamma_opt                    0.074       0.086
sparam.input_resonance_ghz          2.4392      2.4144
noise.nf_db                         2.038       1.987
whole.rf_gain_db                    20.56       21.19
whole.gm_error_pct                  -9.24       -9.24
whole.code                          9           9
whole.power_mw                      6.16        6.16
whole, ngspice analysis time (s)    104.8       448.8
=================================== =========== ===========

The extracted core adds about 30 fF at its input. The core's input at 2.44 GHz (benches/core_input.sp, gate
driven near 4.5 mA, out and cas_gate on the supply) reads 808 fF and 0.78 ohm in series on the extracted
netlist against 778 fF and 0.74 ohm on the schematic, from ``signoff sim signoff/lna_core.toml core_input
--corner tt`` with and without ``--schematic``. The input resonance falls with it by 25 MHz, to 2.414 GHz,
which misses the plan's 20 MHz budget until Lg is retuned on the extracted netlist. The gain at 2.44 GHz rises
by 0.6 dB and the least Rollett K halves, and neither cause has been isolated yet.

Merged-finger extraction of lna_core
------------------------------------

Magic extracts every finger as its own rfmode=1 device, so signoff's netlist of lna_core holds 193 transistors
against 21 in the schematic, and device evaluation takes most of the whole bench's time. The benches of
signoff/mulra.toml therefore simulate the project's own extraction, which the cell's ``extracted`` key names.
signoff/lna_core.toml keeps signoff's extraction for DRC, LVS and the cell benches. You build the netlist
after ``make layout`` with::

    make extract-own

which writes build/extracted_own/lna_core.spice. layout/extract_lna_core.tcl reads the GDS into Magic,
records the box of every device instance, flattens the cell and extracts it with capacitance to the substrate
and between nets, as signoff does. layout/merge_fingers.py then turns every finger to the schematic's drain and
source and merges the fingers of each drawn instance into one device with m (4 for an M1 instance, 32 for an
M2 instance), which carries the mean diffusion areas and perimeters of its fingers. The junction model is
linear in area and perimeter, so the sum over the fingers is kept. Every device keeps w = 2 um for one
finger, so the RF model still sees one finger's gate resistance. The port order, the inner net cascode,
pre_layout=0 and rfmode=1 follow the schematic. The script stops on a port without a label, an inner net that
matches none of the schematic, or a resistor in the extraction, and ``python3 tests/test_merge_fingers.py``
tests it on a small hand-written case.

Magic's own merge (``ext2spice merge conservative``) is not used. It merges per net and gives the merged
device the areas of one finger, so M1 came out as one device of m = 64 with the drain area of an end finger.

signoff accepts the netlist: ``signoff extract signoff/mulra.toml lna_core --to build/check_own`` compares it
with the schematic and with Magic's capacitance, and ``signoff run --only lvs,pex`` on a copy of
signoff/lna_core.toml with the ``extracted`` key reports 22 devices and 6 ports matching and 309.7 fF of
wiring (21 devices, 5 ports and 306 fF before M_HOLD).
The figures at tt, from ``signoff sim CONFIG BENCH --corner tt`` with CONFIG signoff/mulra.toml as committed
(merged) and without the ``extracted`` key (one device a finger):

=================================== ================ ==============
figure                              one a finger     merged
=================================== ================ ==============
ac.gain_db                          21.2710          21.2714
noise.nf_db                         1.98700          1.98695
sparam.s11_max_db                   -25.3694         -25.3694
sparam.k_min                        12.648           12.639
sparam.gamma_opt                    0.08639          0.08640
sparam.input_resonance_ghz          2.41436          2.41436
whole.rf_gain_db                    21.194           21.195
whole.gm_error_pct                  -9.2447          -9.2446
whole.code                          9                9
whole.done_cycles                   41.0             41.0
whole.power_mw                      6.163            6.163
=================================== ================ ==============

The whole bench (``--samples 0``) took 549.5 s of ngspice analysis time on one device a finger and 155.8 s
merged, in two runs made side by side. A second pair gave 162.0 s merged and 125.2 s on the schematic
(``--schematic``). The rest of the difference to the schematic includes replica_pair, which is still
simulated finger by finger (48 transistors against 16). The machine was shared during these runs, so the
times are good to about 20%.

The replica pair is extracted the same way by layout/extract_replica_pair.tcl (``make extract-own`` writes
build/extracted_own/replica_pair.spice). Each of its 16 instances becomes one device of m = 2, and the 16 dummies,
whose four terminals all sit on vss, are left out because they carry no current and add no capacitance to any
other net. Magic gives each R_REP resistor's body a node of its own, and the script splits the body's
capacitance between the resistor's two ends. The cell then holds 18 devices against 50 finger by finger, and
signoff's LVS of the netlist against the layout matches.

Mismatch of merged fingers
--------------------------

The kit draws four mismatch terms once for every device: the threshold shift and the mobility factor, whose
spread scales with 1/sqrt(m·w·l), and a length offset of 2 nm and a width offset of 4 nm, which do not scale
with m. Merged fingers share one draw of each. For the threshold and the mobility this changes nothing,
because the merged device's spread equals that of its fingers taken together. The length offset is the term
that changes. M1 has 16 draws of it in the schematic, 64 when every finger is a device, 16 when merged per
instance and one when merged per net. The per-instance merge is therefore the one that keeps the schematic's
statistics. MB, the bias copy of M1 in bias_trim, is two instances of the size of one M1 instance, so its mean length
offset has a sigma of 1.4 nm against M1's 0.5 nm. The length term of the M1 to MB ratio is then 1.5 nm in the
schematic and merged per instance, 1.44 nm with one device a finger and 2.45 nm merged per net.

The cell bench shows the effect on M1 alone over 30 samples at tt (``signoff sim CONFIG core_cell --corner tt
--samples 30``, with signoff/lna_core.toml, with ``--schematic``, and with copies of that file whose
``extracted`` key names the merged netlists; the per-net netlist is the script's output with an empty list of
instances):

=================================== ========== ==================== ==================
netlist                             devices    sigma of vgs_v (mV)  sigma of gm_ms (mS)
=================================== ========== ==================== ==================
schematic                           20         1.15                 0.0333
one device a finger                 192        1.21                 0.0184
merged per instance                 20         1.13                 0.0344
merged per net                      2          2.42                 0.107
=================================== ========== ==================== ==================

The finger-by-finger netlist understates M1's gm spread by half and the per-net merge overstates it threefold,
while the per-instance merge agrees with the schematic within the spread of 30 samples.
