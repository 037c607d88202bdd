Capacitor banks and trim inverters
==================================

Each half of the filtering TIA has three 4-bit MIM banks on the trim code:
one C1 bank from P into X and two C2 banks into N (the coupling C2 from the
opposite output through Rd, and the series C2 towards R2 and P). The bank
cells are ``c1_bank`` and ``c2_bank``, and the block instances ``c2_bank``
twice per half. A third cell, ``trim_inverters``, makes the complements of the
code for the switches' PMOS gates.

Every bank is built from one square cap_mim_m3_1 unit, 9.53 um on a side
(0.187 pF at tt). A bank is a fixed part plus four bits of 1, 2, 4 and 8 LSBs,
the LSB is a whole number of units, and the fixed part is exactly 15 LSBs, so
each code scales every bank by one k from 0.70 to 1.40:

============  ===========  ==========  ======================  ===============  ===========
Bank          Fixed units  LSB units   Bits (units)            Switched side    At k = 1
============  ===========  ==========  ======================  ===============  ===========
``c1_bank``   45           3           3, 6, 12, 24            X                12.05 pF
``c2_bank``   180          12          12, 24, 48, 96          N                48.19 pF
============  ===========  ==========  ======================  ===============  ===========

``subris size`` writes these counts into the ``banks`` section of
``build/design.json``, and every writer reads them from there through
``subris.sizing.banks.section``. Sizing takes the co-design's network and
chooses the unit. R1 goes as 1/C1 at a fixed cutoff and Q, so C1's LSB must
be whole if the transimpedance is to stay put. The unit is therefore the
largest square of at most 10 um (an LSB of at most about 0.22 pF, small
enough for a Cc bank near 4 pF) whose whole number, a multiple of the three
units that one switch finger serves, makes C1's LSB. Its side comes from the
kit's area and edge capacitance, read from the 10 um and 20 um units. C2's LSB
then rounds up to whole switch fingers (9.97 units to 12), because the
switches' capacitance at N costs zero ratio and a larger C2 dilutes it. R1 and
R2 are solved again for the cutoff and Q by the full model with the switches'
capacitance at N and X. The transimpedance follows R1, which moved from 8708
to 8456 ohm (-0.25 dB).

The full model at tt 27 C on this network (``design.json``, ``banks.codes``,
``tests/test_banks.py``):

=====  ======  ======  ===============  ==============
Code   k       Q       cutoff times k   Zt at 800 kHz
=====  ======  ======  ===============  ==============
0      0.700   1.0075  1.7666 MHz       79.32 dBohm
7      1.027   1.0051  1.8004 MHz       79.82 dBohm
15     1.400   1.0065  1.8181 MHz       79.92 dBohm
=====  ======  ======  ===============  ==============

Q holds within 1 % at all three codes. The cutoff does not scale exactly as
1/k, because the capacitance at N and X that the code does not scale (the
OTA's gates, the switches, the op-amp's input) weighs more at code 0. Times k
it is 1.9 % low at code 0 and 1.0 % high at code 15, against the 1 % that we
hold it to, so both are listed misses. They narrow the trim's reach a little
rather than leave a corner untrimmable, which the ac bench's trim search must
confirm (DR9).

Circuit
-------

The fixed units sit between ``plate`` and ``node`` (the switched side, X or N).
Each bit's units go from ``plate`` to an inner node ``bitN``, and a
transmission gate joins ``bitN`` to ``node``. The nfet takes ``trimN`` and the
pfet ``trimNb``. The top plates face the switches, so the bottom plate's
parasitic to the substrate stays on the plate side, which is driven.

====================  ========  ==================================================
Port                  Kind      Function
====================  ========  ==================================================
plate                 inout     the unswitched side (P for C1, the Rd or R2 side for C2)
node                  inout     the switched, low-swing side (X for C1, N for C2)
trim0 to trim3        input     code, trim0 the LSB, asserted at vdd
trim0b to trim3b      input     complements from ``trim_inverters``
vdd, vss              supply    the pfets' wells and the nfets' and dummies' substrate
====================  ========  ==================================================

Note that an off bit leaves ``bitN`` floating, held only by its switch's
junctions and gate overlap, while its units follow the plate. Its DC level is
set by leakage alone. We have not simulated that level or its swing, so the
block's transient benches must show that no junction on ``bitN`` is forward
biased at 125 C with the full output swing.

Switches
--------

Each bit's gate has fingers in proportion to its units (one finger per three
units), so Ron times C is one constant and every bit's series zero sits at one
frequency. The finger width sets that frequency and the capacitance that the
gates add at the switched node. We take the narrowest nfet finger whose series
zero stays at or above 150 MHz, ten times the reference block's 14.6 MHz zero
pair, at every corner and supply. With the 9.53 um unit that is 7 um. At mid supply the pfet
conducts about a tenth of what the nfet does at ss and 125 C, while its gate
adds as much capacitance per um, so it stays at the least finger that the
layout takes (4 um). Both are thick-oxide devices at L = 0.5 um.

The trade against the capacitance at the node is below. One finger adds the
"on" figure while its bit is on and the "off" figure while it is off, and a
C2 bank has 60 fingers, so every C2 bank at code 15 adds about 1.2 pF at N.

===========  ======================  =============  ==============
nfet finger  least series zero        C on, finger   C off, finger
===========  ======================  =============  ==============
4 um         98.7 MHz (ss 125 C 3.0)  15.1 fF        2.5 fF
6 um         142.1 MHz                18.9 fF        3.2 fF
7 um         163.8 MHz                20.7 fF        3.5 fF
8 um         184.3 MHz                22.6 fF        3.8 fF
10 um        225.1 MHz                26.3 fF        4.5 fF
===========  ======================  =============  ==============

Figures per bit, from ``python -m subris.sizing.switches`` (the kit at the nine
table corners and at 3.0 and 3.6 V, the switched node at vdd/2). Ron is read
with a 1 mV step. The capacitance is read at 1 MHz with the far side open
(on) or held (off), and the largest over corners and supplies is given.

=====  ===  ======  =========  =======  ===============  ===============  ======  =======
Bank   Bit  Units   Fingers    Ron tt   Ron least        Ron most         C on    C off
=====  ===  ======  =========  =======  ===============  ===============  ======  =======
C1     0    3       1          1083     477 (ff -40 C)   1520 (ss 125 C)  20.7    3.5
C1     1    6       2          541      238              760              41.4    7.0
C1     2    12      4          271      119              380              82.9    14.0
C1     3    24      8          135      60               190              165.8   28.0
C2     0    12      4          271      119              380              82.9    14.0
C2     1    24      8          135      60               190              165.8   28.0
C2     2    48      16         68       30               95               331.6   56.0
C2     3    96      32         34       15               47               663.2   112.0
=====  ===  ======  =========  =======  ===============  ===============  ======  =======

Ron is in ohm (tt is tt 27 C at 3.0 V, the least at ff -40 C and 3.6 V, the
most at ss 125 C and 3.0 V) and the capacitance in fF. Every bit's series
zero is 163.8 MHz or more.

For the block's full model, ``switches.at_code(banks, reading, kind, code)``
gives one bank's added capacitance at its switched node and each on bit's Ron
at a code, from one corner's and supply's entry of
``switches.characterise``. The bits' own capacitance is not included. N has
two C2 banks, so it takes twice the C2 figure. Sizing carries the largest
over the codes at tt 27 C into the block's full model: 2.46 pF at N and
0.31 pF at X. They raise the least gm R1 from 106.69 to 108.57 (ss 125 C,
the co-design's two-pole op-amp), and the OTA's operating gm R1, the margin
over it, from 112.59 to 113.99. Each on bit's Ron in series with its units is
not in the model yet.

The kit reads too little thermal noise in an on switch: 0.730 of 4kT/Ron
at tt 27 C and 3.3 V, from ``.noise`` at 800 kHz (``tests/test_banks.py``, a
listed miss). The noise figure must therefore take each on bit's noise as a
series voltage of sqrt(4kT Ron), which ``switches.noise_shares`` gives, and not
the kit's.

Trim inverters
--------------

``trim_inverters`` has one thick-oxide inverter per bit (nfet and pfet of
3/0.5 um) from ``trimN`` to ``trimNb``. They drive gates only and draw no
static current. At ff 125 C and 3.6 V they leak 6.85 nA with every input low
and 0.19 nA with every input high (``tests/test_banks.py``).

Layout
------

``python -m subris.layout`` writes every cell. A bank's units sit in a
point-symmetric array (9 by 10 for C1, 15 by 18 for C2) in a ring of dummy
units. Each bit is paired with its mirror about the centre, so its centroid is
the bank's. The fixed part and bit 0 both have an odd count, so they share one
pair, and bit 0's centroid then lies a fraction of a column pitch off the
centre.

All bottom plates are ``plate`` and share one metal3 sheet. The top plates
join up and down their column on metal4, and each column leaves through the
gaps beside it: its bottom run down the gap on its right, and its top run and
at most one net in its middle through the gap on its left. Below and above
the array these metal4 tracks drop onto metal3 buses, which run to metal1
spines beside the switches. Nothing but top plates and their tracks is on
metal4 over a bank. The dummies' plates are tied together and to ``vss``.
Each switch array sits in its own tap ring.

Sign-off
--------

``signoff run signoff/filtering_tia.toml`` passes DRC, LVS and extraction on
all three cells. The bank cells are extracted with parasitics "c".

==================  ============
Cell                Area (um2)
==================  ============
``c1_bank``         31,900
``c2_bank``         94,333
``trim_inverters``  1,226
==================  ============

One half takes ``c1_bank`` and two ``c2_bank``, so the six banks of the block
take 0.44 mm2, more than three times the specification's 0.12 mm2 stretch row.
On the earlier 10 um banks (C2's LSB of 9 units) the extracted wiring added
about 5.5 % to every group's capacitance between its top plates and the plate
sheet, which keeps the bits' ratios, and 72 fF (C1) and 130 fF (C2) from
``node`` to the supplies and the trim lines. It was not read again on the
present banks.
