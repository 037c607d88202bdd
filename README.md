# Subris

Subris sizes current-input filtering front ends on SKY130 thick-oxide devices
(nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_high_po). A user gives it
a target (cutoff, Q, transimpedance, IF) and gets back a sized, laid-out and
extracted block with its hand-over views. The first block is the class-AB
second-order filtering TIA (`filtering_tia`). Its network is solved from the
target by the equation layer (`subris solve`). Its two central cells, the
class-AB feedback OTA (`fb_ota`) and the feed-forward op-amp (`ff_opamp`), are
sized from templated gm/ID tables and 800 kHz noise tables, written as Jinja2
netlists and laid out by generated Magic Tcl. So are the OTA's constant-gm
reference (`ota_reference`), the trimmed capacitor banks (`c1_bank`,
`c2_bank`) with their transmission gates, and the trim inverters
(`trim_inverters`). `subris size` puts the banks on whole units of one MIM
unit and carries their switches' capacitance into the network, and
`python -m subris.sizing.switches` prints each bit's on-resistance and
capacitance at the nine table corners. The plain first-order active-RC
TIA (`first_order_tia`) is solved by the same command.

The filtering TIA's figures hold for the source that its benches assume, an
ideal current drive (+Id/2 into one input and -Id/2 into the other) with 2 pF
to ground on each input and 2 pF on each output. A resistive source adds the
op-amp's voltage noise to the input noise. Behind a passive current mixer of
7.86 kohm on each input (the mixer of *A 2.5mW Sub-GHz RF Receiver Front-End
with Enhanced Blocker Tolerance*, section III-B) its input noise rises over
the specification's 4 pA/rtHz, whose row is defined on the ideal drive. One
`.noise` run of the two schematic cells in an ideal network, at the best
code and with the source's own noise left out, read 4.02 pA/rtHz at tt 27 C
and 5.05 at ff 125 C and 3.0 V there, against 2.79 and 3.53 on the ideal
drive. That run was made once outside the flow and is not kept.

## Targets

A target file names its block and what the user wants. For example
`targets/reference.toml` asks for a 1.8 MHz -3 dB corner, Q = 1 and 80 dBohm at
an 800 kHz IF, and fixes C2 (or R2) to spend the one degree of freedom that is
left. `subris solve --target FILE` prints the network and writes it into
`build/design.json`:

    .venv/bin/python -m subris.cli solve --target targets/reference.toml

The equation layer accepts these ranges, and any other value is refused with
the key named:

| Key | Accepted |
|---|---|
| `cutoff_hz` | 0.5 MHz to 5 MHz, and above `if_hz` |
| `zt_dbohm` (or `r1_ohm`) | 70 to 90 dBohm at the IF (R1 of 3.16 to 31.6 kohm) |
| `q` | above 0.5 (a complex pair) and at most 3 |
| `vdd` | 3.0 V to 3.6 V |
| `cutoff_is` | `f3db` (the block's own -3 dB frequency against 100 kHz, the default) or `fo` |

Only the reference target, the first-order target and the two cross-check
targets of `tests/test_crosscheck.py` (2.5 MHz, and 74 dBohm) have been solved
and checked against ngspice. The rest of each range is accepted by the
equation layer but has not been carried through sizing or layout.

The full model of the same layer (the sized OTA, a two-pole op-amp, Riso,
RDC and the loads) reads the zero ratio, the closed-loop poles and the loop's
margins per corner. `subris size` sizes the OTA together with the network: it
searches the OTA's length, width and level-shift capacitor, the damping and
the op-amp's targets given in the target's `[codesign]` section, for the least
block current at the worst corner that holds the zero ratio and 45 degrees of
margin at every corner. `subris codesign` runs the same search over C2 and Rd
too, one process per pair, and `--set SECTION.KEY=VALUE` changes one value of
the target for a study. With `--with-cell` it reads the margins and the loop
gain on the sized op-amp's own circuit from `build/design.json` instead of the
two-pole model, and `--allowance DM CM` adds degrees to the least margins for
what extraction takes. The chosen point and its alternatives are in the
design-point note. `subris size` then sizes the op-amp for the targets that the
search wrote (GBW, second pole, noise share, current), from the choices in the
target's `[opamp_cell]` section, and puts its per-corner model back into the
full model. `subris check-op` simulates both cells at the nine table corners
and fails where the op-amp leaves its tolerance of sizing's prediction. The
op-amp note gives its figures.

`subris loopgain` reads the block's feed-forward loop on transistors: it
breaks each op-amp output between its second-stage drain and Riso with a probe
and reads the differential and common-mode loop gain by double injection at
the specification's 13 corners, at the two codes around each corner's ideal
trim. Until the block's top exists it runs on the two cells in an ideal
network, and it prints the full model's margins beside the bench's. With
`--netlists build/signoff/filtering_tia/netlists` it runs on the cells that
the last sign-off run extracted. The loop-gain note gives the tables.

`subris reference size` sizes the OTA's constant-gm reference (`ota_reference`)
from the OTA's section of `build/design.json`, and `subris reference check` and
`subris reference startup` read the OTA's gm R1 on it at the specification's 13
corners, its current at the table corners, its operating point and its start-up
from supply ramps. The reference note gives the tables.

The layout writer leaves a manifest of every guard ring beside each GDS, and
the project's rule script (`python -m subris.rules.guard_ring`, KLayout
Python) fails unless each listed group of devices sits in a closed tap ring on
its net, contacted on li and metal1. `make check` runs it on every cell.

On a fresh machine, from the repository's root:

    make          # the main job: tables, network, sizing, netlist, layout and sign-off of the reference target
    make check    # the test command: the same build, pytest, one sign-off run, and the pending list

Both set up a Python 3.11 virtual environment in `.venv` with numpy, scipy,
sympy, lcapy, jinja2, matplotlib, klayout and pytest on their first run. Every
package is installed at the exact version that `constraints.txt` pins, so
every host runs the same numbers. The flow was run with numpy 2.4.6, scipy
1.17.1, sympy 1.14.0, lcapy 1.26, Jinja2 3.1.6, matplotlib 3.11.2, klayout
0.30.12 and pytest 9.2.0. ngspice 45, Magic, netgen and KLayout must be on
PATH, with the SKY130 PDK under `$PDK_ROOT` (`sky130A`).

## Sign-off

Sign-off is the machine's `signoff` command, which the project needs and
configures in `signoff/filtering_tia.toml`. `make check` runs
`signoff run signoff/filtering_tia.toml` once on what it has just built. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which lists every row, cell and fault
of the specification that is not yet built or met, and which `make check`
prints at the end.

## Layout of the repository

| Folder | Contents |
|---|---|
| `subris/` | the Python package: tables (`gmid/`), equations (`equations/`), sizing, netlists, layout, ngspice runner |
| `targets/` | target files (`reference.toml`, `first_order.toml`) |
| `benches/` | benches that sign-off runs on the extracted netlists |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
| `tests/` | pytest, with cases written here in `tests/cases/`, files from elsewhere in `tests/fixtures/`, and planted faults in `tests/faults/` |

Everything that the flow generates lands in `build/` and is never committed.
