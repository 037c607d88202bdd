Loop gain of the block
======================

The feed-forward loop of the filtering TIA runs from each op-amp output stage
through Riso, the network and the OTA back to the op-amp's inputs, and in the
common mode also through the op-amp's own CMFB, which senses the pins. Riso
sits between the second-stage drain (``o_p``, ``o_n``) and the pin
(``out_p``, ``out_n``) inside ``ff_opamp``, so every one of these loops passes
through it. The loop-gain bench breaks the loop there on both sides at once and
reads the differential and common-mode loops separately.

The bench
---------

``subris/loopgain.py`` copies the block's netlist and finds Riso on each side
by its two nets: exactly one kit resistor (``res_high_po``) may touch
``o_<side>``, and its chain of segments must reach ``out_<side>`` without
branching. Anything else (no Riso, two, a chain that ends early, an unclosed
``.subckt``) stops the bench with a message. Between ``o`` and Riso it
inserts a probe: a series voltage source and a shunt current source, both
zero at DC, so the operating point is the closed loop's. Global nodes carry
the probe's voltages and current out of the subcircuit, so the probe works at
any depth of the hierarchy.

Four ac runs make one reading: the voltage and the current injection, each
differential (the two sides in opposite phase) and common mode (in phase).
Each runs in its own ngspice process and solves its own operating point, and
the four supply currents must agree within 1e-4. An ac analysis solves the
operating point again after ``op``, and when all four ran in one process the
later solves sometimes failed gmin and source stepping and fell to ngspice's
transient op, which stopped short of equilibrium in states of 31 and 58 mA.
The direct solve therefore gets 1000 Newton steps (``itl1``), and a log that
shows source stepping failing or a transient op fails the run. Middlebrook's
double injection gives

    T = (Tv Ti - 1) / (Tv + Ti + 2)

with Tv = -v(o)/v(Riso side) for the voltage run and Ti = -i(driver)/i(load)
for the current run. The bench evaluates it as (Tv - 1/Ti) / (1 + (Tv + 2)/Ti),
which stays finite behind a stiff output stage. It reports, for each mode:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``pm_<mode>_deg``, ``pm_<mode>_mhz``
     - the worst phase margin over every unity crossing of T, and where
   * - ``gm_<mode>_db``, ``gm_<mode>_mhz``
     - the worst gain margin over every -180 degree crossing where |T| < 1
   * - ``gm_<mode>_in_band``
     - 0 where no such crossing lies below 3 GHz; the gain margin is then
       |T| at 3 GHz
   * - ``t_if_<mode>_db``
     - |T| at the IF (800 kHz)
   * - ``crossings_<mode>``
     - the number of unity crossings

T must be near positive real (within 30 degrees) at the first frequency,
100 Hz, or the bench fails, because the feedback is then not negative there.
A run whose log shows a singular matrix, no convergence or any error fails
too. A solve can also converge without any warning on a state of hundreds of
mA (sixth review, R6.4), so on the block ``subris loopgain`` holds each
reading's supply current within 25 % of sizing's block current at the corner.

Until the block's top netlist exists, ``subris loopgain`` runs the bench on a
stand-in top, ``filtering_tia`` with the real ports, written by
``subris/netlist/templates/filtering_tia_bench.spice.j2`` from
``build/design.json``. It holds both transistor cells, an ideal current source
for each cell's ``iref`` (the OTA's at its corner's sizing), and the network as
ideal R and C scaled by the corner's R1 unit and MIM unit against tt 27 C. The
bank bits are switched by the trim pins through B-source conductances of 1 S
and 1 pS, because ngspice's S element read as open in ``.ac`` in our probe
whatever its control voltage. The conductance follows a tanh of the trim
voltage, so that source stepping, which ramps the trim pins too, meets no
step. Each corner runs at the two codes around its ideal k, one on each side
of the code's residual, and the nearer of the two by its logarithm is the
corner's best code.

Hand checks
-----------

All of these are in ``tests/test_loopgain.py``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - A two-pole macromodel block (two single-ended amplifiers with 1 kohm
       output resistance, Riso and a resistive network, a resistor between
       the inputs that loads only the differential loop) against its own
       three-node solve of the return ratio
     - 64.83 degrees differential and 40.23 common mode, both within
       0.01 degree of the solve, at the driver and at the pin
   * - Margins of sampled loops by hand: two poles, three equal poles (gain
       margin), three unity crossings with the worse one first and last
     - within 0.05 degree, 0.02 dB and 1 degree
   * - The transistor block at tt, probe shorted, against the unsplit
       netlist (closed-loop Vod/Id from 10 kHz to 1 GHz, tight tolerances)
     - largest relative difference 2.8e-9
   * - The transistor block broken at the pin instead of at ``o``
     - within 0.07 degree at all 26 rows of the table below
   * - The full model's probe behind an ideal output stage against its
       broken-loop T
     - equal within 1e-6

Thirteen corners
----------------

Made by ``.venv/bin/python -m subris.cli loopgain`` on the sizing of
``make size`` (the design point of the design-point note, with the op-amp's
CMFB of a degenerated pair and a lag pair as the op-amp note describes), 104
runs in 52 s on 5 workers. Each corner is listed at both codes around its
ideal k, and the corner's best code carries a star. Phase margins are in
degrees with their crossing frequencies in MHz, gain margins and T(IF) in dB,
and I is the supply current of the stand-in with its ideal bias sources.

::

    corner        code  side   PM dm  at MHz   PM cm  at MHz  GM dm  GM cm  T(IF)   I mA
    tt               6  low*    65.2    69.8    72.8     1.3   14.3   27.3   29.5  1.336
    tt               7  high    64.7    70.3    72.5     1.3   14.3   27.2   29.3  1.336
    tt_m40c_3v0      7  low*    58.7    95.4    76.5     1.4   12.1   26.4   31.2  1.171
    tt_m40c_3v0      8  high    58.2    96.0    76.3     1.4   12.0   26.3   31.0  1.171
    tt_m40c_3v6      7  low*    57.1   101.5    71.7     1.5   11.6   26.8   31.5  1.179
    tt_m40c_3v6      8  high    56.6   102.1    71.4     1.5   11.5   26.8   31.3  1.179
    tt_125c_3v0      5  low*    69.7    47.9    74.6     1.2   17.0   27.8   27.0  1.535
    tt_125c_3v0      6  high    69.2    48.4    74.4     1.1   16.9   27.8   26.8  1.535
    tt_125c_3v6      5  low*    69.4    50.2    71.6     1.2   16.7   28.0   27.3  1.541
    tt_125c_3v6      6  high    68.8    50.6    71.3     1.2   16.6   28.0   27.1  1.541
    ss_m40c_3v0      2  low*    57.6   102.7    80.8     1.2   10.8   26.8   30.1  1.077
    ss_m40c_3v0      3  high    56.8   103.5    80.7     1.2   10.7   26.8   29.9  1.077
    ss_m40c_3v6      2  low*    55.4   108.4    75.4     1.3   10.4   27.2   30.5  1.085
    ss_m40c_3v6      3  high    54.6   109.3    75.0     1.3   10.3   27.1   30.2  1.085
    ss_125c_3v0      0   low    76.7    47.5    78.5     1.0   16.0   28.6   26.1  1.395
    ss_125c_3v0      1 high*    75.8    48.3    78.2     1.0   15.9   28.5   25.9  1.395
    ss_125c_3v6      0   low    75.9    50.0    75.3     1.0   15.7   28.6   26.4  1.401
    ss_125c_3v6      1 high*    75.0    50.7    74.9     1.0   15.5   28.5   26.2  1.401
    ff_m40c_3v0     14  low*    55.9    90.0    71.2     1.7   13.4   25.8   32.3  1.308
    ff_m40c_3v0     15  high    55.6    90.3    71.1     1.7   13.4   25.7   32.1  1.308
    ff_m40c_3v6     14  low*    55.1    95.0    67.1     1.7   13.0   26.2   32.6  1.317
    ff_m40c_3v6     15  high    54.8    95.4    66.9     1.7   13.0   26.2   32.5  1.317
    ff_125c_3v0     11   low    62.4    49.2    70.0     1.3   17.7   27.3   28.2  1.741
    ff_125c_3v0     12 high*    62.0    49.5    69.9     1.3   17.6   27.2   28.0  1.741
    ff_125c_3v6     11   low    62.4    51.5    67.5     1.4   17.4   27.6   28.5  1.748
    ff_125c_3v6     12 high*    62.0    51.8    67.2     1.4   17.3   27.6   28.3  1.748

Every differential margin holds 54.6 degrees or more and every common-mode
margin 66.9 or more, each with one unity crossing and at least 10.3 dB of
gain margin. The side of the residual moves either margin by less than 1
degree. Going from 3.0 to 3.6 V at -40 C lowers the differential margin by
0.8 to 2.2 degrees and the common-mode margin by 4.1 to 5.4. The differential
loop gain at 800 kHz is 25.9 dB or more, least at ss 125 C and 3.0 V on its
best code, over the op-amp's 25 dB target.

Three states of the op-amp were read on this bench. As first built, the CMFB
left the common-mode margin at 38.1 to 49.0 degrees, under 45 at 20 of the
26 rows, with the loop crossing at 5.3 to 8.5 MHz where the network's
common-mode phase had fallen to about -140 degrees. Degenerating the CMFB
pair cut its gain about five times, and the margin rose to 58.6 degrees or
more, but the output common mode under mismatch then spread with a sigma of
31.4 mV (the op-amp note). The present CMFB keeps the degenerated pair for
high frequencies and adds a lag pair that sees the sense node against the
divider through 2 Mohm and 4.1 pF, which restores the DC gain. With the lag's
resistor at 1 Mohm and its reference straight on the divider the common-mode
margin read 54.2 degrees on the schematic and 40.4 extracted. Doubling the
resistor gave 60.9 and 50.1, and filtering the reference side as well
(seventh review) gave the table's figures. The same change of Cc from 19 to 17 units took
the least differential margin from 58.2 to 54.6 degrees and raised the loop
gain at 800 kHz at ss 125 C and 3.0 V from 24.9 to 25.9 dB.

With the extracted cells
------------------------

The same bench runs on the cells that sign-off extracted, with
``.venv/bin/python -m subris.cli loopgain --netlists
build/signoff/filtering_tia/netlists`` after ``signoff run
signoff/filtering_tia.toml`` (62 s on 7 workers). The network is still the
ideal stand-in.

::

    corner        code  side   PM dm  at MHz   PM cm  at MHz  GM dm  GM cm  T(IF)   I mA
    tt               6  low*    57.5    60.7    69.4     1.2   12.0   34.2   29.0  1.336
    tt               7  high    56.9    61.2    69.2     1.2   11.9   34.2   28.7  1.336
    tt_m40c_3v0      7  low*    50.2    81.4    72.9     1.3    9.7   35.2   30.6  1.171
    tt_m40c_3v0      8  high    49.7    81.9    72.8     1.3    9.6   35.1   30.4  1.171
    tt_m40c_3v6      7  low*    48.5    86.1    68.3     1.3    9.3   38.3   31.0  1.179
    tt_m40c_3v6      8  high    47.9    86.8    68.1     1.3    9.2   38.6   30.8  1.179
    tt_125c_3v0      5  low*    63.2    42.4    71.2     1.1   14.6   32.7   26.5  1.535
    tt_125c_3v0      6  high    62.6    42.8    71.1     1.0   14.5   32.6   26.3  1.535
    tt_125c_3v6      5  low*    62.7    44.3    68.4     1.1   14.2   33.6   26.8  1.541
    tt_125c_3v6      6  high    62.1    44.7    68.2     1.1   14.1   33.5   26.6  1.541
    ss_m40c_3v0      2  low*    48.8    86.2    77.2     1.1    8.5   41.3   29.7  1.077
    ss_m40c_3v0      3  high    48.0    86.9    77.2     1.1    8.4   41.3   29.4  1.077
    ss_m40c_3v6      2  low*    46.5    90.8    72.0     1.2    8.1   40.9   30.0  1.085
    ss_m40c_3v6      3  high    45.7    91.5    71.8     1.2    8.0   40.9   29.8  1.085
    ss_125c_3v0      0   low    69.3    41.8    75.2     0.9   13.7   38.3   25.7  1.395
    ss_125c_3v0      1 high*    68.3    42.5    75.0     0.9   13.6   38.2   25.4  1.395
    ss_125c_3v6      0   low    68.4    43.8    72.2     1.0   13.4   39.5   26.0  1.401
    ss_125c_3v6      1 high*    67.4    44.5    71.9     0.9   13.2   39.4   25.7  1.401
    ff_m40c_3v0     14  low*    48.3    77.9    67.6     1.5   11.0   29.8   31.7  1.308
    ff_m40c_3v0     15  high    48.0    78.3    67.5     1.5   10.9   29.8   31.5  1.308
    ff_m40c_3v6     14  low*    47.3    82.0    63.6     1.6   10.6   31.1   32.0  1.317
    ff_m40c_3v6     15  high    47.0    82.4    63.4     1.5   10.5   31.1   31.9  1.317
    ff_125c_3v0     11   low    57.2    43.5    66.6     1.2   14.9   29.6   27.6  1.741
    ff_125c_3v0     12 high*    56.7    43.8    66.5     1.2   14.8   29.5   27.4  1.741
    ff_125c_3v6     11   low    56.9    45.5    64.2     1.3   14.7   30.3   27.9  1.748
    ff_125c_3v6     12 high*    56.5    45.7    64.0     1.2   14.6   30.3   27.7  1.748

Extraction lowers the differential margin by 5.2 to 8.9 degrees, to 45.7 at
ss -40 C and 3.6 V (code 3), and the common-mode margin by 3.0 to 3.6
degrees, to 63.4 at ff -40 C and 3.6 V. The loop gain at 800 kHz is 25.4 dB
or more, and the least gain margin is 8.0 dB. The differential margin of the extracted cells is 0.7 degrees over
45 at its worst row, which is the margin that a larger Cc would buy back at
the cost of the loop gain at 800 kHz (Cc of 18 units reads about 24.9 dB
extracted there).

The tables above were taken on the co-design's continuous network (C2 of
40 pF). On the network on whole units of the banks' MIM unit (the banks
note: C2 of 48.19 pF and the OTA at gm R1 113.99) the same commands read
59.3 to 81.9 degrees differential, 64.7 to 78.9 common mode and 25.7 dB or
more at 800 kHz on the schematic, and 50.3 to 74.9, 61.2 to 75.2 and 25.3 dB
with the extracted cells, each worst at the same corners as above. The
model still agrees within 3 degrees except at the 3.6 V rows at -40 C (up to
4.5 degrees high).

These are the stand-in's margins. It switches its banks by ideal elements,
so the transmission gates' capacitance at N and X and the banks' own
parasitics are not in them. With the shipped bank cells in place of those
switches the differential margin falls under 45 degrees at every -40 C
corner, so the specification's row is unmet on the built cells and not only
unrun on a top. One run of that case was made outside the flow and is not
kept. It used this bench's probe, corners and codes on sign-off's extracted
``fb_ota``, ``ff_opamp``, ``ota_reference`` and ``trim_inverters`` with six
extracted bank instances (``c1_bank`` between P and X, and two ``c2_bank`` at
N on each side), the OTA on its own reference and the network's resistors
ideal at each corner's scale. It read the following:

- 37.1 to 43.1 degrees differential at the six -40 C corners, least at ff
  -40 C and 3.6 V on code 15 (crossing at 64.6 MHz, 9.6 dB of gain margin);
- 48.0 degrees or more differential at the other seven corners;
- 60.9 degrees or more common mode at all 13.

This bench cannot read the case until its banks are the cells themselves,
and the design review keeps it as F12.

Second readings at the worst corner of each mode come from
``block_bench.closed_loop_deck`` (an ac sweep of the closed loop and a 2 uA
input step with a 1 ns edge), on the schematic of the op-amp with its
degenerated CMFB pair alone, before the lag pair and the present Cc, and they
were not taken again on the present cells. At ff -40 C and 3.6 V
(code 15) Vod/Id has no bump above 5 MHz (0.02 dB), and the differential step
overshoots by 16.7 %, the Q = 1 pair's own 16.3 %, so the loop adds no
ringing. At ff 125 C and 3.6 V (code 12) the common-mode step at the pins
peaks 250 ns after the edge, 11 % over its final 0.41 mV, and settles after
one soft swing. These readings were taken once with that deck and are not
part of CI.

The model held to the bench
---------------------------

The co-design's full model took the op-amp as a two-pole macromodel whose
output is an ideal source behind Riso, with its loop broken by driving that
node. Read by the same probe as the bench, it gives 25.4 to 47.6 degrees
differential against 58.2 to 79.6 on the transistors of the first CMFB
(the earlier run of this note). The ideal source hides
how the network loads the output stage. At high frequency each pin sees Rd in
series with a large C2, about 300 ohm with Riso, which the class-A output
stage of 1.3 mS cannot drive at full gain, so the real loop has less gain and
more phase margin there.

The full model now has the op-amp as its own small-signal circuit
(``full_model.OpAmpCell``): the pair into the first-stage node, the Miller
stage with Cc and Rz driving ``o`` through its own conductance and
capacitance, Riso to the pin, the sense resistors with their capacitors, and
in the common-mode half the sense node, the CMFB pair with its degeneration,
the lag pair behind its low-pass, its diode node and the loads' gates. The loads' and output devices'
gate-drain capacitances and the CMFB pair's gate capacitance come from the
tables (sizing writes them as ``cgd3_f``, ``cgd5_f`` and ``c_cms_f``).
``full_model.probe_loop`` reads it by the bench's own double injection, and
``subris loopgain`` prints both models beside the bench (same run as the
first table):

::

    corner        code bench dm   cell 2-pole bench cm   cell 2-pole dm err cm err
    tt               6     65.2   67.8   31.6     72.8   74.5   97.1   +2.6   +1.7
    tt               7     64.7   67.3   31.1     72.5   74.3   97.3   +2.6   +1.8
    tt_m40c_3v0      7     58.7   60.8   22.8     76.5   75.2   98.5   +2.1   -1.3
    tt_m40c_3v0      8     58.2   60.4   22.4     76.3   75.0   98.8   +2.2   -1.3
    tt_m40c_3v6      7     57.1   60.8   22.8     71.7   75.2   98.5   +3.8   +3.4
    tt_m40c_3v6      8     56.6   60.4   22.4     71.4   75.0   98.8   +3.8   +3.6
    tt_125c_3v0      5     69.7   71.8   37.9     74.6   74.3   95.9   +2.1   -0.3
    tt_125c_3v0      6     69.2   71.2   37.3     74.4   74.1   96.1   +2.1   -0.2
    tt_125c_3v6      5     69.4   71.8   37.9     71.6   74.3   95.9   +2.4   +2.7
    tt_125c_3v6      6     68.8   71.2   37.3     71.3   74.1   96.1   +2.4   +2.8
    ss_m40c_3v0      2     57.6   59.9   21.3     80.8   79.1  100.0   +2.3   -1.7
    ss_m40c_3v0      3     56.8   59.2   20.6     80.7   78.9  100.3   +2.3   -1.8
    ss_m40c_3v6      2     55.4   59.9   21.3     75.4   79.1  100.0   +4.5   +3.7
    ss_m40c_3v6      3     54.6   59.2   20.6     75.0   78.9  100.3   +4.5   +3.9
    ss_125c_3v0      0     76.7   78.5   43.1     78.5   77.9   96.9   +1.8   -0.5
    ss_125c_3v0      1     75.8   77.6   42.2     78.2   77.7   97.2   +1.9   -0.5
    ss_125c_3v6      0     75.9   78.5   43.1     75.3   77.9   96.9   +2.5   +2.6
    ss_125c_3v6      1     75.0   77.6   42.2     74.9   77.7   97.2   +2.6   +2.8
    ff_m40c_3v0     14     55.9   58.3   21.8     71.2   70.3   96.5   +2.4   -0.9
    ff_m40c_3v0     15     55.6   58.0   21.5     71.1   70.2   96.7   +2.4   -0.9
    ff_m40c_3v6     14     55.1   58.3   21.8     67.1   70.3   96.5   +3.2   +3.3
    ff_m40c_3v6     15     54.8   58.0   21.5     66.9   70.2   96.7   +3.2   +3.3
    ff_125c_3v0     11     62.4   64.6   29.8     70.0   70.0   94.2   +2.2   +0.0
    ff_125c_3v0     12     62.0   64.2   29.4     69.9   69.9   94.3   +2.2   +0.0
    ff_125c_3v6     11     62.4   64.6   29.8     67.5   70.0   94.2   +2.2   +2.6
    ff_125c_3v6     12     62.0   64.2   29.4     67.2   69.9   94.3   +2.2   +2.7

The model agrees with the bench within 3 degrees in both modes at 20 of the
26 rows. The other six are the 3.6 V rows at -40 C of tt (+3.8 differential,
+3.4 and +3.6 common mode), ss (+4.5 and +3.7 to +3.9) and ff (+3.2 and
+3.3), where the model, which has no supply of its own and takes each
corner's sizing at 3.3 V, misses what the supply moves.

With the lag pair's reference straight on the divider the model read the
common-mode margin 3.4 to 9.9 degrees above the bench, and the op-amp's own
characterisation read the CMFB loop's margin 6.2 to 9.0 degrees under
sizing's. The divider's 254 kohm let the loop move ``cmr`` through the lag
pair's gate, which the model takes as a quiet node. With the lag's resistor
split between the two inputs and CL between them the CMFB's margin agrees
within 0.8 degrees (``subris check-op``), and the model's common-mode
margins within 1.8 degrees at 3.0 and 3.3 V. Taking the degenerated pair's
body effect into sizing's gm closed a further 2 to 3 degrees.

The differential margin of the extracted cells is 7.4 to 13.5 degrees below the
model, so the model's margins hold for the schematic only.
