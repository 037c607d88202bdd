Design point
============

The filtering TIA's feedback OTA is sized together with its network, because
the OTA's gate capacitance at N costs zero ratio, the network's damping costs
zero ratio too, and the zero ratio sets the OTA's current. This note gives the
point that ``subris size`` picks for the reference target, how it was found,
the alternatives it was picked against, and what the block's current comes to.
Every figure below comes from ``make size`` (``subris size --target
targets/reference.toml``) unless another command is named with it.

The point
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Note
   * - R1, R2, C1
     - 8.708 kohm, 3.556 kohm, 12.04 pF
     - solved by the full model at tt 27 C (see below)
   * - C2 (each of two per half)
     - 40 pF
     - the R2 to C2 split
   * - Rd
     - 200 ohm
     - in series with the coupling C2
   * - RP
     - 2 kohm between the two P nodes
     - 1 mS to ground in the differential half, nothing in the common mode
   * - OTA devices
     - NMOS and PMOS of 600 um each (60 fingers of 10 um), L = 0.5 um
     - one per half
   * - CLS
     - 24 MIM units of 20 um (19.5 pF at tt)
     - level shift of the PMOS gate, 3 % of gmp lost
   * - RDC, RB
     - 6 and 14 segments of res_high_po 0.35 x 50 um
     - RDC's doublet stays under 20 kHz at every corner
   * - replica loop
     - 2 fingers per device, NMOS diode and mirror at L = 2 um
     - see the replica below
   * - op-amp targets
     - GBW 22 MHz, p2 60 MHz with a compensation zero on it, p3 500 MHz,
       60 dB, input common-mode gain at most 0.05 of the differential,
       CMFB of 20 MHz
     - written into ``build/design.json`` for the op-amp
   * - op-amp noise share
     - 3.15 pA/rtHz at ff 125 C, which is 20.3 nV/rtHz differential through
       155 uS at X
     - what is left of 4 pA/rtHz after the network and the OTA

The OTA runs at gm R1 = 112.59 at every corner, which the constant-gm bias
must hold. The least gm R1 that keeps wz/wo at 10 is 106.55 and binds at ss
125 C, so the margin times it (111.88) sits just under the OTA cell's own
sign-off floor of 111.478 plus the 1 % that we carry over it for extraction,
and the floor sets the current.

How the point is found
----------------------

For one setting of the levers (the OTA's L, width and level-shift capacitor,
C2, Rd, the conductance between the P nodes, and the op-amp's GBW, second
pole, compensation zero, CMFB bandwidth and input common-mode gain) the search
in ``subris/sizing/codesign.py`` does the following.

1. The network comes from the closed form for C2 and Rd, and the full model
   then solves R1, C1 and R2 again at tt 27 C with the OTA at its own gm, the
   op-amp, Riso, RP and the bench's 2 pF, so that the -3 dB corner, Q and the
   transimpedance are on target with every real element in. The OTA's gm and
   the network depend on each other, and two rounds settle them. At this
   point the closed form's network would read 1.918 MHz and Q = 0.975 at tt
   27 C, and with RP of 667 ohm (the previous round) 2.18 MHz.
2. At each of the nine table corners R and C take their units' spread, and
   the bank sits at its best code with the code's half step taken on the
   low-C2 side (the RC product left 3.3 % short).
3. The least gm R1 at each corner is where wz/wo reaches 10, read by the same
   fit as the ac bench and by the model's exact roots, taking the greater. The
   greatest over the corners binds, and the search names its corner (DR12).
4. The bias holds gm R1 at 1.05 times that, or at the cell's floor plus 1 %,
   at every corner. The OTA's current then comes from the tables at each
   corner, both halves and the replica loop.
5. At that gm, every corner must have all closed-loop poles in the left half
   plane and 45 degrees of margin in the differential and the common-mode
   loop (broken at Riso, worst over every unity crossing), 25 dB of loop gain
   at 800 kHz, and a swing at N of at most 32 mV at 1 Vpp differential (the
   HD3 stand-in below).
6. The block's current at 3.3 V at the worst corner is the objective: the
   OTA, the op-amp's estimate, and 0.06 mA for bias, divider and trim
   inverters.

Settings are first estimated on the closed form's network with a reference
op-amp, ranked by their estimated current, screened on their margins, and the
cheapest are evaluated exactly. Within 2 % of the least current the least MIM
area wins, because the op-amp's share is an estimate good to a few percent.
``subris size`` searches the neighbourhood that the target's ``[codesign]``
section gives, at the target's C2 and Rd (80 s in the clean-clone CI run). ``subris
codesign`` runs the same search at every C2 and Rd of the section, one process
per pair.

The op-amp's current is an estimate until the op-amp is sized: its input pair
takes the architecture's 150 uA noise point, its CMFB 20 uA, and each class-A
output stage the greater of twice its peak drive at 1 Vpp (69.5 uA at ff
-40 C) and the current whose gm at 8 /V puts p2 on its load through Riso
(2.4 pF at 60 MHz). That gives 0.448 mA.

Figures per corner
------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - least gm R1
     - wz/wo at 106.55
     - PM dm
     - PM cm
     - T at 800 kHz
     - N at 1 Vpp
   * - tt -40 C
     - 104.59
     - 10.09
     - 45.8
     - 59.7
     - 25.75 dB
     - 27.5 mV
   * - tt 27 C
     - 104.85
     - 10.08
     - 46.7
     - 60.5
     - 25.74 dB
     - 28.4 mV
   * - tt 125 C
     - 105.41
     - 10.05
     - 48.2
     - 61.8
     - 25.71 dB
     - 30.0 mV
   * - ss -40 C
     - 105.71
     - 10.04
     - 46.6
     - 60.7
     - 25.66 dB
     - 28.8 mV
   * - ss 27 C
     - 105.92
     - 10.03
     - 47.6
     - 61.4
     - 25.64 dB
     - 29.7 mV
   * - ss 125 C
     - 106.55 (binds)
     - 10.00
     - 49.2
     - 62.7
     - 25.60 dB
     - 31.3 mV
   * - ff -40 C
     - 103.16
     - 10.16
     - 45.3
     - 58.5
     - 25.85 dB
     - 25.9 mV
   * - ff 27 C
     - 103.42
     - 10.15
     - 46.2
     - 59.3
     - 25.84 dB
     - 26.9 mV
   * - ff 125 C
     - 104.02
     - 10.12
     - 47.6
     - 60.7
     - 25.82 dB
     - 28.5 mV

The margins, the loop gain and the swing are read at the operating gm R1 of
112.59, the zero ratio at the binding least gm R1. The differential margin
binds at ff -40 C with 0.3 degrees to spare, and the least gm R1 of ss 125 C
exceeds ff 125 C's by 2.4 %, in the direction that DR12 found.

The block's current
-------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA and replica
     - op-amp (estimate)
     - bias
     - block
   * - tt -40 C
     - 0.730 mA
     - 0.448 mA
     - 0.060 mA
     - 1.238 mA
   * - tt 27 C
     - 0.889 mA
     - 0.448 mA
     - 0.060 mA
     - 1.397 mA
   * - tt 125 C
     - 1.088 mA
     - 0.448 mA
     - 0.060 mA
     - 1.596 mA
   * - ss -40 C
     - 0.638 mA
     - 0.448 mA
     - 0.060 mA
     - 1.146 mA
   * - ss 27 C
     - 0.776 mA
     - 0.448 mA
     - 0.060 mA
     - 1.284 mA
   * - ss 125 C
     - 0.950 mA
     - 0.448 mA
     - 0.060 mA
     - 1.458 mA
   * - ff -40 C
     - 0.865 mA
     - 0.448 mA
     - 0.060 mA
     - 1.373 mA
   * - ff 27 C
     - 1.055 mA
     - 0.448 mA
     - 0.060 mA
     - 1.563 mA
   * - ff 125 C
     - 1.292 mA
     - 0.448 mA
     - 0.060 mA
     - 1.800 mA

The worst corner is ff 125 C with 1.800 mA, 20 % over the specification's
1.5 mA. The co-design chose the point with this estimate. Since the op-amp is
sized (the op-amp note), ``subris size`` prints the block's table with the
cell's own current, now 0.443 to 0.452 mA with the lag pair of its CMFB, and
the block at 1.805 mA at ff 125 C (the table in "On the transistor loop"
below). The OTA's halves alone take 1.233 mA there against their 1.10 mA
share. Both stay listed as unmet (``filtering_tia:spec:quiescent_current``
and ``subris:sizing:ota:current_budget``). The reasons and the attempts are
below.

On the transistors
------------------

The cell went through the flow at this size: netlist, the operating-point
check at nine corners (every figure within 0.02 % of the tables), the
generated layout, and ``signoff run signoff/filtering_tia.toml``, whose DRC,
LVS and extraction are clean. Its area is 79 900 um2, and ``ota_gm_r1`` on the
extracted cell reads 111.97 to 112.21 over the thirteen corners against its
floor of 111.478.

In the network with the co-design's op-amp as controlled sources, the
transistor OTA's fitted zero ratio is 10.32 at tt 27 C and 10.24 at ss 125 C,
the binding corner, within 0.05 % of the model
(``pytest -s tests/test_full_model.py -k transistor_otas``; the full model's
note has the table). With an ideal op-amp it is 9.75 and 9.68, so the ratio
relies on the op-amp's own finite gain above its GBW.

HD3 has no bench of its own yet, so the search limits the swing at N, which
is the OTA's input. A transient of the transistor OTA in the network at 1 Vpp
and 800 kHz (``tests/cases/full_model/ota_hd3.spice.j2``, with the op-amp as
linear controlled sources, so its own distortion is left out) read these
figures at the point of the previous round (C2 = 28 pF, Rd = 100 ohm), by RP,
at tt 27 C and at tt, ss and ff at -40 C and ss and ff at 125 C:

.. list-table::
   :header-rows: 1

   * - RP
     - N at 1 Vpp
     - HD3, worst of six corners
   * - none
     - 10 to 14 mV
     - -69.9 dBc
   * - 3 kohm
     - 22 to 26 mV
     - -69.6 dBc
   * - 2 kohm
     - 26 to 32 mV
     - -67.0 dBc
   * - 1.33 kohm
     - 33 to 40 mV
     - -57.9 dBc
   * - 667 ohm (tt 27 C only)
     - 53 mV
     - -51.7 dBc

HD3 is not monotonic in the swing, because the NMOS and PMOS curvatures
partly cancel, so the limit sits at 32 mV where every run held -67 dBc. At
the chosen point the same transient gives -69.5 dBc at ss -40 C and -70.2 to
-80.8 dBc elsewhere (``pytest -s tests/test_full_model.py -k hd3``). The
Fourier projection equals an FFT of the same waveform within 0.01 dB.

The replica loop
----------------

At L = 0.5 um the replica's NMOS mirror sits with its drain near vdd while its
diode sits at VGS, so the OTA's gm moved by +11 % and -9 % between 3.0 V
and 3.6 V at a fixed reference, and ``ota_gm_r1`` read 99.7 at ff -40 C and
3.6 V in the first sign-off run of the new size. The NMOS diode and mirror are
now 2 um long and the halves and the replica PMOS stay at 0.5 um. The replica
PMOS then sits at the long diode's VGS rather than at P's voltage, a fixed
ratio error that sizing takes from the tables per corner. gm now moves 0.1 %
from 3.0 to 3.6 V. CC (2 MIM units at iref) holds the loop, and a 10 %
reference step rises without overshoot at tt 27 C, ff -40 C and ss 125 C
(``tests/test_sizing.py``).

Area and noise
--------------

At full code the banks hold 258 pF and the two level-shift capacitors 39 pF,
which is 0.146 mm2 of MIM plate before spacing. With CLS at 24 units the plate
alone passes the 0.12 mm2 stretch row once C2 is above 30.5 pF, so the row
cannot be met at this point, and the second review measured that the MIM
spacing rule alone adds at least 8 %.

Noise at 800 kHz at ff 125 C, referred to Id, without the op-amp, is
2.47 pA/rtHz: R1 2.35, R2 0.61, RB 0.26, the OTA 0.20 (thermal, gamma = 1),
Rd 0.17, RDC 0.14 and RP 0.05. The op-amp is left 3.15 pA/rtHz.

The alternatives
----------------

The search over C2 and Rd was run by

.. code-block:: text

   .venv/bin/python -m subris.cli codesign --jobs 6 --limit 200 --out build/codesign_wide.json \
       --set 'codesign.fingers=[60,70,80,100]' --set 'codesign.gp_dm_s=[0.0,0.5e-3,1e-3,3e-3]' \
       --set 'codesign.zero_at=[0.0,1.0]' --set 'codesign.cmfb_gbw_hz=[20e6,40e6]'

on the reference target's other lists (L 0.5 and 0.6 um, CLS 24 and 32 units,
GBW 20 and 22 MHz, p2 30 and 60 MHz), in 247 s on six cores. For each C2 and
Rd it evaluated the 200 cheapest settings by their estimate, so a pair marked
"none" means that none of those 200 held every constraint, not that none
exists. The constraint that refused most of them is given.

.. list-table::
   :header-rows: 1

   * - C2
     - Rd 0
     - Rd 100 ohm
     - Rd 200 ohm
     - Rd 300 ohm
   * - 20 pF
     - none (margin)
     - none (margin)
     - none (margin)
     - none (margin)
   * - 28 pF
     - none (margin)
     - none (margin)
     - none (margin)
     - none (margin)
   * - 36 pF
     - none (margin)
     - none (margin)
     - none (margin)
     - 1.853 mA, 0.135 mm2
   * - 40 pF
     - none (margin)
     - none (margin)
     - 1.797 mA, 0.153 mm2
     - 1.875 mA, 0.146 mm2
   * - 48 pF
     - none (margin)
     - none (margin)
     - 1.822 mA, 0.168 mm2
     - 1.919 mA, 0.167 mm2

Every feasible setting has RP of 2 kohm (1 mS), the compensation zero, GBW of
22 MHz, the 20 MHz CMFB and L = 0.5 um. The differential margin is what
refuses most settings, then N's swing (RP of 333 ohm) and the right half
plane. Larger C2 buys margin and lowers the OTA's current, and costs op-amp
drive and MIM. 40 pF with Rd = 200 ohm is the least current of the grid, and
``subris size`` takes 24 CLS units there (1.800 mA) over 32 (1.797 mA) for the
area. The noise without the op-amp stays between 2.45 and 2.48 pA/rtHz over
the feasible settings.

Two points of the previous rounds were rejected on figures that the search
now checks:

.. list-table::
   :header-rows: 1

   * - Point
     - Block at ff 125 C
     - Why it was rejected
   * - C2 28 pF, Rd 100 ohm, RP 667 ohm, network by the closed form
     - 1.642 mA
     - its -3 dB corner read 2.18 MHz at tt 27 C in the full model, 21 % high
       (R3.1)
   * - the same with its network solved by the full model
     - 1.694 mA
     - N swings 53 mV at 1 Vpp, and the transistor OTA read HD3 of -51.7 dBc
       at tt 27 C (R3.2)

Robustness
----------

The point holds its margins at each corner's best code with the residual on
the low-C2 side and at the op-amp's nominal GBW, which is how the search was
specified. The fourth review (R4.1 and R4.3 of the review table) showed that
this leaves no room. The differential margin at ff -40 C is 0.3 degrees over
45, it falls about 1.6 degrees per MHz of GBW while the loop gain needs 21 MHz
or more, and on the high-C side of the residual it reads 42.6 degrees. The
search can hold the margins and the loop gain at both ends of a GBW spread,
read the zero ratio at its fast end, and read both sides of the residual:

.. code-block:: text

   .venv/bin/python -m subris.cli codesign --jobs 6 --limit 200 --out build/codesign_robust.json \
       --set codesign.gbw_spread=0.15 --set 'codesign.margin_sides="both"' \
       --set 'codesign.c2_f=[40e-12,48e-12,56e-12]' --set 'codesign.rd_ohm=[200.0,300.0,400.0,600.0]' \
       --set 'codesign.l_um=[0.5]' --set 'codesign.fingers=[60,80,100]' --set 'codesign.cls_units=[24,32]' \
       --set 'codesign.gp_dm_s=[0.5e-3,1e-3]' --set 'codesign.gbw_hz=[24e6,26e6,28e6]' \
       --set 'codesign.p2_hz=[30e6,60e6,100e6]' --set 'codesign.zero_at=[0.0,1.0]' \
       --set 'codesign.cmfb_gbw_hz=[20e6,40e6]' --set 'codesign.reference_opamp=[26e6,60e6,1.0,20e6,0.05]'

With a 15 % spread, it found one feasible setting among the 200 cheapest of
each of the twelve C2 and Rd pairs (435 s). That setting is C2 = 56 pF,
Rd = 600 ohm, RP = 4 kohm, GBW 24 MHz with p2 at 100 MHz and its zero, at
2.283 mA at ff 125 C with 0.187 mm2 of MIM plate. Its least gm R1 is 128.3
at ss 125 C. The differential margin refused almost every other setting. We
keep the point above, because it is what the issue specified and because the
op-amp's real GBW spread is not known yet, and the op-amp must hold its GBW
between about 21 and 22.2 MHz at every corner for the point to stand
(``subris:review:dr1``, ``subris:sizing:opamp``). A robust point costs about
27 % more current at this grid's edge, and a wider study is the next step
once the op-amp's spread is measured.

The current miss
----------------

At gm R1 = 112.59 and R1 of 7.93 kohm, ff 125 C needs 14.2 mS per half. The
tables' best gm per ampere for both devices together (weak inversion, no gate
capacitance, no level-shift loss) gives at least 0.990 mA for the two halves
(``subris size`` prints it). With the op-amp's input pair at its 150 uA
noise point, its 20 uA CMFB and the 60 uA of bias, 0.28 mA are left at 1.5 mA
for the replica loop and both output stages. The point spends 0.24 mA more
than that bound in the OTA's halves, because the
gate capacitance at N pushes the halves into moderate inversion (1.03 uA/um),
and 0.28 mA in the op-amp's two class-A output stages. The gm R1 itself is
pinned by the cell's own floor: the least gm R1 times the margin is 111.88,
just under it.

We made three attempts that differ in kind, each a run of ``subris codesign``
on the reference target with

.. code-block:: text

   --jobs 7 --limit 200 --set codesign.c2_f=[28e-12,40e-12,48e-12] --set codesign.rd_ohm=[100.0,200.0]
   --set codesign.fingers=[50,60,70,80,100] --set codesign.zero_at=[0.0,1.0]

and the changes named below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Block at ff 125 C (C2 40 / 48 pF, Rd 200 ohm)
     - What it costs
   * - 1. damping and the op-amp's poles
     - the search itself: Rd, RP, the compensation zero, GBW, p2, CMFB and
       the OTA's size, at every C2 of the study above
     - 1.797 / 1.822 mA
     - nothing more; this is the point
   * - 2. push-pull output stages in the op-amp
     - ``--set opamp.output_devices=2 --set opamp.class_a_ratio=0.5``: each
       output stage idles at half its peak drive, and both devices give gm
       for p2
     - 1.611 / 1.605 mA
     - an output stage with its own quiescent control, which the
       architecture's class-A second stages do not have
   * - 3. the PMOS n-well driven from N
     - ``--set ota.well_drive=1 --set ota.well_junction_f_per_um=0.15e-15``:
       the well takes its own 19.5 pF coupling capacitor and adds gmbs (about
       0.25 of gmp) for its junction and its channel's share of Cgg
     - 1.690 / 1.663 mA
     - two wells, which splits the PMOS pair's common centroid, a second
       bank of coupling capacitors, and a junction estimate (the kit's
       ps2nw diode at 3.3 V for 1.8 um2 of well per um of width and its edge)
       that no layout has checked

No attempt alone fits 1.5 mA. Attempts 2 and 3 together read 1.494 mA at
40 pF and 1.437 mA at 48 pF (``--out build/codesign_well_class_ab.json``, the
two sets of changes at once), the only settings of any run that fit. They rest
on two estimates that nothing has checked on transistors, and both change the
architecture, so the point stays the plain one and the combination is the
path that the op-amp and a revision of the OTA cell must try
(``filtering_tia:spec:quiescent_current``). Until then the quiescent-current row stays
unmet at 1.800 mA. The zero ratio was held in every run.

On the transistor loop
----------------------

The search above holds 45 degrees of margin in the two-pole model, which the
loop-gain bench has since shown to read the differential margin about 33
degrees low (the loop-gain note). On transistors, with the op-amp's CMFB of
a degenerated pair and a lag pair and Cc of 17 units, the point holds 54.6
degrees or more differential and 66.9 or more common mode at the 13 corners
of the specification on both sides of each code's residual, and 45.7 and
63.4 with sign-off's extracted cells. Its loop gain at 800 kHz is 25.9 dB or
more, and 25.4 dB extracted.

The search was run again with the margins and the loop gain read on the
sized op-amp's own circuit (``OpAmpCell``) at each corner, its current fixed
at 0.442 mA, and the zero ratio still on the two-pole model. That run took
the op-amp as it stood before the lag pair, with the degenerated CMFB pair
alone and Cc of 19 units, and it has not been repeated on the present cell:

.. code-block:: text

   .venv/bin/python -m subris.cli codesign --with-cell --allowance 13 4 --jobs 6 --limit 200 \
       --out build/codesign_cell_allowance.json \
       --set 'codesign.fingers=[60,70,80,100]' --set 'codesign.gp_dm_s=[0.0,0.5e-3,1e-3,3e-3]' \
       --set 'codesign.gbw_hz=[22e6]' --set 'codesign.p2_hz=[60e6]'

The allowance raises the least margins to 58 degrees differential and 49
common mode, by what extraction took from the model's reading in the
loop-gain note (up to 12.7 and 4.1 degrees). It ran in 259 s on six cores.

.. list-table::
   :header-rows: 1

   * - C2
     - Rd 0 ohm
     - Rd 100 ohm
     - Rd 200 ohm
     - Rd 300 ohm
   * - 20 and 28 pF
     - none
     - none
     - none
     - none
   * - 36 pF
     - 1.746 mA
     - none
     - none
     - none
   * - 40 pF
     - 1.716 mA, 80 fingers, RP 2 kohm
     - 1.719 mA
     - 1.777 mA, 70 fingers
     - 1.867 mA
   * - 48 pF
     - 1.675 mA, 100 fingers, RP 4 kohm
     - 1.695 mA
     - 1.798 mA
     - 1.878 mA

On the transistors' terms the damping resistor is not needed, and a wider
OTA becomes feasible: at the present C2 of 40 pF the search saves 0.079 mA
(1.716 against 1.795 mA), and 0.120 mA at 48 pF for 0.022 mm2 more MIM. None
of it reaches 1.5 mA, because the OTA still runs at its own gm R1 floor. The
same run without the allowance (``build/codesign_cell.json``) reads 1.673 mA,
but its differential margin of 49.6 degrees in the model would fall under 45
on extracted cells. The point has not been moved. Moving it means solving the
network again without Rd, sizing the op-amp again for its new load, taking
the OTA to 80 fingers through layout and sign-off, and reading the bench at
13 corners.

The point was run again through sizing with the corrected op-amp, and it
was not moved. The search's least current (1.716 mA at C2 40 pF with Rd 0
and 80 OTA fingers) was found on the op-amp before the lag pair and the
change of Cc, and ``subris size`` still searches on the two-pole model, so a
point without Rd needs a search on the op-amp's own circuit inside sizing
and the bench at 13 corners on it. The next round on this point solves the network on whole MIM units
of the banks (DR17), which moves C1 and C2 in any case, and the search on
the cell model belongs there. The saving at stake is 0.079 mA, 4 % of the
block, and no candidate reaches 1.5 mA.

Whether the op-amp must follow the trim code was read from the same bench.
Over its GBW spread on a constant reference current (22.3 MHz at ss 125 C
and 3.0 V to 45.1 MHz at ff -40 C and 3.6 V on the extracted cell, 25.2 to
53.3 MHz in sizing at 3.3 V) both modes hold 45 degrees at every corner on
the stand-in with ideal bank switches, and the loop gain at 800 kHz holds
25 dB at the slowest corner, 25.9 dB on the schematic and 25.4 dB extracted
at ss 125 C and 3.0 V on its best code. The op-amp therefore does not need
Cc on the code, and DR15, the op-amp's part of DR16, DR18 and DR20 close as
not needed (``subris loopgain`` and
``subris loopgain --netlists build/signoff/filtering_tia/netlists`` on the
present sizing). The margin that this leaves is thin in one place: the
extracted differential margin is 45.7 degrees at ss -40 C and 3.6 V. The
earlier op-amp, with Cc of 19 units, missed the loop gain (24.9 dB, 24.5
extracted), and Cc is now sized for the GBW target raised by the 0.8 dB that
extraction took there.

The block's current at 3.3 V from ``subris size`` on this point before its
banks went onto whole units (the next section), with the op-amp's sized
current and the bias share of the co-design:

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA
     - op-amp
     - bias
     - block
   * - tt -40 C
     - 0.730 mA
     - 0.445 mA
     - 0.060 mA
     - 1.235 mA
   * - tt 27 C
     - 0.889 mA
     - 0.447 mA
     - 0.060 mA
     - 1.396 mA
   * - tt 125 C
     - 1.088 mA
     - 0.450 mA
     - 0.060 mA
     - 1.598 mA
   * - ss -40 C
     - 0.638 mA
     - 0.443 mA
     - 0.060 mA
     - 1.141 mA
   * - ss 27 C
     - 0.776 mA
     - 0.445 mA
     - 0.060 mA
     - 1.281 mA
   * - ss 125 C
     - 0.950 mA
     - 0.448 mA
     - 0.060 mA
     - 1.458 mA
   * - ff -40 C
     - 0.865 mA
     - 0.448 mA
     - 0.060 mA
     - 1.373 mA
   * - ff 27 C
     - 1.055 mA
     - 0.449 mA
     - 0.060 mA
     - 1.564 mA
   * - ff 125 C
     - 1.292 mA
     - 0.452 mA
     - 0.060 mA
     - 1.805 mA

The worst corner is ff 125 C with 1.805 mA, 0.010 mA more than before the
lag pair, which took the CMFB's tail from 20 to 30 uA. The block misses the
specification's 1.5 mA by 20 %, and the row stays listed as unmet
(``filtering_tia:spec:quiescent_current``). The bias share is still the
co-design's 0.06 mA, because the OTA's own reference, built in the banks and
bias round, is not in this table yet.

On whole units and real switches
--------------------------------

The point above was solved with continuous capacitors. ``subris size`` now
moves it onto whole units of one MIM unit (the banks note): a 9.53 um unit
(0.187 pF), C1 of 45 fixed and 3 LSB units (12.05 pF at k = 1) and C2 of
180 and 12 (48.19 pF, rounded up from 40 pF to whole switch fingers). The
switches' capacitance, 2.46 pF at N and 0.31 pF at X, goes into every half
circuit, and the network is solved again for the cutoff and Q with R1 and R2
free. R1 moves from 8708 to 8456 ohm and R2 from 3556 to 3086 ohm.

The switches raise the least gm R1 from 106.69 to 108.57 at ss 125 C, so the
OTA runs at 113.99 instead of 112.59, its 5 % margin over the new least and
no longer its own floor. The sized op-amp in the network then reads the
least gm R1 at 113.33 (tt -40 C), so the zero ratio holds with 0.6 % to
spare, and its margins are 51.6 degrees differential and 67.9 common mode in
the model (``subris size``). The co-design's search itself still reads its
margins on the two-pole model, where no setting holds 45 degrees with the
switches' capacitance, which is why the OTA's gm R1 is raised after the
search rather than searched with it.

On the loop-gain bench the point on whole units holds 59.3 degrees or more
differential and 64.7 or more common mode at 13 corners on both sides of
each code's residual, with 25.7 dB or more of loop gain at 800 kHz, and
50.3, 61.2 and 25.3 dB with sign-off's extracted cells (``subris loopgain``
and ``subris loopgain --netlists build/signoff/filtering_tia/netlists``). The
bench's stand-in switches the banks by ideal elements, so the switches'
capacitance is not in that reading. With the shipped banks' transmission
gates and extracted parasitics in its place, the differential margin falls
under 45 degrees at the -40 C corners, and the specification's row is unmet
on the built cells (the loop-gain note).

The block's current at 3.3 V from ``subris size`` on this point, with the
OTA on sizing's ideal reference current and the bias share of the
co-design, is 1.873 mA at ff 125 C (1.805 mA before the whole units), all of
it the OTA's higher gm R1. The op-amp's output stages are still sized for the
co-design's drive into the continuous 40 pF of C2, not for the 48.19 pF on
whole units, which would ask about a fifth more peak current of them.

``make size`` then sizes the OTA's own constant-gm reference (the reference
note) and runs the OTA on it at the nine table corners at 3.3 V. ``subris
reference size`` writes that table into ``build/design.json``
(``block_current.with_reference``) and prints it. The reference holds gm R1 at
114.0 at its coldest corner, so the hot corners run up to 7 % higher and draw
more current than sizing's ideal reference current gave them:

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA on sizing's current
     - OTA on its reference
     - reference
     - op-amp
     - block
   * - tt -40 C
     - 0.766 mA
     - 0.777 mA
     - 0.034 mA
     - 0.445 mA
     - 1.256 mA
   * - tt 27 C
     - 0.934 mA
     - 0.974 mA
     - 0.038 mA
     - 0.447 mA
     - 1.459 mA
   * - tt 125 C
     - 1.143 mA
     - 1.226 mA
     - 0.043 mA
     - 0.450 mA
     - 1.719 mA
   * - ss -40 C
     - 0.669 mA
     - 0.673 mA
     - 0.030 mA
     - 0.443 mA
     - 1.146 mA
   * - ss 27 C
     - 0.815 mA
     - 0.844 mA
     - 0.033 mA
     - 0.445 mA
     - 1.322 mA
   * - ss 125 C
     - 0.998 mA
     - 1.060 mA
     - 0.038 mA
     - 0.448 mA
     - 1.546 mA
   * - ff -40 C
     - 0.909 mA
     - 0.928 mA
     - 0.040 mA
     - 0.448 mA
     - 1.416 mA
   * - ff 27 C
     - 1.109 mA
     - 1.164 mA
     - 0.045 mA
     - 0.449 mA
     - 1.658 mA
   * - ff 125 C
     - 1.360 mA
     - 1.476 mA
     - 0.051 mA
     - 0.452 mA
     - 1.980 mA

The block needs 1.980 mA at ff 125 C, 32 % over the specification's 1.5 mA,
and misses it at four of the nine corners. The op-amp's column includes its
own 5 uA reference current, whose source is not built (DR19), the banks draw
no current, and the trim inverters leak at most 7 nA (the banks note). DR2's
test holds this table against 1.5 mA with a case just past it, and it is a
listed miss. The reference's spread is the first lever. A reference that
followed the OTA's gm over temperature more closely would give back most of
the 0.17 mA that it costs at ff 125 C.
