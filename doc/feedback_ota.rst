Feedback OTA
============

The feedback OTA (cell ``fb_ota``) is the transconductor of the filtering
TIA's feedback network. It is pseudo-differential and class-AB: each half has
an NMOS and a PMOS that share one quiescent current, so the half's
transconductance is gmn + gmp and a large input turns one device hard on.

Circuit
-------

In each half the NMOS gate is the input N directly. The PMOS gate is N through
a MIM level-shift capacitor CLS, and its DC comes from the bias line ``iref``
through a large resistor RB. RDC, from the output P back to N, self-biases the
NMOS, so at DC P sits at the NMOS gate voltage and both devices carry the
current that the PMOS mirror sets.

The mirror's reference is a replica of one half at its operating point, so the
reference PMOS (MPD) sees the same source-drain voltage as the OTA's PMOS. A
plain diode reference would sit near 1.1 V against about 2.4 V on the OTA
device and the channel-length modulation would spoil the ratio. MPD drives the
replica NMOS diode MND, whose current is mirrored by MNM into the PMOS diode
MPM and back by MPO into ``iref``. The bias cell sinks its reference current
from ``iref``, so the loop settles where MPO's current equals it. CC holds the
loop's dominant pole at ``iref``. A 20 % step of the reference current settles
in about 50 us without overshoot at tt 27 C, ff 125 C and ss -40 C, which was
read from a transient of the sized netlist while the loop was designed. That
run is not part of the flow.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in_p, in_n
     - input
     - node N of each half
   * - out_p, out_n
     - output
     - node P of each half
   * - iref
     - bias
     - the bias cell sinks the reference current here, about 10 to 20 uA
   * - vdd, vss
     - supply
     - 3.3 V nominal; vss is the substrate

.. list-table:: Devices of one half and of the bias loop
   :header-rows: 1

   * - Device
     - Kind
     - Connection
     - Size
   * - MN_p, MN_n
     - nfet_g5v0d10v5
     - d = out, g = in, s = vss
     - ratio times the replica's fingers of 10 um, L from sizing
   * - MP_p, MP_n
     - pfet_g5v0d10v5
     - d = out, g = gp, s = vdd
     - as MN
   * - CLS_p, CLS_n
     - cap_mim_m3_1
     - top plate gp, bottom plate in
     - unit squares of 20 um
   * - RDC_p, RDC_n
     - res_high_po_0p35
     - out to in
     - series segments of 50 um
   * - RB_p, RB_n
     - res_high_po_0p35
     - iref to gp
     - series segments of 50 um
   * - MPD, MND
     - replica
     - dref
     - reference fingers; MND at L = 2 um
   * - MNM, MPM, MPO, CC
     - loop
     - dref, gl, iref
     - 2 fingers each, MNM at L = 2 um, CC of 2 units

Sizing
------

The OTA is sized together with its network by the co-design, which the
design-point note describes: the search picks L, the width and CLS with the
network's damping and the op-amp's targets, and it sets the gm R1 that the
bias must hold at every corner. For the reference target that is 113.99, 5 %
over the least gm R1 of the network on whole-unit banks with their switches
(the banks note). The search itself found 112.59, the cell's own floor of
111.478 plus 1 %, before the banks went onto whole units. The gm target at each corner is that product
over R1 at the corner, and R1's spread over the corners comes from ngspice
runs of a res_high_po segment, not from a typed factor.

For the chosen L and width, sizing finds by bisection the current per half at
which gmn + gmp times the level-shift share CLS/(CLS + Cgg,p) equals the
target at each of the nine table corners. RDC is long enough to put its
doublet with C2 below 20 kHz at every corner, and RB makes RB CLS at least 50
times the IF period over 2 pi.

The replica's NMOS diode MND and its mirror MNM are 2 um long, while the
halves and the replica PMOS MPD keep the OTA's L. At 0.5 um MNM's drain, which
sits near vdd, made the halves' current move by +11 % and -9 % between 3.0 V
and 3.6 V at a fixed reference, and at 2 um it moves by 0.1 %. MPD's drain
then sits at the long diode's VGS rather than at P, so the replica carries a
little more than the halves' share, and sizing takes that ratio from the
tables at each corner.

``make check-op`` then runs the sized netlist at all nine corners with the
reference current that the tables predict, and ``tests/test_sizing.py``
holds the simulated half current, gmn, gmp, go and VGS within 2 % of the
tables (go within 5 %) and the replica ratio within 1 %.

Results
-------

The figures below were made by ``make size`` (``subris solve`` and then
``subris size`` on ``targets/reference.toml``) and written to
``build/design.json``. The design is L = 0.5 um, 60 fingers of 10 um per
device (a mirror ratio of 30 on two reference fingers), CLS of 24 units
(19.5 pF at tt), RDC of 6 segments and RB of 14.

.. list-table:: OTA per corner, both halves, at 3.3 V
   :header-rows: 1

   * - Corner
     - Current (mA)
     - gm target (mS)
     - gmn (mS)
     - gmp (mS)
     - go at P (mS)
     - C at N (pF)
     - Level-shift loss (%)
     - Density (uA/um)
   * - ff_125c
     - 1.233
     - 14.20
     - 7.77
     - 6.68
     - 0.507
     - 1.50
     - 3.7
     - 1.028
   * - ff_27c
     - 1.007
     - 15.04
     - 8.43
     - 6.86
     - 0.473
     - 1.50
     - 3.6
     - 0.839
   * - ff_m40c
     - 0.826
     - 15.46
     - 8.87
     - 6.82
     - 0.440
     - 1.50
     - 3.6
     - 0.688
   * - ss_125c
     - 0.906
     - 10.82
     - 5.84
     - 5.11
     - 0.326
     - 1.45
     - 2.8
     - 0.755
   * - ss_27c
     - 0.740
     - 11.45
     - 6.31
     - 5.29
     - 0.305
     - 1.45
     - 2.7
     - 0.617
   * - ss_m40c
     - 0.608
     - 11.77
     - 6.63
     - 5.29
     - 0.285
     - 1.45
     - 2.7
     - 0.507
   * - tt_125c
     - 1.038
     - 12.21
     - 6.63
     - 5.76
     - 0.400
     - 1.47
     - 3.2
     - 0.865
   * - tt_27c
     - 0.848
     - 12.93
     - 7.18
     - 5.94
     - 0.373
     - 1.48
     - 3.1
     - 0.706
   * - tt_m40c
     - 0.696
     - 13.29
     - 7.55
     - 5.93
     - 0.348
     - 1.47
     - 3.1
     - 0.580

The worst corner is ff 125 C at 1.233 mA for both halves, which misses the
OTA's 1.10 mA share of the block's budget by 12 %. The miss is listed in
``tests/misses.txt`` and in ``signoff/pending`` as
``subris:sizing:ota:current_budget``, and the design-point note gives the
attempts at the block's current.

Layout
------

``python -m subris.layout`` writes Magic Tcl from the same device table as the
netlist (``subris.sizing.multiplicity.ota_devices``), and Magic writes
``build/gds/fb_ota.gds``. Every device comes from Magic's sky130 generators.

The two matched pairs sit on the vertical axis, the PMOS pair above the NMOS
pair. Each pair is split into units of ten fingers, laid as a checkerboard
(8 rows of 6 units at the reference size) whose two centroids coincide, with
dummy columns at both ends of every row. Each pair has one continuous tap ring
on li and met1 (substrate tap on vss for the NMOS pair, n-well tap on vdd for
the PMOS pair) and one unbroken thick-oxide marker. Latch-up rules want a tap
within 15 um of every diffusion, so tap strips also run between the columns
inside the rings. The bias loop's transistors form two short rows between
dummies, each in its own ring. RDC and RB are chains of 50 um res_high_po
segments with a dummy segment at each end, left and right of the pairs. The
level-shift capacitors and CC share one MIM bank above the pairs, with a ring
of dummy units, bottom plates on met3 and top plates on met4.

The generator also writes ``build/layout/fb_ota.guard.json``, which lists
every ring (both pairs, both bias arrays and the four resistor chains) with its
net and the boxes of its devices and of the ring, for the guard-ring rule
script. The script passes all eight in ``make check``.

The cell is 165.6 um by 475.3 um, 79,900 um2 by sign-off's
``fb_ota.area_um2`` (``signoff run signoff/filtering_tia.toml``). The MIM bank
is over half of it. The bank's rows are chosen for the smallest cell among the
row counts that keep every exit of the bank at least 2 um from another net's
spine, because an exit runs down past the via stacks that join the spines
above it.

After extraction
----------------

Sign-off runs ``benches/ota_gm.py`` on the extracted netlist at each of the
13 corners of the specification, with the reference current that sizing
predicts for the corner's process and temperature. The bench drives in_p
through 1 F, holds out_p at AC ground through 1 F, and reads the output
current at 800 kHz, so the level-shift loss with the layout's parasitics is
in the figure. It multiplies gm by R1 at the corner, taken from a res_high_po
segment in the same deck. The project's own row ``ota_gm_r1`` holds this
product at or above 111.478, the least gm times R1 of the plan's damped
network (13.9 mS at 8.02 kohm). The co-design's network needs 106.55, so the
row is tighter than the network asks, and it is kept as it is.
The figures below were read from the ota bench's logs of the sign-off run that
``make check`` made (``signoff run signoff/filtering_tia.toml``).

.. list-table:: OTA after extraction
   :header-rows: 1

   * - Corner
     - gm (mS)
     - gm R1
     - Margin over 111.478 (%)
     - Supply current (mA)
   * - tt
     - 12.88
     - 112.13
     - 0.6
     - 0.889
   * - tt_m40c_3v0
     - 13.24
     - 112.14
     - 0.6
     - 0.730
   * - tt_m40c_3v6
     - 13.24
     - 112.16
     - 0.6
     - 0.730
   * - tt_125c_3v0
     - 12.16
     - 112.09
     - 0.5
     - 1.088
   * - tt_125c_3v6
     - 12.17
     - 112.19
     - 0.6
     - 1.087
   * - ss_m40c_3v0
     - 11.73
     - 112.21
     - 0.7
     - 0.638
   * - ss_m40c_3v6
     - 11.73
     - 112.15
     - 0.6
     - 0.637
   * - ss_125c_3v0
     - 10.78
     - 112.17
     - 0.6
     - 0.951
   * - ss_125c_3v6
     - 10.77
     - 112.15
     - 0.6
     - 0.950
   * - ff_m40c_3v0
     - 15.38
     - 112.01
     - 0.5
     - 0.866
   * - ff_m40c_3v6
     - 15.40
     - 112.17
     - 0.6
     - 0.865
   * - ff_125c_3v0
     - 14.12
     - 111.97
     - 0.4
     - 1.293
   * - ff_125c_3v6
     - 14.15
     - 112.21
     - 0.7
     - 1.292

The supply current includes the bias loop, and it moves by 0.1 % between 3.0 V
and 3.6 V. The least margin is 0.4 %, at ff 125 C and 3.0 V, because the
co-design sizes the cell 1 % over its floor and the extracted cell reads about
0.5 % below the schematic.

What the first cell showed
--------------------------

The first cell was sized against a bare gm target at L = 1 um and 0.3 uA/um.

The kit's thick-oxide gates are far larger than the plan assumed. At L = 1 um
and 0.3 uA/um, Cgg is 2.5 fF per um of width for the NMOS and 1.8 fF/um for
the PMOS, so a 2.4 mm device has 6 pF and 4.4 pF of gate. The plan expected
about 1.4 pF at N and a 10 pF level-shift capacitor for 10 % loss. With the
real PMOS gate a 10 % loss would take about 40 pF per half, so the 20 pF bound
leaves a loss of 16 to 20 %, and the capacitance at N is about 9.5 pF, more
than C2 itself. The full model of the equation layer has to carry both.

R1 is lowest at ff and -40 C (7.43 kohm), not at ff and 125 C (8.08 kohm),
because the kit's res_high_po has a positive temperature coefficient. The gm
target is therefore highest in the cold, but gm/ID is higher there too, so the
current is still worst at ff and 125 C.

Three sizings were tried against the 1.10 mA share at ff 125 C, each with the
same tables and the gm targets of the plan's network (R1 = 8.88 kohm and a least
gm R1 of 111.5, before the equation layer solved it):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Both halves at ff 125 C
   * - 1
     - equal NMOS and PMOS widths, CLS 20 pF (the design above, which gives 1.247 mA at the solved network)
     - 1.242 mA
   * - 2
     - NMOS and PMOS widths searched apart, CLS 20 pF
     - 1.211 mA (NMOS at the 4 mm search bound, PMOS 2.4 mm)
   * - 3
     - as 2, CLS 40 pF
     - 1.145 mA (NMOS 4 mm, PMOS 3.2 mm)

Attempts 2 and 3 were run as a one-off script over the same lookups and are
not part of the flow. Neither closes the share, and both add several pF at N.
The same script, with equal widths, shows what closing would take: about
4 mm per device and 80 pF of level-shift capacitor per half give 1.096 mA,
with 16 pF at N and 0.08 mm2 of MIM for the level shift alone. The loss, not
gm/ID, is the limit, because the two devices reach 28 /V together at
0.1 uA/um against the 26.3 /V that 14.48 mS from 0.55 mA needs. The share can
only close through a lower least gm (the Rd and op-amp study of the equation
layer), so the row stays open with its best figure.
