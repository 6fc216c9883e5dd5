# CI times

Wall times of `.ci/run` on a clean clone of main, as the script prints them, with an empty HOME, on an
8-core machine of the `chip` kind: once on all 8 cores and once pinned to 2 cores with `taskset -c 0,1`.
The Python packages were already installed, so the install line does not include downloads; a fresh
machine also fetches SciPy and pytest from PyPI.

Runs: CI on commit bbbc96e, which brought drsdfp_1's pin column, the interpolating setup and hold search
and the paired ports of the proof block.

| step | 8 cores | 2 cores |
|---|---|---|
| install (`make deps`) | 3 s | 2 s |
| build (`make all`: draw, schematics, LEF, `signoff extract`, Liberty, Verilog, benches) | 312 s | 1,107 s |
| of which characterisation at tt and ss | 308 s | 1,101 s |
| test (`make test`: the block, pytest, `signoff run` whole, the balance and wiring reports) | 581 s | 660 s |
| of which the block's flow (ORFS) | 97 s, detailed routing 53 s | 72 s, detailed routing 40 s |
| of which pytest | 106 s | 92 s |
| of which signoff's spec check (balance benches and the pipeline bench) | 289 s | 307 s, beside arcs at 410 s |
| total | 896 s (14 min 56 s) | 1,769 s (29 min 29 s) |

The characterisation ran 4,842 transients in 44 ngspice processes, 6,300 before the new search. A cell's
time is the span from its first process starting to its last ending, while the pool also ran other cells.

| cell | corner | processes | transients | span, 8 cores | span, 2 cores |
|---|---|---|---|---|---|
| drbufn_1 | tt | 2 | 196 | 9 s | 17 s |
| drbufp_1 | tt | 2 | 196 | 8 s | 16 s |
| drxor2n_1 | tt | 4 | 784 | 19 s | 26 s |
| drxor2p_1 | tt | 4 | 784 | 16 s | 29 s |
| drbufn_1 | ss | 2 | 196 | 11 s | 10 s |
| drbufp_1 | ss | 2 | 196 | 8 s | 10 s |
| drxor2n_1 | ss | 4 | 784 | 22 s | 30 s |
| drxor2p_1 | ss | 4 | 784 | 34 s | 27 s |
| drsdfp_1 | tt | 10 | 437 | 152 s | 375 s |
| drsdfp_1 | ss | 10 | 485 | 251 s | 713 s |

drsdfp_1's setup and hold searches took 415 transients for its 108 constraint points at tt (3.84 a
point) and 463 at ss (4.29 a point), two copies of the cell a transient. The bisection before took 1,077
and 1,259, one copy a transient, with 1,099 and 1,281 transients for the whole cell. The 3 a point that
the next four registers need is not met (review:constraint_budget on signoff/pending, and the library
guide's Views and characterisation for the runs with one and four copies).

On 2 cores the characterisation took 1,101 s, against 1,187 s for 6,300 transients at b7e7f9f and
832 s to 1,474 s over the landings before it, so the new search saved little time: its transients carry
two copies of the cell. drsdfp_1's ss jobs spanned 713 s on 2 workers, against 911 s in CI at f15ba98.

Within `signoff run` on 2 cores the slowest checks were arcs (410 s) and spec (307 s), which ran side by
side, then logic (53 s) and faults (50 s). On 8 cores arcs took 81 s and spec 289 s, most of it the
pipeline bench, whose two corners run at once on one thread each. Both runs routed the block alike and
gave the same rail pair table.

Before this landing, CI at b7e7f9f took 1,884 s on 2 cores (install 3 s, build 1,194 s with 1,187 s of
characterisation, test 687 s) and at 9a48be3 1,634 s.
