Library guide
=============

Hirail cells are dual-rail flush logic (DRFL) gates drawn for sky130_fd_sc_hd rows. Each signal is a
pair of rails. In evaluation the two rails are complementary, and in the flush between evaluations both
carry the precharge value, so each gate moves exactly one output rail per half cycle whatever the data.
A P gate takes inputs that precharge to 0 and drives outputs that precharge to 1. An N gate is the
reverse. Both are static CMOS, so the two polarities share one topology and differ in sizing.

Template
--------

Cells sit on the unithd site (0.46 um by 2.72 um) and abut any hd cell in any flip. The n-well, the
implants and the npc band follow the hd cells' extents at the cell edges, and the whole cell carries
areaid.standardc. Cells have no taps. VPWR and VGND are met1 rails 0.48 um wide over li1 rails, with an
mcon on every site.

Every hd cell, taps and fills included, carries hvtp over its upper half, and its pfets are hvt. Ours
are plain pfet_01v8, which must stay 0.18 um from hvtp (hvtp.4). A cell with no hvtp at all leaves holes
in a row's hvtp and corner-only contacts between hd cells in neighbouring rows, which fail hvtp.1 and
hvtp.2. So every cell draws an hvtp strip along its top edge from 2.53 um to 2.91 um (half outside the
cell, as the well is) and a leg at each side from 1.25 um up, at least 0.38 um wide and 0.18 um clear of
the nearest pfet gate. Any neighbour's hvtp then meets ours along an edge, and a bare row end is clean
on its own. The strip is why our pfets stop at 2.35 um.

.. list-table::
   :header-rows: 1

   * - region
     - y (um)
     - contents
   * - nfet row
     - 0.235 up to 0.89
     - nfet diffusion, at most 0.65 um wide (nsdm encloses it by 0.125 um)
   * - pad band
     - licons at 1.105 to 1.275
     - poly contacts and bridges, the input pins
   * - pfet row
     - 1.51 up to 2.35
     - pfet diffusion, at most 0.84 um wide
   * - hvtp strip
     - 2.53 up to 2.91
     - no devices

Every finger is at least 0.42 um, the narrowest width with a bin in the kit's combined ngspice models.
Widths sit on a 0.01 um grid. Pins are li1 shapes, and each connected piece of a pin covers an hd li1
track crossing. Internal nets that cannot stay on li1 run on met1 tracks inside the cell. We place these
at 0.495, 0.82, 1.19, 1.53, 1.90 and 2.225 um, slightly off the hd met1 grid, so that landing pads on
neighbouring tracks need no stagger. The XORs move some of these by up to 0.04 um (see the XOR's table
below), and every li1 pin keeps an hd met1 track free above it for the router's mcon.

Drawing a cell
--------------

A generator describes its cell as a floorplan: diffusion islands with their widths, gate columns,
poly bridges and pads in the band, diffusion contacts with their nets, li1 verticals that join an nfet
contact to the pfet contact above it, and the met1 tracks. hirail/floorplan.py turns the floorplan into
GDS through the PCells in hirail/pcells.py (fingered FET, contact row, li1 pin strap) and refuses a
width that breaks the template. The widths come from cells/CELL/sizing.toml, which also fills the
hand-written schematic, so the layout and the schematic always carry the same sizes.

Dual-rail XOR
-------------

drxor2p_1 and drxor2n_1 are the 14-device shared-branch XOR: the 12 devices of the DRFL XOR plus two
restoring devices that return the inner nodes to their flush value every cycle (nb and nbn to VPWR in
the P gate, pb and pbn to VGND in the N gate).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - P gate precharge
     - N gate precharge
   * - A, A_N, B, B_N
     - input
     - 0
     - 1
   * - Y, Y_N
     - output
     - 1
     - 0

Y = A xor B and Y_N is its complement in evaluation. A pair at the other polarity's precharge value
((1, 1) into a P gate, (0, 0) into an N gate) is illegal.

The cell is 12 sites wide, against 7 for sky130_fd_sc_hd__xor2_1, which computes one rail with 10
devices. Its columns, left to right, are two B_N gates, the Y half (A, A_N), a diffusion break, the
Y_N half (A_N, A) and two B gates. The right half is the mirror image of the left with B and B_N, Y and
Y_N, nb and nbn, and pb and pbn exchanged, so the diffusion, poly, contacts, wells and implants of every
rail pair are mirror images about the cell's centre line. Each pair of B gates is joined by a poly
bridge with one pad. In the P gate the pfet row at each end chains a restoring pfet and a B-stage pfet
around one VPWR contact into the A half next to it, and the B-stage nfet sits alone under the outer
column. In the N gate the rows swap roles.

A and A_N are wired the same way. Each gate has a short poly jog to a pad beside it, A's at the two
outer contacts of the A stage and A_N's at the two contacts beside the break. A's pads take mcons in the
band, joined by a met1 strap across the stage. A_N's pads are joined by li1 in the band, which rises in
the middle of the break to A_N's met1 strap above A's. The straps are the met1 part of the pins. The
break is 0.68 um wide, which leaves room for A_N's riser between the pfet contacts beside it.

.. list-table::
   :header-rows: 1

   * - met1
     - drxor2p_1
     - drxor2n_1
   * - 0.495 um
     - nbn
     - nb and nbn, crossing at the break
   * - 0.82 um
     - nb
     - nbn, over the break only
   * - 1.16 / 1.19 um
     - A strap (1.16 um, below its landings)
     - A strap
   * - 1.515 / 1.535 um
     - A_N strap
     - A_N strap
   * - 1.88 / 1.90 um
     - pb
     - pb, then pbn past the A stage
   * - 2.225 um
     - pbn
     - pbn, then pb past the A stage

A_N's strap stops 0.3 um inside A's pads. With both straps across the full stage the router reached A by
running met1 out of the strap's end towards the B pad, and the proof block's detailed routing stalled at
16 violations, A shorted to B beside the B pad in each XOR. With the shorter strap it routed clean. The
strap heights differ between the gates so that a via1 with its met1 pad fits on the middle of either
strap, and every output vertical has an hd met1 track free above it for the router's mcon. The B pads sit
0.1 um inside their columns, so that their li1 covers an li1 track.

An earlier layout restored nb through pb to save a diffusion break. Its review (R1 in the design
review) showed the P gate's B precharge arc 56% slower at ss, so the plan's restoring devices were kept.

Dual-rail buffer
----------------

drbufp_1 and drbufn_1 are two inverters with crossed rails, Y = !A_N and Y_N = !A, in 4 sites. The
inverters share a supply contact in the middle with the outputs at the outer contacts, and the input
pads sit in the band between. An nfet wider than its row is folded into two fingers, with an extra gate
outside the output contact bridged to the inverter's own, which makes the cell one site wider on that
side.

Scan register pair
------------------

drsdfp_1 holds two static master-slave scan flip-flops, a and b, with 68 devices. Flip-flop a captures
D at the rising edge of CLK, and b captures D_N. Q is the inverted state of b and Q_N that of a, so a
flush capture (D = D_N = 1) gives Q = Q_N = 0 and an evaluation gives Q = D.

With SE high the scan rails cross through an inverter each: a captures !SI_N and b captures !SI. A
scanned flush (SI = SI_N = 0) then gives Q = Q_N = 0, and an evaluated SI gives Q = SI, so Q and Q_N of
one pair go straight into SI and SI_N of the next and a flush shifts along the chain as a flush. Without
the crossing, a pair holding a flush when SE rose would pass (1, 1) on, which no P gate may take (RB1 in
the design review). Both rails of the scan input see one inverter each.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - precharge
     - role
   * - D, D_N
     - input
     - 1
     - data, from P gates
   * - SI, SI_N
     - input
     - 0
     - scan data, from the previous pair's Q and Q_N
   * - SE
     - input
     - none
     - scan enable, high to shift
   * - CLK
     - input
     - none
     - captures at the rising edge
   * - Q, Q_N
     - output
     - 0
     - to P gates, or to the next pair's SI and SI_N

.. list-table::
   :header-rows: 1

   * - stage, in each flip-flop
     - devices
   * - scan enable inverter, SE to seb
     - 2
   * - scan inverter, SI_N to sib_a or SI to sib_b
     - 2
   * - clock buffers, CLK to ckb to ck
     - 4
   * - inverting scan mux into mx, two stacks on each side
     - 8
   * - master: pass gate (open while CLK is low), inverter m1 to m2, clocked feedback
     - 8
   * - slave: pass gate (open while CLK is high), inverter s1 to s2, clocked feedback
     - 8
   * - output inverter from s1
     - 2

Each flip-flop has its own clock buffers, scan enable inverter and scan inverter, so the two halves carry
the same load whatever the data, and the CLK and SE pins see two equal inputs. In the mux, each scan
stack has its select device (seb in the pfet stack, SE in the nfet stack) next to mx and the sib device
at the rail. With SE low the stack's inner node then follows sib and never D. The first schematic with
the scan inverters had them the other way round, and the balance bench below read 1.24% at tt, because
the inner node was charged from mx as D and sib together decided.

The cell is 59 sites wide (27.14 um), the widest cell that fits between the sky130hd flow's taps in a
block's inner rows (RB4), against 21 for sky130_fd_sc_hd__sdfxtp_1, which is one flip-flop of 32
devices. Note that it does not fit a block's first and last rows, whose taps stand 13.8 um apart.
At ss, with a 0.0531 ns clock slew and 2.68 fF, clock to Q is 429 ps rising and 479 ps falling,
interpolated in the committed ss Liberty (built at commit bbbc96e), against 616 ps and 564 ps in the
kit's Liberty for sdfxtp_1. At tt, with 3.44 fF, it is 283 ps and 315 ps. The 57-site layout's Liberty
(commit 1ebbb5f) gave 386 and 424 ps at ss and 255 and 280 ps at tt. Most of the difference is Q's line
back to the pin column.

Flip-flop b is drawn from the centre line to the right and a is its mirror image, so the two have the
same wiring. From the centre outwards each flip-flop holds its scan enable inverter, a pin column, the
mux, the scan inverter and CLK inverter around one supply contact, the clock inverter, the master, the
slave and the output inverter. The scan enable inverters share the supply contact on the centre line and
one poly bridge that carries the SE pad. The generator rounds the cell up to an odd number of sites,
which puts the centre line, and the SE pad on it, on an li1 track.

The pin column is the li1 track 0.92 um either side of the centre line, so the two pins of every rail
pair are 4 sites apart and leave the cell side by side:

.. list-table::
   :header-rows: 1

   * - pin
     - on the pin column at
     - comes from
   * - Q_N, Q
     - 0.51 um, an li1 slot under the end of a met1 line at 0.51 um
     - the output inverter at the cell's end, 12.5 um away
   * - D, D_N
     - the band, 1.19 um, the end of an li1 tab
     - the D gate's pad, 1 um further out
   * - SI_N, SI
     - 1.87 um, an li1 slot under the end of a met1 line at 1.87 um
     - the scan inverter's pad above the band, 3.2 um further out

The landing at the end of each met1 line is 0.43 um by 0.26 um and part of the pin, so that the router
can put a via1 on it, and the rest of the line is an obstruction. D's pad is not part of its pin, so the
router can only land at the column. Q's line runs on the lowest met1 track over the whole flip-flop.
That track is free because the mux output mx leaves the mux on one line at 1.19 um and splits only past
the select pads, down to 0.85 um for the master's nfet side and up to 1.87 um for its pfet side. The mux
sits 0.31 um further out than it did, so that its supply strips keep li.3 from the column, and the scan
inverter's pad moves above the band. In Magic's extraction of the new layout Q carries 3.2 fF of wiring
against 0.29 fF before, SI 1.23 fF against 0.37 fF and D 0.56 fF against 0.41 fF, equal on both rails
(the P review's extraction).

In the earlier 57-site layout Q and Q_N were the full-height verticals at the cell's two ends, 25.5 um
apart, SI and SI_N were 16 sites apart and D and D_N 6. In drfl_pipe4 one rail of every register's
output carried up to 132% more routed capacitance than the other, and that alone set the block's leakage
(Routed rail pairs and Leakage per bit, below). The first layout with the pin column marked only the
0.14 um tall end of each met1 line as pin, and the proof block's detailed routing stalled with 47
violations, both rails of each pair running in on met1 towards the centre line (P2 in the design
review). The pin column leaves 0.14 um a side before the 59-site limit, which drsdfp_2's wider output
stage does not fit (P1, and review:drsdfp_2_width on signoff/pending).

The mux's first select column takes seb from the scan enable inverter's output in li1 below the band and
SE over a poly bar above it. The select column next to mx takes SE and seb from met1 lines at 0.85 um
and 1.53 um, through a pad below the band and one above it, so the mux's devices must be 0.42 um at
most. The clock inverters sit just before the master, so ck and ckb run on met1 only over the latches,
and CLK runs between the two flip-flops on a met1 line at 2.21 um. The pass gates and the clocked
feedback are laid so that the ck and ckb gates are full columns. SE and CLK lines are part of their
pins, so the router can reach either on met1 as well as on its li1 pads. The proof block below places
drsdfp_1 in all four orientations, and `make block` fails on any pin that the router cannot reach.

Views and characterisation
--------------------------

The build writes LEF from the layout, Liberty at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), and a
Verilog model for each cell. At 1.60 V our cells, like the kit's in its ss_n40C_1v60 Liberty, are
slower cold than at 100 C, so the ss Liberty bounds timing at 100 C only, and no view covers a cooler
slow corner yet. A design signed off with it alone can fail when it runs cooler, at a clock that STA
with it passes. The committed lef/, lib/ and verilog/ must equal what the build writes.

Every input pin in the LEF carries its gate area from the schematic (ANTENNAGATEAREA) and every output
its source and drain diffusion (ANTENNADIFFAREA), which hirail/lef.py measures on the layout: the
diffusion between gates that the output's licons touch, traced from the pin through li1, mcons and
met1. Without the diffusion area the router's antenna check takes an output as unprotected. With
drsdfp_1's Q pins moved to the pin column, q_n[0] in drfl_pipe4 then read 400.5 against the limit of
400 for met3 side area on the next pair's SI_N gate, and the flow's repair stopped on the dont_touch
net. The kit's cells state both areas the same way.

hirail/characterise.py simulates the netlist that signoff extract writes, with the kit's combined
models. Arcs are found from each cell's functions and its legal input states: every input rail moving
between its precharge value and its evaluated value, with the other inputs in a legal state that lets
the move reach the output. The arc's when names that state, and where several states qualify the table
holds the slowest of them at each point. For a P gate the evaluation edge is the output falling, for
an N gate the output rising.

Each point of the 7 by 7 table is a short transient of its own: the cell starts at the operating point
of one state, the pin ramps once (a straight ramp, 20-80% slew as the kit's thresholds), and the
window runs until the output has settled, with a maximum step of 10 to 50 ps that grows with the load.
One ngspice process per input pin of each cell and corner runs all its points in a .control list, so
the models load once per process, and a pool as wide as the machine runs the processes. The indices are
the kit's: its tt and ss slew indices, and the load index of sky130_fd_sc_hd__xor2_1 or buf_1.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - delay, slew
     - 50% input to 50% output, 20% to 80% of the output
   * - internal energy
     - VPWR charge times VDD over the window, less leakage and less the charge that the output's rise put
       on the load, plus the recharge that the supply still owes the cell's other output if that one ends
       the window below where it started
   * - pin capacitance
     - charge into the pin over its swing, at the third slew and smallest load, the larger of its arcs
   * - leakage
     - VPWR current at the operating point of every legal state
   * - max_capacitance
     - the load at which an output's transition at the fastest input reaches 1.5 ns

The window closes when the measured output has settled, but on an XOR's flush edge the other output
is then still recharging. The output that rises and the one that holds at VDD share a branch, and the
holding one dips through it: in drxor2p_1's A to Y flush at 0.01 ns and the largest load it falls to
0.778 VDD at tt and 0.785 VDD at ss in the second deck below. The recharge still owed is that output's load times its shortfall
from where it started, times VDD. An output that ends above where it started returns its charge to
ground, not to the supply, and adds nothing.

tests/test_characterise.py runs one point of each kind of energy table again in a deck of its own, and
the register's point on both edges, so that a swapped edge shows. Each window of the deck runs until
every node has settled, takes the supply current at its end as leakage, and must agree with the table
within 10%. The tables are from the Liberty built at commit b080a5c, the decks as committed with this
section:

.. list-table::
   :header-rows: 1

   * - point
     - tt, table and deck
     - ss, table and deck
   * - drxor2p_1 A to Y flush, fastest slew, largest load
     - 13.86 and 14.14 fJ
     - 11.12 and 11.18 fJ
   * - drsdfp_1 CLK to Q rise, slowest clock slew, largest load
     - 67.58 and 63.70 fJ
     - 59.08 and 57.79 fJ
   * - drsdfp_1 CLK to Q fall, same point
     - 59.23 and 58.33 fJ
     - 52.91 and 51.94 fJ

The register's deck changes D_N 8 ns before the first clock edge. With the characteriser's 0.63 ns the
tt deck's rise reads 66.39 fJ, so about 2.7 fJ of the table's entry is the tail of the data edge.

The Verilog specify delays are the tt Liberty's cell_rise and cell_fall at the third slew and the third
load of each table (0.0531 ns, and 2.68 fF or 3.19 fF).

Registers
~~~~~~~~~

hirail/sequential.py characterises drsdfp_1. Each job is one ngspice session in pipe mode, which loads
the models once (about 7 s) and then runs many short transients, each with the sources set by alter.
The jobs are the clock-to-output tables (one per time-step class of the load index), the leakage and
input pins, and setup and hold of each constrained group. They share the build's pool with the gates.

A transient carries several copies of the cell only where their input edges coincide. ngspice steps
every copy at every copy's edges, so copies with staggered edges cost more than separate transients:
seven copies of the cell with their clock edges apart took 20,858 time points over 75 ns, against 826
for one copy over 8 ns. Clock to output therefore runs one transient per clock slew with a copy for
each load of one step class. The setup and hold searches run two copies that share one clock edge,
and once a search has closed in their data edges lie a few picoseconds apart. The smallest
loads give output edges of about 30 ps, so their class runs at a 4 ps maximum step; at 10 ps the
rise transition read 2.5 ps slow against signoff's own simulation.

Every transient starts with a fast capture that sets both flip-flops, because the operating point
leaves the held latches in any state. For clock to output the cell then captures (1,0), (1,1), (0,1)
and (1,1) again, which makes Q rise and fall and then Q_N, and a last (1,1) capture moves no output.
That last one gives the clock pin's energy on each edge and, at the third slew, its capacitance.

Each of these energies is the supply's charge over its window times VDD, less the charge that a rising
output put on its load, less leakage: the power at the operating point of the state that the capture
holds, as the leakage tables give it, times the window's length. That state has the clock high, or low
for the clock's falling edge. The supply current just before the window is no measure of leakage,
because the data changed 0.63 ns earlier and the cell still draws its tail: at tt, the slowest clock
slew and the largest loads it is 14.0 uA, against 0.92 nA at the held state's operating point (build at
commit b080a5c). Over that point's 11.3 ns window it would take off 285 fJ, more than the event draws.

Setup and hold use the kit's 3 by 3 constraint index (0.01, 0.5 and 1.5 ns at tt, 0.01, 2.5 and 5 ns
at ss) on both the clock and the constrained pin. A capture counts when the output reaches its new
level no more than 10% later than it does with the pin's edge far from the clock, the kit's
violation_delay_degrade_pct. We call the ratio less one the push-out. For setup the pin moves to its
new value offset ns before the clock's 50% point; for hold it moves back offset ns after it. The clock
edge sits where the reference (the pin's edge far from the clock) needs it in every transient of a
point, so that a copy reads the same push-out whatever copies share its transient. The bisection we
used before placed the clock edge as early as each offset allowed. A setup probe at tt then moved its
data 0.24 ns after the flushing clock fell and captured 2 ps faster, and at the fastest clock and data
slews its setup times came out up to 54 ps (tt) and 80 ps (ss) larger than the present ones.

A search keeps the greatest failing and the least passing offset and stops when they are 2 ps apart,
reporting the passing one. The logarithm of the push-out is nearly straight in the offset close to the
limit, so the search fits it through the probes nearest the limit (a secant through two, or an inverse
quadratic through three) and places its copies 2 ps apart around the crossing. A good estimate thus
closes the bracket in one transient. Only push-outs from 1% to 50% enter the fit, because below 1% the
time step's noise swamps the slope; on drsdfp_1's hold rise at tt the push-out wobbled between 0.3% and
0.5% over 30 ps. Without a fit the copies split the bracket, crowding towards an end whose push-out was
measured, and a bracket with no failing or no passing end is widened in steps that double. In the
first transient of each row one copy carries the reference, so it costs no transient of its own.

The number of copies a transient carries trades transients against their cost, since ngspice steps
every copy at every copy's time points. We ran drsdfp_1's searches three ways on 3 workers:

.. list-table::
   :header-rows: 1

   * - copies a transient
     - transients a point, tt
     - transients a point, ss
     - drsdfp_1's span, tt and ss
     - run
   * - 4
     - 2.81
     - 3.25
     - 358 s and 833 s
     - whole library, the 57-site layout, with another workload beside it
   * - 2
     - 3.84
     - 4.29
     - 233 s and 412 s
     - drsdfp_1 alone, the 59-site layout, beside the one-copy run
   * - 1
     - 6.96
     - 7.81
     - 366 s and 547 s
     - drsdfp_1 alone, the 59-site layout, with 16 transients a search and the reference in a
       transient of its own (a variant of the code that we did not keep)

The bisection took 10 to 12 one-copy transients a point (1,077 at tt and 1,259 at ss for the 108
points), and spans of 277 s and 473 s in the first run's setting. With one copy the fit needs about seven
probes, because a single probe per transient rarely lands within the 2 ps stop of the crossing. Four
copies close most points in three transients but cost the most. We use two, the cheapest in time, at
3.8 to 4.3 transients a point. That is more than the 3 a point that review:constraint_budget on
signoff/pending asks for, and about 8 copy-transients a point against the bisection's 11, so the
searches' work fell by a quarter rather than the three quarters that the next registers need.

The first bracket is the default at the first point of a table and follows the step that the row
above shows where both neighbours are known. Otherwise it lies around the neighbouring point, which on
the fall edge is moved by the step that the finished rise table of the same pin shows. A search fails
after 10 transients or beyond 12 ns rather than report an edge. D and D_N feed different flip-flops,
which share only CLK and SE, so they move in one transient, each with its own offset, and each is
judged on its own flip-flop's output. SI and SI_N are searched the same way. SE is searched alone with
D and SI unequal, so that both flip-flops change.

Leakage is the supply current at the operating point of each held state: (1,1), (1,0) and (0,1)
captured, with the clock high and low. The deck's nodesets start each copy's latch nets (m1, m2, s1 and
s2 of each flip-flop, named by the layout's labels) at the captured state, so the operating point lands
in that state. We first took the current a few ns after a capture, which read 24.6 nW for the (0,1)
state at tt against 1.48 nW at its operating point, because the nodes between stacked off devices are
still drifting then. Each data pin rises and falls once at every slew of the
index with the clock low, so that the master follows, and SE high for SI and SI_N; the internal_power
group's when names that state. These windows still take the supply current just before each one as
leakage, where it is still the previous edge's tail: up to 0.59 uA at tt (SI falling at the fastest
slew), against 0.69 to 0.92 nA at the held states' operating points (build at commit b080a5c). That takes
up to 1.3 fJ off an entry of 27 fJ, and it is listed on signoff/pending as lib:drsdfp_1_pin_energy. The
decks use Gear integration, because with the trapezoidal method the held nodes rang for hundreds of ns
after an edge and showed microamps of supply current.

The Verilog model of a register holds one state per flip-flop. Its path delays are the tt tables at the
third clock slew and load, and its $setuphold limits the larger of rise and fall at the middle point of
the constraint index.

Energy balance
--------------

A DR cell should draw the same supply charge in every cycle whatever the data. Each cell has a bench,
balance_CELL, generated by hirail/balance.py into benches/. The cell's inputs come from
opposite-polarity drbuf cells (drbufn_1 for a P cell, drbufp_1 for an N cell), and Y and Y_N drive the
inputs of one more such buffer with 2 fF of wire on each rail. The drivers' inputs are ideal sources
with 50 ps edges. Each cycle is a 1 ns flush and a 1 ns evaluation, and the codes follow a de Bruijn
sequence, so that after two warm-up cycles the run holds one cycle for every ordered pair of codes
(previous code, code): 16 cycles for the XOR, 4 for the buffer. The cell, its drivers and its load have
their own supplies, and the deck writes the cell's and the drivers' supply currents.

The post script integrates the currents over each measured cycle and prints two spreads, each
100 x (max - min) / mean over the cycles, and the larger as spread_pct, which the specification's rows
judge:

* spread_cell_pct, the cell's own VPWR charge;
* spread_with_drivers_pct, the cell's charge plus its drivers', divided by the cell's own mean charge.
  The drivers' charge depends on the data when the two rails of an input carry unequal capacitance.

Run: the balance benches in `signoff run`, in CI at commit b7e7f9f, with drbufp_1 and drxor2p_1 at the
widths the sizing loop chose. drbufn_1 and drxor2n_1 are drawn as before, but their benches' drivers
and loads are the resized drbufp_1.

.. list-table::
   :header-rows: 1

   * - cell
     - spread_pct tt
     - spread_pct ss
     - cell alone tt
     - cell alone ss
     - charge per cycle tt
   * - drxor2p_1
     - 4.49%
     - 4.35%
     - 2.01%
     - 1.95%
     - 21.7 fC
   * - drxor2n_1
     - 5.21%
     - 5.17%
     - 5.21%
     - 5.17%
     - 21.4 fC
   * - drbufp_1
     - 0.006%
     - 0.006%
     - 0.001%
     - 0.001%
     - 10.2 fC
   * - drbufn_1
     - 0.017%
     - 0.012%
     - 0.013%
     - 0.008%
     - 10.2 fC

Before the loop resized them, drxor2p_1 read 4.21% and 4.09% (cell alone 1.81% and 1.77%) and
drxor2n_1 5.18% and 5.14% (CI at commit 8a55eb4).

Rail pairs of the XOR
~~~~~~~~~~~~~~~~~~~~~

The same bench on the schematic netlist gives 0.05% for drxor2p_1, so what the XORs miss is wiring.
`python3 -m hirail.wiring` reads the netlists that signoff extract writes and prints, for every rail pair
of every DR cell, each rail's total wiring capacitance (every Cw capacitor on the net, to supplies and to
other nets) and their mismatch, worst first. `make test` prints it. The pairs are the pins (A and A_N,
B and B_N, Y and Y_N) and the inner nets (nb and nbn, pb and pbn in the XORs, each latch node with its
partner in the register). Run: CI at commit b7e7f9f, with drxor2p_1 at the loop's widths; drxor2n_1's
figures are those of CI at commit 8a55eb4, which landed the layouts below.

.. list-table::
   :header-rows: 1

   * - pair
     - drxor2p_1 (fF)
     - mismatch
     - drxor2n_1 (fF)
     - mismatch
   * - A / A_N
     - 1.296 / 1.103
     - 16.1%
     - 1.224 / 1.151
     - 6.1%
   * - B / B_N
     - 0.394 / 0.389
     - 1.2%
     - 0.399 / 0.403
     - 1.0%
   * - Y / Y_N
     - 0.417 / 0.418
     - 0.2%
     - 0.421 / 0.415
     - 1.4%
   * - nb / nbn
     - 1.321 / 1.280
     - 3.2%
     - 0.586 / 0.678
     - 14.6%
   * - pb / pbn
     - 0.678 / 0.697
     - 2.8%
     - 1.467 / 1.495
     - 1.8%

The totals do not tell the whole story, because the spread depends on what each rail couples to. We
averaged the extracted netlist's capacitors over the cell's two symmetries (A with A_N, and B with B_N
together with the inner pairs), which gives 0.03%, and then put back one extracted coupling at a time.
0.1 fF more from A to one inner node gives 2.3% for the cell alone and 3.0% with the drivers, and the
same 0.1 fF from A to both nb and nbn still gives 2.9%: what matters is that A and A_N couple alike.
Coupling A to nb and nbn and A_N to pb and pbn, 0.05 fF each, gives 0.2%. 0.1 fF more from VGND to one
inner node gives 0.9%. Couplings between the two rails of a pair cost nothing.

The mirror cannot cover the inner pairs. Every inner net has one device under Y and one under Y_N (nb
is the source of A's nfet to Y and of A_N's nfet to Y_N), so all four inner nets cross the middle of the
cell, and two nets that cross a mirror axis on met1 can be mirror images only if they share a track
there. One pair in each gate has contacts at both ends of the A stage and runs over the whole stage on
two tracks, one of them next to a rail: nb and nbn in the P gate, pb and pbn in the N gate. In the N gate
pb and pbn swap tracks past the A stage, so that both run next to the VPWR rail for part of their length,
which took an earlier draft from 6.6% to 5.8%. The other pair crosses at the break. An earlier draft
also drew A_N's strap as long as A's. The wiring report then read 1.1% for A and A_N in drxor2p_1, but
the Liberty pin capacitances differed by 2.7%, because A_N's li1 couples to the switching outputs and to
pb where A's couples to the B pins, and the proof block did not route clean. The shorter strap brings
the Liberty pins of drxor2p_1 within 1.7%.

.. list-table::
   :header-rows: 1

   * - figure
     - drxor2p_1
     - drxor2n_1
   * - spread_pct tt / ss
     - 4.49% / 4.35% (4.21% / 4.09%)
     - 5.21% / 5.17% (5.18% / 5.14%)
   * - cell alone tt / ss
     - 2.01% / 1.95% (1.81% / 1.77%)
     - 5.21% / 5.17% (5.18% / 5.14%)
   * - Liberty A / A_N, tt
     - 4.505 / 4.400 fF, 2.4% (4.785 / 4.704 fF, 1.7%)
     - 4.461 / 4.310 fF (3.4%)
   * - worst ss arc at 0.0531 ns and 2.68 fF
     - 116.3 ps (120.0 ps)
     - 206.7 ps

Run: CI at commit b7e7f9f, where the sizing loop had resized drxor2p_1 (0.71 um A-stage pfets, 0.83 um
B-stage pfets) and drbufp_1, which drives drxor2n_1's bench. The worst drxor2p_1 arc is the loop's
(doc/loop/drxor2p_1.md). Figures in brackets are from CI at commit 8a55eb4, before the loop.

drxor2p_1 meets the specification's 5% at both corners. drxor2n_1 misses it by 0.2% and stays on
signoff/pending, and so do the A and A_N wiring figures of both gates and both gates' Liberty pairs.
With narrower A-stage pfets, A and A_N of drxor2p_1 differ more in pin capacitance, by 0.105 fF (2.4%)
where 0.84 um pfets gave 0.081 fF (1.7%). The loop does not constrain pin capacitance, and the cause was
not traced further.

Most of drxor2n_1's spread comes from pb and pbn: pbn couples 0.53 fF to VPWR against 0.28 fF on pb,
and A_N couples 0.23 fF to pb against 0.06 fF to pbn. With these floorplans the cell-alone spread of
drxor2p_1 fell from 6.9% to 1.8%, and it is 2.0% at the loop's widths.

The register drsdfp_1 has a bench of its own form, balance_drsdfp_1. An ideal clock with 50 ps edges runs
throughout, with a 2 ns period and a 0.5 ns high phase, and each cycle is two periods. The driver inputs
change at the start of each period and the clock rises 1 ns later, so the first period holds a flush
capture (D = D_N = 1, which sets Q = Q_N = 0) and the second the capture of the code. A cycle's window
starts at its first driver edge, so it holds both captures and the output edges that follow them. The
code is the pair of D and a scan bit, and the walk over its 4 values makes 16 measured cycles after the
same warm-up, so every ordered pair of D codes comes with both scan values. D and D_N come from a
drbufp_1, whose outputs flush to 1 as a P gate's do, and SE is held at 0. SI and SI_N are driven as in a
scan chain, by the Q and Q_N of a previous drsdfp_1 on the same clock whose D rails come from a drbufp_1
carrying the scan bit, so they are 0 after each flush capture and the complementary scan bit after each
evaluation capture, whatever D is. Q and Q_N drive the inputs of a drbufp_1, as they would a P gate's,
with 2 fF of wire each, and the SI and SI_N of a second drsdfp_1 on the same clock, whose D rails are held
high. The loads, the previous pair and its driver are on the load supply: the previous pair's charge is
another register's, and the charge into the cell's SI and SI_N is the same as what the cell's outputs put
into the second pair's scan inputs, which counts as the cell's. So the drivers' figure counts the D
drivers only. The clock source's own charge is not counted, but the cell's clock buffers draw from the
cell's supply and count in every cycle.

In signoff's run of balance_drsdfp_1 on the extracted netlist of the 59-site layout, in CI at commit
bbbc96e (8 cores), the spread was 0.181% at tt and 0.191% at ss (the cell alone gave the same), with
163 fC per cycle at tt and 146 fC at ss. The 57-site layout (commit 1ebbb5f) gave 0.201% and 0.207%,
with 154 fC and 138 fC. Exactly one flip-flop changes in each capture, and the two flip-flops are
mirror images with their own clock buffers, so the charge barely depends on the code.

The scan stacks' order was set by the same bench. On the schematic netlist with the scan inverters and
the sib device next to mx, the spread was 1.24% at tt and 1.37% at ss, because the evaluation half drew
0.7 to 0.9 fC more when D equalled the scan bit than when it differed. The inner node between the sib
device and the SE-driven device at the rail was charged from mx through a pfet to VDD, or through an
nfet to a threshold below it, as D and sib together decided. A copy of that schematic netlist with the
two devices of each scan stack swapped, as they are now drawn, gave 0.13% at tt and 0.14% at ss.
Before the scan inverters, with SE, SI and SI_N held at 0, the old layout gave 0.029% at tt and 0.023%
at ss.

The rules below come from the second review of the plan (S1 and S2). The second is in the balance
benches already; both apply to cells not built yet.

* dredfp_1 holds a key. The key is loaded over two captures with DE high, first a flush (D = D_N = 1)
  and then the key, and DE falls before the next flush capture. Loading the key straight over an old one
  would switch both flip-flops when the bit changes and neither when it does not. balance_dredfp_1
  measures this reload sequence as well as capture and hold.
* Every balance bench prints the larger of two spreads: the cell's own VPWR charge, and the cell's charge
  plus its input drivers', divided by the cell's own mean. The sizing loop constrains the same figure.
  This catches inputs whose rails carry unequal gate capacitance, as a NAND2 beside a NOR2 can.

Sizing loop
-----------

hirail/loop.py sizes one gate for the least worst arc delay at ss after extraction, inside the cell's
width and the balance limit. `make loop CELL=drxor2p_1` runs it with a budget of 150 points (EVALS),
seed 1 (SEED) and the machine's cores (JOBS). CI never runs it; CI rebuilds every cell from the widths
in its sizing.toml, which is where the loop writes its choice.

The parameters are groups of finger widths, listed in the [groups] table of cells/CELL/sizing.toml. The
two rails' mirror devices always share a group: drbufp_1 has wn_y and wn_yn in one group and wp_y and
wp_yn in the other, while each XOR key already sizes both rails. A group's parameter is the width of its
first key, and its other keys keep their starting ratio to it, so drsdfp_1's eight groups (scan, clock,
mux n and p, latch n and p, output n and p) each move several devices together. A register may have at
most eight groups. Every point is snapped to the 0.01 um grid and kept at 0.42 um or more before it is
drawn.

Each point is drawn in a worker folder under build/loop/CELL/, which holds its own copy of the signoff
configuration, and `signoff extract` runs in that folder. Two workers therefore never share a netlist,
and the loop never touches build/extracted. Then one ngspice session per corner runs, the two side by
side. At ss the session runs the cell's balance bench and then every arc at both edges, with a 0.0531 ns
input ramp and 2.68 fF on each output (the kit's third tt index points). At tt it runs the balance bench
alone. The bench circuit is the one signoff runs, and the arcs use the characteriser's commands.

.. list-table::
   :header-rows: 1

   * - figure
     - use in the loop
   * - worst arc delay at ss, over every arc and both edges
     - objective
   * - width in sites
     - at most the starting cell's
   * - balance spread_pct at tt and at ss
     - at most the specification's 5% at each corner

Nelder-Mead from scipy.optimize minimises the worst arc plus 1 ns for each percent of spread over the
limit. A point that the generator refuses, that is wider than the starting cell, or whose simulation
failed costs 10 ns. Before the first point the loop draws each group's widths up and down from the start,
one grid step at a time and without simulating, and gives the range that the generator draws within the
width limit as the optimiser's bounds. Both XOR gates started at the row limits (0.65 um nfets and
0.84 um pfets), so without the bounds most of the first points were refusals. The first simplex steps
15% of each group's start (at least 0.05 um) along the columns of a rotation that the seed draws. An
axis-aligned simplex stalls where two arcs are equally slow, because the worst arc then improves only
if two groups move together: on a surrogate with such a ridge it stopped 3.4% above the grid's minimum
for every seed tried, where the rotated one reaches it. A round restarts from the best point with the
first step and then with half of it, until the step is under a grid step, and rounds go on until one
finds nothing better or the budget is spent. A call on a grid point already measured is answered from
the log. Each worker evaluates one point at a time; the first simplex of a round is evaluated on all
the workers side by side, and the optimiser's own calls one at a time.

Loading the whole ss section of the kit's combined models took about 6 s of a 9 s ngspice session, so
the loop writes, once a run and corner, a copy of the section's parameters with only the FET models that
the netlists use (nfet_01v8 and pfet_01v8) under build/loop/CELL/models, and its sessions include that
instead. tests/test_loop.py runs one deck with both and finds the same figures to six digits.

Every point goes into build/loop/CELL/points.csv with its parameters and widths, its status (ok,
refused or failed) and the message behind it, the width in sites, both spreads, the worst arc and every
arc, the widths read back from its own extracted netlist, and its time. A failed point has empty delays,
never zero. At the end the loop writes the chosen widths into sizing.toml, keeping its comments and
groups, and copies the log to doc/loop/CELL.csv, whose first line is a comment that names the run,
with a summary in doc/loop/CELL.md.

Runs: `make loop` for drbufp_1 and for drxor2p_1, side by side with JOBS=4 each on an 8-core machine,
before commit b7e7f9f, which commits their logs. The loop's code changed after the runs only in how it
starts ngspice, with the same decks. Each run started from the widths its cell had before.

.. list-table::
   :header-rows: 1

   * - cell
     - widths, start to chosen (um)
     - worst ss arc
     - spread_pct tt / ss
     - points
   * - drbufp_1
     - wn_y, wn_yn 0.52 to 0.45; wp_y, wp_yn 0.84 (the row limit)
     - 62.5 to 61.7 ps (A>Y_N flush)
     - 0.010% / 0.009% to 0.006% / 0.006%
     - 25
   * - drxor2p_1
     - wp_a 0.84 to 0.71, wp_b 0.84 to 0.83; wn_a, wn_b 0.65 (the row limit)
     - 120.1 ps (B_N>Y_N eval) to 116.3 ps (A_N>Y_N flush)
     - 4.21% / 4.09% to 4.49% / 4.35%
     - 130

Both runs ended before the budget, when a whole round from the best point found nothing better. A
simulated point took a median of 2.7 s (drbufp_1) and 5.6 s (drxor2p_1) with the two corners side by
side. One point on one core (taskset to a single core, the two sessions one after the other) took 3.2
to 3.6 s for drbufp_1 and 8.2 to 8.8 s for drxor2p_1, extraction included.

In both cells the worst arc trades an evaluation edge against a flush edge. drbufp_1 flushes through
its pfet, already at the row limit, so narrower nfets take drain capacitance off the outputs and speed
the flush until the evaluation edge through them is as slow. In drxor2p_1 the B evaluation edge, through
two nfets in series, was the worst at the start, and the A-stage pfets' drains load the outputs it pulls
down. Narrower A-stage pfets speed it until the flush edge through those pfets is as slow: at the chosen
point the B evaluation arcs read 116.0 to 116.3 ps and the A flush arcs 114.0 to 116.3 ps. The spread
rose by 0.28% at tt and stays under the limit.

The loop's figures were compared with a second simulation at one point each. At the starting widths its
spreads equal the balance benches' figures that signoff printed for those widths, to the digits shown:
drxor2p_1 4.207% and 4.086% against 4.21% and 4.09% (CI at commit 8a55eb4), and drbufp_1 0.010% and
0.009% against the same (signoff on the netlists of commit 1bd0914, which added the benches). Its worst
drxor2p_1 arc, 120.1 ps, is within 0.1 ps of the 120.0 ps that CI at commit 8a55eb4 gave at that point.
tests/test_loop.py compares every arc of drxor2p_1 at its committed widths with the committed ss Liberty,
interpolated to the loop's slew and load, within 4%; its evaluation and flush edges differ by 8% or more,
so a swapped edge fails.

drbufn_1, drxor2n_1 and drsdfp_1 keep their starting widths, and each has a brief:loop row on
signoff/pending. drxor2n_1 waits for the redraw that brings its balance under the limit, and the loop
measures the arcs of gates only, so a register's clock-to-output arcs are not wired into it yet.

Proof block
-----------

drfl_pipe4 shows that the cells work together in a routed row block. It is a 4-bit stage between
drsdfp_1 register pairs, built from the central set and placed and routed by the sky130hd flow of
OpenROAD-flow-scripts with our LEF, tt Liberty and GDS added.

.. list-table::
   :header-rows: 1

   * - stage
     - cells
     - function
   * - input pairs
     - rd0 to rd3 (data), rk0 to rk3 (operand)
     - capture d and k every cycle; the operand pairs stand in for the key until dredfp_1 exists
   * - P
     - xp0 to xp3, drxor2p_1
     - x[i] = d[i] xor k[i]
   * - N
     - xn0 to xn2, drxor2n_1; bn3, drbufn_1
     - y[i] = x[i] xor x[i+1], and y[3] = x[3]
   * - P
     - bp0 to bp3, drbufp_1
     - z[i] = y[i]
   * - output pairs
     - ro0 to ro3
     - q[i] = z[i] one cycle later

Every path between pairs is P, N, P, and every output bit depends on data and operand. The twelve pairs
form one scan chain, Q and Q_N of each pair straight into SI and SI_N of the next, from the ports si and
si_n through the data, operand and output pairs. The chain ends at q[3] and q_n[3], which double as the
scan output. The SDC clocks clk at 2.0 ns with 0.05 ns of uncertainty and puts 0.4 ns of delay on every
other port.

Floorplan
~~~~~~~~~

The platform's tapcell places taps 27.6 um apart in every inner row, staggered by 13.8 um from row to
row, and 13.8 um apart in the first and last rows. The core is 151 sites wide, which leaves two 59-site
gaps between taps in every inner row, and 11 rows high, the least that the platform's met5 power straps
accept. Its 18 inner-row gaps take the 12 pairs. block/place.tcl runs before global placement. It
counts the gaps that can take a drsdfp_1 and stops the flow if there are fewer than the pairs, then
centres each pair in its gap and fixes it there. The data pairs go in rows 1 and 2, the operand pairs in
rows 3 and 4 and the output pairs in rows 7 and 8, counted from the bottom. The two pairs of a row sit in
its two orientations, so the router meets drsdfp_1 in N, FS, FN and S. The flow places the gates in the
rest of the core.

Keeping the rails
~~~~~~~~~~~~~~~~~

Every instance of our cells and every net but clk and se is dont_touch from the start of the floorplan
step (block/dont_touch.tcl), and the flow runs with SKIP_PIN_SWAP and SKIP_GATE_CLONING. The flow may
then neither buffer one rail of a pair nor swap the inputs of a DR gate. Two steps need our instances
released. Global connection skips a dont_touch instance (ODB-0383), which would leave its supply pins
unconnected in the database, and CTS cannot move a dont_touch register's CLK pin onto the clock tree
(ODB-0370). The PDN and CTS steps therefore release our instances before they run (block/release.tcl)
and hold them again after (block/hold.tcl). The nets stay dont_touch throughout. CTS runs without its
timing repair (SKIP_CTS_REPAIR_TIMING), which could only act on clk and se here. In the routed netlist
the only kit cells besides taps and fill are the clock tree's clkbuf_8 cells, and the polarity checker
finds no kit cell on a rail.

Checks
~~~~~~

`make block` runs the flow through the final GDS, then hirail/access.py on the routing logs and the final
DEF, and hirail/polarity.py on the routed netlist. signoff's routed check runs DRC (KLayout and Magic)
and LVS on the block's GDS against its database.

The polarity checker reads cells/polarity.toml, which labels each pin by the net it must sit on: P for a
net that flushes to 1, N for one that flushes to 0, and none for CLK, SE and the supplies. A P gate's
inputs are N and its outputs P, and an N gate's are the reverse. A pair's Q and Q_N are N, its D and D_N
are P and its SI and SI_N are N. Every net's driver and loads must carry the same label. A P gate's
output on a P gate's input is reported as P to P, and so on. A rail pair on an input of our cells, or on
the output ports, must come from the two outputs of one instance (in either order, since crossing the
rails is an inversion) or from two block ports named NAME and NAME_n. The checker also reports a kit
cell on any rail, an unconnected rail pin, and a rail with no driver or two. It fails on an unknown
cell, a pin missing from the table, and a netlist that it cannot read in full.

The planted fault p_to_p_edge feeds bp3 from x3 and x3_n, which leaves the N stage out of bit 3. signoff
applies it to a copy and runs the checker on the patched block/drfl_pipe4.v, which must fail with the
P to P edge.

Results
~~~~~~~

Run: CI (`.ci/run` on a clean clone, 2 cores) at commit b8305d9, and block/sta_ss.tcl on the same
routed block for the ss line. The flow took 294 s, of which detailed routing took 250 s.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - core
     - 69.46 um by 29.92 um (151 sites by 11 rows), die 80.04 um by 40.80 um
   * - instances
     - 219: 12 drsdfp_1, 7 XORs, 5 buffers, 3 clkbuf_8, 32 taps and 160 fill cells
   * - detailed routing
     - 0 violations, every pin with an access point. The last two met1 spacing violations, both at
       a drxor2p_1 A_N pad, took the router's stubborn-tile pass about 3 minutes
   * - signoff routed
     - LVS 994 devices match; DRC clean in KLayout and Magic
   * - polarity
     - 66 DR nets, 68 edges and 47 rail pairs checked, no violation
   * - tt, flow's final report
     - worst setup slack 0.79 ns (rd3 to ro2, 1.07 ns arrival), hold slack 0.18 ns, minimum period 1.21 ns
   * - ss, block/sta_ss.tcl
     - worst setup slack 0.121 ns (rd3 to ro2, 1.688 ns arrival, 0.61 ns setup), hold slack 0.050 ns

The XOR floorplans that wire A and A_N alike (Rail pairs of the XOR) changed the detailed routing. With
both input straps across the XOR's whole A stage the router stalled at 16 violations, and with A_N's
strap 0.3 um shorter it routed clean in three iterations, in 54 s against 240 s before (run: CI at commit
8a55eb4, which landed those floorplans; the worst tt setup slack there was 0.78 ns with no hold
violation). The rest of the table is from the earlier run.

At ss the pair's setup time (0.61 ns) and clock to output (0.61 ns) take most of the 2.0 ns period.
block/sta_ss.tcl reads the routed netlist and the flow's SPEF with the kit's and our ss Liberty. It is
not part of `make block` or CI, because the flow's own reports are at tt, the only corner of the
platform.

Pipeline bench
~~~~~~~~~~~~~~

The bench pipeline runs the routed block through a transient and compares its outputs, cycle by cycle,
with block/model.py. The model holds the twelve pairs' Q and Q_N and applies one clock edge a step: the
pairs capture D, or SI with SE high, and the output pairs capture the P, N, P stage worked out from the
input pairs as they were before the edge. A flush capture gives Q = Q_N = 0, and so does a scanned
flush. The model refuses an input pair at the other polarity's flush value and a read of a pair that
was never written, so a run must write every pair before it compares.

hirail/pipeline.py writes the deck at run time, because it carries the routed capacitance of this run's
flow. The deck holds our 24 instances from the routed netlist with the extracted cell netlists that
signoff supplies, and each rail's total capacitance from the flow's SPEF as a capacitor to ground, plus
the SDC's 5 fF on each output. The clock tree stays out, and every CLK pin takes an ideal clock with a
2.0 ns period and 50 ps edges. Inputs change at the start of each cycle and the clock rises 1.0 ns later.
Outputs are sampled 1.5 ns after each edge and read as 1 above 80% of VDD, as 0 below 20%, and as a
mismatch between. The deck states a 50 ps maximum step and writes the outputs on a 0.5 ns grid. It
sets num_threads to 1, because ngspice otherwise runs the BSIM4 devices on two OpenMP threads and a
corner would take more than its one core.

.. list-table::
   :header-rows: 1

   * - leg
     - cycles
     - inputs
     - compared
   * - init
     - 2
     - flush on d and k, SE low
     - nothing (the second capture writes the output pairs)
   * - scan
     - 17
     - SE high, si and si_n carry 1, 0, flush, 0, 1, flush and then flushes
     - q[3] and q_n[3], the chain's end, every cycle
   * - fill
     - 2
     - SE low, the first vector, then a flush
     - nothing
   * - compare
     - 64
     - evaluation and flush cycles in turn, d and k drawn with seed 1
     - all eight outputs, every cycle

SE rises one cycle after a flush capture, as the design review's RB1 asks. The command prints
mismatches (every output sample that differs from the model) and cycles_compared (the compare leg's
cycles), which the specification's rows judge, and scan_cycles_compared.

Run: CI on commit f15ba98 (signoff's spec check). Both corners gave 0 mismatches over 64 compared
cycles and 17 scan cycles. signoff sim of the same bench on the block routed at commit b8305d9 gave the
same figures and the same tt waveform, with the two corners side by side in 4 min 52 s, about 3 s of
simulation per 2 ns cycle at ss. Sampled at the clock edge instead, those waveforms gave 260
mismatches, since every output still holds the previous cycle's value there.

Leakage per bit
~~~~~~~~~~~~~~~

The same run also measures how much the block's supply charge depends on the data, which is what a
power trace of the block would show. vvpwr feeds VPWR and VPB of our 24 instances and nothing else,
since the clock tree is left out and the clock and the inputs have their own sources. The deck writes
i(vvpwr) at every time point of the transient with 12 digits, before linearize, and the bench
integrates it by trapezoids over one window a cycle. Each window starts 0.9 ns into its cycle, 0.1 ns
before the clock starts to rise, and ends at the same point of the next cycle, so the windows join and
every clock edge falls inside one. The windows start there because that is where the block is at rest
at both corners. At ss the flush takes about 1.7 ns to reach z, which is past the next input change.
With windows from one input change to the next, part of each vector's precharge charge landed in the
next vector's window, and the fit at ss explained 98.1% instead of 99.997%.

We fit evaluation and flush cycles as pairs, an evaluation with the flush after it, because one vector
moves charge in both. In the evaluation the data and operand pairs raise one output rail each and the N
gates raise one rail each. In the flush the P rails that fell (x and z) are charged again and the output
pairs take z. A flush window ends 0.9 ns into the next cycle and so holds that cycle's input change,
about 120 fC at tt that hardly depends on the data. The run's last cycle has no input change after it, so the
last pair is left out and 31 of the compare leg's 32 pairs are fitted.

Each pair's charge is fitted by least squares to a constant and one column per bit, which is the true
rail of the pair (0 or 1) as block/model.py gives it:

.. list-table::
   :header-rows: 1

   * - columns
     - rails
     - taken after
   * - d0 to d3, k0 to k3
     - Q of rd0 to rd3 and rk0 to rk3
     - the evaluation edge
   * - x0 to x3, y0 to y3, z0 to z3
     - Y of the P XORs, the N stage and the P buffers
     - the evaluation edge
   * - q0 to q3
     - Q of ro0 to ro3 (q[0] to q[3])
     - the flush edge

A coefficient is the extra charge in fC of a pair when its bit is 1 instead of 0. The columns are taken
in this order. A column that never changes over the pairs is left out, since the constant takes it. A
column equal to an earlier one in every pair is merged into it, and the merged column carries both names
(y0/z0/q0) and the sum of their coefficients. Any other column that is a linear combination of the
constant and the columns before it is left out. The bench prints a line for each merge and each column
left out. In this run z is y through a P buffer and q takes z, and y3 is x3 through the N buffer, so four
groups merge (x3/y3/z3/q3, y0/z0/q0, y1/z1/q1 and y2/z2/q2) and 15 bits and the constant are fitted.
The fit fails when there are no more pairs than unknowns, or when every pair draws the same charge.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - charge_mean_fc
     - mean charge of a fitted cycle (half the mean pair)
   * - charge_sd_fc
     - standard deviation of the pair charge over the fitted pairs
   * - fit_pairs, fit_bits
     - pairs fitted, and columns left after merging
   * - fit_share, fit_share_adjusted
     - share of the pair charge's variance that the fit explains, and the same corrected for the 16
       unknowns (noise alone would give a fit_share of about 15/30)
   * - leak_fc_per_bit_NAME
     - the coefficient of each column, with / written as _
   * - leak_max_fc_per_bit, leak_max_bit, leak_max_error_fc_per_bit
     - the largest coefficient's magnitude, its column and its standard error

signoff keeps numbers only, so leak_max_bit reads as none in its figures and the column's name stays in
the bench's log. The bench also writes each cycle's charge to pipeline_charge.txt in its folder, and
`python3 -m hirail.pipeline --charges FILE` fits such a file again without simulating.

The charge is checked in tests/test_pipeline.py against a trapezoid sum of a small current file
worked out in the test, with a window boundary between samples and a current into the source. The fit
is checked with charges made up from known coefficients, which it returns. The coefficients of the tt run
below are also compared with (C1 - C2) x VDD of their rails from the routed block's rail pair table,
where C1 is the rail that a 1 charges. The eight data and operand bits and the three y/z/q groups come
within 15% of it, so the figures are in fC per bit with the right sign.

We ran the bench on the block before and after drsdfp_1's pin column (Routed rail pairs, below).
Before: the bench's command with signoff's tt and ss settings, side by side and one ngspice thread each,
on the block as routed for commit 9a48be3, in 142 s (tt) and 137 s (ss), and signoff sim at tt gave the
same figures in 3 min 10 s. After: signoff run in CI at commit bbbc96e (8 cores). Every run gave 0
mismatches over 64 cycles.

.. list-table::
   :header-rows: 1

   * - figure
     - before, tt
     - before, ss
     - after, tt
     - after, ss
   * - pairs fitted
     - 31
     - 31
     - 31
     - 31
   * - mean charge per cycle
     - 1104.89 fC
     - 991.31 fC
     - 1157.93 fC
     - 1038.37 fC
   * - standard deviation of the pair charge
     - 20.53 fC
     - 18.10 fC
     - 4.33 fC
     - 3.89 fC
   * - share explained (adjusted)
     - 0.99998 (0.99995)
     - 0.99997 (0.99993)
     - 0.99944 (0.99887)
     - 0.99916 (0.99832)
   * - largest coefficient, its standard error
     - -14.47 fC (y2/z2/q2), 0.08 fC
     - -12.73 fC (y2/z2/q2), 0.09 fC
     - 5.30 fC (k3), 0.07 fC
     - 4.75 fC (k3), 0.08 fC

.. list-table::
   :header-rows: 1

   * - column
     - before, tt (fC)
     - (C1 - C2) x 1.8 V before (fC)
     - before, ss (fC)
     - after, tt (fC)
     - after, ss (fC)
   * - d0
     - -4.90
     - -5.11
     - -4.52
     - -1.65
     - -1.52
   * - d1
     - -11.30
     - -11.47
     - -9.98
     - 2.36
     - 2.05
   * - d2
     - -9.75
     - -9.88
     - -8.60
     - -1.56
     - -1.41
   * - d3
     - -6.98
     - -7.40
     - -6.08
     - -1.97
     - -1.91
   * - k0
     - -9.27
     - -9.49
     - -8.23
     - -0.71
     - -0.67
   * - k1
     - -12.70
     - -14.15
     - -11.26
     - 1.37
     - 1.16
   * - k2
     - -9.68
     - -10.40
     - -8.45
     - -1.29
     - -1.14
   * - k3
     - -7.22
     - -7.85
     - -6.06
     - 5.30
     - 4.75
   * - x0
     - 0.69
     - 0.88
     - 0.70
     - 0.20
     - 0.21
   * - x1
     - -2.03
     - -1.67
     - -1.89
     - 4.66
     - 4.02
   * - x2
     - -2.36
     - -1.87
     - -1.92
     - -2.08
     - -1.77
   * - x3/y3/z3/q3
     - -3.42
     - -2.88
     - -2.91
     - -0.77
     - -0.80
   * - y0/z0/q0
     - -12.71
     - -12.71
     - -11.28
     - -0.07
     - -0.03
   * - y1/z1/q1
     - -9.86
     - -9.99
     - -8.77
     - -1.47
     - -1.29
   * - y2/z2/q2
     - -14.47
     - -14.54
     - -12.73
     - -0.89
     - -0.75

Nearly all of the data-dependent charge is the routed capacitance difference between the rails of a
pair. Before, the register outputs (rd, rk and ro, the largest part of each y/z/q group) gave 5 to 13 fC
a bit at tt, because Q and Q_N left drsdfp_1 at its two ends and Q_N carried more wiring on eleven of
the twelve pairs. With the pin column the standard deviation fell by a factor of 4.7 at tt and the
largest coefficient by 2.7. What is left follows the pairs that still miss 20% after routing: k3 is
rk3's pair (6.56 against 3.82 fF, 4.9 fC at 1.8 V against the fitted 5.30 fC) and x1 is xp1's output
(9.17 against 6.41 fF). The mean rose by 53 fC a cycle at tt, partly because each pair's Q and SI lines
add about 4 fF to the rail that rises. We aim for 3 fC a bit, so the largest coefficient stands on
signoff/pending as block:leakage_per_bit.

Routed rail pairs
~~~~~~~~~~~~~~~~~

Unequal rail loads after routing are the known weakness of dual-rail logic built from ordinary cells,
because the router draws the two rails of a pair as unrelated nets. hirail/spef.py reads the flow's SPEF
and prints each rail pair's capacitances and their mismatch, 100 x abs(C1 - C2) / mean, worst first, and
`make block` writes the table to build/block/rail_pairs.txt. The capacitance is the net's total in the
SPEF (wire to ground and coupling to other nets), without pin capacitance.

The register pairs before and after the pin column, from two runs of `make block`: before, the block as
routed for commit 9a48be3, with Q and Q_N at the cell's two ends, and after, CI at commit bbbc96e
(8 cores), which also snakes the scan chain through the rows and puts the
two ports of each pair side by side (block/place.tcl and block/io.tcl).

.. list-table::
   :header-rows: 1

   * - pair
     - rails
     - Q, Q_N before (fF)
     - before
     - Q, Q_N after (fF)
     - after
   * - rd0
     - qd0, qd0_n
     - 3.75, 6.59
     - 54.8%
     - 5.73, 6.79
     - 16.8%
   * - rd1
     - qd1, qd1_n
     - 2.49, 8.86
     - 112.2%
     - 4.40, 3.30
     - 28.6%
   * - rd2
     - qd2, qd2_n
     - 3.99, 9.48
     - 81.5%
     - 6.43, 7.49
     - 15.3%
   * - rd3
     - qd3, qd3_n
     - 10.19, 14.30
     - 33.5%
     - 5.17, 6.57
     - 23.7%
   * - rk0
     - qk0, qk0_n
     - 5.37, 10.64
     - 65.9%
     - 7.67, 8.28
     - 7.6%
   * - rk1
     - qk1, qk1_n
     - 2.01, 9.87
     - 132.3%
     - 6.33, 5.81
     - 8.6%
   * - rk2
     - qk2, qk2_n
     - 3.91, 9.69
     - 85.0%
     - 6.99, 7.97
     - 13.1%
   * - rk3
     - qk3, qk3_n
     - 7.17, 11.53
     - 46.7%
     - 6.56, 3.82
     - 52.8%
   * - ro0
     - q[0], q_n[0]
     - 3.35, 8.53
     - 87.3%
     - 9.12, 8.70
     - 4.7%
   * - ro1
     - q[1], q_n[1]
     - 1.92, 7.55
     - 119.0%
     - 4.82, 4.89
     - 1.4%
   * - ro2
     - q[2], q_n[2]
     - 3.15, 9.80
     - 102.6%
     - 7.21, 8.68
     - 18.5%
   * - ro3
     - q[3], q_n[3]
     - 1.16, 0.63
     - 59.1%
     - 2.06, 1.65
     - 21.6%

Before, Q_N carried 34% to 132% more than Q on eleven of the twelve pairs, up to 7.9 fF more (rk1),
because both rails had to reach the same gate and the next pair's SI and SI_N from the cell's two ends.
After, 8 of the 12 pairs are within 20% and 4 within 10%. The four that are not come from the routes
themselves. rk3's Q, for example, reaches xp3's B (3.5 um right of its B_N, at the other end of the XOR)
and ro0's SI over a met3 run that Q_N does not take, 6.56 fF against 3.82 fF. The same floorplan routed
with the previous Liberty (9a48be3's), which the placer times with, gave rk2 at 33.6% and rk3 at 12.1%
instead (make block on bbbc96e's working tree before its views were rebuilt), so which pairs miss moves
from run to run. The pairs stand on signoff/pending as layout:routed_register_pairs.

Of the other pairs in the same run, 7 of the 12 gate outputs are over 20%, worst bp3's Y/Y_N at 80.1%
(1.27 against 0.54 fF), and 2 of the 9 port pairs, worst k[1]/k_n[1] at 31.7%, against up to 54.7%
(si/si_n) before the ports were paired. The gates' pairs are listed as layout:routed_gate_pairs.
