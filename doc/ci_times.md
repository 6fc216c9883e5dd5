# CI times

Wall times of `.ci/run` on a clean clone of main, as the script prints them, pinned to 2 cores with
`taskset -c 0,1` on an 8-core machine of the `chip` kind. The Python packages were already installed,
so the install line does not include downloads; a fresh machine also fetches SciPy and pytest from PyPI.

Run: the landing that redrew drsdfp_1 at 57 sites with the crossed scan inverters, CI on commit
05e621a (drxor2p_1, drxor2n_1, drbufp_1, drbufn_1, drsdfp_1, and the pin-access trial).

| step | time |
|---|---|
| install (`make deps`) | 3 s |
| build (`make all`: draw, schematics, LEF, `signoff extract`, Liberty, Verilog, benches) | 1,276 s |
| of which characterisation at tt and ss | 1,268 s |
| test (`make test`: pin-access trial, pytest, `signoff run` whole, the balance report) | 336 s |
| of which pytest | 41 s |
| total | 1,615 s (26 min 55 s) |

The characterisation ran 6,300 transients in 44 ngspice processes on 2 workers. A cell's time is the
span from its first process starting to its last ending, while the pool also ran other cells. The
register's jobs start first, so the gates' spans are short.

| cell | corner | processes | transients | span |
|---|---|---|---|---|
| drbufn_1 | tt | 2 | 196 | 14 s |
| drbufp_1 | tt | 2 | 196 | 15 s |
| drxor2n_1 | tt | 4 | 784 | 46 s |
| drxor2p_1 | tt | 4 | 784 | 42 s |
| drbufn_1 | ss | 2 | 196 | 19 s |
| drbufp_1 | ss | 2 | 196 | 16 s |
| drxor2n_1 | ss | 4 | 784 | 38 s |
| drxor2p_1 | ss | 4 | 784 | 37 s |
| drsdfp_1 | tt | 10 | 1,099 | 412 s |
| drsdfp_1 | ss | 10 | 1,281 | 824 s |

The same build took 359 s on 8 workers. drsdfp_1 runs about as many transients as the 58-site layout
did (1,114 at tt and 1,268 at ss), but on 2 cores the characterisation has taken 832 s, 1,069 s (the
59-site layout) and now 1,268 s, past the 20 minutes that the plan gives this step. The time per
transient was not broken down further. The register's setup and hold jobs dominate, so the search
that review:constraint_budget on signoff/pending asks for must land before the next sequential cell.

Within `signoff run` the slowest checks were arcs (151 s), spec (72 s), faults (48 s) and logic (40 s).
Every other check took 20 s or less.
