Design review
=============

Every finding below was shown with a failing case in a simulation or a worked example before the design
changed. Findings DR1 to DR9 come from the review of the architecture before any design work. R1 and R2
are reviews of changes we proposed while laying out the first cells. S1 and S2 are cases from a second
reading of the plan, each run in a short schematic simulation. C1 to C3 come from the review of the
register characteriser, which changed how DR4's searches run. RB1 to RB4 come from the review of the
block, pipeline, balance and loop plans. X1 to X6 come from the review of the XOR floorplans that
wire A and A_N alike, and from the proof block runs that followed it. L1 to L4 come from a review of the
sizing loop as first written, which ran stand-in workers, surrogates and real points against it. P1 to
P4 come from the review of drsdfp_1's pin column, which brings each rail pair's pins within 4 sites of
each other. A part that is not built yet is named in the last column, and its check lands with it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - covered by
   * - DR1
     - high
     - The 12-device XOR leaves nb and nbn (P gate) or pb and pbn (N gate) floating through the flush,
       holding what the last B left. The VPWR charge per cycle then depends on whether B changed
       (15% spread at tt with 4 fF loads).
     - Two restoring devices per XOR, 14 devices in all: pfets from nb and nbn to VPWR gated by B and
       B_N in the P gate, nfets from pb and pbn to VGND in the N gate.
     - LVS of drxor2p_1 and drxor2n_1 against the 14-device schematics (signoff lvs). The balance benches
       balance_drxor2p_1 and balance_drxor2n_1 come with the energy-balance benches.
   * - DR2
     - high
     - A 0.36 um nfet is legal in the rules but has no bin in the kit's combined models, so every
       ngspice run stops with "could not find a valid modelname".
     - Every finger is at least 0.42 um. The rule table keeps 0.36 um as a DRC figure only.
     - tests/test_layout.py: 0.41 um is refused by the sizing file and the generator, 0.42 um is drawn.
       signoff logic at ss comes with the Verilog models.
   * - DR3
     - high
     - A single-rail SI driven by the previous pair's Q loads one rail only and toggles with the data.
     - Dual-rail scan input SI and SI_N, chained from Q and Q_N.
     - balance_drsdfp_1 with the chain's load (signoff spec). hirail/polarity.py on the routed
       drfl_pipe4 in `make block`, with SI and SI_N labelled as rails that flush to 0.
   * - DR4
     - high
     - Plain bisection for constraint tables costs about 7,000 transients a corner.
     - Brackets seeded from the neighbouring point and stopping at 2 ps, D and D_N (and SI and SI_N)
       moved together in one transient, work split by cell, corner, group and kind. Two parts were
       measured the other way round. Several copies per transient pay only where their edges coincide:
       for the gates one copy per transient took 57 CPU-seconds for drxor2p_1 at ss where 49 copies took
       235, and seven register copies with staggered clock edges took 20,858 time points over 75 ns
       against 826 for one copy over 8 ns. So clock to output keeps copies (the loads of one step class
       at one clock slew) and the searches run one copy per transient. The model load (about 7 s) is
       paid once per job instead, by running ngspice in pipe mode.
     - The characteriser's printed transient counts and wall times, and doc/ci_times.md. The change was
       reviewed as C1 to C3 below.
   * - DR5
     - high
     - A transient of the whole routed block takes 10 to 24 minutes a corner.
     - The pipeline deck holds the dual-rail half with an ideal clock.
     - The pipeline bench's run time in doc/ci_times.md: the two corners run side by side, about 3 s
       a cycle at ss over 86 cycles.
   * - DR6
     - medium
     - Gradient methods stop at the start point on a 0.01 um grid and report success.
     - Derivative-free methods on the grid, a snapped surrogate test, at most 8 sizing groups.
     - tests/test_loop.py: Nelder-Mead through the loop's own snap ends within one grid step of a
       seeded bowl's minimum (three seeds), and of a minimum set by a refused width and the balance
       limit; a register's ninth group is refused. The loop's logs in doc/loop/.
   * - DR7
     - medium
     - Two loop workers sharing build/extracted overwrite each other's netlists.
     - Each worker runs signoff extract in its own folder.
     - tests/test_loop.py: two workers evaluate drbufp_1 at different widths at the same time, and each
       point's widths, read back from its own extracted netlist, are its own.
   * - DR8
     - medium
     - A balance figure over codes that include DE mixes hold and capture cycles.
     - Codes are (D, D_N). Capture and hold are measured apart and the larger spread is printed.
     - balance_dredfp_1, with dredfp_1.
   * - DR9
     - medium
     - An enable pair that captures a flush just before DE falls holds Q = Q_N = 0, and every XOR it feeds
       stays flushed.
     - A held pair must hold an evaluated value, and the model refuses a run whose key was never loaded.
       S1 changes the load sequence.
     - tests/test_model.py: a read of a pair that was never written fails. The pipeline bench compares
       only after two flush captures and, in its compare leg, after the fill. The key's own load comes
       with dredfp_1 (review:key_reload).
   * - R1
     - high
     - To save a diffusion break we proposed restoring nb through pb (and nbn through pbn) instead of
       straight from VPWR, with the N gate mirrored. Schematic runs at ss with 2.68 fF loads put the
       P gate's worst arc (B precharge) at 161.8 ps against 103.6 ps for the plan, and the N gate's at
       189.7 ps against 176.2 ps. Widening the shared chain did not recover it. Logic and balance were
       unchanged.
     - Not adopted. The layout keeps the plan's restoring devices instead: at each end of the cell a
       restoring device and a B-stage device share one supply contact.
     - LVS of both XORs against the plan's schematics, and signoff arcs at tt and ss.
   * - R2
     - high
     - The plan's template follows the hd cells' wells and implants but not hvtp, which every hd cell
       carries over its upper half. With no hvtp in our cells, hd cells in neighbouring rows met at hvtp
       corners (hvtp.1 and hvtp.2 in signoff's abutment check). Our first fix, a top strip with side legs
       0.33 um wide, failed hvtp.1 in a review array where a buffer ended a row with nothing beside it
       (legs of 0.375 um), a case that signoff's row checks never build because they end every row with
       a tap.
     - An hvtp strip along the top edge, half inside the cell, and side legs at least 0.38 um wide, each
       0.18 um from the nearest pfet gate (hvtp.4). Pfets stop 0.18 um below the strip, so they are at
       most 0.84 um. The XORs grew from 11 to 12 sites for the legs, and the buffer gates moved in 5 nm.
     - signoff drc and abutment; tests/test_row_end.py runs the kit's KLayout deck on each cell alone and
       on a buffer with legs of 0.375 um, which must fail.
   * - S1
     - high
     - The plan loads a key with D and D_N holding the evaluated key for the whole DE-high window. In a
       schematic stand-in of dredfp_1 the reload charge was 72 fC for old = new and 116 fC for old not
       equal to new at tt (47% spread, the same at ss), so the supply shows old xor new for every key
       bit. The planned capture and hold benches printed 0.03% and 2% and would pass.
     - The key is loaded over two captures with DE high, first a flush (1, 1) and then the key, and DE
       falls before the next flush capture. The stand-in then gave 0.1% at tt and ss. balance_dredfp_1
       gets a reload leg, and the pipeline bench uses this sequence.
     - Not built yet: dredfp_1, its balance bench and the proof block (pending).
   * - S2
     - medium
     - The charge that a cell's inputs draw through their drivers depends on the data, and no planned
       bench counts it. In a NAND2/NOR2 stand-in of drnand2p_1 the drivers' charge spread was 13 to 18%
       of the cell's own mean charge, even with equal widths on A and A_N. The same stand-in also failed
       the cell's own 5% figure (14 to 57%), so the case where both figures pass alone did not occur.
     - Each balance bench also prints the spread of the cell's VPWR charge plus its input drivers',
       divided by the cell's own mean, and reports the larger spread. The sizing loop uses the same
       figure. A balanced dual-rail buffer read 0.00% on this figure in the stand-in.
     - Every balance bench prints both spreads (tests/test_balance.py). The sizing loop and drnand2p_1
       are not built yet (pending).
   * - C1
     - high
     - The first capture of a clock-to-output transient, which flushes both flip-flops, had a fixed
       wait. With 0.163 pF at tt the operating point's Q = 1 was still at 26% of VDD when the first
       measured capture began, so two rows failed and five read Q rise 0.5 to 32% fast (809 ps against
       1188 ps for Q_N rise at the fastest slew).
     - The first capture waits for the settling time of the largest load in the transient, and both
       outputs must be within 2% of 0 when the measured captures start. Q and Q_N rise then agree within
       0.3 ps on every row.
     - The check in hirail/sequential.py, and signoff arcs at tt and ss.
   * - C2
     - medium
     - The searches take 10 to 12 transients a point, 194 a job at tt and about 220 at ss, and the seeded
       brackets were as wide as the default. drsdfp_1 then took 10 min on 2 workers. Five planned
       sequential cells with 13 searched groups would need about 40 min of the 60-minute CI on 2 cores.
     - Brackets inside the table now come from the step that the row above shows. The search now fits
       the log of the push-out it measures and probes around the crossing, two copies a transient, at 3.8
       to 4.3 transients a point (about 8 copy-transients against the bisection's 11). That is short of
       the 3 a point the next registers need.
     - Open (pending, review:constraint_budget); tests/test_sequential.py (one point against a fine
       bisection); doc/ci_times.md keeps the measured counts.
   * - C3
     - low
     - A session waited on ngspice's output with no deadline: an ngspice stopped after loading the models
       held its worker past 30 s with no error, and would hold CI until its own limit.
     - A reader thread with a deadline of 1800 s a command; on expiry the process is killed and the
       characterisation fails.
     - tests/test_sequential.py, with a fake ngspice that never answers.
   * - RB1
     - high
     - With SE high the old drsdfp_1 gave Q = !SI_N and Q_N = !SI, so a pair holding a flush (0, 0) was
       shifted into the next pair as (1, 1), which no P gate may take. A probe on the extracted netlists
       at tt put a drxor2p_1 fed that way at 0.36 V on both outputs, drawing 139 uA from VPWR.
     - An inverter on each scan rail inside the pair, crossed: flip-flop a captures !SI_N and b captures
       !SI, so a scanned flush gives Q = Q_N = 0 and an evaluated SI gives Q = SI. The first schematic
       with the inverters put each scan leg's sib device next to mx, and a chain-driven balance bench
       read 1.24% at tt. The select device now sits next to mx and the sib device at the rail.
     - signoff logic on drsdfp_1 at tt and ss (the legal key allows SI = SI_N = 0 with SE high);
       tests/test_sequential.py for the model; balance_drsdfp_1 with SI and SI_N from a previous pair.
       The pipeline bench raises SE one cycle after a flush capture and compares the chain's end
       through 17 shifts, with flushes in the pattern.
   * - RB2
     - medium
     - signoff refuses a command bench that names no cell or never reads its netlist. The polarity
       checker, the surrogate test and the worst-arc test read none, so as benches they would error in
       the clean run, and no fault on them could be caught.
     - Each is a [[fault]] of signoff's command kind (patch, command, and the text printed on failure),
       and `make test` runs it on the clean tree.
     - signoff faults: p_to_p_edge (tests/faults/drfl_pipe4_p_to_p.patch, which feeds a P buffer from a P
       XOR) fails hirail.polarity with "P to P". objective_sign_surrogate and objective_sign_worst_arc
       apply tests/faults/loop_objective_sign.patch, which flips the sign of the loop's objective, and
       must fail the surrogate tests and the worst-arc test of tests/test_loop.py.
   * - RB3
     - medium
     - The widened pull-down patch quoted drbufp_1's sizing (wn_y = 0.52). Once the loop writes new
       widths the patch no longer applies, the fault errors, and CI fails at the loop's landing.
     - The patch now doubles wn_y in hirail/build.py, where the committed sizing is read for drbufp_1, so
       the layout and the schematic both carry the doubled width whatever the file holds. The two rails
       keep separate keys (wn_y, wn_yn) in sizing.toml, and the loop ties them through its groups.
     - tests/test_loop.py dry-runs every patch in tests/faults/ against a copy of the tree after the
       loop's writer has changed every sizing file. signoff faults: widened_pulldown fails
       spec:balance_drbufp_1.
   * - RB4
     - medium
     - The sky130hd flow places taps 14 um apart in a block's first and last rows and 28 um apart,
       staggered, in the others, so a 58-site pair fits only an inner-row gap, and a 60% floorplan of the
       dual-rail half offers 7 such gaps for 12 pairs.
     - A 59-site limit on every row cell in the rule table, which the template enforces. drsdfp_1 was
       redrawn with the scan inverters at 57 sites. The block's floorplan is sized from the tap gaps.
     - tests/test_layout.py (60 sites refused, 59 drawn). drfl_pipe4's floorplan (151 sites by 11 rows)
       has 18 inner-row gaps for its 12 pairs, and block/place.tcl stops the flow if the gaps are fewer
       than the pairs. signoff routed on the block.
   * - X1
     - high
     - A_N's strap was drawn 0.2 um past A's at each end so that the wiring report showed the two rails
       equal (1.277 and 1.276 fF in drxor2p_1). The Liberty pin capacitances then read 4.773 fF for A and
       4.916 fF for A_N at tt (2.95%), and the spread rose from 4.03% to 4.40% against the same layout
       without the overhang. A_N's li1 couples to the switching outputs and to pb, which the wiring total
       counts at face value and the pin capacitance with its Miller factor.
     - The overhang was removed. The final layout shortens A_N's strap 0.3 um inside A's pads (X4), which
       gives 1.7% on the Liberty pins of drxor2p_1 and a 14.6% line for A and A_N in the wiring report.
       Both the wiring line and drxor2n_1's Liberty pair (3.4%) stay open.
     - signoff spec at tt and ss; the committed Liberty (signoff rebuilt); signoff/pending
       (layout:drxor2_a_wiring, layout:drxor2n_1_a_pin_cap).
   * - X2
     - high
     - Both spreads are what is left after large terms cancel. Averaging the extracted capacitors over
       both symmetries gives 0.03% (drxor2p_1) and 0.01% (drxor2n_1). Putting back only A's and A_N's
       coupling to nb and nbn gives 7.6% in drxor2p_1, and only their coupling to pb and pbn 7.7% in
       drxor2n_1.
     - None inside 12 sites. Every inner net has one device under Y and one under Y_N, so all four inner
       nets cross the middle, and two nets that cross the mirror axis on met1 are mirror images only if
       they share a track there. The review found no track assignment or column order that avoids this.
       drxor2n_1 stays on signoff/pending at 5.2%.
     - signoff spec at tt and ss; the wiring report that `make test` prints.
   * - X3
     - high
     - The reviewed layouts left one legal position for the router's mcon on Y_N, off the hd met1 tracks
       (A_N's strap took the track the old layouts left free). In the proof block, global routing stopped
       with no access point for Y_N on xn0, xn2, xp0 and xp2 (DRT-0073).
     - The P gate's break widened to 0.68 um, with A_N's pads joined in the band and one riser in the
       middle, so that pb's track could come down to 1.88 um. In the N gate nb and nbn cross at the break
       with an li1 tab, which frees the track at 0.82 um above both outputs. Every output now has an hd
       met1 track free above its vertical.
     - tests/test_layout.py (an mcon landing on an hd track fits above Y and Y_N of both XORs);
       hirail.access in `make block`.
   * - X4
     - high
     - With A's and A_N's straps both across the full stage, the proof block's detailed routing stalled
       at 16 to 19 violations after ten iterations, met1 shorts between each XOR's A and B beside the B
       pad: the router reached A by running met1 out of the strap's end.
     - A_N's strap stops 0.3 um inside A's pads, which leaves room for a via1 above the ends of A's strap.
       The block then routed with 0 violations in three iterations.
     - `make block` (hirail.access reads the route log) and signoff routed.
   * - X5
     - medium
     - Our note on the balance said that equal coupling of A to nb and nbn was harmless. On the
       symmetrised netlist 0.1 fF from A to both gives 2.9%: what matters is A against A_N.
     - The library guide states the case as measured.
     - None; a note.
   * - X6
     - low
     - The mirror axis of the XOR's columns sat 5 nm right of the cell's centre line, so the rails'
       mcons, npc and hvtp edges were not mirror images. The committed LEF and Liberty were also stale
       after the change, and signoff lef failed on them.
     - Columns are now placed about the centre line, and the views were rebuilt and committed.
     - tests/test_layout.py (diffusion, poly, licon, wells, implants, npc and hvtp mirror about the
       centre line); signoff lef and rebuilt.
   * - L1
     - high
     - The loop handed a batch of points to its workers by position, through one thread pool, so a free
       thread could start a point on a worker that was still busy. Two drbufp_1 points run that way on
       one worker failed with "another run is using build/signoff/hirail.extract.drbufp_1" or with the
       other point's widths in the netlist, and could have shared the tt and ss folders.
     - Workers are taken from a queue, so each evaluates one point at a time.
     - tests/test_loop.py: five points on two stand-in workers, the first slow, with no point started
       on a busy worker.
   * - L2
     - medium
     - A group's ratio was applied to the unsnapped parameter, so drsdfp_1's clock group at 0.496 and
       0.504 gave wp_ck 0.73 and 0.74 under one logged parameter, 0.50.
     - The parameter is snapped first and each width taken from it.
     - tests/test_loop.py: both values give the same widths.
   * - L3
     - medium
     - On two arcs that trade the groups against each other (eval = 19.17/n + 38.44p, flush =
       11.33/p + 20.39n), the axis-aligned simplex stopped at 42.06 ps for seeds 1, 2, 3 and 18,
       against 40.70 ps at the grid's minimum, with 120 of 150 points unspent. The same happened with
       COBYLA on the worst arc as a constraint.
     - The first simplex of each round lies along a seeded random rotation. 30 seeds each of this
       ridge, the bowl and the refused-width surrogates now end within one grid step.
     - tests/test_loop.py: the ridge surrogate at three seeds, which the sign fault also fails.
   * - L4
     - low
     - doc/loop/CELL.csv starts with a comment line, which csv.DictReader takes as the header.
     - Kept, because the log must say that it is generated. The library guide says that the first line
       is a comment.
     - none
   * - P1
     - high
     - The pin column takes 0.31 um a side for the mux to clear it, and the cell is now 58.4 sites of
       the 59 that fit between the flow's taps. drsdfp_2's output stage at twice the width, folded
       inward as RC4's review found, adds 0.46 um a side, which makes 60.4 sites, 61 with the odd-site
       rule, so the output pairs of drfl_pipe4 could not be placed.
     - Open. Either the output inverters move beside the pin column and s1 runs back on the freed met1
       track instead of Q, which saves the 12.5 um Q line, or drsdfp_2 gets another floorplan. The
       choice is made with drsdfp_2.
     - signoff/pending (review:drsdfp_2_width); a layout test with drsdfp_2.
   * - P2
     - high
     - Q's and SI's pin landings were the 0.14 um tall end of their own met1 line, with the rest of the
       mcon's met1 pad in the obstruction, so no via1 could land on them (0 legal landings for Q, Q_N,
       SI and SI_N, against 347 and 33 before). In the proof block the router then brought both rails
       of every pair in on met1 towards the centre line and stalled with 47 violations (shorts between
       Q and Q_N of one pair).
     - The landing at the end of each line is 0.43 um by 0.26 um and part of the pin, enough for a
       via1. Detailed routing then ends with 0 violations.
     - make block (hirail.access: an access point on every pin and 0 violations, with pairs in all
       four orientations).
   * - P3
     - medium
     - The committed Liberty kept the 57-site area and the old timing. The new extracted netlist is
       slower at ss with 0.5 fF on Q (clock to Q 394 ps rising and 438 ps falling against 345 and 376),
       because Q carries 3.2 fF of its own line.
     - The views are rebuilt from the new layout. Clock to Q stays under sky130_fd_sc_hd__sdfxtp_1's
       (568 and 523 ps at the same point).
     - signoff liberty, arcs and rebuilt.
   * - P4
     - low
     - Hirail architecture, Register pairs, has the output inverters of both flip-flops together. In this
       layout they stay at the cell's ends and only the pins come together.
     - The library guide describes the pin column and the Q line. That section's wording is left to the
       drsdfp_2 change, which P1 may turn to inverters that do sit together.
     - None; a note.
   * - T1
     - medium
     - A transistor-level run of drfl_pipe4 at ss, 1.60 V and -40 C fails at its 2.0 ns clock.
     - The library guide says the ss Liberty holds at 100 C only.
     - brief:next:corners

