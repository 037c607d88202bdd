Design review
=============

The plan of the filtering TIA was reviewed before design work, by reviewers
who had only the specification and the plan, working concrete cases through it
(headroom, range, stability and start-up at the worst corner). The table keeps
each fault that they showed, how the plan was fixed, and the test or run that
covers it now. "Not built yet" means that the covering test does not exist, and
the pending row named in the last column stays in ``signoff/pending`` until it
does.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Bare network at tt with an ideal 14 mS OTA and 3 pF at X: beta is
       about 50 near 30 MHz, and a two-pole op-amp of 20 to 35 MHz GBW leaves
       closed-loop poles in the right half plane (+16.6 +/- j80.8 MHz).
     - serious
     - Damping resistor Rd in series with the coupling C2, chosen with the
       op-amp from the closed-loop poles of the full model. C1, C2 and R2 are
       re-solved with Rd.
     - Partly. ``tests/test_full_model.py`` holds the full model's
       closed-loop poles to the ring-down of a linear transient within 1 %,
       differential and common mode, stable and unstable, and reproduces the
       failing case's feedback factor. No sized design is stable with 45
       degrees at every corner yet, and the damping map of the present cell
       finds none (``subris:review:dr1``, ``filtering_tia:spec:phase_margin_dm``,
       ``filtering_tia:spec:phase_margin_cm``).
   * - DR2
     - R1 is lowest at ff with low R, so the least gm rises to about 13.9 mS
       with Rd, and a 25 % gm margin on a constant-gm bias costs 1.57 to
       1.74 mA against 1.5 mA. A plain PMOS diode reference at 0.85 V against
       2.7 V on the OTA device adds 1.7 to 1.8 times the mirror current.
     - serious
     - OTA at or below 0.3 uA/um with L of at least 1 um, a replica reference
       for the PMOS mirror, a 5 % gm margin and a per-corner current table.
     - Partly. ``tests/test_sizing.py`` holds the OTA's per-corner current for
       both halves at or below its 1.10 mA share, with a case just past it
       that must fail. The block's 1.5 mA total is not tested, because the
       op-amp and bias are not sized (``subris:review:dr2``).
   * - DR3
     - An OTA half at 0.5 uA/um and L = 0.5 um has go = 0.4 mS at P and
       1.2 pF at N, which gives a zero ratio of 9.72 where an ideal cell
       gives 10.95.
     - serious
     - Full model with go, the capacitance at N and X, the level-shift
       divider, Rd, Riso, RDC and a two-pole op-amp. Sizing reports go, the
       capacitance at N and the level-shift loss per corner for it.
     - ``tests/test_full_model.py``: the full model and the transistor OTA
       in the network agree within 0.5 % on wz/wo, fo and Q at tt 27 C and
       ff 125 C, in the bare and the solved reference network.
   * - DR4
     - At 800 kHz and 125 C the input pair is flicker-limited. A pair sized
       from gm alone reads 53 nV/rtHz per device, about 11.5 pA/rtHz at the
       input.
     - serious
     - Templated .noise sweeps in the tables stage, and the pair sized by
       gate area.
     - Not built yet (``subris:tables:noise``, ``subris:review:dr4``).
   * - DR5
     - The op-amp output is the outp net itself, so the loop-gain probe has
       nowhere to go in the extracted netlist.
     - serious
     - A small res_high_po Riso between each output stage and its pin, with
       both nets labelled, and a command bench that breaks the loop there.
     - Not built yet (``subris:review:dr5``, ``subris:bench:loopgain``).
   * - DR6
     - A datasheet built from sign-off's values cannot be a rebuilt view of
       the same run without running sign-off twice.
     - serious
     - ``make check`` runs sign-off exactly once, then regenerates the
       datasheet and compares it with the committed one.
     - Partly. CI runs ``signoff run`` once and prints each stage's time.
       The datasheet comparison is not built (``subris:review:dr6``).
   * - DR7
     - A bias-mirror fault planted in sizing is undone by sizing's own
       checks.
     - minor
     - Cut the ratio in the one helper that turns mirror ratios into device
       multiplicities (``subris.sizing.multiplicity``), after sizing.
     - The helper exists and both the netlist and the layout writers call
       it. The fault itself is not planted (``subris:fault:ota_bias_tenth``).
   * - DR8
     - The codes' -3 dB frequencies run from 0.95 to 3.38 MHz over the
       corners, so a narrow trim-search window voids most measures.
     - minor
     - Measure 100 kHz and 0.8 to 4 MHz, list the per-code measures in
       may_fail, and rank a code outside the window by its side.
     - Not built yet (``subris:bench:ac``).
   * - DR9
     - At ss and 125 C the RC product is 1.363, which needs k = 0.734,
       below the planned 0.74.
     - minor
     - k from 0.70 to 1.40 with a step of at most 6.7 %.
     - Partly. The equation layer sets each bank's fixed part and LSB for k
       from 0.70 to 1.40 in 6.67 % steps, and ``tests/test_equations.py``
       refuses a bank one step past 6.7 %. The trim search is not built
       (``subris:sizing:banks``, ``subris:bench:ac``).
   * - DR10
     - Area was counted at mid-code and without the level-shift capacitors.
     - minor
     - Area counted at full code with every capacitor.
     - Not built yet (``filtering_tia`` has no layout). The OTA cell's own
       area is read from sign-off's ``fb_ota.area_um2``.

Second review
-------------

Two cases came from a second reading of the plan. Nothing was simulated for
them, because the op-amp they concern is not designed yet. Both hold for the
plan as written, so each rule below is part of the op-amp's description and
each case stays pending until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Rule for the design
     - Covered by
   * - R2.1
     - The supply ramps from 0 V with the outputs at 0 V. R1 is the only DC
       path to X, so the NMOS input pair stays off, the first-stage loads
       hold the second stages off, and the outputs stay at vss with a healthy
       bias. Every bench starts from an operating point, which can be the
       good one.
     - serious
     - The op-amp gets a start-up path that lifts X until the input pair
       conducts. A bench ramps the whole block's supply, slow and fast, at
       every corner, and checks the output common mode and the supply
       current.
     - Not built yet (``subris:bench:startup:block_ramp``).
   * - R2.2
     - The CMFB senses the outputs before Riso, so breaking the loop at Riso
       leaves the CMFB loop closed and the common-mode margin describes only
       the external path. The differential row misses the R1 path in the
       same way if R1 is taken from the op-amp output while C2 is taken from
       the pin.
     - serious
     - R1, the C2 coupling and the CMFB sense resistors all connect on the
       pin side of Riso. A common-mode step transient must settle.
     - Not built yet (``subris:bench:loopgain:cm_step``).

Review of the changed plan
--------------------------

The plan was changed to size the OTA together with the network, and the change
was reviewed the same way, by one reviewer with only the specification and
the changed plan. It added four findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - With Rd and 2.5 pF at N the numerator has three zeros. At C2 = 28 pF
       and Rd = 564 ohm the two lowest give wz/wo = 10.00 while a two-zero
       fit of the same response reads 9.07, and the RDC doublet near 15 kHz
       puts a zero below all others.
     - serious
     - One reading everywhere: fit orders that follow the full model,
       near-cancelling doublets far below wo left out, wz the geometric mean
       of the two lowest zeros and wo that of the dominant pair. The model is
       read through the same routine.
     - ``tests/test_fit.py`` recovers a biquad, a three-zero response with a
       complex zero pair, one with real zeros and a biquad with a doublet,
       each within 1 %. ``tests/test_full_model.py`` fits the full model's
       own responses (a complex zero pair with the RDC and RB doublets, and
       an all-real case) within 1 % of its roots, and the DR3 agreement.
   * - DR12
     - At the best code C2 scales with 1/R while the capacitance at N does
       not, so the least gm R1 at ss 125 C exceeds ff 125 C by 2.6 to 17 %.
     - serious
     - The least gm R1 is the greatest over every corner at its best code,
       and the search names the binding corner.
     - Partly. The damping map of the present cell reads its worst zero
       ratio at ss 125 C in every one of its 225 settings. The co-design's
       pick is not built (``subris:review:dr12``).
   * - DR13
     - The OTA's 1.13 to 1.15 mA with a 5 % margin and DR12's excess is 1.58
       to 1.60 mA for the block at ff 125 C, and a larger C2 raises the
       op-amp's output current.
     - serious
     - The co-design minimises the block's current per corner with the
       op-amp's output stages sized for their drive.
     - Not built yet (``subris:review:dr13``).
   * - DR14
     - At code 15 the banks and level-shift capacitors hold at least
       0.089 mm2 of plate, about 0.2 mm2 at the first cell's density.
     - minor
     - Report the full-code area of each candidate with the C2 above which
       the area row cannot be met.
     - Partly. ``subris solve`` reports the full-code bank area of the
       solved network (0.0366 mm2 of MIM units for the reference). The
       co-design's candidates are not built (``subris:review:dr14``).

Found while building the OTA
----------------------------

Two of the plan's estimates did not hold against the kit's models. Both come
from ``make size`` (``subris size`` on the reference target) and are described
in the feedback OTA's design note.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At L = 1 um and 0.3 uA/um the thick-oxide gates have 2.5 fF/um
       (NMOS) and 1.8 fF/um (PMOS), so the sized 2.4 mm devices put about
       9.5 pF at N where the plan expected 1.4 pF, and a 20 pF level-shift
       capacitor still loses 16 to 20 % of gmp. Both OTA halves then need
       1.242 mA at ff 125 C against their 1.10 mA share (1.247 mA at the
       network that the equation layer now solves).
     - serious
     - None yet. Sizing reports the capacitance at N, gp and N's wiring and
       the loss per corner for the full model, and three recorded sizings
       show the share out of reach at the plan's least gm.
     - ``tests/test_sizing.py`` (listed miss),
       ``subris:sizing:ota:current_budget``, ``subris:review:dr3``.
   * - F2
     - R1 is lowest at ff and -40 C (7.43 kohm), not at ff and 125 C
       (8.08 kohm), because res_high_po's temperature coefficient is
       positive. The least gm is therefore highest in the cold.
     - minor
     - gm targets are scaled by R1 simulated at every corner, so the cold
       corners are held too.
     - ``tests/test_sizing.py`` (every corner meets its gm target) and the
       ``ota_gm_r1`` row of ``signoff/filtering_tia.toml`` after extraction.

Found while building the equation layer
---------------------------------------

Both come from ``subris solve`` and ``tests/test_crosscheck.py`` and are
described in the equation layer's design note.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F3
     - A network placed at a fixed 14 mS misses the zero ratio once R1
       falls. At 74 dBohm R1 is 4.4 kohm, and wz/wo is 7.5.
     - serious
     - The network is placed at gm_margin times its own least gm, found by
       a fixed-point loop, and the OTA is sized for that product.
     - ``tests/test_equations.py`` (a lower transimpedance needs more gm and
       keeps wz/wo at 10 or more), and the 74 dBohm case of
       ``tests/test_crosscheck.py``.
   * - F4
     - The closed form leaves RDC out. At its least value (doublet at
       20 kHz) RDC raises the gain by 0.15 dB at 800 kHz and moves the
       fitted fo, Q and fz up by 0.25, 1.4 and 0.7 %.
     - minor
     - The nodal model carries RDC, and ``subris solve`` reports its effect
       at 200 kHz and at the IF. The full model will carry it into sizing.
     - ``tests/test_crosscheck.py`` (the nodal model with RDC equals the
       ideal bench within 1e-5).

Found while building the full model
-----------------------------------

Both are described in the full model's design note.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F5
     - A half circuit that drives the cross-coupled Rd and C2 from an ideal
       copy of the opposite pin misses the current that the other half's
       branch draws from our pin. With Riso of 100 ohm it put the loop's
       pole 1.7 % high and its growth rate at twice the transient's.
     - serious
     - A mirror element: the opposite pin follows -1 or +1 times ours, and
       the current drawn from it is drawn, times the same factor, from our
       own pin.
     - ``tests/test_full_model.py`` (ring-down of the full differential
       transient within 1 % of the half circuit's poles).
   * - F6
     - With the present cell's 9.5 pF at N, Rd costs zero ratio (7.1 to 3.6
       from 0 to 5 kohm) and gives little differential margin. Only one
       setting of the map reaches 45 degrees at every corner, and its loop
       gain at 800 kHz is 22.5 dB against the op-amp's 25 dB target.
     - serious
     - None yet. The co-design sizes the OTA for less capacitance at N and
       uses a conductance at P and the op-amp's second pole as the margin
       levers.
     - The damping map (``subris damping-map``), ``subris:review:dr1``.

