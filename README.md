# Subris

Subris sizes current-input filtering front ends on SKY130 thick-oxide devices
(nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_high_po). A user gives it
a target (cutoff, Q, transimpedance, IF) and gets back a sized, laid-out and
extracted block with its hand-over views. The first block is the class-AB
second-order filtering TIA (`filtering_tia`). Its first cell, the class-AB
feedback OTA (`fb_ota`), is sized from templated gm/ID tables, written as a
Jinja2 netlist and laid out by generated Magic Tcl.

On a fresh machine, from the repository's root:

    make          # the main job: tables, sizing, netlist, layout and sign-off of the reference target
    make check    # the test command: the same build, pytest, one sign-off run, and the pending list

Both set up a Python 3.11 virtual environment in `.venv` with numpy, scipy,
sympy, lcapy, jinja2, matplotlib and pytest on their first run. ngspice 45,
Magic, netgen and KLayout must be on PATH, with the SKY130 PDK under
`$PDK_ROOT` (`sky130A`).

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
| `subris/` | the Python package: tables (`gmid/`), sizing, netlists, layout, ngspice runner |
| `targets/` | target files (`reference.toml`) |
| `benches/` | benches that sign-off runs on the extracted netlists |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
| `tests/` | pytest, with cases written here in `tests/cases/` and files from elsewhere in `tests/fixtures/` |

Everything that the flow generates lands in `build/` and is never committed.
