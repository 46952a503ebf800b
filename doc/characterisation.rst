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
       leakage states of each cell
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
a footless cell end at its input limit (Section 6), which at present is the
end of the table range, so they use the same index. A point outside the
range stops the characteriser.


3 Dynamic cells in Liberty
--------------------------

Each cell keeps its combinational function, and every timing group carries
a ``when`` condition that names the phase of P or CLK and the side state in
which the arc occurs. A timing group holds only the edges that occur: a
rising arc during evaluation and a falling arc during precharge are two
groups with two conditions. The arcs of the three cells are listed below.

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
the footless cell these histories are the prefixes of eight vector blocks:
each input value in both rail orders, returned to the spacer one rail at a
time. The same blocks, one after another, are the ``vectors`` of the
footless cell in the sign-off configuration, and a test holds the two equal.
The separator and the footed cell are judged by sign-off from ``legal`` and
``precharge``, where the footed cell's ``legal`` admits the spacer so that
its data arcs have a sequence.

Y_N of the footless cell stays at 1 when the first of A and B falls, and
falls only when the second follows. The function A & B changes no output at
that second step, so sign-off neither shows nor simulates the falling arcs
of Y_N. It asks instead for an arc of a rail falling while the other is
still 1, which the cell never has. These arcs are simulated by
``tests/test_liberty_own.tcl`` (Section 8) and kept open as ``tool:`` rows.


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
source delivers on any of its edges while the cell runs through all of its
vector blocks at 1 fF. For a footless rail this is the larger of its two
phases: in the capacitance run of the CI run of commit 03fe1b6, rail A drew
at most 3.2 fF rising and 6.0 fF falling as the last rail of the series
tree at tt, since its falling edge also discharges PC_A and takes the
coupling of DP as the tree precharges it.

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
output that drives footless rails.

The bench holds one osc_footless_nand2_1 with 5 fF on each output, driven by
ideal straight ramps. P falls at 100 ps, the input value rises at 300 ps, P
rises at 1000 ps with a 50 ps edge, and 100 ps after P reaches VDD the rail
under test falls at the swept slew while the other rails fall with a 50 ps
slew. Four cases run side by side in one deck: A_N falling with the value
(A, B) = (0, 1), B_N falling with (1, 0), and A and B falling with (1, 1),
where the other rail of the series tree falls first. Each case gives the c2
margin of its node, and the bench takes the least. It runs with a 1 ps
largest step, one ngspice process per corner in pipe mode, so that the
bisection stays in the same process.

The events are those of the plan (Section 6.3 of *oscchain architecture*)
with the reading of case S-1: a device is switched on while its overdrive is
positive, taken from its gate against the terminal on the supply side of
its network and its own vth, held at its last forward value while the
device is reversed. A parallel pull-down stops when its last device turns
off and a series one when its first does, and a tree starts when its last
device turns on. The device finder reads the extracted netlist and finds
every probed device by model, gate net, channel nets, W and L, and fails
unless exactly one device matches.

The limit is the fall slew at which the least c2 of a corner falls to 6 ps,
the second review's three-sigma estimate at FO8, which stands until the
Monte Carlo of step 8 measures sigma. The sweep runs 20, 50, 100, 150, 200,
300, 400 and 600 ps and halves the first bracket to 1 ps; a margin that
still holds at 600 ps leaves the end of the table as the limit. The
footless ``max_transition`` is the least limit of the corners, floored to
1 ps, and stands in both Liberty files. The least c2 of each slew of the
characteriser's sweeps in the CI run of commit 03fe1b6 is listed below
(case B_N at every point).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Fall slew
     - Least c2 at tt
     - Least c2 at ss
   * - 20 ps
     - 15.47 ps
     - 25.95 ps
   * - 100 ps
     - 32.98 ps
     - 58.80 ps
   * - 300 ps
     - 43.13 ps
     - 109.68 ps
   * - 600 ps
     - 31.65 ps
     - 154.93 ps

Neither corner reaches 6 ps inside the table, so ``max_transition`` is
600 ps on A, A_N, B and B_N. At tt the margin reaches 6 ps at 899 ps, and at
ff, which the first release does not characterise, at 109 ps (case C-1 of
*Design review findings*). The sign-off row
``footless_c2_at_max_transition`` runs the same bench on sign-off's own
netlist at the Liberty's ``max_transition``, at tt and ss, and requires at
least 6 ps.

The ``max_capacitance`` of Y, Y_N, X and X_N is the least load at which
either the rising or the falling slew of the output, with its input at the
footless limit, reaches that limit. It is taken over every arc into the
output, and it is the end of the table where neither edge reaches the limit
at 80 fF. The c2 bench concerns a falling rail only, but a timing check
holds the slew of both edges at a footless rail to its ``max_transition``,
so both edges bound the load. The figures of the run on the sources of
commit 3fd3834 (Section 9) are listed below with the edge that sets each.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Output
     - tt
     - ss
     - Set by
   * - Y, Y_N
     - 80.00 fF
     - 80.00 fF
     - End of the table, since neither edge reaches 600 ps
   * - X, X_N
     - 29.85 fF
     - 15.71 fF
     - Rising edge, arc from P falling

The separator's outputs charge through the narrow pass PMOS, so their
rising edge is much slower than their falling one. The rising arc from A
(or A_N) reaches 600 ps at a slightly larger load, 30.17 fF at tt and
15.99 fF at ss, and the falling arc from P stays below the limit at 80 fF.
The footless outputs stay below the limit on both edges, so their figure
is the end of the table and not a load at which a slew was seen to reach
the limit. The largest slews of each output at 80 fF with the input at
600 ps, from the Liberty files of the same run, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Output
     - Rising at tt
     - Falling at tt
     - Rising at ss
     - Falling at ss
   * - Y
     - 333.8 ps
     - 266.6 ps
     - 516.6 ps
     - 436.0 ps
   * - Y_N
     - 336.3 ps
     - 264.7 ps
     - 520.3 ps
     - 434.9 ps
   * - X, X_N
     - 1533.4 ps
     - 263.4 ps
     - 2750.1 ps
     - 347.7 ps

A footless rail input presents 3.8 to 6.0 fF in the Liberty files. With the
wire of the separator sizing runs (1 fF and 0.5 fF per fan-out, Section 2.5
of *oscchain cell datasheet*), fan-out 4 loads a separator output with 18 to
27 fF and fan-out 8 with 35 to 53 fF. Fan-out 4 therefore exceeds the ss
figure of 15.71 fF, and fan-out 8 exceeds the figures of both corners. In
the die core each side separator feeds one footless gate (*oscchain die
core*, Section 1).


7 Sign-off and tests
--------------------

Sign-off's liberty and arcs checks read both Liberty files and simulate the
arcs again at one grid point each, with the pin capacitances, the energy of
each output and the three leakage states. Four items remain open under two
``tool:`` rows of ``signoff/pending``: the completeness of the footless
cell's Y_N arcs and the capacitance of its rail A, whose largest edge lies
in the arc that sign-off cannot show, each at tt and ss.

The tests of the characteriser are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Cases
   * - ``tests/test_char.tcl``
     - Sign-off vectors equal to the blocks; interpolation at and just past
       each end of both indices; the load at a slew between loads, never
       reached and reached at once; max_capacitance set by the rising edge
       alone, by the falling edge alone, by either edge where both reach
       the limit with each the lesser in turn, by neither edge, just past
       the limit on each edge, by unequal arcs of one edge in both orders,
       and refused for a missing rising or falling arc; the slowest side
       state with unequal delays in both orders; missing, failed, garbled,
       repeated and unfinished result lines of arcs, capacitance, leakage
       and settling runs; Liberty written and read back; a garbled Liberty;
       the Verilog specify delay against a hand interpolation; a missing
       netlist, a table point just past each end of the range, an unknown
       corner, an ngspice model error and an ngspice crash
   * - ``tests/test_c2_slew.tcl``
     - Device finder with no match, two matches, a garbled line, another
       cell and the real netlist; event reader on small tables, on a saved
       waveform in which DN lies below VSS at the event (case A-1), and on
       missing columns, garbled and empty tables and a tree that never
       turns on; the least of the cases in both orders; the bisection just
       inside and past each end; the Liberty reader; the command line; the
       second calculation below
   * - ``tests/test_liberty_own.tcl``
     - The falling arcs of Y_N at the middle grid point of each corner and
       the falling edge of rail A, from decks written apart from the
       characteriser; ``max_capacitance`` of Y, X and X_N on both edges at
       the limit

The figure that sign-off does not simulate, ``max_transition``, has a
second calculation: a saved waveform of the bench at the Liberty's limit
(case B_N, tt) is read by a separate reader in the test, whose margin must
hold 6 ps and agree with the bench within half the change of the margin
between the limit and half or double of it. Where the limit is not the end
of the table, the margin must also lie within that window of 6 ps.


8 Accuracy and second simulations
---------------------------------

Sign-off's arcs check holds each simulated table entry within 5 % or 2 ps
of its own run. ``tests/test_liberty_own.tcl`` does the same for the arcs it
cannot show, with a 2 ps largest step and 2 ns vector steps, so that its
numbers come from another deck and other settings than the characteriser's.
At the ``max_capacitance`` of Y, X and X_N it runs every rising and falling
arc into the output with the input at ``max_transition``. The largest slew
must lie no more than 5 % above the limit and, unless the figure is the end
of the table, no more than 5 % below it.


9 Run time
----------

The characteriser runs 64 processes: two c2 sweeps and, at each corner, 22
arcs, three capacitance runs, three settling runs and three leakage runs.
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
