# CI times

Wall times of `.ci/run` on a clean clone of main, as the script prints them, pinned to 2 cores with
`taskset -c 0,1` on an 8-core machine of the `chip` kind. The Python packages were already installed,
so the install line does not include downloads; a fresh machine also fetches SciPy and pytest from PyPI.

Run: the landing that redrew drsdfp_1 with the crossed scan inverters (drxor2p_1, drxor2n_1, drbufp_1,
drbufn_1, drsdfp_1, and the pin-access trial).

| step | time |
|---|---|
| install (`make deps`) | 3 s |
| build (`make all`: draw, schematics, LEF, `signoff extract`, Liberty, Verilog, benches) | 1,075 s |
| of which characterisation at tt and ss | 1,069 s |
| test (`make test`: pin-access trial, pytest, `signoff run` whole, the balance report) | 374 s |
| of which the pin-access trial (ORFS to detailed routing, 2 threads) | 91 s |
| of which pytest | 53 s |
| total | 1,452 s (24 min 12 s) |

The characterisation ran 6,293 transients in 44 ngspice processes on 2 workers. A cell's time is the
span from its first process starting to its last ending, while the pool also ran other cells. The
register's jobs start first, so the gates' spans are short.

| cell | corner | processes | transients | span |
|---|---|---|---|---|
| drbufn_1 | tt | 2 | 196 | 14 s |
| drbufp_1 | tt | 2 | 196 | 17 s |
| drxor2n_1 | tt | 4 | 784 | 35 s |
| drxor2p_1 | tt | 4 | 784 | 35 s |
| drbufn_1 | ss | 2 | 196 | 15 s |
| drbufp_1 | ss | 2 | 196 | 15 s |
| drxor2n_1 | ss | 4 | 784 | 42 s |
| drxor2p_1 | ss | 4 | 784 | 56 s |
| drsdfp_1 | tt | 10 | 1,096 | 322 s |
| drsdfp_1 | ss | 10 | 1,277 | 663 s |

drsdfp_1 ran about as many transients as the old layout (1,114 at tt and 1,268 at ss), but its spans
grew from 268 s and 511 s. The new cell has 68 devices against 64; the time per transient was not
broken down further. Its setup and hold jobs dominate, so review:constraint_budget stays on
signoff/pending.

Within `signoff run` the slowest checks were arcs (178 s), spec (118 s), logic (57 s) and faults (48 s).
Every other check took 31 s or less.
