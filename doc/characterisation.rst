oscchain characterisation
=========================

The Liberty views of the oscchain cells are written by the project's own
characteriser under ``char/``. It simulates the netlists that ``signoff
extract`` writes, never the schematic netlists, at the corners of the
specification, and writes ``oscchain_tt.lib`` and ``oscchain_ss.lib``. ``make``
runs it into ``build/views/lib/``, ``make update-views`` copies the result to
``views/lib/``, and sign-off compares the two. The Verilog views take their
specify delays from the tt Liberty.


1 Design
--------

The characteriser is a set of Tcl files, listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - File
     - Contents
   * - ``char/char.tcl``
     - Command line, job pool, table assembly and the Liberty files
   * - ``char/cells.tcl``
     - Pins, functions, arcs, side-state histories, vector blocks and
       leakage states of each cell, and a switch model of the footless
       cells
   * - ``char/deck.tcl``
     - ngspice decks of arcs, input capacitance and leakage, and the
       readers of their results
   * - ``char/corners.tcl``
     - Model sections, supply and temperature of each corner
   * - ``char/liberty.tcl``, ``char/libread.tcl``
     - Liberty writer, table interpolation and a Liberty reader
   * - ``char/c2_slew.tcl``, ``char/devices.tcl``, ``char/events.tcl``
     - The one-gate constraint-2 bench, its device finder and its event
       reader (Section 6)
   * - ``char/datasheet.tcl``
     - Arc delays at one point beside the kit's sg13g2_nand2_1

The extracted netlists are read from the folder that ``-netlists`` names
(``build/extracted`` by default), and the constraint-2 sweeps also read the
schematic netlists from ``-schematics`` (``build/spice``).

One ngspice process serves one arc at one corner. Every side state of the
arc is a separate instance of the cell in the same deck, with its own
sources and its own supply, and the control block runs the 25 table points in
turn with ``alterparam`` and ``reset``. Each point prints one line per side
state with the delay, the two slew crossings, the supply charge, the input
charge and the leakage before and after the arc. The reader fails on an
ngspice error, a failed measure, a missing, repeated or garbled result line,
and a run that stops before its last point. The job pool keeps ``-jobs``
processes running (``make JOBS=N``, default 2), each in its own folder under
``build/char/``, and stops starting runs at the first failure.

The decks use Gear integration with ``reltol = 1e-4`` and ``trtol = 0.2`` and a
100 ps largest step. In a one-off comparison on the cells of this release
(a scratch script around ``osc::deck::arc``, not kept), at slews of 20 and
300 ps and loads of 1 and 80 fF, these settings put delays within 0.9 ps and
1.3 % and slews within 1.2 ps and 2.8 % of a run with a 1 ps largest step.
The arcs compared were A_N to Y of osc_footless_nand2_1, rising at tt and
falling at ss, and P to X of osc_separator_1, falling at ss. The rising
footless arc ran in 2.4 s against 99.7 s.


2 Corners and tables
--------------------

The corners are those of the specification, listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 60

   * - Corner
     - Supply
     - Temperature
     - Model sections
   * - tt
     - 1.20 V
     - 25 C
     - mos_tt, res_typ, cap_typ, hbt_typ, dio_tt
   * - ss
     - 1.08 V
     - 125 C
     - mos_ss, res_wcs, cap_wcs, hbt_typ, dio_ss

Every table is 5 by 5. The input slews are 20, 60, 150, 300 and 600 ps and
the loads 1, 4, 10, 30 and 80 fF. The loads reach 80 fF so that an output
driving eight footless rails (8 x 6.0 fF of pins) and its routing lies
inside the table. The 10 fF point is kept, since the Verilog delays
(Section 5) and the delays of *oscchain cell datasheet* are read there. A
delay runs from the input's 50 % point to the output's 50 % point, and a
slew is the 20 to 80 % time. The driver is a straight ramp lasting the slew
divided by 0.6. Both outputs of a cell carry the point's load. The tables of
a footless cell end at its input limit (Section 6). Their five slews run in
equal ratios from 20 ps to the limit, rounded to 1 ps, which for the limit
of 551 ps gives 20, 46, 105, 241 and 551 ps. The separator and the footed
cell keep the index above. A point outside the range stops the
characteriser.


3 Dynamic cells in Liberty
--------------------------

Each cell keeps its combinational function, and every timing group carries
a ``when`` condition that names the phase of P or CLK and the side state in
which the arc occurs. A timing group holds only the edges that occur: a
rising arc during evaluation and a falling arc during precharge are two
groups with two conditions. The arcs of the four cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 18 20 36

   * - Cell
     - Arc
     - Output edge
     - Condition
   * - osc_footless_nand2_1
     - A_N to Y
     - rise, fall
     - ``!P & !B_N`` rising, ``P & !B_N`` falling
   * -
     - B_N to Y
     - rise, fall
     - ``!P & !A_N`` rising, ``P & !A_N`` falling
   * -
     - A to Y_N
     - rise, fall
     - ``!P & B`` rising, ``P & !B`` falling
   * -
     - B to Y_N
     - rise, fall
     - ``!P & A`` rising, ``P & !A`` falling
   * - osc_footless_aoi21_1
     - A1_N to Y
     - rise, fall
     - ``!P & !A2_N & B1_N`` rising, ``P & !A2_N & !B1_N`` falling
   * -
     - A2_N to Y
     - rise, fall
     - ``!P & !A1_N & B1_N`` rising, ``P & !A1_N & !B1_N`` falling
   * -
     - B1_N to Y
     - rise, fall
     - ``!P & (A1_N | A2_N)`` rising, ``P & !A1_N & !A2_N`` falling
   * -
     - A1 to Y_N
     - rise, fall
     - ``!P & A2 & !B1`` rising, ``P & !A2 & !B1`` falling
   * -
     - A2 to Y_N
     - rise, fall
     - ``!P & A1 & !B1`` rising, ``P & !A1 & !B1`` falling
   * -
     - B1 to Y_N
     - rise, fall
     - ``!P & (!A1 | !A2)`` rising, ``P & !A1 & !A2`` falling
   * - osc_separator_1
     - A to X, A_N to X_N
     - rise
     - ``!P``
   * -
     - P to X, P to X_N
     - rise, fall (negative unate)
     - ``A`` for X, ``A_N`` for X_N
   * - osc_footed_nand2_1
     - CLK to Y
     - rise, fall
     - ``A_N | B_N``
   * -
     - CLK to Y_N
     - rise, fall
     - ``A & B``
   * -
     - A_N, B_N to Y
     - rise
     - ``CLK & !B_N``, ``CLK & !A_N``
   * -
     - A, B to Y_N
     - rise
     - ``CLK & B``, ``CLK & A``

A footless output rises when a rail of its pull-down rises while P is low,
and falls when the last rail of its precharge tree falls while P is high.
The rising arc of a rail needs the side state in which that rail completes
the pull-down: the other rails of its series path at 1 and the rails in
parallel with it at 0. In the AOI21, B1_N is the last rail of the series
path of Y, so its arc needs A1_N or A2_N at 1, and A1_N and A2_N each need
B1_N at 1 and the other at 0. The falling arc of a rail is the one in which
every other rail of its tree is already 0.
The footless cell has no arc from P, since with its inputs at the spacer its
outputs are already 0 when P rises. P, like every input, has its pin
capacitance. The separator's output rises through its pass PMOS from the
input rail and falls through its NMOS when P rises; a rail never falls
while P is low, so it has no falling arc from A. The footed cell has CLK
arcs and rising data arcs, since its inputs move only while CLK is low or
rise while it is high.

A side state is reached by a history: a list of input steps from the cell's
reset state, the last of which moves the related pin at the table's slew
while the others use 30 ps edges six nanoseconds apart. The separator
charges its output through a narrow pass PMOS, and at 80 fF and ss its
output takes about 6 ns to come within 3 % of VDD, so the steps are this
far apart. With three nanoseconds it reached only 70 % of VDD before the
next step, and the falling arc from P failed its measure. Each arc lists
every history that its condition allows under the protocol, and each table
point takes the slowest of them, with that history's slew and energy. For
a footless cell these histories are the prefixes of its vector blocks. A
block lowers P, raises the rails of one input value one at a time, raises P
and returns the rails to 0 one at a time in the same order. The NAND2 has
eight blocks, each of its four values in both rail orders. The AOI21 has 24,
each of its eight values in three orders, so that every rail of a value is
once the last to rise and once the last to fall. The same blocks, one after
another, are the ``vectors`` of each footless cell in the sign-off
configuration, 49 vectors for the NAND2 and 193 for the AOI21, and a test
holds the two equal for every footless cell of the characteriser.
The separator and the footed cell are judged by sign-off from ``legal`` and
``precharge``, where the footed cell's ``legal`` admits the spacer so that
its data arcs have a sequence.

A vector is not judged (``?``) when an output stays at 1 while its tree
still waits for a rail, so that the function and the cell disagree. These
are 2 of the 48 steps of the NAND2 and 22 of the 192 steps of the AOI21.
The tests hold each footless cell to a switch model of the gate, in which
an output rises while P is low and its function holds, and falls while P is
high once every rail that its function names is 0. The unjudged steps must
be the ones where the model and the function differ and no others. The
arcs must be the edges that the model shows in the blocks, the histories
of each arc the block prefixes that end on its edge, and each condition
must hold after each of its histories. The model also refuses a block
that moves two pins at once, moves a rail against the phase of P, raises
both rails of a pair or does not end at the spacer.

Of the AOI21's eight values only (A1, A2, B1) = (1, 0, 0) and (0, 0, 1) tell
A1 from B1 (Section 2.4 of *oscchain architecture*), and the swap faults of
sign-off are caught only where the vectors evaluate them. The characteriser
lists both in the cell's ``revealing`` entry, and a test checks that its
vectors and those of the sign-off configuration evaluate each at a judged
step with P low, and that a list without either, or with them only at
unjudged steps, fails.

Y_N of the footless NAND2 stays at 1 when the first of A and B falls, and
falls only when the second follows. The function A & B changes no output at
that second step, so sign-off neither shows nor simulates the falling arcs
of Y_N. It asks instead for an arc of a rail falling while the other is
still 1, which the cell never has. These arcs are simulated by
``tests/test_liberty_own.tcl`` (Section 8) and kept open as ``tool:`` rows.

The AOI21 holds Y and Y_N at 1 in the same way while a three-high tree
waits for its last rail, and sign-off reads it as it reads the NAND2. In
the sign-off run of Section 7 it asked for five arcs of a rail falling
while another rail of its tree is still 1 (A1 and A2 to Y_N, and A1_N, A2_N
and B1_N to Y), which the cell never has. Of the six falling arcs that the
cell does have, each with the other rails of its tree at 0, sign-off
simulated B1 to Y_N and noted the other five as not simulated.
``tests/test_liberty_own.tcl`` simulates those five, and the missing arcs
are kept open under a ``tool:`` row as the NAND2's are.


4 Power
-------

The internal energy of an arc is the energy that the cell's supply delivers
from the related pin's edge until the outputs have settled (8 ns after the
end of the related pin's ramp), less the leakage over that time and, for a
rising output charged from the supply, less the load's C x VDD\ :sup:`2`. The separator's outputs charge from its
input rails, so no load energy is subtracted there. Each related pin of an
output has one ``internal_power`` group with the rising and falling tables of
its arcs.

The capacitance of an input is the largest charge over swing that its
source delivers on any of its edges at 1 fF. One instance of the cell runs
through all of its vector blocks, and each side-state history of an arc
that moves the inputs in a way no block does runs from the reset in an
instance of its own. A history that is the start of a block or of another
history adds no edge and is left out, so the footless cells and the
separator run their blocks alone and the footed cell adds eight histories.
For a footless rail the capacitance is the larger of its two phases: in
the capacitance run of the CI run of commit 03fe1b6, rail A drew at most
3.2 fF rising and 6.0 fF falling as the last rail of the series tree at tt,
since its falling edge also discharges PC_A and takes the coupling of DP as
the tree precharges it.

A data rail of the footed cell draws most when it rises under CLK while its
node is still precharged, because it then discharges that node and its
gate adds the Miller charge. The blocks raise A under CLK only while B is
still 0, and B_N only after A_N has discharged DN, so for these two rails
that edge lies only in the side states of the arcs A to Y_N and B_N to Y.
The largest charge over swing of each footed input is listed below, over
the blocks and over the added histories, from the capacitance runs of the
characterisation run of Section 9. The Liberty states the larger of each
pair.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Pin
     - tt, blocks (fF)
     - tt, histories (fF)
     - ss, blocks (fF)
     - ss, histories (fF)
   * - A
     - 1.512
     - 2.571
     - 1.498
     - 2.493
   * - A_N
     - 2.132
     - 2.134
     - 2.072
     - 2.072
   * - B
     - 2.724
     - 2.365
     - 2.646
     - 2.309
   * - B_N
     - 2.281
     - 2.724
     - 2.228
     - 2.664
   * - CLK
     - 5.478
     - 5.487
     - 5.259
     - 5.264

Leakage is given in three states of each cell, with the cell's leakage as
their mean. A dynamic node has no operating point of its own, so each state
is first reached by its history in a transient, and the operating point is
then solved with every net started where the transient left it. The power
is that of every source of the instance, supply and inputs.


5 Verilog timing
----------------

``tech/verilog_view.tcl`` adds to each cell's function model a specify block
with one path per related pin and output. Its rise and fall delays are read
from the tt Liberty at 50 ps and 10 fF, taking the slowest condition of each
edge, and an arc with one edge gives that delay to both.


6 Footless input limits
-----------------------

A footless rail that falls slowly lets its PC node follow it and turn the
precharge tree on while the pull-down still conducts (constraint 2). The
characteriser measures this on one gate with ``char/c2_slew.tcl`` and sets
``max_transition`` on every footless rail and ``max_capacitance`` on every
output that drives footless rails. It runs the bench once for each footless
cell at each corner, with the cell's extracted netlist and its schematic
netlist (``sweep --cell --netlist --schematic --corner --dir``), and reads
the ``limit_slew_ps`` that each run prints.

The bench holds one instance of the cell for each of its cases, with 5 fF on
each output, driven by ideal straight ramps. P falls at 100 ps, the input
value of the case rises at 300 ps, P rises at 1000 ps with a 50 ps edge, and
100 ps after P reaches VDD the swept rail falls at the swept slew. A case
names the node that its value discharges and any rail of the same path that
falls before or after the swept one. A rail that falls first starts as P
reaches VDD, and a rail that falls after starts once the swept ramp reaches
0 V, each with a 50 ps slew. Every other high rail falls with a 50 ps slew
at the same moment as the swept rail. The cases of both cells are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 24 10 22 8 36

   * - Cell
     - Case
     - Value
     - Node
     - Rails falling before or after
   * - osc_footless_nand2_1
     - A_N
     - (A, B) = (0, 1)
     - DN
     - None
   * -
     - B_N
     - (1, 0)
     - DN
     - None
   * -
     - A
     - (1, 1)
     - DP
     - B first
   * -
     - B
     - (1, 1)
     - DP
     - A first
   * - osc_footless_aoi21_1
     - A1
     - (A1, A2, B1) = (1, 1, 0)
     - DP
     - A2 after
   * -
     - A2
     - (1, 1, 0)
     - DP
     - A1 after
   * -
     - B1
     - (0, 0, 1)
     - DP
     - None
   * -
     - A1_N
     - (0, 1, 0)
     - DN
     - B1_N after
   * -
     - A2_N
     - (1, 0, 0)
     - DN
     - B1_N after
   * -
     - B1_N
     - (0, 0, 0)
     - DN
     - A1_N and A2_N after

In the AOI21 the rails in series with the swept one fall after it, so that
the swept rail still ends the last conducting path of the pull-down. The
NAND2 keeps the cases of the first release, in which the other rail of DP
falls first. A case with no rail falling first fails unless the pull-down
stop comes from the swept rail's own device. Every case of a cell runs
side by side in one deck and gives the c2 margin of its node, and the bench
takes the least. It runs with a 1 ps largest step, one ngspice process per
cell and corner in pipe mode, so that the bisection stays in the same
process.

The pull-downs may be series-parallel. DP of the AOI21 is A1 in series with
A2, in parallel with B1, and its DN is A1_N in parallel with A2_N, in series
with B1_N, which lies at DN. Each tree of the AOI21 is three PMOS in series
from VDD, gated by the PC nodes of the node's rails. The device finder reads
both netlists. It finds each probed device of the schematic netlist by
model, gate net, channel nets and supply-side net and takes its W and L. It
then requires exactly one device of the extracted netlist with the same
nets, W and L. No match or two matches on either side fail the run, and so
do two probes that find the same device.

The events are those of the plan (Section 6.3 of *oscchain architecture*)
with the reading of case S-1. A device is switched on while its overdrive
is positive, taken from its gate against the terminal on the supply side of
its network and its own vth, held at its last forward value while the
device is reversed. A device whose supply side is an inner node (sn, tn and
tp of the NAND2, and sn, sp, tn1, tn2, tp1 and tp2 of the AOI21) is read
against that node clamped at the rail of its network (case E-2 of *Design
review findings*). The pull-down stops when its last conducting path ends,
where a parallel group conducts while any of its members does and a series
group while all of them do. The tree starts when its last device turns on.

The limit is the fall slew at which the least c2 of a cell at a corner
falls to 6 ps, the second review's three-sigma estimate at FO8, which
stands until the Monte Carlo of step 8 measures sigma. The sweep runs 20,
50, 100, 150, 200, 300, 400 and 600 ps and then halves the first bracket
below 6 ps to 1 ps. A margin that still holds at 600 ps leaves the end of
the table as the limit. The footless ``max_transition`` is the least limit
of every footless cell and corner, floored to 1 ps. It stands on every
footless rail of both Liberty files, and the slew index of the footless
cells ends at it (Section 2). The limits found by the characterisation run
of the four cells on the sources of this step (``make JOBS=8 views``, 96
runs in 564.2 s with eight jobs, Section 9) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - tt
     - ss
   * - osc_footless_nand2_1
     - 600 ps, the end of the table
     - 600 ps, the end of the table
   * - osc_footless_aoi21_1
     - 551 ps, case B1
     - 600 ps, the end of the table

The footless ``max_transition`` of both Liberty files is therefore 551 ps,
set by the AOI21 at tt. The least c2 of each case over the points of the
same sweeps is listed below with the fall slew at which it occurs.

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Cell
     - Case
     - Least c2 at tt
     - Least c2 at ss
   * - osc_footless_nand2_1
     - A_N
     - 25.24 ps at 20 ps
     - 41.72 ps at 20 ps
   * -
     - B_N
     - 15.47 ps at 20 ps
     - 25.93 ps at 20 ps
   * -
     - A
     - 82.17 ps at 20 ps
     - 93.65 ps at 20 ps
   * -
     - B
     - 87.59 ps at 20 ps
     - 99.07 ps at 20 ps
   * - osc_footless_aoi21_1
     - A1
     - 94.01 ps at 20 ps
     - 109.99 ps at 20 ps
   * -
     - A2
     - 94.19 ps at 20 ps
     - 108.52 ps at 20 ps
   * -
     - B1
     - 1.38 ps at 600 ps
     - 17.10 ps at 20 ps
   * -
     - A1_N
     - 82.37 ps at 20 ps
     - 93.47 ps at 20 ps
   * -
     - A2_N
     - 77.84 ps at 20 ps
     - 89.29 ps at 20 ps
   * -
     - B1_N
     - 101.82 ps at 20 ps
     - 117.90 ps at 20 ps

The least case of every point is B_N for the NAND2 and B1 for the AOI21.
Their margins at the points of the sweep are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Fall slew
     - NAND2 B_N at tt
     - NAND2 B_N at ss
     - AOI21 B1 at tt
     - AOI21 B1 at ss
   * - 20 ps
     - 15.47 ps
     - 25.93 ps
     - 10.27 ps
     - 17.10 ps
   * - 50 ps
     - 24.22 ps
     - 39.00 ps
     - 16.82 ps
     - 30.07 ps
   * - 100 ps
     - 32.97 ps
     - 58.79 ps
     - 22.24 ps
     - 46.38 ps
   * - 150 ps
     - 38.08 ps
     - 74.53 ps
     - 24.76 ps
     - 59.43 ps
   * - 200 ps
     - 41.09 ps
     - 87.80 ps
     - 25.41 ps
     - 70.24 ps
   * - 300 ps
     - 43.10 ps
     - 109.66 ps
     - 23.25 ps
     - 87.77 ps
   * - 400 ps
     - 41.54 ps
     - 127.37 ps
     - 17.96 ps
     - 101.67 ps
   * - 600 ps
     - 31.61 ps
     - 154.87 ps
     - 1.38 ps
     - 122.43 ps

At ss the margin of both cells grows with slew. At tt it peaks between 200
and 300 ps and then falls, for the AOI21 below 6 ps inside the table. In
case B1 only the one device of B1 discharges DP, and the events put the
pull-down stop at that device and the tree start at the tree PMOS next to
DP, whose gate is PC_B1. The bisection of that sweep read 10.50 ps at
500 ps, 6.12 ps at 550 ps, 6.03 ps at 551 ps and 5.94 ps at 552 ps, and
ended between 551 and 552 ps. At tt the NAND2 reaches 6 ps only at 899 ps,
and at ff, which the first release does not characterise, at 109 ps (case
C-1 of *Design review findings*, from runs of the same bench on the cells of
that step). The AOI21 has not been run at ff.

Sign-off runs the same bench on its own netlist at tt and ss under the rows
``footless_c2_at_max_transition`` (NAND2) and
``footless_aoi21_c2_at_max_transition`` (AOI21). Each case falls at the
``max_transition`` of its own swept rail in the Liberty of the corner, and
the least margin of each cell must be at least 6 ps. The sign-off run on
the sources of this step (Section 7) read the figures below, every case at
551 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - tt
     - ss
     - Least case
   * - ``footless_c2_at_max_transition``
     - 34.71 ps
     - 148.90 ps
     - B_N
   * - ``footless_aoi21_c2_at_max_transition``
     - 6.03 ps
     - 118.03 ps
     - B1

Every case of the AOI21 at tt gave the margin of the characteriser's sweep
at 551 ps, so the row of the AOI21 holds with 0.03 ps to spare.

The ``max_capacitance`` of Y and Y_N of every footless cell and of X and X_N
is the least load at which either the rising or the falling slew of the
output, with its input at the footless limit, reaches that limit. It is
taken over every arc into the output, and it is the end of the table where
neither edge reaches the limit at 80 fF. The c2 bench concerns a falling
rail only, but a timing check holds the slew of both edges at a footless
rail to its ``max_transition``, so both edges bound the load. The figures of
the characterisation run of the four cells are listed below with the edge
that sets each.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Output
     - tt
     - ss
     - Set by
   * - Y, Y_N of both footless cells
     - 80.00 fF
     - 80.00 fF
     - End of the table, since neither edge reaches 551 ps
   * - X
     - 26.93 fF
     - 14.30 fF
     - Rising edge, arc from P falling
   * - X_N
     - 26.95 fF
     - 14.29 fF
     - Rising edge, arc from P falling

The separator's outputs charge through the narrow pass PMOS, so their
rising edge is much slower than their falling one. The rising arc from A
(or A_N) reaches 551 ps at a slightly larger load, 27.33 fF (27.32 fF on
X_N) at tt and 14.53 fF at ss, and the falling arc from P stays below the
limit at 80 fF. The footless outputs stay below the limit on both edges, so
their figure is the end of the table and not a load at which a slew was
seen to reach the limit. The largest slews of each output at 80 fF with the
input at 551 ps, from the Liberty files of the same run, are listed below.
For the footless cells this is the last point of their tables, and for the
separator, whose index runs to 600 ps, a value interpolated at 551 ps.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Output
     - Rising at tt
     - Falling at tt
     - Rising at ss
     - Falling at ss
   * - Y of the NAND2
     - 333.1 ps
     - 266.1 ps
     - 516.6 ps
     - 436.0 ps
   * - Y_N of the NAND2
     - 336.0 ps
     - 264.3 ps
     - 520.3 ps
     - 434.8 ps
   * - Y of the AOI21
     - 336.2 ps
     - 273.4 ps
     - 520.4 ps
     - 448.0 ps
   * - Y_N of the AOI21
     - 336.3 ps
     - 277.3 ps
     - 520.7 ps
     - 453.1 ps
   * - X, X_N
     - 1533.4 ps
     - 252.6 ps
     - 2750.0 ps
     - 341.0 ps

The slowest footless output, Y_N of the AOI21 rising at ss, stays 30 ps
below the limit. A footless rail input presents 3.5 to 6.0 fF in the
Liberty files of the same run (3.5 to 6.0 fF on the NAND2 and 3.8 to
5.6 fF on the AOI21). With the wire of the separator sizing runs (1 fF and
0.5 fF per fan-out, Section 2.5 of *oscchain cell datasheet*), fan-out 4
loads a separator output with 17 to 27 fF and fan-out 8 with 33 to 53 fF.
Fan-out 4 therefore exceeds the ss figures, and on rail A of the NAND2
(26.99 fF at tt) it also exceeds the tt figures of 26.93 and 26.95 fF.
Fan-out 8 exceeds the figures of both corners. In the die core each
separator output feeds one footless gate (*oscchain die core*, Section 1).


7 Sign-off and tests
--------------------

Sign-off's liberty and arcs checks read both Liberty files and simulate the
arcs again at one grid point each, with the pin capacitances, the energy of
each output and the three leakage states. In the sign-off run on the
sources of this step, whose verdict was open on the liberty, arcs and spec
checks, the arcs check passed every item of the AOI21. Six items of the
liberty and arcs checks failed, each at tt and ss, and three ``tool:`` rows
of ``signoff/pending`` keep them open. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Reason
   * - ``liberty``, ``osc_footless_nand2_1/*/complete``
     - Sign-off asks for A and B falling to Y_N while the other rail is
       still 1, which the cell never does (Section 3).
   * - ``liberty``, ``osc_footless_aoi21_1/*/complete``
     - Sign-off asks for A1 and A2 falling to Y_N and for A1_N, A2_N and
       B1_N falling to Y while another rail of the tree is still 1, which
       the cell never does (Section 3).
   * - ``arcs``, ``osc_footless_nand2_1/*/capacitance/A``
     - The larger phase of rail A (5.998 fF at tt in the Liberty) lies in a
       falling arc of Y_N that sign-off does not simulate, and the
       sequences it does simulate give 1.82 to 4.37 fF.

The arcs check notes as not simulated, since no allowed input sequence
shows them, the falling arcs of the NAND2's Y_N with the energy of Y_N, and
the falling arcs of the AOI21 other than B1 to Y_N with the energy of Y.
``tests/test_liberty_own.tcl`` simulates those arcs, but no test of the
project simulates the energy of those two outputs again.

In the sign-off run of ``make test`` on the sources that added the arc
histories to the capacitance run, the arcs check read the footed cell's A
at 1.485 to 2.567 fF over its own sequences at tt and 1.505 to 2.492 fF at
ss, against 2.571 and 2.493 fF in the Liberty, and B_N at 1.755 to
2.722 fF and 1.765 to 2.664 fF, against 2.724 and 2.664 fF. The blocks
alone had stated A at 1.513 fF at tt, which lies inside that span, and the
same check passed it in the CI run of commit 8cac0f8, so only
``tests/test_liberty_own.tcl`` holds these two pins to the edges of their
arcs.

The tests of the characteriser are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Cases
   * - ``tests/test_char.tcl``
     - Sign-off vectors equal to the blocks for every footless cell; the
       footless blocks against the switch model (unjudged steps, arcs,
       side-state histories, conditions, leakage states); every AOI21 value
       with each of its rails last to rise and last to fall; the model's
       refusal of a block against the protocol; both swap-revealing values
       in the vectors, and a list without either, with them only at unjudged
       steps or under P high, a garbled, an empty and an illegal line, each
       refused; the footless limit as the least of cells and corners with
       unequal values in both orders, and refused for a missing or garbled
       limit; one c2 sweep per footless cell and corner with its arguments,
       the least of them picked in both orders, and a sweep with no, a
       negative or a garbled limit; interpolation at and just past each end
       of both indices; the load at a slew between loads, never reached and
       reached at once; max_capacitance set by the rising edge alone, by the
       falling edge alone, by either edge where both reach the limit with
       each the lesser in turn, by neither edge, just past the limit on each
       edge, by unequal arcs of one edge in both orders, and refused for a
       missing rising or falling arc; the slowest side state with unequal
       delays in both orders; the arc histories that the capacitance run
       adds, none for a history that starts or equals a block and one for a
       history longer than a block, for one of two histories listed twice,
       for the longer of two whichever comes first and for both of two with
       other starts, the footed histories of A under B and of B_N before
       A_N, every side state of every cell the start of a block or of an
       added history, and the capacitance deck with the blocks in one
       instance, each added history in its own and a measure on every edge;
       missing, failed, garbled, repeated and unfinished result lines of
       arcs, capacitance, leakage and settling runs, and the largest charge
       of a pin in both orders; Liberty written and read back; a garbled
       Liberty; the Verilog specify delay against a hand interpolation, the six paths of the
       AOI21 from its rising and falling groups and the slowest condition of
       an edge in both orders; a missing extracted or schematic netlist, a
       missing c2 bench, a table point just past each end of the range, an
       unknown corner, an ngspice model error and an ngspice crash
   * - ``tests/test_c2_slew.tcl``
     - Device finder with no match and two matches in the schematic and in
       the extracted netlist, a schematic resized to another width, two
       probes on one device, a supply side off the channel, a garbled line,
       another cell, a missing file, and every probe of both cells on their
       own netlists; event reader on small tables, on a saved waveform in
       which DP of the AOI21 lies below VSS at the event (case A-1), and on missing
       columns, garbled and empty tables and a tree that never turns on;
       the clamp of case E-2 past and inside the rail, and on the inner
       devices of both cells; series-parallel pull-downs with each device
       and group deciding in turn, and an unknown, an empty or a garbled
       group and a device named twice refused; the cases of both cells
       against their functions, and a low swept or late rail and an unknown
       cell refused; the rail waveforms and the pin order of the deck, and
       the ports of another cell refused; the least of the cases in both
       orders; the bisection just inside and past each end; the Liberty
       reader; the command line; the second calculation below, refused for
       a waveform at another slew in the Liberty, in its header or in its
       rail, for another case, for a missing or garbled waveform or sweep,
       for a case that is not the least, and for a tree gate 20 ps later or
       earlier
   * - ``tests/test_liberty_own.tcl``
     - The arcs that sign-off cannot show, one table row each (the falling
       arcs of the NAND2's Y_N and the five falling arcs of the AOI21 other
       than B1 to Y_N), at the middle grid point of each corner, and the
       edge of a rail whose larger phase lies in such an arc (rail A of the
       NAND2), from decks written apart from the characteriser;
       the capacitance of each data rail of the footed cell against the
       largest charge over swing of the side states of its arcs, at 20 ps
       and 1 fF; the capacitance judgement just inside and just past 10 %
       on each side, with the largest of two edges in both orders, and
       refused with no edge;
       ``max_capacitance`` of Y of the NAND2, Y and Y_N of the AOI21, X and
       X_N on both edges at the limit; the footless limit read from the
       Liberty, refused where the rails state two values or none. A cell is
       added by a row in each of its tables. Its 60 cases took 266.9 s in
       the unit tests of ``make test`` on the sources that added the arc
       histories to the capacitance run

The figure that sign-off does not simulate, ``max_transition``, has a
second calculation: a saved waveform of the bench at the Liberty's limit is
read by a separate reader in the test, whose margin must hold 6 ps and
agree with the bench within half the change of the margin between the
limit and half or double of it. Where the limit is not the end of the
table, the margin must also lie within that window of 6 ps. The saved
waveform is that of the AOI21's case B1 at tt and 551 ps, the case that sets
the limit, from the bench's sweep with slews of 275.5, 551 and 1102 ps. The
separate reader gives 6.03 ps against 6.03 ps from the bench, within a
window of 9.04 ps. It applies the same event rule to the same rows, so it
catches a coding error of the bench but not a wrong rule.


8 Accuracy and second simulations
---------------------------------

Sign-off's arcs check holds each simulated table entry within 5 % or 2 ps
of its own run. ``tests/test_liberty_own.tcl`` does the same for the arcs it
cannot show, with a 2 ps largest step and 2 ns vector steps, so that its
numbers come from another deck and other settings than the characteriser's.
At the ``max_capacitance`` of Y of the NAND2, Y and Y_N of the AOI21, X and
X_N it runs every rising and falling arc into the output with the input at
``max_transition``. The largest slew must lie no more than 5 % above the
limit and, unless the figure is the end of the table, no more than 5 %
below it.

The same suite measures the charge of the footed data rails on the edges
of their arcs, with the measured edge at a 20 ps slew and the steps two
nanoseconds apart. A copy of it pointed at the Liberty files of commit
8cac0f8, where its cases of A and B_N failed, printed 2.569 and 2.723 fF at
tt and 2.494 and 2.665 fF at ss for A and B_N, against 2.571, 2.724, 2.493
and 2.664 fF from the characteriser's 30 ps edges six nanoseconds apart.


9 Run time
----------

With the AOI21 the characteriser runs 96 processes: four c2 sweeps and, at
each corner, 34 arcs, four capacitance runs, four settling runs and four
leakage runs. The committed Liberty files are those of the characterisation run on the
sources that added the arc histories to the capacitance run (``make JOBS=6
views`` on a machine of eight cores, with the layouts and extracted
netlists already built), which reported 96 runs in 767.3 s with six jobs.
By the times of its run folders the footed cell's capacitance run took 9 s
at each corner, against 2 s with the blocks alone in the same command on
the sources of commit 8cac0f8, which reported 96 runs in 813.8 s. In
the CI run of commit 1be66fb on two cores (``taskset -c 0,1``) the same
characterisation reported 96 runs in 1522.4 s with two jobs, and the whole
CI run took 2997 s. By
the times of its run folders, the c2 sweeps took 48 s for the NAND2 and
199 s for the AOI21 at tt, whose bisection added eight points, and 46 s
and 101 s at ss. The figures below, with 64 processes (two c2 sweeps and,
at each corner, 22 arcs and three runs of each other kind), are those of
the first three cells.

With the loads of Section 2 and six-nanosecond history steps, the run on
the sources of commit ff4463c (``make JOBS=3`` on a machine of eight cores,
after the layouts were built) reported 64 runs in 290.5 s with three jobs.
A second run of the same sources with ``taskset -c 0,1`` and two jobs,
while other work ran on the remaining cores, reported 64 runs in 411.9 s
and wrote the same Liberty files, byte for byte. The run on the sources of
commit 3fd3834 (``make JOBS=3 views`` on the same machine, after the layouts
and extracted netlists were built, while other work ran on the machine)
reported 64 runs in 293.2 s with three jobs. Its Liberty files differ from
those committed before it only in the ``max_capacitance`` of X and X_N, and
they are the committed ones.

The earlier load index (1 to 40 fF) with three-nanosecond steps took less.
Run with ``taskset -c 0,1 make views`` on the sources of that release, it
reported 64 runs in 318.2 s with two jobs, and in the CI run of commit
2d5717f on two cores (``taskset -c 0,1``) it reported 64 runs in 332.1 s,
sign-off's arcs check took 127 s and its spec check, with the c2 row at tt
and ss, 21 s. The whole CI run took 598 s. No CI run has been made of
commit ff4463c.

A dry run of the AOI21 alone was made on its schematic netlist, since its
layout and extracted netlist did not exist yet (``-cells osc_footless_aoi21_1
-jobs 2 -limit 600e-12`` with ``taskset -c 0,1``, on the sources of commit
cc43a39 with the AOI21 added to the characteriser, a netlist written by
``tech/netlist.tcl`` from the first drawing of the schematic and a stand-in
LEF for the area). The limit was given because the c2 bench did not yet
take the AOI21. It reported 30 runs in 1190.1 s with two jobs. Its 24 arc
runs took 1035 s at tt and 1125 s at ss of one core each, from 11 s for a
rising arc with one history to 222 s for the falling arc of B1_N at ss,
because each of up to seven side states replays a history of up to eight
six-nanosecond steps at each of the 25 table points. The 193 sign-off
vectors of the AOI21, simulated at two nanoseconds a vector on the same
netlist in a scratch deck that is not kept, took 4.4 s at tt and 3.6 s at
ss, and at every vector each output matched the switch model of Section 3
within 10 % of a rail.
