# arorampbias

arorampbias is a Python sizing tool and the analog block that it sizes. The block, `rampbias`, is the bias generator that feeds the ramp of a time-based ADC on SKY130 at a 1.2 V supply: a beta-multiplier reference on `res_xhigh_po` with a start-up leg, four mirrored 1 µA outputs and a cascoded 2 µA ramp sink. The tool sizes the cells from the spec point and the device tables, writes the netlists from Jinja2 templates and the layout as Magic Tcl, and the machine's sign-off command judges the result on the extracted netlist at every corner.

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

    make         # creates .venv, installs the Python packages, sizes, writes the netlists and the layout, runs signoff
    make test    # runs the tests

The Python packages are pinned in `requirements.txt` (numpy 2.4.6, scipy 1.17.1, jinja2 3.1.6, spicelib 1.6.4, pytest 9.2.0). Every pinned version is served by PyPI.

## 2. Commands

The table below lists the make targets.

| Target | Result |
|---|---|
| `make size` | `build/sizes/rampbias.json`, the sizes of every cell, and the sizing report `build/sizes/rampbias.md`, from the requirements in `designs/rampbias.toml`, the device tables and the reference noise study; it takes about two minutes |
| `make netlist` | `build/netlist/CELL.spice` of every cell and the bench conditions `build/netlist/bench_bias.spice`, from the spec point and its sizes |
| `make layout` | `build/layout/CELL.tcl`, `.mag` and `.gds` of every cell |
| `make lut` | the device tables `lut/*.npz` and their datasheet `lut/README.md`, from the sweeps of the three devices at every corner and temperature and the Pelgrom pairs; its run time is in `lut/README.md` |
| `make check-layout` | the project's layout checks of every cell on `build/layout/CELL.gds` (guard ring and common centroid for `rampsink`), with KLayout's module in `$PYTHON_EXE` |
| `make mc` | 300 mismatch samples of the extracted cell at tt, 27 °C through `signoff sim`, outside CI |
| `make signoff` | `signoff run signoff/rampbias.toml`, report in `build/signoff/rampbias/` |
| `make record` | `doc/signoff_run.json`, the worst figure of each row of the last sign-off run with its commit, which the sizing report sets beside its predictions; `doc/sizing.md` is the sizing report of the default point beside that record, and a test holds it to the sizer's |
| `make study` | reruns `studies/sink_first_point/` |
| `make study-noise` | reruns `studies/sink_noise/`, the noise sizing of the unit and the gate-line capacitor |
| `make study-reference-noise` | reruns `studies/reference_noise/`, the output current noise of a simple beta multiplier, which the sizer takes as S_I,ref until the reference is built |
| `make study-resistors` | reruns `studies/sink_topology/resistors.py`, the kit's poly resistors compared for the degeneration of the ramp sink |
| `make study-topology` | reruns `studies/sink_topology/study.py`, the ramp-sink candidates sized by the sizer and run in the benches; it takes about 20 minutes |
| `make test` | pytest |

The cells are listed in build order in `arorampbias/cells/__init__.py`. `make netlist`, `make layout` and `make check-layout` go over that list, and a cell module missing from it, or a cell listed twice, stops them with a message. The spec point holds requirements only. `python -m arorampbias size --point FILE` sizes another spec point, and `netlist` and `layout` take `--point FILE` and read the sizes of that point from `build/sizes/NAME.json`, or from `--sizes FILE`. `layout --cell NAME` draws one cell. The table `[sink]` of a spec point names the ramp sink's topology (`plain` or `degenerated`; a point without it takes `degenerated`, the topology that the sink-topology study chose). `designs/rampbias.toml` names `plain`, because the layout writer does not draw the degenerated sink's resistors yet, and `layout` refuses a degenerated design with a message. A missing or garbled spec point, a spec point that holds sizes, a sizes file written for other requirements, a size that is zero or negative, a key under its earlier name, or an unknown kit stops the command with a message, and nothing is written. A spec point that no size meets stops the sizer with both bounds and the corner that sets each, and nothing is written.

## 3. Layout of the repository

| Path | Content |
|---|---|
| `arorampbias/` | the shared modules: spec point, kit facts (`kit.py`), equations, device tables, the sizer (`sizer.py`) and its report, ngspice runner, netlist writer, the reader of the reference noise study (`reference_density.py`), the record of a sign-off run (`record.py`) and the run folders, raw files and records of the scripted studies (`studies.py`) |
| `arorampbias/cells/` | the cell list and one module per cell (`rampsink.py`): its spec keys and checks, ports, device plan, array order, layout plan and Magic values |
| `arorampbias/tables.py`, `arorampbias/gmid.py` | the device tables' generator and their look-up |
| `arorampbias/layout/` | the Magic runner, the shared Tcl library `draw.tcl`, one Tcl file per cell and the layout checks |
| `arorampbias/post/` | scripts that `signoff` runs after a bench: the ramp noise figure of the noise bench, which adds the thermal noise of the kit resistor bodies that ngspice leaves noiseless |
| `arorampbias/templates/` | one Jinja2 netlist template per cell, and the bench conditions |
| `lut/` | sweep decks, the committed device tables and their datasheet |
| `designs/` | spec points |
| `benches/` | ngspice decks that `signoff` runs, one folder per cell, and `standin.spice`, the one subcircuit that stands in for the reference and the cascode-line bias |
| `signoff/` | configuration, the locked copy of the specification's limits, `pending` |
| `studies/` | scripted studies and their reports |
| `doc/` | cell description of `rampsink`, design review table |
| `tests/` | pytest; `tests/cases/` for inputs written here and `tests/faults/` for the planted patches. Files from elsewhere would go in `tests/fixtures/`, which the project does not need yet. |
| `build/` | everything generated, ignored by git |

`.ci/run` is the CI job. It runs the tests, builds every netlist and the layout from source, runs the layout checks and `signoff run` whole, prints `signoff/pending` and the time of each step, and fails when a layout check fails or on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## 4. Layout checks

`signoff` judges neither a guard ring nor a common-centroid placement: its DRC and LVS pass a layout without a ring, and the kit's mismatch model has no gradient term, so no simulation sees a broken placement. The project therefore checks both itself, on the built GDS, with two KLayout scripts that `make check-layout` runs.

| Check | Fails when | Tolerance |
|---|---|---|
| `arorampbias/layout/check_guard_ring.py` | no p-tap ring (tap under p-select) holds every gate of the array inside it, or the ring closes only over a wider gap. A tap drawn over the gates is no ring, and the units left outside a ring are named. | a gap up to 0.41 µm, the ring's own width |
| `arorampbias/layout/check_centroid.py` | a group's centroid lies off the array's centre, or a row does not end in a dummy | 0.1 of the unit pitch on each axis |

Each check takes the cell as an argument (`--cell rampsink`) and reads the array units from the GDS by instance name, in the cell `CELL_unit` and in the cells `CELL_unit_w<W>_l<L>` that the writer draws for a unit of another width. Each check prints what it measured and ends in a PASS or FAIL line. The faults `guard_ring_missing` and `centroid_broken` of `signoff/rampbias.toml` plant each fault in the layout writer and must make `make check-layout` fail.

## 5. Device tables

The sizer reads the kit's behaviour from three committed tables, one per device (`nfet_01v8_lvt`, `pfet_01v8_lvt`, `nfet_03v3_nvt`). Each holds I_D, gm, gds, gmb, V_th, V_dsat, C_gg, C_gd and C_dd over V_GS, V_DS, L, the five corners and −40, 27 and 125 °C, the drain noise density at 1 kHz and 10 MHz on a coarser grid, and in its header the Pelgrom fits of 200 mismatch pairs at three sizes. `lut/README.md` is their datasheet. The sweeps write ngspice raw files, which spicelib reads.

`arorampbias/gmid.py` looks the tables up by name in the manner of pygmid, for example gm/I_D, I_D/W or the excess noise factor at a given L, V_DS and gm/I_D or V_GS. It interpolates linearly between grid points, in ln L along the length and on the logarithm of the currents, transconductances and noise densities. A gm/I_D or I_D/W query is solved for V_GS on the swept gate points, and a curve that is not monotonic in V_GS is refused. A gm/I_D query uses only the falling side of gm/I_D, from its peak up. In every committed table the peak is the first gate point, so the whole curve is the falling side. A query more than 1e-12 outside the swept grid stops with a message that names the quantity and its range. The generator takes a drain or gate point of the sweep only within 1 nV of a swept value.

The tables refer gm, gds and gmb to the device's terminals, outside the diffusion resistances, while the model reports them at the channel's own nodes. The width runs and the pair runs in the header keep the model's own values. The tests compare the tables with separate ngspice runs and with the kit as the table below lists. Each separate run is a deck of `tests/cases/` whose netlist the test writes itself, at tt and 27 °C unless stated. Every tolerance is relative, with no absolute floor.

| Quantity | Compared with | Where | Tolerance |
|---|---|---|---|
| I_D/W, gm/I_D, gds and gmb | central differences over ±1 mV of gate, drain and body, at the terminals | one grid point of each device | 1 % |
| V_th and V_dsat | the model's operating-point values | the same points | 1 % |
| C_gg, C_gd and C_dd | the imaginary part of the gate and drain admittances at 1 kHz, with the gate or the drain driven | the same points | 1 % |
| S_th and S_fl | `.noise` at 10 MHz and 1 kHz | the same points | 1 % |
| excess noise factor | S_th / ((2/3)·4kT·gm) from the separate run | the `nfet_01v8_lvt` point | 1 % |
| I_D/W and gm/I_D of a gm/I_D query and of an I_D/W query | a run at the looked-up V_GS | `nfet_01v8_lvt` at L = 14.7 µm and V_DS = 0.35 V, between grid points in L, V_DS and V_GS | 1 %, which the nearest grid point misses by 2.5 % to 17 % |
| the width runs' I_D/W and gm/I_D | a run at the same width, length and bias, with the model's own gm | W = 0.5 µm of each device | 1 % |
| the kit's A_VT in the header | √2 times the kit's per-device constant in `models_global.spice`, with the model's width factor for `nfet_03v3_nvt`, calculated in the test | the table's width and every pair size of each device | 1e-9 |
| σ(ΔV_T) and σ(ΔI/I) of the pairs | a second run of the pairs with the seed that the header records | `nfet_01v8_lvt` 1/1 µm at 27 °C | 1e-4 |
| fitted A_VT | the kit's A_VT, calculated in the test | every device at −40 and 27 °C | 12 % for the mean, 20 % for each size |
| fitted A_β | zero, because the kit draws only the threshold | every device at −40 and 27 °C | below 0.1 %·µm |
| every base and noise array | a rebuilt slice | `nfet_01v8_lvt` at tt, 27 °C, L = 13.5 µm and `pfet_01v8_lvt` at ss, 125 °C, L = 2 µm | 1e-4 |

The look-up itself is tested on synthetic tables with a closed form, including a gm/I_D curve that rises and then falls, curves that are not monotonic, and queries 0.9e-12 and 1.1e-12 past each end of each axis.
