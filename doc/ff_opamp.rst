Feed-forward op-amp
===================

The feed-forward op-amp (cell ``ff_opamp``) sets the filtering TIA's
transimpedance through R1. It is a fully differential two-stage Miller
op-amp with an NMOS input pair, class-A common-source second stages and a
continuous-time CMFB, sized by ``subris size`` for the targets that the
co-design writes into ``build/design.json`` (section ``opamp``).

Circuit
-------

The input pair M1_p and M1_n sits on the tail MT and carries its current into
the PMOS loads M3_p and M3_n. Each second stage is a PMOS M5 driven from the
first-stage drain of the other side, with an NMOS sink M6, so ``out_p`` falls
when ``in_p`` rises. Cc with its nulling resistor Rz runs from each output
stage's drain ``o`` back to the gate of its M5, and Riso joins ``o`` to the
pin. R1, the C2 coupling and the CMFB's sense resistors all connect on the pin
side of Riso (second review, R2.2), so a probe at Riso breaks every loop that
passes the pin.

The CMFB senses both pins through RS_p and RS_n, compares their midpoint
``cms`` with ``cmr`` (vdd/2 from the divider RV_t and RV_b) in the pair MC1 and
MC2, and drives the gates of the first-stage loads from the diode MC3. When the
outputs sit high the loads carry more current, the first-stage drains rise and
the second stages pull the outputs down. The loads are therefore set by the
output common mode and the first stage needs no CMFB of its own. CS_p and
CS_n (two MIM units each) bridge the sense resistors, because the pole that
the 76 kohm sense node made with the gates on it left the common-mode loop
34 degrees at ff -40 C (fifth review, R5.1).

The CMFB has two pairs into the same diodes MC3 and MC4. The fast pair, MC1
and MC2, is degenerated. Its tail is split in two, MCT_a under MC1 and MCT_b
under MC2, and RG_a and RG_b (25 um of 0.35 um res_high_po each, about 52
kohm in all) join the two sources. No DC current flows in them when the pins
sit at vdd/2, so they cost no headroom, and the pair's transconductance falls
to gm / (1 + (gm + gmbs) R / 2), about a third, because each source follows
its gate and the body effect adds to the degeneration. This pair sets the
CMFB's gain above a few hundred kHz, and it keeps the block's common-mode
loop crossing near 1 to 2 MHz, where the network's common-mode phase still
leaves room (the loop-gain note). With the first, undegenerated CMFB the
transistor bench read the common-mode margin at 38.1 to 49.0 degrees.

The lag pair, MC1L and MC2L on their own tail MCTL, is not degenerated and
takes two thirds of the CMFB's 30 uA. It compares ``cms`` with ``cmr``
through one low-pass: RL_a (20 segments of 50 um of 0.35 um res_high_po)
from ``cms`` to MC1L's gate, RL_b (the same) from ``cmr`` to MC2L's gate,
and CL (20 units, 4.1 pF) between the two gates, a pole near 19 kHz at tt.
The reference side must be filtered as well. With MC2L straight on the
divider, supply ripple reached the lag pair unfiltered while the sense side
was held back, and the output common mode rose 12 to 16 dB over vdd from
300 kHz to 1 MHz where it should fall 6 dB (seventh review). The divider's
254 kohm also let the loop move ``cmr`` through MC2L's gate, which cost the
block's common-mode margin about 6 degrees. At DC it adds about eight
times the fast pair's gm, which gives the CMFB its gain against mismatch
back, and it has dropped out long before the common-mode crossing. With the
fast pair alone the output common mode under mismatch had a sigma of 31.4 mV
over 40 fixed-seed samples at tt 27 C, 18 of them outside 20 mV (sixth
review, R6.1), and a 20 uA common-mode step settled 9.3 to 11.8 mV off. With
the lag pair the sigma is 5.8 to 6.2 mV at tt 27 C, ff 125 C and ss -40 C
(worst 17.5 mV, none outside 20 mV) and the step settles within 5 mV at every
table corner, and supply ripple reaches the output common mode at -6.0 to
-6.5 dB at 100 and 300 kHz and -2.6 to -4.7 dB at 1 MHz (``tests/test_opamp.py``).
The lag's resistor was first 1 Mohm with the reference unfiltered, which left
the extracted block's common-mode margin at 40.4 degrees. The lag pair and
its low-pass cost 10 uA and the growth of the cell from 55,539 to 79,474 um2
(``signoff run``), most of it the bank's 20 more units and the cell's taller
columns.

The lag has a price in large signals. Through an overload the lag pair keeps
its filtered error, and because it steers more current than the degenerated
pair, the outputs stay near a rail until CL has followed. After 150 uA of
opposite input currents for 20 us the output common mode comes back within
10 mV of vdd/2 8.0 to 13.8 us after the release (tt 27 C, ff -40 C, ss 125 C,
``tests/test_opamp.py``). A lag pair on at most the fast pair's current would
share the authority, at the cost of the DC gain that the mismatch needs, and
has not been tried on the block.

The common mode also has a loop of the wrong sign. With R1 closed, the inputs
follow the outputs, the tail follows the inputs, and the tail's output
conductance turns that into first-stage current in the sense that raises the
outputs again (a loop gain of about +20 to +40). Only the CMFB holds the
output common mode against it.

The bias comes into ``iref`` as one current, which the diode MB turns into the
gate voltage of MT, M6 and the CMFB's tails MCT_a, MCT_b and MCTL. The bias cell sources it, so
it flows into the pin (the feedback OTA's ``iref`` is the other way round).

The start-up path (R2.1) is MSD, MSL and the followers MSX_p and MSX_n. While
the sensed common mode is below the threshold of MSD, the long PMOS MSL pulls
``su`` up and the followers lift both inputs until the pair conducts. In
normal operation ``su`` sits near vss and the followers are off by about
1.6 V. Without the path the cell has a second operating point with its
outputs and inputs at vss: the pair is off, the CMFB holds the loads off, and
the wrong-sign loop keeps it there.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in_p, in_n
     - input
     - node X of each half; ``out_p`` falls when ``in_p`` rises
   * - out_p, out_n
     - output
     - the block's outputs, on the pin side of Riso
   * - iref
     - bias
     - reference current into the pin, 5 uA
   * - vdd, vss
     - supply
     - 3.3 V nominal; vss is the substrate

Sizing
------

``subris.sizing.opamp`` sizes the cell from the gm/ID tables, the 800 kHz
noise tables and one ngspice run per corner for the resistors, the Cc unit
and the pull-up current. The target's ``[opamp_cell]`` section holds the
choices that sizing does not search (lengths, finger width, reference
current, tail current, the sense capacitors and the resistors). The steps
are:

1. Mirror ratios follow the currents: the tail 120 uA, each sink the
   co-design's output-stage current (140 uA after rounding to whole fingers),
   the CMFB's tail 30 uA, two thirds of it under the lag pair. The loads
   mirror MC3 by the tail over the CMFB's whole tail.
2. M5 takes the fewest fingers whose gm/ID at ff 125 C reaches the
   co-design's output gm/ID (8).
3. The pair takes the fewest fingers whose differential noise, pair and loads
   together, fits 90 % of the noise share at ff 125 C. The loads' noise is
   referred to the input by gm3 over gm1.
4. Cc takes the whole number of 10 um MIM units that puts the GBW at its
   target, raised by the loop-gain allowance of 0.8 dB, at the corner where
   it is least (``gbw_at = "least"``). The allowance is what the extracted
   block read under the cell model in the loop gain at 800 kHz at ss 125 C
   and 3.0 V (24.5 against 25.27 dB, the loop-gain note's earlier run), where
   the block had missed its 25 dB.
5. Rz puts the compensation zero on p2 at tt 27 C.

Each corner's operating point comes from the tables with both stages at the
common mode. The mirrors copy the reference diode's VGS at their own drain
voltage, which puts their currents about 2 % over the ratios. The CMFB's loop
is the main path scaled by gm3 gm_c / (2 gm_c3 gm1), with one more pole where
MC3 drives the loads' gates and the lag pair's gm added through its low-pass, and the input common mode reaches the outputs
through the tail's output conductance over twice gm1.

Every transistor that sizing predicts uses 10 um fingers, the width of the
tables, because the kit's models are binned in W as well as L. With 5 um
fingers the simulated GBW fell 8 to 12 % under sizing, where it now falls 4
to 6 %. Riso takes the least length of 0.51 um: the kit's generator draws a
0.5 um res_high_po with a 0.34 um body, which Magic's rules refuse.

The sized cell (``make size``):

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Kind
     - Size
   * - M1_p, M1_n
     - nfet_g5v0d10v5
     - 6 fingers of 10/1 um
   * - M3_p, M3_n
     - pfet_g5v0d10v5
     - 12 fingers of 10/1 um
   * - M5_p, M5_n
     - pfet_g5v0d10v5
     - 6 fingers of 10/0.5 um
   * - M6_p, M6_n
     - nfet_g5v0d10v5
     - 28 fingers of 10/1 um
   * - MT, MB
     - nfet_g5v0d10v5
     - 24 and 1 fingers of 10/1 um
   * - MCT_a, MCT_b and MCTL
     - nfet_g5v0d10v5
     - 1, 1 and 4 fingers of 10/1 um
   * - MC1, MC2 and MC1L, MC2L
     - nfet_g5v0d10v5
     - 1 and 4 fingers of 10/1 um each
   * - MC3, MC4
     - pfet_g5v0d10v5
     - 3 fingers of 10/1 um each
   * - MSD, MSL, MSX
     - nfet, pfet, nfet_g5v0d10v5
     - 1/1, 0.42/20 and 5/0.5 um
   * - CC_p, CC_n
     - cap_mim_m3_1
     - 17 units of 10 by 10 um, 3.5 pF
   * - CS_p, CS_n
     - cap_mim_m3_1
     - 2 units of 10 by 10 um, 0.41 pF
   * - CL
     - cap_mim_m3_1
     - 20 units of 10 by 10 um, 4.1 pF
   * - RZ_p, RZ_n
     - res_high_po_1p41
     - one segment of 4.77 um
   * - RISO_p, RISO_n
     - res_high_po_5p73
     - one segment of 0.51 um, 102 ohm
   * - RS_p, RS_n and RV_t, RV_b
     - res_high_po_0p35
     - 3 and 10 segments of 50 um, 152 and 507 kohm
   * - RG_a, RG_b
     - res_high_po_0p35
     - one segment of 25 um each
   * - RL_a, RL_b
     - res_high_po_0p35
     - 20 segments of 50 um each, about 2 Mohm in all

Figures per corner
------------------

Sizing's prediction at 3.3 V (``make size``), with the unity-gain frequency
and margin of the two-pole model with its zero and third pole, the
differential input noise at 800 kHz, and the CMFB's own loop:

.. list-table::
   :header-rows: 1

   * - Corner
     - A0 (dB)
     - GBW (MHz)
     - p2 (MHz)
     - zero (MHz)
     - PM (deg)
     - noise (nV/rtHz)
     - current (uA)
     - CMFB UGF (MHz)
     - CMFB PM (deg)
   * - tt 27 C
     - 70.2
     - 37.0
     - 67.4
     - 72.8
     - 86.0
     - 13.41
     - 447
     - 1.99
     - 83.4
   * - ss 125 C
     - 67.9
     - 25.2
     - 56.2
     - 53.9
     - 89.1
     - 16.24
     - 448
     - 1.46
     - 84.2
   * - ff 125 C
     - 65.9
     - 33.5
     - 60.2
     - 131.2
     - 74.4
     - 16.18
     - 452
     - 2.22
     - 82.4
   * - ff -40 C
     - 71.6
     - 53.3
     - 79.4
     - 101.2
     - 81.4
     - 11.46
     - 448
     - 2.72
     - 82.5

Against its targets the cell holds a DC gain of at least 65.9 dB (60 dB),
16.18 nV/rtHz at ff 125 C against its 20.3 nV/rtHz share (the pair 10.4 and
the loads 4.8 nV/rtHz per device), and at most 452 uA against the
co-design's 458 uA estimate. The GBW runs from 25.2 MHz at ss 125 C to
53.3 MHz at ff -40 C, and the zero from 0.6 times p2 (ss -40 C) to 2.2 times
(ff 125 C). With the lag pair the CMFB's own loop crosses at 1.5 to 2.7 MHz,
where the main path's dominant pole sets its slope. The pair's input capacitance is 0.15 pF, far under the 3 pF that
the co-design assumed at X.

These are the co-design's budgets, not the op-amp section of the
architecture, which asked for at most 0.3 mA and 15 nV/rtHz. The co-design
replaced both: its output stages must carry their peak drive into the C2
coupling (DR13), and the noise share is what the block's 4 pA/rtHz leaves
after R1, R2, Rd and the OTA at ff 125 C (the design-point note).

Characterisation
----------------

``subris check-op`` runs the op-amp open loop (inputs at vdd/2, the
co-design's load capacitance at each pin) at the nine table corners, and a
second time on a copy whose CMFB inputs are a port of their own, for the
CMFB's loop gain and the gain from the input common mode. It holds each
figure against sizing. The tolerances are 3 dB of DC gain, 30 % of GBW,
10 degrees of either margin, 25 % of noise, 10 % of current and 40 % of the
CMFB's unity-gain frequency and of the common-mode gain. The second pole sits
under its zero, so the two are held through the margin: p2 halved under the
same zero takes 16 degrees at 22 MHz. Every figure holds at every corner. The
simulation (``subris check-op``) reads the DC gain within 0.04 dB of sizing,
the GBW 4.1 to 6.3 % under, the margin 0.5 to 2.3 degrees under, the noise
within 0.4 %, the current within 0.01 %, the CMFB's unity-gain frequency 6.3
to 10.3 % under and its margin 0.4 to 0.8 degrees over, and the common-mode
gain 19 to 30 % over. With the lag pair's reference still on the divider the
CMFB's margin read 6.2 to 9.0 degrees under sizing, because the loop moved
``cmr`` through the divider's 254 kohm, and sizing takes ``cmr`` as quiet.
The sense node's own pole and zero, which CS places within 6 % of each other
near 2.5 MHz, are not in the model.

Sign-off runs ``benches/opamp_open_loop.py`` on the extracted cell at every
corner of the specification and holds its DC gain at 60 dB or more
(``opamp_dc_gain``). Its other figures are printed and not judged. In the
run of ``signoff run signoff/filtering_tia.toml`` the extracted cell reads
65.3 to 74.0 dB of DC gain, 22.3 MHz of GBW at ss 125 C and 3.0 V up to
45.1 MHz at ff -40 C and 3.6 V, 16.3 nV/rtHz at the hot corners and at most
456 uA (ff 125 C, 3.6 V), with its output common mode within 1.5 mV of vdd/2
(5.2 mV with the degenerated pair alone). The cell is 79,474 um2 by
sign-off's area figure (55,539 with the degenerated pair alone, 47,983 with
the first CMFB), and clean in DRC, LVS and extraction.

Layout
------

``subris.layout.ff_opamp`` writes the cell as Magic Tcl. The six matched
pairs (sinks, lag pair, CMFB pair, input pair, loads, second stages) stand in the
middle column, each common-centroid in its own tap ring with dummy columns at
both row ends and the p side's wires leaving on the left. The input pair's
sources are on ``tail``, inside one continuous substrate ring. The CMFB pair
keeps its common-centroid array with each device's source on its own net,
leaving on its own side. The bias and start-up arrays and the resistor chains
(RG_a, RG_b, RL_a and RL_b among them), each in its own ring, fill the side
columns, and CC, CS and CL form one MIM bank with dummy units on top. The
bank's ten plate runs take their levels by a search that stops at the first
order in which no two runs clash, because the permutations of ten runs would
take hours. Every port is labelled in
the top cell, and ``o_p`` and ``o_n`` carry plain labels on Riso's wires next
to ``out_p`` and ``out_n``. The manifest lists all 20 rings, and the rule
script passes them. The fault "input-pair guard ring
removed" is a patch to the ring writer, and sign-off's faults check shows the
rule script failing on ``input_pair`` alone with it.

In the block
------------

Sizing puts the cell into the co-design's full model with the chosen network
and OTA at its operating gm R1 of 113.99. The margins and the loop gain take
the cell as its own small-signal circuit (``OpAmpCell``, the loop-gain note),
read by the loop-gain bench's probe. The zero ratio takes its two-pole model
(GBW, DC gain, p2, zero, p3, Riso, the pair's capacitance, the CMFB's scale
and pole and the common-mode gain), as the co-design does. ``subris size``
prints the table below for all nine corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop gain at 800 kHz (dB)
     - PM dm (deg)
     - PM cm (deg)
     - least gm R1
   * - tt 27 C
     - 29.36
     - 63.4
     - 72.5
     - 112.61
   * - ss 125 C
     - 26.03
     - 75.3
     - 76.0
     - 110.45
   * - ff 125 C
     - 28.07
     - 60.9
     - 68.1
     - 111.95
   * - ff -40 C
     - 32.43
     - 51.6
     - 68.4
     - 113.22

These figures are on the network on whole units of the banks' MIM unit with
the switches' capacitance (the banks note). The zero ratio holds, because the
least gm R1 with this op-amp is 113.33 (tt -40 C), under the operating
113.99, and every closed-loop pole stays in the left half plane. The model's
margins agree with the transistor bench within 3 degrees in both modes except
at the 3.6 V rows at -40 C (up to 4.5 degrees high). On transistors the
stand-in with ideal switches holds 59.3 degrees or more differential and
64.7 or more common mode, and its loop gain at 800 kHz is 25.7 dB or more
(50.3, 61.2 and 25.3 dB with the extracted cells, the loop-gain note). With
the shipped banks' transmission gates and extracted parasitics in place of
those switches, the differential margin falls under 45 degrees at the -40 C
corners (the loop-gain note).

Before the loop-gain bench existed, sizing read the block with the cell's
two-pole model behind an ideal source at Riso. That model put the
differential margin at 23.3 degrees at ff -40 C, at the fast end of the GBW's
spread (the fourth review's case R4.1), and asked for the GBW within about
21 to 22.2 MHz, which a constant reference current cannot hold (a factor of
2.1 from ss 125 C to ff -40 C). The bench showed that margin to be the
model's. The settings below were tried against that model, by changing the
target file and rerunning ``make size``, and their margins are the two-pole
model's.

Other settings were tried by changing the target file and rerunning
``make size``:

.. list-table::
   :header-rows: 1

   * - Setting
     - worst PM dm (deg)
     - least loop gain at 800 kHz (dB)
   * - Cc for 22 MHz at tt 27 C (``gbw_at = "tt_27c"``)
     - 36.6
     - 23.0
   * - zero at 0.5 times p2 (``zero_over_p2``)
     - 6.6
     - 26.4
   * - zero at 0.7 times p2
     - 19.1
     - 26.4
   * - zero at 1.5 times p2
     - 18.1
     - 26.4
   * - M5 for an output gm/ID of 10 (``[opamp] output_gm_id``)
     - 20.9
     - 26.4
   * - M5 for an output gm/ID of 12
     - 16.9
     - 26.4

A bias that holds gm constant tracks 1/(R Cc), whose corner spread is nearly
as wide. The GBW would track the network if Cc were a bank on the same trim
code and the pair's gm followed 1/R, because the trimmed network's poles are
then fixed in frequency. That changes the architecture and is left for its
own review.

The same cell also closes the plain first-order TIA (R1 in parallel with C1,
from ``targets/first_order.toml``). With ideal R1 and C1 around it,
``tests/test_crosscheck.py`` reads the -3 dB frequency within 1 % of the
closed form and the transimpedance at 800 kHz within 0.01 dB, at tt 27 C,
ss 125 C and ff -40 C.

Start-up and common mode
------------------------

``tests/test_opamp.py`` closes the op-amp around R1 with no input and ramps
vdd from 0 V in 10 us and in 1 ms, at tt 27 C, ss and ff at -40 and 125 C.
A third case holds both outputs at vss through a switch until 30 us and then
lets them go, and a fourth searches the operating point from the latch
(outputs and inputs at vss, first-stage drains at vdd) with the supply up. In
all 20 runs the output common mode settles within 1 mV of vdd/2 and the
differential output at 0 V.

The deliberate test bug ``tests/faults/opamp_startup_removed.patch`` removes
the start-up path, and the same search from the latch then stays there at
tt 27 C or ss -40 C, which the test requires. A supply ramp alone does not
find the latch, because the first-stage drains start low and turn the second
stages on.

A common-mode step of 20 uA with a 1 ns edge into both inputs, with the
op-amp closed around R1, moves the inputs by 174 mV. The output common mode
settles within the test's 5 mV of where it started at all nine corners (with
the degenerated pair alone it settled 9.3 to 11.8 mV off). The figures of
the first CMFB were a peak of 7.5 to 12.4 mV and a settling within 2 mV.
The swing back under the final value stays under the test's 23 % of the
peak, the ringing of a loop with
45 degrees. Without CS it swings back 12 to 34 %, over the bound at tt 125 C
and at ff at every temperature (review case R5.1). The
block's own common-mode step, with C2 and the OTA, is not run yet.

Known limits
------------

- The kit's pfet_g5v0d10v5 reads drain noise under 2qI in weak and moderate
  inversion, so the loads' noise share (4.8 nV/rtHz at ff 125 C) may be
  optimistic by up to a factor of 1.4.
- The kit scales each device's mismatch by its own ``mult`` parameter, not
  by ``m``, so the netlist sets both. Without it a Monte Carlo run read the
  output offset 2.8 times too large (fifth review, R5.4). No offset bench has
  run on the cell yet.
- The op-amp's figures come from a constant reference current. The bias cell
  is not built yet.
