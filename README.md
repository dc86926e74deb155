# amble-carry

Approximate and exact adder cells for the IHP SG13G2 kit, drawn to drop into sg13g2_stdcell rows. The cells implement the truth tables of "Inexact Designs for Approximate Low Power Addition by Cell Replacement" (Table 1), error rows included. Every cell is generated from source: an Hdl21 schematic, a stick diagram and the KLayout PCells of the `amble_carry` package, which are registered in the same klayout.db session as the kit's SG13_dev library.

## Set-up

Build the library (schematics, layouts, LEF, extracted netlists, Liberty at every corner and timed Verilog) into `build/`:

    make

Run every test and the sign-off:

    make test

`make test` runs pytest and then `signoff run signoff/amble.toml`, and fails when either fails.

## Tools

The build needs Python 3.11 with `venv`, GNU make, Icarus Verilog and the kit under `$PDK_ROOT/ihp-sg13g2`. The Python packages are pinned in `pyproject.toml` and installed into `build/venv` by `make`.

The project needs `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending` with its reason, which CI prints.

## Status

| cell | state |
|---|---|
| amble_inxa1_1, amble_inxa2_1, amble_inxa3_1, amble_fa_1 | drawn and characterised at the three locked corners, pass drc, abutment, lvs, pex, lef, original, logic, liberty and arcs |
| the other six cells | not drawn yet (see `signoff/pending`) |

The block is described in `doc/block.rst` and the error figures of the approximate adders in `doc/errors.rst` (`python -m amble_carry.errors --bits 8 --cell inxa2` prints them for every NAB). The datasheet is in `doc/datasheet.rst`, the stick format in `doc/stick.rst`, the characterisation method and its cost in `doc/characterisation.rst` (`make char-bench` runs the benchmark of both methods) and the review of the plan in `doc/design_review.rst`. `make views` copies the rebuilt LEF, Liberty and Verilog into `views/`, which sign-off holds equal to the rebuilt ones.
