# EASEL

EASEL is a Python library that draws SKY130 analog layout with `klayout.db`. It builds every cell from its own device primitives: thin- and thick-oxide MOSFETs (nfet_01v8, pfet_01v8, nfet_g5v0d10v5 and pfet_g5v0d10v5), interdigitated arrays with dummies, matched current-mirror groups, cross-coupled pairs, guard rings and deep n-well tubs. No kit PCell or kit cell is copied, and only the kit's device models are used.

Release 1 proves the library on a dynamic MUX-driven pulse-triggered level shifter, which moves an edge from a 1.8 V low-side domain into a 5 V floating domain. A plain PTAC shifter is drawn from the same cells for comparison. Release 2 adds a low-noise, fully differential folded-cascode OTA.

Schematics and testbenches are drawn in xschem and netlisted by xschem. The layout generator never writes a netlist, so LVS compares two independent views. The block schematic places the cells' own symbols (xschem/*.sym), and its netlist holds their subcircuits. The block layout places the cells' bare forms in one tub, and `signoff run` holds the block to its rows on its extracted netlist.

## Building and checking

We use three make targets from the top of the repository:

| command | what it does |
|---|---|
| `make` | builds every view from source: xschem netlists into build/xschem/, layouts into build/gds/, bench decks into build/benches/ |
| `make test` | runs the unit tests with pytest |
| `make check-guard-rings` | runs our own guard-ring check (`python -m easel.check`) on every built layout |
| `make check` | runs `make`, `make test`, `make check-guard-rings`, `signoff run signoff/level_shifter.toml` and `signoff run signoff/level_shifter_rc.toml` whole, and fails when any of them fails |

The test command of the project is `make check`. CI runs `.ci/run`, which installs what it needs, prints the open items and then calls `make check`. Before its first Python step, make creates `.venv/` and installs the packages pinned in requirements.txt into it, so that `make` and `make check` need no set-up of their own. Another interpreter can be named with `PYTHON=`, for example `make check PYTHON=python3`, and make then takes it as it is.

## Sign-off

The sign-off tool is `signoff`. The project needs it on every machine, because `make check` runs it. `signoff help`, `signoff help drawn` and `signoff help project` describe it. It runs DRC in KLayout and Magic, LVS with Netgen, parasitic extraction, and our own benches on the extracted netlist over corners and mismatch. Reports and tool logs go to build/signoff/.

The specification is signoff/level_shifter.limits.toml, and signoff/level_shifter.toml names the cells and their views. It holds the MUX shifter on Magic's extraction without wire resistance, at every corner. signoff/level_shifter_rc.toml is the rc stand-in: the same block on signoff's extraction with wire resistance, at ss_hot only, with rows of our own for delay_rise, delay_rise_after_slew, the four binding cmti cases and the runt-then-edge case that binds with wire resistance (doc/mux_level_shifter.rst, Wire resistance). Only the last line of a run counts:

- `SIGNOFF PASS` means that every check passed. Only this is signed off.
- `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. This is expected while the design is being built, and `make check` passes.
- `SIGNOFF FAIL` or `SIGNOFF ERROR` fails `make check`.

signoff/pending lists what is still open, one row per item, and CI prints it before the check runs. A row is removed as soon as nothing under it fails. The specification and the pending list are locked, and `signoff lock` compares them with their locked copies.

## What the machine needs

The following tools must be on PATH:

- Magic and Netgen (DRC, extraction and LVS)
- KLayout (DRC)
- xschem (schematics and netlists)
- ngspice (benches)
- `signoff`

The sky130A PDK must be installed under `$PDK_ROOT`, so that `$PDK_ROOT/sky130A` exists. GNU make, patch and Python 3 with the venv module are taken from Debian's packages.

The Python packages come from PyPI: `klayout` (which provides the `klayout.db` module the library draws with) and `pytest`. requirements.txt pins them, and make installs them into `.venv/` in the repository when that is missing or older than requirements.txt. The two commands of a new checkout are therefore:

```
make
make check
```

xschem stops without writing a netlist when `$HOME/.xschem` is missing, so that folder must exist. `.ci/run` creates it, and makes a temporary HOME when HOME is empty or not writable.

## Repository layout

| folder | contents |
|---|---|
| easel/ | the library: technology rules, device primitives, arrays, mirrors, latches, rings, tubs, the row, ring and tub stacker, routing, met5 supply grids joined to rings by via stacks, the guard-ring check, and the device-stress script that the cmti bench runs after each run (`easel/stress.py`, standard library only, run by `python3`) |
| easel/cells/ | the cell generators and the block generator (mux_level_shifter), which write build/gds/CELL.gds |
| xschem/ | schematics and symbols of every cell, the block schematic mux_level_shifter.sch, and the testbenches |
| signoff/ | the sign-off configurations (the block on every corner, and the rc stand-in), the specification and the pending list |
| tests/ | unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design notes: the cells, the HSG receiver, the pulse generator, the MUX shifter's datasheet, the doubling table, the CI time table and the design-review table |
| doc/figures/ | pictures for the notes, and `render_layout.py`, which draws a cell's layout to a PNG (`python doc/figures/render_layout.py build/gds/CELL.gds doc/figures/CELL.png [--width PIXELS]`) |
| build/ | everything that is generated (not committed) |

GDS, extraction, waveform and log files are never committed. They are rebuilt from source by `make`.
