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
     - 10 fingers of 5/1 um
   * - M3_p, M3_n
     - pfet_g5v0d10v5
     - 12 fingers of 5/1 um
   * - M5_p, M5_n
     - pfet_g5v0d10v5
     - 12 fingers of 5/0.5 um
   * - M6_p, M6_n
     - nfet_g5v0d10v5
     - 28 fingers of 5/1 um
   * - MT, MCT, MB
     - nfet_g5v0d10v5
     - 24, 4 and 1 fingers of 5/1 um
   * - MC1, MC2 and MC3, MC4
     - nfet and pfet_g5v0d10v5
     - 2 fingers of 5/1 um each
   * - MSD, MSL, MSX
     - nfet, pfet, nfet_g5v0d10v5
     - 1/1, 0.42/20 and 5/0.5 um
   * - CC_p, CC_n
     - cap_mim_m3_1
     - 18 units of 10 by 10 um, 3.7 pF
   * - RZ_p, RZ_n
     - res_high_po_1p41
     - one segment of 4.2 um, 1.25 kohm
   * - RISO_p, RISO_n
     - res_high_po_5p73
     - one segment of 0.5 um, 101 ohm
   * - RS_p, RS_n and RV_t, RV_b
     - res_high_po_0p35
     - 3 and 10 segments of 50 um, 152 and 507 kohm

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
     - 70.0
     - 32.7
     - 80.5
     - 86.2
     - 87.2
     - 14.86
     - 435
   * - ss 125 C
     - 67.5
     - 22.3
     - 68.2
     - 64.1
     - 89.9
     - 17.78
     - 436
   * - ff 125 C
     - 65.4
     - 29.7
     - 70.6
     - 175.5
     - 76.3
     - 17.65
     - 440
   * - ff -40 C
     - 71.6
     - 47.1
     - 93.2
     - 120.5
     - 82.9
     - 12.81
     - 436

Against its targets the cell holds a DC gain of at least 65.4 dB (60 dB),
17.65 nV/rtHz at ff 125 C against its 20.3 nV/rtHz share, and at most 440 uA
against the co-design's 448 uA estimate. The GBW runs from 22.3 MHz at
ss 125 C to 47.1 MHz at ff -40 C. The pair's input capacitance is 0.13 pF,
far under the 3 pF that the co-design assumed at X.

Characterisation
----------------

``subris check-op`` runs the op-amp open loop (inputs at vdd/2, the
co-design's load capacitance at each pin) at the nine table corners and holds
each figure against sizing. The tolerances are 3 dB of DC gain, 30 % of GBW,
10 degrees of margin, 25 % of noise and 10 % of current. The second pole sits
under its zero, so the two are held through the margin: p2 halved under the
same zero takes 16 degrees at 22 MHz. Every figure holds at every corner.
The simulation reads the DC gain 0.0 to 0.6 dB over sizing, the GBW 8 to
12 % under, the margin 1.7 to 4.6 degrees under, the noise within 0.5 % and
the current within 1 %. The GBW falls short because the pair's gm reads
about 3.6 % under the tables at its VSB, and the rest is Cc's own parasitics.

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
     - 29.70
     - 37.5
     - 47.7
     - 109.77
   * - ss 125 C
     - 26.32
     - 52.7
     - 57.0
     - 107.45
   * - ff 125 C
     - 28.88
     - 30.4
     - 53.7
     - 108.97
   * - ff -40 C
     - 32.88
     - 24.0
     - 33.0
     - 110.77

The loop gain at 800 kHz holds 25 dB at every corner (26.32 dB at ss 125 C,
and 25.51 dB with each corner's GBW scaled to the simulated one). The zero
ratio holds, because the least gm R1 with this op-amp is 110.77 (ff -40 C),
under the operating 112.59. Every closed-loop pole stays in the left half
plane. The margins do not hold 45 degrees. The differential margin is 24.0
degrees at ff -40 C and the common-mode margin 33.0 degrees, both at the fast
end of the GBW's spread. This is the fourth review's case R4.1 with the real
op-amp. The point needs the GBW within about 21 to 22.2 MHz, and a constant
reference current moves it by a factor of 2.1 from ss 125 C to ff -40 C,
mostly with the pair's gm/ID over temperature.

Two other settings were tried in the same model. With Cc set for 22 MHz at
tt 27 C the worst differential margin rises to 36.7 degrees, but the loop
gain falls to 22.9 dB at ss 125 C. Moving the zero from p2 to 0.5, 0.7 or
1.5 times p2 gives worst differential margins of 12.5, 24.1 and 18.0
degrees, so the zero stays on p2. A bias that holds gm constant tracks
1/(R Cc), whose corner spread is nearly as wide. The GBW would track the
network if Cc were a bank on the same trim code and the pair's gm followed
1/R, because the trimmed network's poles are then fixed in frequency. That
changes the architecture and is left for its own review.

The same cell also closes the plain first-order TIA (R1 in parallel with C1,
from ``targets/first_order.toml``). With ideal R1 and C1 around it,
``tests/test_crosscheck.py`` reads the -3 dB frequency 0.38 to 0.60 % over the
closed form and the transimpedance at 800 kHz within 0.006 dB, at tt 27 C,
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
  inversion, so the loads' noise share (5.0 nV/rtHz at ff 125 C) may be
  optimistic by up to a factor of 1.4.
- The op-amp's figures come from a constant reference current. The bias cell
  is not built yet.
