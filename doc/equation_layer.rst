Equation layer
==============

The equation layer turns a target into the filtering TIA's passive network.
It holds the closed form of the half circuit, inverts it for the target, and
places the network at the gm that the feedback OTA will be sized for. The same
module builds the half circuit as nodal equations, so the full model (Rd, go,
the capacitance at N and X, RDC and a two-pole op-amp) can be added as more
elements without a new solver.

Closed form
-----------

One half has R1 from the op-amp output to X, C1 from P to X, the OTA (input N,
output P, current -gm VN into P), C2 in series with R2 from N to P, and C2 in
series with Rd from the opposite output into N. With an ideal op-amp and an
ideal transconductor it gives

.. code-block:: text

   H(s) = -R1 (1 + s (2 C1 + C2 (1 + gm Rd)) / gm + s^2 C1 C2 (R2 + Rd) / gm) / D(s)
   D(s) = 1 + s (C1 R1 + (2 C1 + C2 (1 + gm Rd)) / gm) + s^2 C1 C2 (R1 R2 + (R2 - R1 + Rd) / gm)

With Rd = 0 this is equations (10) to (12) of the sub-GHz receiver reference
(*A 2.5mW Sub-GHz RF Receiver Front-End with Enhanced Blocker Tolerance*,
section III-C), with the 1/gm in the numerator that its equation (9) leaves
out. Rd keeps the response second order. It replaces C2 by C2 (1 + gm Rd) in
both s terms and adds Rd to R2 in the s^2 terms, except in R1 R2. The zero
ratio then follows from

.. code-block:: text

   (wz/wo)^2 = (gm R1 R2 + R2 - R1 + Rd) / (R2 + Rd)

so the least gm R1 for wz/wo = 10 is 99 (1 + Rd/R2) + R1/R2. For Rd = 2 kohm
that is about 12 % more than for the bare network, as the architecture's
stability section says.

wo and Q are those of D(s), and wz is the geometric mean of the two zeros.
These are the same readings that ``subris.equations.fit.pick`` takes from any
set of poles and zeros (the dominant pair, and the two lowest zeros once
near-cancelling doublets far below wo are left out), and the inversion reads
its model through that routine. The ac bench and the co-design will read
their responses the same way.

Inversion
---------

The target gives the cutoff (the block's own -3 dB frequency against
100 kHz, or wo when ``cutoff_is = "fo"``), Q, the transimpedance at the IF (or
R1 directly), Rd, and either C2 or R2 for the one degree of freedom that is
left. A least-squares solve in log space finds R1, C1 and the free one of R2
and C2 so that the closed form meets all three targets, to 1e-9 in each.

The network is placed at the gm that the OTA is sized for, which is
``gm_margin`` (1.05) times the network's own least gm. The two depend on each
other only weakly, so a fixed-point loop settles in a few steps. A fixed
design gm would not do. At 74 dBohm R1 is 4.4 kohm, and a 14 mS cell leaves
wz/wo at 7.5.

Each bank is a fixed part and 1, 2, 4 and 8 LSBs, with the fixed part k_min
times the nominal value and the LSB (k_max/k_min - 1)/15 of the fixed part.
Every capacitor then scales by the same k, from 0.70 to 1.40 in steps of
6.67 %, so a code moves wo and keeps Q. No code gives k = 1 exactly (code 6
gives 0.98 and code 7 gives 1.027), so the typical corner sits up to 3.4 %
from the target before trim.

Reference network
-----------------

``subris solve --target targets/reference.toml`` (run by ``make check``)
gives the closed form's network below for the co-design's C2 and Rd. Sizing
then solves R1, C1 and R2 again with the full model (8.708 kohm, 3.556 kohm
and 12.04 pF, see the design-point note), because RP and the real cell move
the corner. The architecture's reference table was solved at gm = 14 mS with
R1 held at 8.88 kohm, and ``tests/test_equations.py`` solves both of its
columns at those conditions and holds them within 1 %, the table's rounding.

.. list-table::
   :header-rows: 1

   * - Quantity
     - subris solve
   * - R1, R2, C1
     - 8.859 kohm, 3.213 kohm, 11.19 pF
   * - C2 (each of two), Rd
     - 40 pF and 200 ohm (given)
   * - fo, Q
     - 1.421 MHz, 1.00
   * - gm
     - 12.79 mS (1.05 times the least)
   * - wz/wo at that gm
     - 10.25
   * - least gm, least gm R1
     - 12.18 mS, 107.9
   * - C1 bank, fixed and LSB
     - 7.835 pF and 0.522 pF
   * - C2 bank, fixed and LSB
     - 28.000 pF and 1.867 pF
   * - banks at code 15, both halves
     - 255.3 pF, 0.126 mm2 of 20 um MIM units
   * - R1, R2 and Rd noise at 800 kHz, referred to Id
     - 1.934, 0.582 and 0.171 pA/rtHz

The MIM area divides the banks by a 20 um unit's capacitance at tt from
ngspice, so it counts the unit's edge. It leaves out spacing, dummies and the
OTA's level-shift capacitors.

RDC
---

RDC from P to N gives the OTA its DC point, and it adds a pole-zero doublet
near 1/(2 pi RDC C2). At its least value for a doublet at 20 kHz (0.20 Mohm
for the reference network) the nodal model puts the gain up by 0.11 dB at
200 kHz and 0.15 dB at 800 kHz (``subris solve``). The closed form leaves RDC
out, so against the ideal bench below, which has RDC, its wo, Q and wz read
0.2 %, 1.5 % and 0.8 % low, while the nodal model with RDC matches the bench
within 1.5e-9 at every frequency.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Test
   * - closed form against sympy's solve of the nodal equations, bare and with Rd
     - equal symbolically
     - ``tests/test_equations.py``
   * - closed form against lcapy's solve of both halves with ideal op-amps, 10 kHz to 100 MHz
     - within 1e-9
     - ``tests/test_equations.py``
   * - tool against ngspice with an ideal-gm cell, ideal op-amps and RDC, read by the fit
     - fo +0.17 to +0.21 %, Q +1.04 to +1.45 %, fz +0.56 to +0.75 % at the reference, at 2.5 MHz and at 74 dBohm (limit 3 %)
     - ``tests/test_crosscheck.py``
   * - the block's -3 dB frequency and transimpedance on the same bench
     - +0.7 to +0.9 % and +0.09 to +0.15 dB (RDC)
     - ``tests/test_crosscheck.py``
   * - R1, R2, Rd and RDC noise against ngspice .noise with one resistor noisy at a time
     - within 0.5 % (equal to the printed digits)
     - ``tests/test_crosscheck.py``
   * - R1 noise against sqrt(8kT/R1)
     - equal
     - ``tests/test_equations.py``
   * - fit on a known biquad, two third-order responses and a biquad with a doublet
     - within 1.1e-15
     - ``tests/test_fit.py``
   * - first-order TIA against ngspice with an ideal op-amp
     - -3 dB frequency and transimpedance equal to 1e-6
     - ``tests/test_crosscheck.py``

The errors in the table were printed by
``.venv/bin/python -m pytest -s -q tests/test_crosscheck.py tests/test_fit.py``.
The fault "sign of (R2 - R1) flipped in the equation layer" is
``tests/faults/equation_sign.patch``. ``signoff run`` applies it to a copy,
where the sympy and lcapy agreement tests must fail.

First-order TIA
---------------

The plain first-order active-RC TIA is R1 in parallel with C1 around the
op-amp, so H(s) = -R1/(1 + s R1 C1). Its cutoff is the pole, which is its
-3 dB frequency against DC. R1 is the transimpedance times
sqrt(1 + (IF/cutoff)^2), and C1 follows from the pole. For the reference's
1.8 MHz and 80 dBohm at 800 kHz, ``subris solve --target targets/first_order.toml``
gives R1 = 10.94 kohm and C1 = 8.08 pF.
