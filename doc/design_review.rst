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
       failing case's feedback factor. The co-design's point keeps every
       closed-loop pole in the left half plane with at least 45.3 degrees
       differential and 58.5 common mode at every corner, on the op-amp's
       targets (``tests/test_codesign.py``). The loop-gain bench on the
       transistor cells in an ideal network with ideal bank switches
       (``subris loopgain``, the loop-gain note) reads 59.3 degrees or more
       differential and 64.7 or more common mode at 13 corners on both sides
       of each code's residual on whole-unit banks, and 50.3 and 61.2 with
       sign-off's extracted cells. With the shipped banks in place of those
       switches the differential margin falls under 45 degrees at the -40 C
       corners (F12, ``tests/test_loopgain.py``, ``subris:review:dr1``,
       ``filtering_tia:spec:phase_margin_dm``,
       ``filtering_tia:spec:phase_margin_cm``).
   * - DR2
     - R1 is lowest at ff with low R, so the least gm rises to about 13.9 mS
       with Rd, and a 25 % gm margin on a constant-gm bias costs 1.57 to
       1.74 mA against 1.5 mA. A plain PMOS diode reference at 0.85 V against
       2.7 V on the OTA device adds 1.7 to 1.8 times the mirror current.
     - serious
     - OTA at or below 0.3 uA/um with L of at least 1 um, a replica reference
       for the PMOS mirror, a 5 % gm margin and a per-corner current table.
     - Partly. ``tests/test_codesign.py`` holds the block's current per
       corner at or below 1.5 mA, with a case just past it that must fail,
       and the sized point on whole units misses it at 1.873 mA at ff
       125 C with the sized op-amp (a listed miss, three attempts in the
       design-point note). With the OTA on its own constant-gm reference
       the OTA and reference draw 1.528 mA there (``subris reference
       check``), about 1.98 mA for the block. The OTA at 0.5 um with a 5 %
       margin and a replica reference replaced the plan's 1 um at
       0.3 uA/um. The op bench is not built (``subris:review:dr2``).
   * - DR3
     - An OTA half at 0.5 uA/um and L = 0.5 um has go = 0.4 mS at P and
       1.2 pF at N, which gives a zero ratio of 9.72 where an ideal cell
       gives 10.95.
     - serious
     - Full model with go, the capacitance at N and X, the level-shift
       divider, Rd, Riso, RDC and a two-pole op-amp. Sizing reports go, the
       capacitance at N and the level-shift loss per corner for it.
     - ``tests/test_full_model.py``: the full model and the transistor OTA
       in the network agree within 0.1 % on wz/wo, fo and Q at tt 27 C and at
       the binding corner, with an ideal op-amp and with the co-design's, and
       the transistors read wz/wo of 10.32 and 10.24 in the block.
   * - DR4
     - At 800 kHz and 125 C the input pair is flicker-limited. A pair sized
       from gm alone reads 53 nV/rtHz per device, about 11.5 pA/rtHz at the
       input.
     - serious
     - Templated .noise sweeps in the tables stage, and the pair sized by
       gate area.
     - ``tests/test_noise_tables.py``: the table reads a direct .noise run of
       40 fingers of 5/1 um at 75 uA, ff 125 C, within 0.04 % (nfet) and a
       pfet point within 0.07 %. The op-amp's pair (10 fingers of 5/1 um) reads
       17.65 nV/rtHz differential with its loads at ff 125 C (the op-amp
       note). The block's noise bench with a per-source breakdown is not
       built yet (``subris:review:dr4``).
   * - DR5
     - The op-amp output is the outp net itself, so the loop-gain probe has
       nowhere to go in the extracted netlist.
     - serious
     - A small res_high_po Riso between each output stage and its pin, with
       both nets labelled, and a command bench that breaks the loop there.
     - Riso (102 ohm) is in the op-amp with ``o_p`` and ``out_p`` labelled in
       its layout. ``subris/loopgain.py`` breaks the loop there in a copy of
       the netlist and fails unless it finds exactly one Riso on each side;
       with the probe shorted the closed loop equals the unsplit netlist's
       within 2.8e-9, and breaking at the pin reads the same margins
       (``tests/test_loopgain.py``). It runs on the schematic stand-in, and
       the block's extracted top does not exist yet (``subris:review:dr5``,
       ``subris:bench:loopgain:probe``).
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
       refuses a bank one step past 6.7 %. On whole units the code moves
       the full model's cutoff 1.9 % short of 1/k at code 0 and 1.0 % past
       it at code 15 (listed misses in ``tests/test_banks.py``). The trim
       search is not built (``subris:bench:ac``).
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
     - ``tests/test_opamp.py``: the op-amp closed around R1 settles within
       4 mV of vdd/2 from 10 us and 1 ms ramps and from outputs held at vss,
       at tt 27 C and ss and ff at -40 and 125 C. Without the start-up path
       (a deliberate test bug) it still leaves vss, because the CMFB turns the
       first-stage loads off while the outputs are low, and the test asserts
       that. The block's ramp is not run yet
       (``subris:bench:startup:block_ramp``).
   * - R2.2
     - The CMFB senses the outputs before Riso, so breaking the loop at Riso
       leaves the CMFB loop closed and the common-mode margin describes only
       the external path. The differential row misses the R1 path in the
       same way if R1 is taken from the op-amp output while C2 is taken from
       the pin.
     - serious
     - R1, the C2 coupling and the CMFB sense resistors all connect on the
       pin side of Riso. A common-mode step transient must settle.
     - ``tests/test_opamp.py``: the sense resistors and Cc sit on either side
       of Riso, and a 20 uA common-mode step settles within 5 mV at all nine
       corners with the op-amp closed around R1. The block's step, with C2
       and the OTA, is not run yet (``subris:bench:loopgain:cm_step``).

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
     - ``tests/test_codesign.py``: the worst-corner pick with unequal values
       in both orders, and the sized point names ss 125 C (106.55 against
       104.02 at ff 125 C). The ac bench at ss 125 C on the schematic is not
       run yet (``subris:review:dr12``).
   * - DR13
     - The OTA's 1.13 to 1.15 mA with a 5 % margin and DR12's excess is 1.58
       to 1.60 mA for the block at ff 125 C, and a larger C2 raises the
       op-amp's output current.
     - serious
     - The co-design minimises the block's current per corner with the
       op-amp's output stages sized for their drive.
     - ``subris size`` prints the block's current per corner and the
       design-point note gives it with the alternatives. The op-amp's share is
       an estimate until it is sized (``subris:review:dr13``).
   * - DR14
     - At code 15 the banks and level-shift capacitors hold at least
       0.089 mm2 of plate, about 0.2 mm2 at the first cell's density.
     - minor
     - Report the full-code area of each candidate with the C2 above which
       the area row cannot be met.
     - Partly. The co-design reports every candidate's full-code MIM plate
       and the C2 above which the plate alone passes the row (30.5 pF with
       24 units of CLS, against 40 pF chosen). ``filtering_tia.area_um2`` is
       not read from a top layout yet (``subris:review:dr14``).

Third review: the co-design's point
-----------------------------------

The co-design changed the circuit (a resistor RP between the P nodes, a
compensation zero in the op-amp with limits on its common-mode gain and CMFB,
and a longer replica mirror), so one reviewer with only the specification and
a description of the changed plan worked cases through it with its own
nodal model and ngspice decks on the kit. It reviewed the previous round's
point (C2 = 28 pF, Rd = 100 ohm, RP = 667 ohm) and reproduced its loop gain,
margins and noise first. The fixes below moved the point to the one in the
design-point note. The fixed point itself has not been through a review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - RP loads P in the differential half, which the closed form that set
       the network leaves out. The -3 dB corner reads 2.21 MHz (+23 %) and Q
       0.964, so the bank centres at k = 1.23 and cannot reach the
       low-RC corners.
     - serious
     - The full model solves R1, C1 and R2 at tt 27 C with RP, the OTA and
       the op-amp in, in turn with the OTA's gm.
     - ``tests/test_codesign.py`` (the sized network's -3 dB corner, Q and
       transimpedance in the full model).
   * - R3.2
     - At 1 Vpp each OTA half drives 0.53 mA into RP of 667 ohm, N swings
       51 mV, and the transistor OTA reads HD3 of -50 dBc at tt 27 C and -46
       to -48 dBc at -40 C.
     - serious
     - The search limits N's swing to 32 mV, where our own transistor
       transients held -67 dBc at every corner run, and RP became 2 kohm.
     - ``tests/test_full_model.py``: HD3 of the transistor OTA at 1 Vpp at
       nine corners, -69.5 dBc at worst, with the op-amp left linear. The
       block's HD3 bench is not built (``subris:bench:hd3``).
   * - R3.3
     - The replica loop, simulated with 35 fF at iref, has no phase margin
       and rings near 200 MHz.
     - serious
     - None needed in the cell: CC (2 MIM units, about 1.6 pF) sits at iref,
       which the reviewed description did not state.
     - ``tests/test_sizing.py``: a 10 % reference step rises without
       overshoot at tt 27 C, ff -40 C and ss 125 C.
   * - R3.4
     - The op-amp in the model is an ideal source behind Riso. A Miller stage
       with the targeted GBW and gm2 into the real load reads 23.5 dB of loop
       gain at 800 kHz where the model reads 25.1 dB.
     - serious
     - The op-amp is sized with Cc for 22 MHz at its slowest corner, and its
       own model (gm2, output conductance, load, Rz) goes into the full model.
     - The sized op-amp reads 26.41 dB at ss 125 C in the model, and 26.01 dB
       with the simulated GBW (the op-amp note).
   * - R3.5
     - The block draws 1.62 to 1.66 mA at ff 125 C, and the plan shows no
       path to 1.5 mA.
     - serious
     - None. Three attempts of different kinds are recorded in the
       design-point note.
     - ``filtering_tia:spec:quiescent_current`` (listed with 1.795 mA with
       the sized op-amp).
   * - R3.6
     - gmn over gmp spreads 1.08 to 1.21 over the corners, so a bias that
       holds one device's gm moves gm R1 by 2.6 %. The drain junctions add
       0.32 pF at P and 3 % to the least gm R1. Operating-point capacitances
       without overlap would give 91.7 where 111.4 is needed.
     - minor
     - Our tables already add the overlap capacitances, and the model holds
       the transistor OTA within 0.1 % (DR3). The junctions and the bias's
       tracking are not in the co-design yet.
     - ``subris:review:dr3``, ``subris:sizing:bias``.
   * - R3.7
     - The 0.113 mm2 of plate grows to at least 0.122 mm2 with the MIM
       spacing rule, over the 0.12 mm2 stretch row.
     - minor
     - Recorded as out of reach with DR14.
     - ``subris:review:dr14``.
   * - R3.8
     - With a fixed output-stage current and Rz of res_high_po, p2 runs from
       27 to 37 MHz and the zero from 22 to 68 MHz, which costs 14 degrees at
       ff 125 C.
     - minor
     - None. Rz is res_high_po and the zero sits on p2 at tt 27 C only. The
       sized op-amp's zero runs from 0.6 times p2 (ss -40 C) to 2.6 times
       (ff 125 C), and moving it off p2 at tt 27 C lowers the worst margin.
     - ``subris:sizing:opamp``.

Fourth review: the fixed point
------------------------------

A second reviewer with only the specification and a description of the fixed
point rebuilt the differential half circuit with its own ngspice operating
points and reproduced the corner, the loop gain, the margin at tt 27 C and
the zero ratio first. Its model read 48.6 degrees at ff -40 C where ours reads
45.3, so the first three findings combine our stated margin with its
sensitivities.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The loop gain at 800 kHz needs the op-amp's GBW at 21 MHz or more,
       and the differential margin falls about 1.6 degrees per MHz, so with
       0.3 degrees in hand at ff -40 C the GBW must stay within 21 to
       22.2 MHz at every corner. A Miller stage's gm1 over Cc moves by 10 to
       20 %.
     - serious
     - None at this point. The search can hold the margins and the loop gain
       at both ends of a GBW spread and the zero ratio at its fast end
       (``gbw_spread``). With 15 % and both sides of the code's residual it
       finds no setting below 2.28 mA (the design-point note).
     - The sized op-amp's GBW runs from 22.5 to 47.6 MHz on a constant
       reference current, and its model in the block reads 22.6 degrees at
       ff -40 C (the op-amp note). ``tests/test_opamp.py`` holds the window
       and the margins as listed misses (``subris:review:dr1``,
       ``subris:sizing:opamp``).
   * - R4.2
     - The margin falls 3.7 degrees per pF at P or N and 1.7 per pF at the
       pin, and the drain junctions (0.25 pF at P at ff -40 C) and the MIM
       bottom plates are not in the model.
     - serious
     - None yet. The extracted cell's parasitics must go into the full model
       with a stated allowance over 45 degrees.
     - ``subris:review:dr3``.
   * - R4.3
     - The margin falls 0.6 to 0.9 degrees per code step up, and the point is
       checked only on the low-C2 side of the code's residual, so the high
       side at ff -40 C drops below 45 degrees. Our own search reads 42.6
       degrees there.
     - minor
     - None at this point. ``margin_sides = "both"`` holds the margins on
       both sides, and the robust search above uses it.
     - ``subris:review:dr1``.
   * - R4.4
     - With an ideal op-amp the transistor OTA reads 9.75 and 9.68, so the
       zero ratio reaches 10 only because the op-amp is slow. At 30 MHz of
       GBW it falls to 10.20 and at 44 MHz to 10.07.
     - minor
     - The robust search reads the zero ratio at the fast end of the GBW
       spread. At this point the op-amp's GBW must not exceed its target by
       much.
     - ``subris:sizing:opamp``.
   * - R4.5
     - The kit's tt, ss and ff sections load nominal R and C, so the plan's
       corners do not match them.
     - none
     - Not a fault here. The project's corners pair the kit's MOS sections
       with its R and C corner sections (high with ss, low with ff), as the
       locked limits define them, and the units come from ngspice runs at
       those sections.
     - ``subris.sizing.passives``.
   * - R4.6
     - The MIM alone is 0.146 mm2 at full code, about 0.16 mm2 with its
       spacing, against the 0.12 mm2 stretch row.
     - minor
     - Recorded as out of reach with DR14.
     - ``subris:review:dr14``.

Third round of the plan: the op-amp that tracks the trim code
-------------------------------------------------------------

The plan was changed to put the op-amp's pair on a constant-gm current, Cc on
the trim code and class-AB second stages, and a reviewer with only the
specification and the changed plan worked cases through it. A check of the
first cells' loop on transistors then found that the change rested on the
model's margins (DR22). DR15 to DR20 apply only if the op-amp must track the
code, which the transistor loop decides.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - A Cc bank of the filter's 20 um unit is at least 15 units, 12.2 to
       24.4 pF, so GBW at 21 MHz needs 2.3 mS per input device, three times
       today's tail.
     - serious
     - One common MIM unit of about 10 um for every bank, so that Cc stays
       near 4 pF.
     - Closed as not needed. On transistors, on the stand-in with ideal
       bank switches, both modes hold 45 degrees and the loop gain at
       800 kHz holds 25 dB over the op-amp's GBW spread on a constant
       reference current, so Cc is not on the code
       (``subris loopgain``, schematic and extracted, the design-point
       note). The banks still take one 10 um unit.
   * - DR16
     - One constant-gm reference cannot hold both the OTA's gm R1 and the
       pair's gm times R: copying the pair leaves the OTA 9 % low at ss
       -40 C.
     - serious
     - Two references, one on a replica of the OTA half, each with
       res_high_po of R1's width.
     - The op-amp's part closes as not needed with DR15. The OTA's
       reference (``ota_reference``, the reference note) holds the OTA's gm
       R1 at 114.0 to 122.2 over the 13 corners against its operating
       113.99, starts from 10 us and 1 ms ramps at all 13 corners, and has
       one operating point at each (``subris reference check`` and
       ``startup``, ``tests/test_ota_reference.py`` with its start-up
       fault). Its spread costs 12 % of OTA current at ff 125 C
       (``subris:review:dr16``).
   * - DR17
     - With the 20 um unit C1's LSB is 0.69 of a unit and C2's 2.30, so the
       banks cannot be built from whole units.
     - serious
     - One common unit, whole-unit LSBs inside the co-design, and the
       network solved again on them.
     - ``subris size`` puts both banks on a 9.53 um unit (C1 45 + 3, C2
       180 + 12 units) and solves R1 and R2 again with the switches'
       capacitance. ``tests/test_banks.py`` holds the whole units and Q
       within 1 % at codes 0, 7 and 15 (1.0075, 1.0051, 1.0065).
   * - DR18
     - A flat CMFB tail against a tracking first-stage tail moves the output
       common mode 117 mV at ff 125 C.
     - minor
     - The CMFB's tail on the pair's reference.
     - Closed as not needed with DR15: the pair's tail stays on the
       constant reference current with the CMFB's.
   * - DR19
     - A beta-multiplier has no flat branch for the output stages.
     - minor
     - A flat generator or a mirror, counted in the current table.
     - Not built yet (``subris:review:dr19``).
   * - DR20
     - The Cc switches' on-resistance does not follow R (0.86 to 2.35 kohm
       for a 10/0.5 um pair).
     - minor
     - Ron held small against Rz at ss -40 C and 3.0 V, or a slice of Rz in
       each branch, with the spread budgeted.
     - Closed as not needed with DR15: there is no Cc bank.
   * - DR21
     - The order of work laid out the op-amp before the unit, the fraction
       and the references that set its Cc and tail.
     - minor
     - The point on buildable banks and real bias comes first.
     - The order of the issues (``subris:review:dr21``).
   * - DR22
     - The first cells in an ideal network read 58.8 to 78.5 degrees
       differential and 38.8 to 48.8 common mode, where the full model read
       23.1 and 57 to 62. The model's ideal source behind Riso reads the
       differential loop 4 to 5 dB high from 5 to 80 MHz.
     - serious
     - The loop-gain bench on transistors first, and the model held to it
       within 3 degrees in both modes before its margins are used.
     - Partly. ``subris loopgain`` reads 54.6 to 76.7 degrees differential
       at 13 corners on both sides of the residual, and with the CMFB's
       degenerated and lag pairs 66.9 to 80.8 common mode (45.7 and 63.4
       or more with the extracted cells). The model with the op-amp's own
       small-signal circuit (``OpAmpCell``) agrees within 3 degrees in both
       modes at 20 of 26 rows (up to +4.5 at the 3.6 V rows at -40 C,
       ``tests/test_loopgain.py``, listed misses; ``subris:review:dr22``).

Seventh review: the lag pair and the smaller Cc
-----------------------------------------------

A fresh reviewer with only the specification, a description of the change
(the CMFB's lag pair, Cc from 19 to 17 units, the loop-gain bench's start
from vdd/2) and the two cells' netlists worked cases through the op-amp
closed around 10 kohm per side in its own ngspice runs: supply ac and steps,
supply ramps of 10 us to 1 ms, overloads, common-mode steps, 40 fixed-seed
mismatch samples at three corners, noise, and the differential margin
against load. It did not run the OTA, the network, the block's 13 corners or
the extracted cells. The description it reviewed had the lag's resistor at
1 Mohm and the lag pair's reference straight on the divider.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7.1
     - MC2L's gate sat on the divider unfiltered while MC1L saw the sense
       node through the low-pass, so supply ripple reached the output common
       mode at +11.5 to +16.4 dB from 300 kHz to 1 MHz where it should be
       -6 dB, and a 100 mV supply step moved it 347 to 470 mV.
     - serious
     - Half of the lag's resistor on each input and CL between the two
       gates, so both inputs see one low-pass. The CMFB's margin in the
       op-amp's characterisation then agrees with sizing within 0.8 degrees
       (6.2 to 9.0 under before), and the block's common-mode margin rose
       about 6 degrees.
     - ``tests/test_opamp.py``: supply ripple to the output common mode at
       or under 0 dB at 100 kHz, 300 kHz and 1 MHz at three corners (-6.0
       to -6.5 dB at 300 kHz, -2.6 to -4.7 dB at 1 MHz); the earlier cell
       read +13 to +16 dB in the same deck.
   * - R7.2
     - The lag pair steers about 10 uA into the diode, the degenerated pair
       about 5 uA, so once the lag's node is more than about 55 mV off the
       outputs sit at a rail until CL follows. Supply ramps faster than
       about 130 us put the outputs at the upper rail during start-up (they
       recover), and after a 150 uA overload for 20 us the output common
       mode took 5.0 us to come back within 10 mV (1 Mohm lag).
     - serious
     - Not fixed. A lag tail at most the fast pair's current shares the
       authority but costs the DC gain that the mismatch needs (a trial at
       10 uA with the filtered reference read the same recovery of 8 to
       14 us with 2 Mohm, one run of our own, not kept). The block's ramp
       and overload benches must read the recovery.
     - ``tests/test_opamp.py`` holds that the output common mode comes back
       and prints when: 8.0 to 13.8 us after the release with the 2 Mohm
       lag. ``subris:sizing:opamp`` names it.
   * - R7.3
     - The description's gain ratio was wrong: the lag pair moves the
       output common mode 8.3 times as much as the degenerated pair, not
       4.5, so the lag's zero sits near 300 to 350 kHz, 5 to 6 times under
       the crossing.
     - minor
     - The lag's resistor doubled to 2 Mohm, which halves the pole and the
       zero, and the reference filtered (R7.1).
     - The op-amp note and the loop-gain note.
   * - R7.4
     - The 35.8 mA state at ss -40 C and 3.0 V is a real second operating
       point of the stand-in block, and R7.2's rail excursions are the
       conditions that could reach it.
     - minor
     - The block's start-up bench from 10 us and 1 ms ramps and from an
       overload, at that corner.
     - ``subris:bench:startup:block_ramp``. Our own 10 us ramp of the
       stand-in at that corner settled at 1.068 mA (one run on the cell
       before this change, not kept).
   * - R7.5
     - With Cc at 17 units the differential margin of the op-amp closed
       around R1 at ff -40 C and 3.6 V falls 3 to 4 degrees, to 40.8 with
       10 pF per output, and 2 pF at each input with 10 pF loads leaves
       2.6 degrees.
     - minor
     - The block's bench has 2 pF of source and 2 pF of load capacitance,
       as the specification's bench does, and holds 54.6 degrees on the
       schematic and 45.7 extracted. A larger source capacitance is a case
       for the block's own bench.
     - The loop-gain note.
   * - R7.6
     - The common mode has an inner positive loop through R1, the inputs,
       the tail's output conductance and the first stage (about -96 at DC by
       a probe at ``cms``). Stable, with clean steps.
     - note
     - Known, and stated in the op-amp note. A longer or cascoded tail
       would remove it.
     - The op-amp note.

It found sound: the 20 uA common-mode step (1 % in 1.2 to 1.8 us at five
corners), the start-up from 10 us, 100 us and 1 ms ramps of the op-amp
alone (no latch), the mismatch (sigma 4.8 to 5.2 mV, worst 17.7 mV, none
outside 20 mV), and the lag resistor's noise (0.1 nV/rtHz at the output).

Sixth review: the degenerated CMFB
----------------------------------

A fresh reviewer with only the specification, the op-amp's part of the plan
and a description of the change worked cases through the changed op-amp in its
own ngspice runs: loop gain by double injection at 13 corners with and without
RG, 40 seeded mismatch samples at four corners, supply ramps, common-mode
current steps, noise and HD3. It used the plain process sections with the
network at its tt values, and did not run the extracted cells or the combined
R and C corners. It reproduced the common-mode margins (62.4 to 70.5 degrees
after, 41.6 to 46.1 before). Its differential margins (77 to 91 degrees) are
higher than the loop-gain bench's (58.2 to 79.6), which agrees with an
independent check of the earlier cell and with the macromodel hand check, and
the cause was not found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6.1
     - Output common mode under mismatch: with RG the sigma is 27.9 to
       33.9 mV and 17 or 18 of 40 samples per corner lie outside 20 mV of
       vdd/2 (worst +84.6 mV at ss -40 C and 3.0 V), against 5.3 to 6.4 mV
       and none before. A current error on MC1's side now reaches cms as
       delta (R + 2/gm) rather than delta 2/gm, about 5.3 times more.
     - serious
     - A lag: the degenerated pair at 10 uA for high frequencies and an
       undegenerated lag pair at 20 uA behind 2 Mohm of res_high_po and
       4.1 pF of MIM (the op-amp note), 10 uA more in all.
     - ``tests/test_opamp.py``: 40 fixed-seed samples at each of tt 27 C,
       ff 125 C and ss -40 C read a sigma of 5.8 to 6.2 mV, worst 17.5 mV,
       none outside 20 mV.
   * - R6.2
     - The common-mode DC loop gain fell 16 dB, so 37 uA of common-mode
       input current per input moves the output common mode by 20 mV (over
       200 uA before). The next release's single-ended inputs will carry
       such current.
     - minor
     - The fix of R6.1.
     - ``tests/test_opamp.py``: the 20 uA common-mode step settles within
       5 mV at every table corner.
   * - R6.3
     - The nominal output common-mode error grew from 0.9 to 5.0 mV (ss
       125 C, 3.0 V), inside 20 mV.
     - minor
     - The fix of R6.1.
     - The op-amp note: the extracted cell reads its output common mode
       within 1.5 mV of vdd/2 at every corner of the specification.
   * - R6.4
     - At ss -40 C and 3.0 V, 11 of 80 mismatch samples converged without
       a warning to a state of 280 to 292 mA, and at tt -40 C and 3.0 V a
       failed solve still printed a 36.6 mA point.
     - minor
     - Every loop-gain reading holds its supply current within 25 % of
       sizing's block current at the corner, besides failing on a transient
       op.
     - ``tests/test_block_bench.py`` (just inside and past both ends, a
       missing and a bogus current).
   * - R6.5
     - ``set rndseed`` in ``.spiceinit`` did not fix the mismatch draws
       (one deck gave three results), where ``setseed N`` before the deck is
       sourced did.
     - minor
     - To be held by the project's own mismatch benches when they are
       written; the project runs none yet.
     - ``subris:bench:offset``.
   * - R6.6
     - With the supply and the references ramped together over 1 us the
       supply current peaks at 28 to 80 mA (50 mA at tt), 15 mA over 20 us.
     - note
     - No row covers it. The supply ramp of the block must be part of the
       start-up bench.
     - ``subris:bench:startup:block_ramp``.

Fifth review: the op-amp
------------------------

A fresh reviewer with only the specification, the architecture's sections on
the circuit, its stability, the op-amp and the known hazards, the op-amp
note and the cell's netlist worked cases through the op-amp in its own
ngspice runs (its own corner sections with the R and C corners paired as the
project pairs them, loop gains by double injection, 40 fixed-seed mismatch
samples at tt 27 C). It did not run the block, the extracted cell or PSRR.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - The CMFB's loop, broken at Riso with R1 closed, has 33.7 to 36.4
       degrees at ff, and a 20 uA common-mode step with a 1 ns edge rings at
       about 20 MHz, 2.4 to 4 mV under its final value. The 76 kohm sense
       node with the gates on it puts a pole in the loop.
     - serious
     - Two MIM units (0.41 pF) across each sense resistor (CS_p, CS_n). The
       reviewer read 51.1 degrees at ff -40 C with 0.3 pF.
     - ``tests/test_opamp.py``: the step with a 1 ns edge swings back at most
       13 % of its peak against a bound of 23 %, where the cell without CS
       reads 12 to 34 %. ``subris check-op`` reads the CMFB's own margin at
       49.3 to 65.3 degrees.
   * - R5.2
     - The op-amp's model in the block has no common-mode part of its own, so
       the block's common-mode margins came from the co-design's assumed
       CMFB. The cell's input common mode reaches the outputs with a gain of
       +0.008 to +0.010 with its CMFB closed, of the sign that raises them.
     - serious
     - Sizing gives the full model the cell's CMFB (its scale on the main
       path and the pole at its control node) and the common-mode gain
       through the tail, and ``subris check-op`` holds both against the
       simulation.
     - The two-pole model read 55.1 to 70.4 degrees common mode with the
       cell, and the transistor loop-gain bench read 38.1 to 49.0, now 58.6
       to 73.7 with the CMFB pair degenerated (F10, the loop-gain note). A
       common-mode step of the block at ff 125 C and 3.6 V overshoots 11 %
       and settles after one soft swing, read once outside CI; the block's
       common-mode step at every corner is not run yet
       (``subris:bench:loopgain:cm_step``).
   * - R5.3
     - Without the start-up path, an operating point searched from the
       outputs and inputs at vss stays there at -40 and 27 C, held by the
       wrong-sign common-mode loop, so the note's claim that the op-amp leaves
       vss anyway was wrong and its test asserted the wrong thing.
     - minor
     - The start-up test searches the operating point from the latch, and
       the deliberate test bug that removes the path must make it fail.
     - ``tests/test_opamp.py``: the cell leaves the latch at five corners,
       and without the path it stays there.
   * - R5.4
     - A Monte Carlo run on the netlist reads the output offset 2.8 times
       too large (5.73 mV against 2.03 mV), because the kit scales mismatch
       by ``mult``, which the netlist leaves at 1 beside ``m``.
     - minor
     - Both netlist templates set ``mult`` equal to ``m`` on every
       transistor and MIM. LVS takes it, and the op-amp's characterisation
       reads the same figures to the last digit with it.
     - ``tests/test_netlist.py``. The offset bench itself is not written yet
       (``subris:bench:offset``).
   * - R5.5
     - The cell's 437 to 446 uA and 16.2 nV/rtHz are over the architecture's
       0.3 mA and 15 nV/rtHz for the op-amp.
     - minor
     - The co-design's budget replaces the architecture's, and the op-amp
       note now says why (the output stages' drive into the C2 coupling, and
       the noise left after the rest of the block).
     - The op-amp note.

Found while sizing the OTA with the network
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F7
     - The fit's band stopped at 100 MHz with orders up to 300 MHz. A zero
       pair near 300 MHz just outside the orders made it read the ss corners'
       zero ratio as 15 to 19 where the roots give 10.0, and inside them a
       1e-4 ripple moved the reading by 3 %.
     - serious
     - The band runs to 1 GHz with orders to 10 GHz, and the co-design takes
       the greater of the fit's and the roots' least gm R1.
     - ``tests/test_full_model.py`` (the fit reads the model's roots within
       1 %, and the transistors within 0.1 %).
   * - F8
     - With the whole replica loop at L = 0.5 um, the mirror's drain near
       vdd moved the OTA's gm by +11 % and -9 % from 3.0 to 3.6 V, and
       ``ota_gm_r1`` read 99.7 at ff -40 C and 3.6 V.
     - serious
     - The replica's NMOS diode and mirror are 2 um long, and sizing computes
       the replica's ratio from the tables. gm moves 0.1 %.
     - ``signoff run``: ``ota_gm_r1`` 111.97 to 112.21 over the thirteen
       corners. ``subris check-op`` holds the replica ratio within 0.02 %.
   * - F9
     - With 12 rows the MIM bank's in_n exit ran down within 45 nm of the
       via stack that joins gp_n to its spine, shorting gp_n to in_n. DRC was
       clean and LVS caught it.
     - serious
     - The bank's row count passes over any count that puts an exit within
       2 um of another net's spine.
     - ``tests/test_layout.py`` and LVS in ``signoff run``.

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
     - The OTA is sized with the network (the design-point note): at
       L = 0.5 um and 600 um per device N carries 1.45 to 1.50 pF and the
       level shift loses 3 to 4 %. Both halves still need 1.233 mA at ff
       125 C against the 1.10 mA share.
     - ``tests/test_sizing.py`` (listed miss),
       ``subris:sizing:ota:current_budget``.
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

Found while building the loop-gain bench
----------------------------------------

Both are described in the loop-gain note.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F10
     - The cells in the network, loop broken at Riso on transistors: the
       common-mode margin is 38.1 to 49.0 degrees, under 45 at 20 of 26
       rows, with the loop crossing at 5.3 to 8.5 MHz where the network's
       common-mode phase has fallen to about -140 degrees.
     - serious
     - The CMFB pair's tail split under its two sources with about 50 kohm
       of res_high_po (RG_a, RG_b) between them, which cuts the CMFB's gain
       about five times and moves the crossing to 1.7 to 2.6 MHz. It costs
       common-mode loop gain: after a 20 uA common-mode step the op-amp
       closed around R1 now settles 9.3 to 11.8 mV off, over its test's
       5 mV bound.
     - ``subris loopgain`` (58.6 to 73.7 degrees, 55.5 extracted), sign-off
       (DRC, LVS and extraction of the changed cell),
       ``tests/test_loopgain.py`` and ``tests/test_opamp.py`` (the step, a
       listed miss).
   * - F11
     - ngspice solves the operating point again for every ac analysis. In
       one process, after ``op`` had converged, a later solve failed gmin
       and source stepping and fell to a transient op, which stopped in a
       state of 31 or 58 mA, and the bench read a wrong loop there.
     - serious
     - One process per injection, 1000 Newton steps for the direct solve,
       the four supply currents held equal within 1e-4, and a run that
       shows failed source stepping or a transient op fails.
     - ``tests/test_loopgain.py`` (logs of each kind, runs on different
       operating points in both orders).

Found on the shipped banks
--------------------------

It is described in the loop-gain note.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F12
     - The shipped banks, extracted with their transmission gates, in place
       of the stand-in's ideal switches: the differential margin falls under
       45 degrees at the -40 C corners.
     - serious
     - None in this round, and the row stays listed as unmet.
     - ``filtering_tia:spec:phase_margin_dm``.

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
     - The co-design sized the OTA for less capacitance at N and damps the
       loop with RP between the P nodes, Rd of 200 ohm and a compensation
       zero on the op-amp's p2.
     - The damping map (``subris damping-map``) on the first cell, and
       ``tests/test_codesign.py`` on the present one.

