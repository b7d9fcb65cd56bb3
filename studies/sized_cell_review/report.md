# Review of the wide-swing reference diode and the larger units

These decks and scripts are the runs behind findings R21 to R25 of the design review (its section 8, "Review of the sized cell"). They were run on the schematic only, in a working clone of commit 2c9d991 with this folder placed at `review/` in the clone's root, which is where every script looks for the project (its parent folder). The clone's spec point then held the 1.49/13.5 µm units and the 0.08 V shift, and the variants below change them as the table gives.

## 1. Cells

The cell variants are written by `cells.py` from `build/netlist/rampsink.spice`, which `python -m arorampbias netlist` builds from the spec point of this clone. The table below lists them.

| Variant | Reference diode | Reference cascode gate | Unit (µm) | Series R_s |
|---|---|---|---|---|
| `today` | plain | | 1.49/13.5 | |
| `big` | plain | | 1.78/16 | |
| `wide` | cascoded | `vcasco` | 1.49/13.5 | |
| `wide_big` | cascoded | `vcasco` | 1.78/16 | |
| `wide_big_own` | cascoded | own port `vcascr`, no capacitor | 1.78/16 | |
| `wide_big_vcasc` | cascoded | `vcasc` | 1.78/16 | |
| `big_rs`, `big_rssw` | plain | | 1.78/16 | 1.7 MΩ |
| `wide_big_rs`, `wide_big_rssw` | cascoded | `vcasco` | 1.78/16 | 1.7 MΩ |
| `wide_big_own_rssw` | cascoded | `vcascr` | 1.78/16 | 1.7 MΩ |

In the R_s variants the reference units and the cascode stay on `iref`, and the copies' gates and the 140-finger capacitor sit on the node `line` behind R_s. The `_rssw` variants add a switch across R_s on the global node `rsctl`, which the precharge closes.

## 2. Decks

Every deck is run by `run.py` through the project's runner, one thread a run and three runs at a time, for example `.venv/bin/python review/run.py headroom.sp --cells today,wide_big --corners all`. Each run has its folder under `runs/DECK/CELL/CORNER` with the deck as run, its `.spiceinit` and its log, and the figures of a call are collected in `runs/DECK.json`. `derive.py` writes the `bench_*.sp` copies of the project's benches, and `standin.spice` adds a stand-in with a third line for the `_own` variants.

| Deck | Case |
|---|---|
| `headroom.sp` | reference cascode V_DS and V_dsat, unit V_DS, branch errors against nominal, DC flatness |
| `shift.sp` | branch errors against the level of `vcasco`, with `vcasc` held at the line plus 0.08 V |
| `step.sp` | output steps seen on `vcasco`, `reference_drain`, the line, the ramp sink and output 2 |
| `coupling_wire.sp` | the coupling bench with wiring capacitance from output 1 to `vcasco` |
| `loop.sp` | impedance of `iref` and the current transfer to the ramp sink, 1 Hz to 1 GHz |
| `startup.sp` | the line charged from 0 V by 1 µA, the cascode lines from bias branches that may start late |
| `precharge.sp`, `precharge_rs.sp` | the line precharged to its operating point, the cascode lines charged from 0 V by 0.5 µA branches, without and with R_s |
| `linecap.sp`, `rsdrop.sp` | capacitance of `vcasco`, DC drop across R_s |
| `bench_*.sp` | the project's benches on the variants; `mc.py` runs the mismatch bench on `tt_mm` with seeds 1 to 40 |

`settle.py` gives the settling times of the start-up runs, `shares.py` the sinc²-weighted noise share of each device, and `show.py` prints a figure table.

## 3. Repeating the runs

The steps below repeat the runs. The folders `cells/`, `runs/` and the `bench_*.sp` copies are written by the scripts and are not committed.

    git worktree add /tmp/review 2c9d991
    cp -r studies/sized_cell_review /tmp/review/review
    cd /tmp/review
    make venv && .venv/bin/python -m arorampbias netlist
    .venv/bin/python review/derive.py
    .venv/bin/python review/cells.py
    .venv/bin/python review/run.py headroom.sp --cells today,wide_big --corners all

The figures of each finding, with the decks and corners that gave them, stand in the design review, section 8.
