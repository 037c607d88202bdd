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
output common mode and the first stage needs no CMFB of its own.

The bias comes into ``iref`` as one current, which the diode MB turns into the
gate voltage of MT, M6 and the CMFB's tail MCT. The bias cell sources it, so
it flows into the pin (the feedback OTA's ``iref`` is the other way round).

The start-up path (R2.1) is MSD, MSL and the followers MSX_p and MSX_n. While
the sensed common mode is below the threshold of MSD, the long PMOS MSL pulls
``su`` up and the followers lift both inputs until the pair conducts. In
normal operation ``su`` sits near vss and the followers are off by about
1.6 V.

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
current, tail current and the resistors). The steps are:

1. Mirror ratios follow the currents: the tail 120 uA, each sink the
   co-design's output-stage current (140 uA after rounding to whole fingers),
   the CMFB's tail 20 uA. The loads mirror MC3 by the tail over the CMFB's
   tail.
2. M5 takes the fewest fingers whose gm/ID at ff 125 C reaches the
   co-design's output gm/ID (8).
3. The pair takes the fewest fingers whose differential noise, pair and loads
   together, fits 90 % of the noise share at ff 125 C. The loads' noise is
   referred to the input by gm3 over gm1.
4. Cc takes the whole number of 10 um MIM units that puts the GBW at its
   target at the corner where it is least (``gbw_at = "least"``), so every
   corner has at least 22 MHz.
5. Rz puts the compensation zero on p2 at tt 27 C.

Each corner's operating point comes from the tables with both stages at the
common mode. The mirrors copy the reference diode's VGS at their own drain
voltage, which puts their currents about 2 % over the ratios.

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
   * - MT, MCT, MB
     - nfet_g5v0d10v5
     - 24, 4 and 1 fingers of 10/1 um
   * - MC1, MC2 and MC3, MC4
     - nfet and pfet_g5v0d10v5
     - 2 fingers of 10/1 um each
   * - MSD, MSL, MSX
     - nfet, pfet, nfet_g5v0d10v5
     - 1/1, 0.42/20 and 5/0.5 um
   * - CC_p, CC_n
     - cap_mim_m3_1
     - 19 units of 10 by 10 um, 3.9 pF
   * - RZ_p, RZ_n
     - res_high_po_1p41
     - one segment of 4.14 um, 1.23 kohm
   * - RISO_p, RISO_n
     - res_high_po_5p73
     - one segment of 0.51 um, 102 ohm
   * - RS_p, RS_n and RV_t, RV_b
     - res_high_po_0p35
     - 3 and 10 segments of 50 um, 152 and 507 kohm

Every transistor that sizing predicts uses 10 um fingers, the width of the
tables, because the kit's models are binned in W as well as L. With 5 um
fingers the simulated GBW fell 8 to 12 % under sizing, where it now falls 4
to 5 %. Riso takes the least length of 0.51 um: the kit's generator draws a
0.5 um res_high_po with a 0.34 um body, which Magic's rules refuse.

Figures per corner
------------------

Sizing's prediction at 3.3 V (``make size``), with the unity-gain frequency
and margin of the two-pole model with its zero and third pole, and the
differential input noise at 800 kHz:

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
   * - tt 27 C
     - 70.2
     - 33.1
     - 78.4
     - 84.8
     - 86.6
     - 13.41
     - 437
   * - ss 125 C
     - 67.9
     - 22.5
     - 66.5
     - 63.0
     - 89.5
     - 16.24
     - 438
   * - ff 125 C
     - 65.9
     - 29.9
     - 68.7
     - 176.2
     - 75.4
     - 16.18
     - 442
   * - ff -40 C
     - 71.6
     - 47.6
     - 90.7
     - 118.5
     - 82.2
     - 11.46
     - 438

Against its targets the cell holds a DC gain of at least 65.9 dB (60 dB),
16.18 nV/rtHz at ff 125 C against its 20.3 nV/rtHz share (the pair 10.4 and
the loads 4.8 nV/rtHz per device), and at most 442 uA against the
co-design's 448 uA estimate. The GBW runs from 22.5 MHz at ss 125 C to
47.6 MHz at ff -40 C, and the zero from 0.6 times p2 (ss -40 C) to 2.6 times
(ff 125 C). The pair's input capacitance is 0.15 pF, far under the 3 pF that
the co-design assumed at X.

Characterisation
----------------

``subris check-op`` runs the op-amp open loop (inputs at vdd/2, the
co-design's load capacitance at each pin) at the nine table corners and holds
each figure against sizing. The tolerances are 3 dB of DC gain, 30 % of GBW,
10 degrees of margin, 25 % of noise and 10 % of current. The second pole sits
under its zero, so the two are held through the margin: p2 halved under the
same zero takes 16 degrees at 22 MHz. Every figure holds at every corner.
The simulation reads the DC gain within 0.04 dB of sizing, the GBW 4.0 to
5.4 % under, the margin 0.4 to 2.1 degrees under, the noise within 0.4 % and
the current within 0.01 %.

Sign-off runs ``benches/opamp_open_loop.py`` on the extracted cell at every
corner of the specification and holds its DC gain at 60 dB or more
(``opamp_dc_gain``). Its other figures are printed and not judged. In the
run of ``make check`` the extracted cell reads 65.3 to 74.0 dB of DC gain,
20.0 MHz of GBW at ss 125 C and 3.0 V up to 41.2 MHz at ff -40 C and 3.6 V,
16.3 nV/rtHz at the hot corners and at most 446 uA (ff 125 C, 3.6 V), with
its output common mode within 1 mV of vdd/2. The cell is 44,153 um2 by
sign-off's area figure, and clean in DRC, LVS and extraction.

Layout
------

``subris.layout.ff_opamp`` writes the cell as Magic Tcl. The five matched
pairs (sinks, CMFB pair, input pair, loads, second stages) stand in the
middle column, each common-centroid in its own tap ring with dummy columns at
both row ends and the p side's wires leaving on the left. The input pair's
sources are on ``tail``, inside one continuous substrate ring. The bias and
start-up arrays and the resistor chains, each in its own ring, fill the side
columns, and Cc_p and Cc_n form one MIM bank with dummy units on top. Every
port is labelled in the top cell, and ``o_p`` and ``o_n`` carry plain labels
on Riso's wires next to ``out_p`` and ``out_n``. The manifest lists all 18
rings, and the rule script passes them. The fault "input-pair guard ring
removed" is a patch to the ring writer, and sign-off's faults check shows the
rule script failing on ``input_pair`` alone with it.

In the block
------------

Sizing puts the cell's per-corner model (GBW, DC gain, p2, zero, p3, Riso and
the pair's capacitance) into the co-design's full model with the chosen
network and OTA at its operating gm R1 of 112.59.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop gain at 800 kHz (dB)
     - PM dm (deg)
     - PM cm (deg)
     - least gm R1
   * - tt 27 C
     - 29.79
     - 36.2
     - 47.5
     - 109.86
   * - ss 125 C
     - 26.41
     - 51.5
     - 56.9
     - 107.59
   * - ff 125 C
     - 28.96
     - 29.0
     - 53.6
     - 109.07
   * - ff -40 C
     - 32.99
     - 22.6
     - 32.5
     - 110.84

The loop gain at 800 kHz holds 25 dB at every corner (26.41 dB at ss 125 C,
and 26.01 dB with each corner's GBW scaled to the simulated one). The zero
ratio holds, because the least gm R1 with this op-amp is 110.87 (tt -40 C),
under the operating 112.59. Every closed-loop pole stays in the left half
plane. The margins do not hold 45 degrees. The differential margin is 22.6
degrees at ff -40 C and the common-mode margin 32.5 degrees, both at the fast
end of the GBW's spread. This is the fourth review's case R4.1 with the real
op-amp. The point needs the GBW within about 21 to 22.2 MHz, and a constant
reference current moves it by a factor of 2.1 from ss 125 C to ff -40 C,
mostly with the pair's gm/ID over temperature.

Other settings were tried by changing the target file and rerunning
``make size``. With Cc set for 22 MHz at tt 27 C (``gbw_at = "tt_27c"``) the
worst differential margin rises to 35.9 degrees, but the loop gain falls to
23.0 dB at ss 125 C. Moving the zero to 0.5, 0.7 or 1.5 times p2 at tt 27 C
(``zero_over_p2``) gives worst differential margins of 9.8, 21.7 and 16.9
degrees, so the zero stays on p2. A wider M5, sized for an output gm/ID of
10 or 12 at ff 125 C (``[opamp] output_gm_id``), moves p2 and the zero up
together and lowers the worst differential margin to 20.3 and 16.4 degrees.
A bias that holds gm constant tracks
1/(R Cc), whose corner spread is nearly as wide. The GBW would track the
network if Cc were a bank on the same trim code and the pair's gm followed
1/R, because the trimmed network's poles are then fixed in frequency. That
changes the architecture and is left for its own review.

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
lets them go. In all 15 runs the output common mode settles within 4 mV of
vdd/2 and the differential output at 0 V.

The deliberate test bug ``tests/faults/opamp_startup_removed.patch`` removes
the start-up path. The op-amp still leaves vss in every case, which the
second review's case R2.1 did not expect. While the outputs are held low the
CMFB sees a low common mode and turns the first-stage loads off (``cmc``
within 0.7 V of vdd), so the pair's leakage holds the second-stage gates low
and the output devices on. The latch needs loads that stay on, and this CMFB
never leaves them on with the outputs at vss. The test asserts that reading,
and the start-up path stays in the cell for a reference that comes up before
the CMFB does.

A common-mode step of 20 uA into both inputs, with the op-amp closed around
R1, moves the inputs by 174 mV while the output common mode peaks at 10 to
15 mV and settles within 2 mV, with no undershoot, at all nine corners. The
block's own common-mode step, with C2 and the OTA, is not run yet.

Known limits
------------

- The kit's pfet_g5v0d10v5 reads drain noise under 2qI in weak and moderate
  inversion, so the loads' noise share (4.8 nV/rtHz at ff 125 C) may be
  optimistic by up to a factor of 1.4.
- The op-amp's figures come from a constant reference current. The bias cell
  is not built yet.
