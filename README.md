# Hirail

Hirail is a library of dual-rail flush logic (DRFL) standard cells for SKY130, drawn and sized by our own
Python code so that they sit in sky130_fd_sc_hd rows beside the kit's cells. Every cell is generated from
a floorplan and a sizing file, checked against a hand-written schematic, and judged by `signoff`.

## Build and test

On a fresh machine, from the repository's root:

    make          # builds the library: layouts, schematics, LEF, extracted netlists, Liberty, Verilog
    make test     # builds it, runs the tests, the pin-access trial and `signoff run signoff/hirail.toml`

Both commands install the Python packages they need (`requirements.txt`) on first use. All outputs go
under `build/`. The characterisation runs one ngspice process per core; set `HIRAIL_JOBS` to use fewer.

## What the project needs

| tool | use |
|---|---|
| Python 3.11 with `klayout` (pip), NumPy, SciPy, pytest | generators, views and tests |
| `signoff` | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and netgen), extraction, LEF, abutment, originality, and later logic, Liberty and benches |
| Magic, netgen, ngspice 45, KLayout | run by `signoff` |
| OpenROAD-flow-scripts in `$FLOW_HOME` (sky130hd platform) | the pin-access trial, `make access` |
| the sky130A PDK under `$PDK_ROOT` | rules, device models and the hd cells |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item stands on `signoff/pending`, which lists every figure not met and every part of the library
not built yet.

## Cells

| cell | function | width | status |
|---|---|---|---|
| drxor2p_1 | Y = A xor B, inputs precharge to 0, outputs to 1 | 12 sites | drawn and characterised |
| drxor2n_1 | Y = A xor B, inputs precharge to 1, outputs to 0 | 12 sites | drawn and characterised |
| drbufp_1 | Y = A, inputs precharge to 0, outputs to 1 | 4 sites | drawn and characterised |
| drbufn_1 | Y = A, inputs precharge to 1, outputs to 0 | 4 sites | drawn and characterised |
| drsdfp_1 | scan register pair: Q = D, or SI when SE, at CLK rise; Q = Q_N = 0 after a flush or a scanned flush | 57 sites | drawn and characterised |

Each has an energy-balance bench (balance_CELL). What signoff passes for each cell, and everything
still open (the rest of the planned library, the sizing loop, the proof block and any figure not met),
is on `signoff/pending` and in the library guide, doc/library.rst.

## Pin-access trial

`make access` places and routes a small block of our row cells with OpenROAD-flow-scripts (`$FLOW_HOME`)
on the sky130hd platform and checks that the router could reach every pin. The block, block/access,
holds four drsdfp_1 in one scan chain, with their D rails driven by drxor2p_1, drxor2n_1, drbufp_1 and
drbufn_1. Every input and output is on a net with another pin, and our instances and nets are
dont_touch, so the flow routes the netlist as written. The four registers are fixed one in each
orientation a row can hold (N, FS, FN and S), and the rest is placed by the flow. It runs on 2 threads
with a fixed seed up to detailed routing, in about a minute and a half. All of its output goes to
build/access, and what it prints to build/access/flow.txt.

`python3 -m hirail.access` then reads the global and detailed routing logs and the routed DEF. It fails
when

* the router reports a pin without an access point, in either log
* the detailed router ends with a DRC violation
* no drsdfp_1 is placed in N, or none in FS
* a log or the DEF is missing or empty, or holds a line that it cannot parse

The router names only the first pin without an access point in each instance, so a failing run can
hide more pins behind the one it names. DRC and LVS of a routed block are `signoff`'s, not this trial's.

## Layout

| folder | contents |
|---|---|
| hirail/ | rule table, PCells, row template, floorplan drawer, cell generators, characteriser, view writers, build steps |
| cells/CELL/ | the hand-written CDL schematic (widths as named parameters) and sizing.toml |
| signoff/ | hirail.toml, the locked hirail.limits.toml and pending |
| lef/, lib/, verilog/ | committed views, equal to the ones the build writes |
| doc/ | library guide, design review, CI times |
| block/access/ | the pin-access trial: netlist, constraints, ORFS configuration and placement script |
| tests/ | pytest tests; tests/cases/ holds our own inputs, tests/faults/ the planted-bug patches |
