# CI times

Wall times of `.ci/run` on a clean clone of main, as the script prints them, pinned to 2 cores with
`taskset -c 0,1` on an 8-core machine of the `chip` kind. The Python packages were already installed,
so the install line does not include downloads; a fresh machine also fetches SciPy and pytest from PyPI.

Run: CI on commit f15ba98, the landing of the proof block's pipeline bench (drxor2p_1, drxor2n_1,
drbufp_1, drbufn_1, drsdfp_1, the routed drfl_pipe4 and its bench).

| step | time |
|---|---|
| install (`make deps`) | 3 s |
| build (`make all`: draw, schematics, LEF, `signoff extract`, Liberty, Verilog, benches) | 1,342 s |
| of which characterisation at tt and ss | 1,335 s |
| test (`make test`: the block, pytest, `signoff run` whole, the balance and wiring reports) | 943 s |
| of which the block's flow (`make block`) | 276 s, detailed routing 240 s |
| of which pytest | 69 s |
| total | 2,288 s (38 min 8 s) |

The characterisation ran 6,300 transients in 44 ngspice processes on 2 workers. A cell's time is the
span from its first process starting to its last ending, while the pool also ran other cells. The
register's jobs start first, so the gates' spans are short.

| cell | corner | processes | transients | span |
|---|---|---|---|---|
| drbufn_1 | tt | 2 | 196 | 20 s |
| drbufp_1 | tt | 2 | 196 | 19 s |
| drxor2n_1 | tt | 4 | 784 | 44 s |
| drxor2p_1 | tt | 4 | 784 | 33 s |
| drbufn_1 | ss | 2 | 196 | 16 s |
| drbufp_1 | ss | 2 | 196 | 15 s |
| drxor2n_1 | ss | 4 | 784 | 33 s |
| drxor2p_1 | ss | 4 | 784 | 35 s |
| drsdfp_1 | tt | 10 | 1,099 | 366 s |
| drsdfp_1 | ss | 10 | 1,281 | 911 s |

On 2 cores the characterisation has taken 832 s, 1,069 s, 1,268 s, 1,127 s, 1,385 s and now 1,335 s
over the last runs with the same transient count, past the 20 minutes that the plan gives this step.
The register's setup and hold jobs dominate, so the search that review:constraint_budget on
signoff/pending asks for must land before the next sequential cell.

Within `signoff run` the slowest checks were arcs (512 s) and spec (483 s), which ran side by side, then
logic (74 s), faults (43 s) and abutment (42 s). spec holds the pipeline bench, whose two corners run
at once, one ngspice process each. At ss it ran from 11:43 to 11:48 by its files' times, about 5 minutes
for 86 cycles of 2 ns while arcs shared the two cores. Alone on a free core it took 4 min 52 s for
both corners side by side. The first 12 cycles at ss, flushes and scan shifts, took 38 s with the model
load, and 6 cycles took 29 s, so about 1.5 s a cycle there; the compare leg's evaluation cycles cost
more, about 3 s a cycle over the whole run. The bench's `minutes` is 20.

The block's flow runs on 2 threads. At f15ba98 its detailed routing spent about 3 of its 4 minutes clearing
two met1 spacing violations beside drxor2p_1's A_N pad in its stubborn-tile pass. The balanced XOR
floorplans of 8a55eb4 removed that pad: detailed routing then took 54 s and global routing 30 s.

At 8a55eb4 CI took 2,380 s in all: install 3 s, build 1,483 s (characterisation 1,474 s for the same
6,300 transients), test 894 s.

At b7e7f9f, which added the sizing loop and resized drbufp_1 and drxor2p_1, CI took 1,884 s in all:
install 3 s, build 1,194 s (characterisation 1,187 s for the same 6,300 transients) and test 687 s. In
the test step the block's flow took about 147 s (detailed routing 49 s), pytest 88 s with the loop's 42
tests, and signoff's slowest checks were arcs (396 s) and spec (365 s), side by side, then logic (67 s)
and faults (52 s, the two objective-sign faults included). CI does not run the loop itself.
