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
     - the bias cell sinks the reference current here, about 2 to 6 uA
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
     - reference fingers
   * - MNM, MPM, MPO, CC
     - loop
     - dref, gl, iref
     - 2 fingers each, CC of 2 units

Sizing
------

The gm target at each corner is 1.05 times the least gm of the damped network,
scaled by 1/R1. The least gm R1 (111.2 for the reference target) and R1 itself
(8.835 kohm at tt) come from the network that ``subris solve`` writes into
``build/design.json``. R1's spread over the corners comes from ngspice runs of a
res_high_po segment, not from a typed factor.

For each L of the tables (at least 1 um) and each width up to 3 mm, sizing
finds by bisection the current per half at which gmn + gmp times the
level-shift share CLS/(CLS + Cgg,p) equals the target at each of the nine
table corners, at or below 0.3 uA/um. CLS is the largest that its 20 pF bound
allows, because gm only grows with it. Among the candidates whose worst-corner
current lies within 1 % of the least, the one with the smallest gate area is
taken, because beyond that point the current falls slowly while the
capacitance at N keeps growing. RDC is long enough to put its doublet with C2
below 20 kHz at every corner, and RB makes RB CLS at least 50 times the IF
period over 2 pi.

``make check-op`` then runs the sized netlist at all nine corners with the
reference current that the tables predict, and ``tests/test_sizing.py``
holds the simulated half current, gmn, gmp, go and VGS within 2 % of the
tables (go within 5 %) and the replica ratio within 1 %.

Results
-------

The figures below were made by ``make size`` (``subris solve`` and then
``subris size`` on ``targets/reference.toml``) and written to ``build/design.json``. The design
is L = 1 um, 240 fingers of 10 um per device (a mirror ratio of 120 on two
reference fingers), CLS of 24 units (19.5 pF at tt), RDC of 27 segments and RB
of 14.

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
   * - tt_m40c
     - 0.669
     - 13.59
     - 7.94
     - 6.85
     - 0.048
     - 9.55
     - 17.5
   * - tt_27c
     - 0.831
     - 13.22
     - 7.62
     - 6.83
     - 0.055
     - 9.53
     - 17.9
   * - tt_125c
     - 1.038
     - 12.49
     - 7.10
     - 6.58
     - 0.067
     - 9.45
     - 18.2
   * - ss_m40c
     - 0.581
     - 12.04
     - 6.94
     - 6.05
     - 0.041
     - 9.50
     - 15.6
   * - ss_27c
     - 0.720
     - 11.71
     - 6.65
     - 6.02
     - 0.047
     - 9.48
     - 16.0
   * - ss_125c
     - 0.897
     - 11.06
     - 6.20
     - 5.80
     - 0.056
     - 9.40
     - 16.2
   * - ff_m40c
     - 0.800
     - 15.80
     - 9.40
     - 7.98
     - 0.059
     - 9.60
     - 19.8
   * - ff_27c
     - 0.996
     - 15.37
     - 9.01
     - 7.96
     - 0.067
     - 9.58
     - 20.1
   * - ff_125c
     - 1.247
     - 14.52
     - 8.40
     - 7.69
     - 0.082
     - 9.51
     - 20.4

The worst corner is ff 125 C at 1.247 mA for both halves, which misses the
OTA's 1.10 mA share of the block's budget by 13 %. The miss is listed in
``tests/misses.txt`` and in ``signoff/pending`` as
``subris:sizing:ota:current_budget``.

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

The generator also writes ``build/layout/fb_ota.guard.json``, which lists each
ring-protected pair with its ring's net and the bounding boxes of the pair and
of the ring, for the guard-ring rule script.

The cell is 212 um by 421 um, 90,536 um2 by sign-off's ``fb_ota.area_um2``
(``signoff run signoff/filtering_tia.toml``). The MIM bank is about half of
it. Sign-off's extraction (``signoff extract signoff/filtering_tia.toml
fb_ota``, read from ``build/extracted/fb_ota.spice``) puts 0.98 pF of wiring
between gp and in of each half in parallel with CLS, 0.46 pF from in to vss
and 0.24 pF between out_p and out_n. The full model must add the second to the
capacitance at N.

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
network (13.9 mS at 8.02 kohm). The solved reference network needs only 111.2,
so the row is a little tighter than the network asks, and it is kept as it is.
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
     - 13.14
     - 116.05
     - 4.1
     - 0.842
   * - tt_m40c_3v0
     - 13.67
     - 117.44
     - 5.4
     - 0.687
   * - tt_m40c_3v6
     - 13.35
     - 114.73
     - 2.9
     - 0.670
   * - tt_125c_3v0
     - 12.50
     - 116.96
     - 4.9
     - 1.061
   * - tt_125c_3v6
     - 12.31
     - 115.18
     - 3.3
     - 1.042
   * - ss_m40c_3v0
     - 12.11
     - 117.48
     - 5.4
     - 0.597
   * - ss_m40c_3v6
     - 11.82
     - 114.74
     - 2.9
     - 0.582
   * - ss_125c_3v0
     - 11.08
     - 116.97
     - 4.9
     - 0.917
   * - ss_125c_3v6
     - 10.90
     - 115.16
     - 3.3
     - 0.901
   * - ff_m40c_3v0
     - 15.89
     - 117.42
     - 5.3
     - 0.821
   * - ff_m40c_3v6
     - 15.53
     - 114.76
     - 2.9
     - 0.800
   * - ff_125c_3v0
     - 14.54
     - 116.94
     - 4.9
     - 1.275
   * - ff_125c_3v6
     - 14.32
     - 115.22
     - 3.4
     - 1.252

The supply current includes the bias loop. gm falls by about 2 % from 3.0 V to
3.6 V at a fixed reference current, because MNM's drain follows the supply
while the replica diode MND sits at its gate voltage, so the loop's NMOS
mirror gains current with vdd and the halves lose it. A cascode on MNM would
remove most of it. The least margin is 2.9 %, at -40 C and 3.6 V.

What the tables showed
----------------------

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
