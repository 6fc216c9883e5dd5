# Hirail

Hirail is a library of dual-rail flush logic (DRFL) standard cells for SKY130, drawn and sized by our own
Python code so that they sit in sky130_fd_sc_hd rows beside the kit's cells. Every cell is generated from
a floorplan and a sizing file, checked against a hand-written schematic, and judged by `signoff`.

## Build and test

On a fresh machine, from the repository's root:

    make          # builds the library: layouts, schematics, LEF, extracted netlists, Liberty, Verilog
    make test     # builds it, routes the proof block, runs the tests and `signoff run signoff/hirail.toml`

Both commands install the Python packages they need (`requirements.txt`) on first use. All outputs go
under `build/`. The characterisation runs one ngspice process per core; set `HIRAIL_JOBS` to use fewer.

The sizing loop runs outside CI, one cell at a time:

    make loop CELL=drxor2p_1 EVALS=150 SEED=1 JOBS=8

It draws, extracts and simulates the cell at each point it tries, under `build/loop/CELL/`, and writes
the chosen widths to `cells/CELL/sizing.toml` and its log to `doc/loop/`. The library guide's Sizing loop
section describes it. After a loop run, `make` rebuilds the views from the new widths.

## What the project needs

| tool | use |
|---|---|
| Python 3.11 with `klayout` (pip), NumPy, SciPy, pytest | generators, views and tests |
| `signoff` | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and netgen), extraction, LEF, abutment, originality, and later logic, Liberty and benches |
| Magic, netgen, ngspice 45, KLayout | run by `signoff` |
| OpenROAD-flow-scripts in `$FLOW_HOME` (sky130hd platform) | the proof block, `make block` |
| the sky130A PDK under `$PDK_ROOT` | rules, device models and the hd cells |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item stands on `signoff/pending`, which lists every figure not met and every part of the library
not built yet.

## Cells

| cell | function | width | status |
|---|---|---|---|
| drxor2p_1 | Y = A xor B, inputs precharge to 0, outputs to 1 | 12 sites | drawn, sized by the loop and characterised |
| drxor2n_1 | Y = A xor B, inputs precharge to 1, outputs to 0 | 12 sites | drawn and characterised |
| drbufp_1 | Y = A, inputs precharge to 0, outputs to 1 | 4 sites | drawn, sized by the loop and characterised |
| drbufn_1 | Y = A, inputs precharge to 1, outputs to 0 | 4 sites | drawn and characterised |
| drsdfp_1 | scan register pair: Q = D, or SI when SE, at CLK rise; Q = Q_N = 0 after a flush or a scanned flush | 59 sites | drawn and characterised |

Each has an energy-balance bench (balance_CELL). What signoff passes for each cell, and everything
still open (the rest of the planned library, the cells the loop has not sized and any figure not met),
is on `signoff/pending` and in the library guide, doc/library.rst.

## Proof block

`make block` places and routes drfl_pipe4 (block/) with OpenROAD-flow-scripts from `$FLOW_HOME` on the
sky130hd platform, with our LEF, tt Liberty and GDS added. The block is a 4-bit stage between register
pairs: x = d xor k in drxor2p_1, then x[i] xor x[i+1] in drxor2n_1 (drbufn_1 for bit 3), then drbufp_1
into the output pairs. Its twelve drsdfp_1 form one scan chain from si, si_n to q[3], q_n[3], placed by
block/place.tcl, and block/io.tcl puts the two ports of every rail pair side by side. The flow
runs on 2 threads with a fixed seed, writes only under build/block, and sends what it prints to
build/block/flow.txt. `make test` depends on it, so CI routes the block from source on every landing.

After the flow, three of our programs read its output, and `make block` fails if any of them fails:

* `python3 -m hirail.access` reads the routing logs and the final DEF. It fails when the router reports a
  pin without an access point, when detailed routing ends with a DRC violation, or when no drsdfp_1
  sits in an N row or none in an FS row.
* `python3 -m hirail.polarity` reads the routed netlist and cells/polarity.toml. It fails on a net whose
  driver and loads disagree in flush polarity (a P gate into a P gate, for example), on a rail pair that
  does not come from one driver's two outputs, on a kit cell on a rail, and on an unknown cell or pin.
* `python3 -m hirail.spef` reads the routed netlist and the flow's SPEF and writes every rail pair's
  capacitances and their mismatch, worst first, to build/block/rail_pairs.txt.

Each fails on a missing, empty or garbled input. DRC and LVS of the routed block are signoff's routed
check. signoff's bench pipeline (`python3 -m hirail.pipeline`) then simulates the block's dual-rail half
with the routed capacitances at tt and ss, through a scan shift and 64 alternating flush and evaluation
cycles, and compares the outputs with the cycle model in block/model.py. It also integrates the VPWR
charge of each cycle and fits each evaluation and flush pair to the bits the stage holds, which gives
the data-dependent charge, the leakage that a power trace would show, in fC per bit.

## Layout

| folder | contents |
|---|---|
| hirail/ | rule table, PCells, row template, floorplan drawer, cell generators, characteriser, view writers, build steps, sizing loop |
| cells/CELL/ | the CDL schematic (widths as named parameters) and sizing.toml (widths and the loop's groups) |
| cells/polarity.toml | the flush polarity of every pin, read by the polarity checker |
| signoff/ | hirail.toml, the locked hirail.limits.toml and pending |
| lef/, lib/, verilog/ | committed views, equal to the ones the build writes |
| doc/ | library guide, design review, CI times, sizing loop logs |
| block/ | drfl_pipe4: netlist, constraints, ORFS configuration, pair placement and dont_touch scripts, and the cycle model |
| tests/ | pytest tests; tests/cases/ holds our own inputs, tests/faults/ the planted-bug patches |
