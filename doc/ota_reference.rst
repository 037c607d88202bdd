OTA reference
=============

The feedback OTA takes its bias as a current sunk from its ``iref`` port, and
its own replica loop turns that current into the halves' quiescent point. The
cell ``ota_reference`` is the constant-gm reference that sinks this current.
It keeps the OTA's gm times R1 nearly constant over process, temperature and
supply, so the OTA's own row ``ota_gm_r1`` (at least 111.478 at every corner)
holds without an ideal source.

Circuit
-------

The core is a beta multiplier. MN1 is a diode and MN2, eight times wider, has
the resistor RC in its source, so the difference of their gate-source voltages
sits across RC. The PMOS mirror MP1 and MP2 forces equal currents into the two
branches. The loop settles where gm of MN1 times RC is a number set by the
ratio and the inversion level, and nothing else.

The output device MNO is a copy of MN2 at twice its width with RO, half of RC,
in its source, so it sinks twice the branch current from the OTA's ``iref``.
It is a copy of the degenerated device rather than of the diode. In the design
runs a cascoded copy of the diode sank 2.04 to 2.13 times the branch current
over the corners, 0.9 to 1.8 % apart between 3.0 and 3.6 V, because its own
cascode sees the OTA's ``iref`` voltage. The degenerated copy stays within
0.1 % of twice.

Every drain of the core is cascoded (MNC1, MNC2, MNCO and MPC1, MPC2 at
L = 1 um), so MN1 and MN2 see the same drain voltage, and so do MP1 and MP2.
In a constant-gm core the resistor carries only about 90 mV at tt, and a few
millivolts of drain-induced shift between the two branches moves the current
by several percent. With the cascodes at the replica's L = 0.5 um the two
branches differed by up to 2.6 % at ff 125 C and the supply moved gm R1 by
2 %. At L = 1 um the branches agree within 1 % and the supply moves gm R1 by
at most 1.1 %. The cascode gates come from two diodes, MNB for ``vcn`` fed by MP3 and
MPB for ``vcp`` fed by MN3.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - iref
     - output
     - sinks the OTA's reference current (MNCO's drain), about 10 to 21 uA
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V; vss is the substrate

.. list-table:: Devices (reference target, ``build/design.json``)
   :header-rows: 1

   * - Device
     - Kind
     - Connection
     - Size
   * - MN1, MN2, MNO
     - nfet_g5v0d10v5, the OTA's L and finger
     - core pair and output, gates on ``gn``
     - 1, 8 and 16 fingers of 10/0.5 um
   * - MP1, MP2
     - pfet_g5v0d10v5, the OTA's L and finger
     - core mirror, gates on ``gp``
     - 2 fingers each
   * - MNC1, MNC2, MNCO, MPC1, MPC2
     - cascodes
     - gates on ``vcn`` and ``vcp``
     - 1, 1, 2, 1 and 1 fingers of 10/1 um
   * - MP3, MNB, MN3, MPB
     - cascode bias
     - ``vcn`` and ``vcp`` diodes
     - MNB 1.4/4 um, MPB 10/4 um, MP3 and MN3 one replica finger
   * - MSL, MSD, MSI
     - start-up
     - pull-up, sense, injection
     - MSL 0.42/20 um, MSD one replica finger, MSI 10/1 um
   * - RC, RO
     - res_high_po_1p41
     - MN2's and MNO's sources to vss
     - 4 and 2 segments of 11.99 um

Why a replica of the OTA half
-----------------------------

A constant-gm reference holds gm times R of its own core device only. The
OTA's gm is gmn plus gmp of a half at its own current density, and that
density follows the OTA's replica loop, whose PMOS MPD has two fingers of the
OTA's size. MN1 is one finger of the OTA's NMOS, so at the reference point it
runs at the OTA's density, and MP1 and MP2 are the OTA's PMOS. The resistor is
res_high_po of R1's own width (1.41 um), because the resistor's spread over
the corners depends on its width. The op-amp's pair needs a different scaling
over the corners (see the architecture's bias section), so this reference
serves the OTA only.

The tracking is not perfect. gmp over gmn of the OTA changes over the corners,
and the core runs in moderate inversion, where gm R depends on the inversion
level. Both make gm R1 low in the cold and high in the heat. A larger ratio
helps: at two, four, eight and sixteen, the spread of gm R1 over ss -40 C 3.0 V,
tt and ff 125 C 3.6 V was 16, 11, 9 and 7.5 % in the design runs, which still
had their cascodes at L = 0.5 um. We use eight, which keeps MN2 at eight
fingers.

Sizing
------

``subris reference size`` reads the OTA's section of ``build/design.json``
(its L, finger width, reference fingers and the OTA cell itself) and writes
the ``ota_reference`` section. The segment length is the only free value. It
is searched on ngspice runs of the OTA fed by the reference at the
specification's 13 corners until the least gm R1 sits between the OTA's
operating gm R1 from the co-design (113.994 on whole-unit banks with their
switches, 2 % over the floor of 111.478) and 0.2 % above that, and it is then
rounded down to 0.01 um. R1 at a corner is the network's R1 scaled by the
unit resistor's simulated value in the same deck, as in the OTA's sign-off
bench. When the OTA or its operating gm R1 changes, ``make size`` runs the
search again. The present target took its segment to 11.40 um.

gm R1 at the specification's corners
------------------------------------

``subris reference check`` gives the table below on the schematic netlists.
The network's least gm R1 on whole units with the switches is 108.57 and the
sizing's margin is 1.05, so the last column is held against 1.05.

.. list-table:: OTA gm R1 with the reference (schematic)
   :header-rows: 1

   * - Corner
     - gm (mS)
     - gm R1
     - over the floor (%)
     - over the least
     - Iref (uA)
   * - tt
     - 13.928
     - 117.781
     - 5.65
     - 1.0914
     - 14.932
   * - tt_m40c_3v0
     - 13.945
     - 114.710
     - 2.90
     - 1.0629
     - 11.908
   * - tt_m40c_3v6
     - 14.029
     - 115.399
     - 3.52
     - 1.0693
     - 11.986
   * - tt_125c_3v0
     - 13.406
     - 120.020
     - 7.66
     - 1.1121
     - 18.660
   * - tt_125c_3v6
     - 13.496
     - 120.822
     - 8.38
     - 1.1195
     - 18.785
   * - ss_m40c_3v0
     - 12.276
     - 114.018
     - 2.28
     - 1.0565
     - 10.434
   * - ss_m40c_3v6
     - 12.336
     - 114.576
     - 2.78
     - 1.0617
     - 10.499
   * - ss_125c_3v0
     - 11.806
     - 119.341
     - 7.05
     - 1.1058
     - 16.313
   * - ss_125c_3v6
     - 11.859
     - 119.872
     - 7.53
     - 1.1107
     - 16.397
   * - ff_m40c_3v0
     - 16.286
     - 115.221
     - 3.36
     - 1.0676
     - 14.034
   * - ff_m40c_3v6
     - 16.408
     - 116.082
     - 4.13
     - 1.0756
     - 14.132
   * - ff_125c_3v0
     - 15.683
     - 120.738
     - 8.31
     - 1.1188
     - 22.145
   * - ff_125c_3v6
     - 15.868
     - 122.161
     - 9.58
     - 1.1320
     - 22.400

Every corner holds the floor and the sizing's margin line. The least is
ss -40 C at 3.0 V (114.018), the greatest ff 125 C at 3.6 V (122.161), a
spread of 7.1 %. The in-network model with the sized op-amp needs 113.33 at
tt -40 C, where the reference gives 114.7 or more.

With ``--netlists build/signoff/filtering_tia/netlists`` the same command runs
both cells as sign-off extracted them. On the reference as first sized (to
112.593) its least was 112.463 at ss -40 C 3.0 V and the same run with
sizing's ideal source read 112.129 at tt, the figure that sign-off's own OTA
bench reported at tt, so the two benches agree. It was not run again on the
present cells.

Current
-------

Because the least corner sets the nominal point, the other corners carry more
current than the ideal source gave them. ``subris reference check`` also runs
the OTA at the nine table corners at 3.3 V on sizing's ideal source and with
the reference.

.. list-table:: Supply current at 3.3 V (mA)
   :header-rows: 1

   * - Corner
     - Sized (tables, halves)
     - OTA on the ideal source
     - OTA on the reference
     - Reference
     - OTA and reference
     - Over the ideal source (%)
   * - tt_m40c
     - 0.731
     - 0.766
     - 0.777
     - 0.034
     - 0.811
     - 5.8
   * - tt_27c
     - 0.891
     - 0.934
     - 0.974
     - 0.038
     - 1.012
     - 8.4
   * - tt_125c
     - 1.091
     - 1.143
     - 1.226
     - 0.043
     - 1.269
     - 11.0
   * - ss_m40c
     - 0.638
     - 0.669
     - 0.673
     - 0.030
     - 0.703
     - 5.0
   * - ss_27c
     - 0.777
     - 0.815
     - 0.844
     - 0.033
     - 0.877
     - 7.6
   * - ss_125c
     - 0.952
     - 0.998
     - 1.060
     - 0.038
     - 1.098
     - 10.0
   * - ff_m40c
     - 0.868
     - 0.909
     - 0.928
     - 0.040
     - 0.969
     - 6.5
   * - ff_27c
     - 1.059
     - 1.109
     - 1.164
     - 0.045
     - 1.208
     - 8.9
   * - ff_125c
     - 1.298
     - 1.360
     - 1.476
     - 0.051
     - 1.528
     - 12.3

The worst corner is ff 125 C, at 1.528 mA for the OTA and its reference,
against 1.360 mA for the OTA on the ideal source. ``subris reference size``
(run by ``make size``) runs the same nine corners after its search and
writes the block's table with the op-amp's sized current into
``build/design.json`` (``block_current.with_reference``): 1.980 mA at
ff 125 C (the design-point note). Of the reference's own
current at tt about 14 uA are the core and 14 uA the ``vcp`` branch (MN3's
single finger at L = 0.5 um carries twice a core branch's current because of
its higher drain voltage), with the rest in the ``vcn`` branch and the
start-up pull-up (figures of the first sizing). Longer MN3 and MP3 with
smaller bias diodes would save most of the two bias branches, which has not
been tried.

Start-up and the operating point
--------------------------------

A beta multiplier also balances with no current at all. MSL, a long PMOS,
pulls ``su`` up. While the core is off, ``su`` turns on MSI, which pulls
``gp`` down and ``gn`` up. Once the core conducts, MSD (a copy of MN1) pulls
``su`` to about 20 mV and MSI is off, with its gate about 0.7 to 0.9 V under
its source. MSL's 1.6 uA is what the circuit pays for it.

``subris reference check`` starts the cell, with the OTA as its load, from
four sets of node voltages at full supply at each of the 13 corners (all off,
the rails swapped, everything at half the supply, and nearly off), runs 200 us
of transient and compares the end current with the DC solution. A transient
is used because ngspice's operating point search takes a nodeset only as a
hint, and it found the conducting state even in a copy whose start-up was cut.
All 52 starts end within 5e-7 of the DC solution, so the cell has one
operating point at every corner.

``subris reference startup`` ramps vdd from 0 V to each corner's supply in
10 us and in 1 ms, with the OTA as the load, and reads the sink current
averaged over the last 20 us of a further 200 us. All 26 runs end within
0.001 % of the DC solution (the bound is 1 %). In a copy with the start-up
switch's gate tied to vss (``tests/faults/ota_reference_startup_removed.patch``)
13 of the 26 runs stay at zero current, at every -40 C corner and at tt 27 C
with the 10 us ramp. At 125 C the core started without it in every run.

Layout
------

``python -m subris.layout`` writes the cell with the OTA and the op-amp. The
arrays sit in one column, each in its own tap ring, with the two resistor
chains side by side at the bottom. Every net leaves each array on metal2 to
the left and runs on a metal1 spine beside the column.

* The core row holds MN3, then MN1, MN2 and MNO in the order
  ``BBABBABBABBAMABBABBABBABB`` (A is MN2, B is MNO, M is MN1), then MSD, with
  two-finger dummies at both ends. The order is mirrored about MN1, so the
  three devices share one centroid.
* The PMOS mirror row is MP3 and then MP1 MP2 MP2 MP1 between dummies.
* The cascodes form one NMOS and one PMOS row, and MNB, MPB and MSL each have a
  ring of their own, without dummies because they match nothing.
* RC and RO are chains of unit segments with a dummy segment at each end, in
  p-tap rings.

The guard-ring manifest ``build/layout/ota_reference.guard.json`` lists all
nine rings, and ``python -m subris.rules.guard_ring`` passes them. Sign-off
(``signoff run signoff/filtering_tia.toml``) passes the cell in DRC, in LVS
(23 devices and 3 ports) and in extraction, and its
``ota_reference.area_um2`` is 15,869 um2 (about 109 um by 147 um).

What is not covered
-------------------

* Mismatch is not part of the flow. In a 40-sample probe at tt (the kit's
  ``tt_mm`` section and seeds 1 to 40, run once as a script that is not kept)
  the sink current had a sigma of 4.9 %. The OTA's gm had a sigma of 9.3 % on
  the reference and 7.8 % on an ideal source, so the OTA's own replica loop
  spreads more than the reference does. Both are far over the 1 % allowance
  above the floor.
* RC and RO are two chains side by side rather than one interleaved array, so
  their ratio relies on the chains' own matching.
* No sign-off bench reads the OTA on the extracted reference yet. The figures
  above come from ``subris reference check`` only.
