# arorampbias

arorampbias is a Python sizing tool and the analog block that it sizes. The block, `rampbias`, is the bias generator that feeds the ramp of a time-based ADC on SKY130 at a 1.2 V supply: a beta-multiplier reference on `res_xhigh_po` with a start-up leg, four mirrored 1 µA outputs and a cascoded 2 µA ramp sink. The tool writes the netlists from Jinja2 templates and the layout as Magic Tcl, and the machine's sign-off command judges the result on the extracted netlist at every corner.

The first cell built is `rampsink`, the distribution array with the cascoded ramp sink, the output cascodes and the capacitors of its bias lines (`doc/rampsink.md`). The reference, the start-up leg and the top cell `rampbias` are not built yet, so the benches feed `rampsink` from one subcircuit of ideal sources, `benches/standin.spice`. `signoff/pending` lists every row, cell, view and fault that is still open.

## 1. Set-up

The project needs the tools below on PATH. They are not installed by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches at every corner. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on the pending list. |
| ngspice 45 | benches and studies, on the kit's combined model library |
| Magic 8.3 and Netgen | layout, extraction and LVS |
| KLayout | the kit's DRC deck |
| sky130A | the process kit, under `$PDK_ROOT` |

Two commands set up and check the project:

    make         # creates .venv, installs the Python packages, writes the netlists and the layout, runs signoff
    make test    # runs the tests

The Python packages are pinned in `requirements.txt` (numpy 2.4.6, scipy 1.17.1, jinja2 3.1.6, spicelib 1.6.4, pytest 9.2.0). Every pinned version is served by PyPI.

## 2. Commands

The table below lists the make targets.

| Target | Result |
|---|---|
| `make netlist` | `build/netlist/CELL.spice` of every cell and the bench conditions `build/netlist/bench_bias.spice`, from `designs/rampbias.toml` |
| `make layout` | `build/layout/CELL.tcl`, `.mag` and `.gds` of every cell |
| `make lut` | the device tables `lut/*.npz` and their datasheet `lut/README.md`, from the sweeps of the three devices at every corner and temperature and the Pelgrom pairs; its run time is in `lut/README.md` |
| `make check-layout` | the project's layout checks of every cell on `build/layout/CELL.gds` (guard ring and common centroid for `rampsink`), with KLayout's module in `$PYTHON_EXE` |
| `make mc` | 300 mismatch samples of the extracted cell at tt, 27 °C through `signoff sim`, outside CI |
| `make signoff` | `signoff run signoff/rampbias.toml`, report in `build/signoff/rampbias/` |
| `make study` | reruns `studies/sink_first_point/` |
| `make study-noise` | reruns `studies/sink_noise/`, the noise sizing of the unit and the gate-line capacitor |
| `make test` | pytest |

The cells are listed in build order in `arorampbias/cells/__init__.py`. `make netlist`, `make layout` and `make check-layout` go over that list, and a cell module missing from it, or a cell listed twice, stops them with a message. `python -m arorampbias netlist --point FILE` and `python -m arorampbias layout --point FILE` take another spec point, and `layout --cell NAME` draws one cell. A missing or garbled spec point, a size that is zero or negative, a key under its earlier name, or an unknown kit stops the command with a message, and nothing is written.

## 3. Layout of the repository

| Path | Content |
|---|---|
| `arorampbias/` | the shared modules: spec point, kit facts (`kit.py`), equations, ngspice runner, netlist writer |
| `arorampbias/cells/` | the cell list and one module per cell (`rampsink.py`): its spec keys and checks, ports, device plan, array order, layout plan and Magic values |
| `arorampbias/tables.py`, `arorampbias/gmid.py` | the device tables' generator and their look-up |
| `arorampbias/layout/` | the Magic runner, the shared Tcl library `draw.tcl`, one Tcl file per cell and the layout checks |
| `arorampbias/post/` | scripts that `signoff` runs after a bench (the ramp noise figure of the noise bench) |
| `arorampbias/templates/` | one Jinja2 netlist template per cell, and the bench conditions |
| `lut/` | sweep decks, the committed device tables and their datasheet |
| `designs/` | spec points |
| `benches/` | ngspice decks that `signoff` runs, one folder per cell, and `standin.spice`, the one subcircuit that stands in for the reference and the cascode-line bias |
| `signoff/` | configuration, the locked copy of the specification's limits, `pending` |
| `studies/` | scripted studies and their reports |
| `doc/` | cell description of `rampsink`, design review table |
| `tests/` | pytest; `tests/cases/` for inputs written here, `tests/fixtures/` for files from elsewhere, `tests/faults/` for the planted patches |
| `build/` | everything generated, ignored by git |

`.ci/run` is the CI job. It runs the tests, builds every netlist and the layout from source, runs the layout checks and `signoff run` whole, prints `signoff/pending` and the time of each step, and fails when a layout check fails or on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## 4. Layout checks

`signoff` judges neither a guard ring nor a common-centroid placement: its DRC and LVS pass a layout without a ring, and the kit's mismatch model has no gradient term, so no simulation sees a broken placement. The project therefore checks both itself, on the built GDS, with two KLayout scripts that `make check-layout` runs.

| Check | Fails when | Tolerance |
|---|---|---|
| `arorampbias/layout/check_guard_ring.py` | no p-tap ring (tap under p-select) encloses every gate of the array, or the ring closes only over a wider gap | a gap up to 0.41 µm, the ring's own width |
| `arorampbias/layout/check_centroid.py` | a group's centroid lies off the array's centre, or a row does not end in a dummy | 0.1 of the unit pitch on each axis |

Each check takes the cell as an argument (`--cell rampsink`) and reads the array units from the GDS by instance name, in the cell `CELL_unit` and in the cells `CELL_unit_w<W>_l<L>` that the writer draws for a unit of another width. Each check prints what it measured and ends in a PASS or FAIL line. The faults `guard_ring_missing` and `centroid_broken` of `signoff/rampbias.toml` plant each fault in the layout writer and must make `make check-layout` fail.

## 5. Device tables

The sizer reads the kit's behaviour from three committed tables, one per device (`nfet_01v8_lvt`, `pfet_01v8_lvt`, `nfet_03v3_nvt`). Each holds I_D, gm, gds, gmb, V_th, V_dsat, C_gg, C_gd and C_dd over V_GS, V_DS, L, the five corners and −40, 27 and 125 °C, the drain noise density at 1 kHz and 10 MHz on a coarser grid, and in its header the Pelgrom fits of 200 mismatch pairs at three sizes. `lut/README.md` is their datasheet. The sweeps write ngspice raw files, which spicelib reads.

`arorampbias/gmid.py` looks the tables up by name in the manner of pygmid, for example gm/I_D, I_D/W or the excess noise factor at a given L, V_DS and gm/I_D or V_GS. A query outside the swept grid stops with a message that names the quantity and its range. The tests rebuild two slices and compare them with the committed tables, and check one point of each device against a separate ngspice run (`.op` by a central difference, `.ac` and `.noise`) to 1 %.
