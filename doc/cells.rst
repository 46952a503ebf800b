oscchain cell datasheet
=======================

The oscchain library gives each cell a section of this datasheet. The frame,
device bands, tracks, site and pin access that the cells share are described
in *oscchain cell template*. A dual-rail signal S is the rail pair (S, S_N).
It carries the value 1 as (1, 0), the value 0 as (0, 1) and the spacer as
(0, 0), and the pair (1, 1) is illegal. Sizes are in um.


1 osc_footless_nand2_1
----------------------

osc_footless_nand2_1 is a footless dual-rail domino NAND2 with self-timed
precharge, after the gate of *Design of Microcontroller with Completion
Detection Capability by using Dual-Rail Domino Circuit* (Section 5.3). It has
22 devices and is 5.28 wide (11 sites) and 7.56 tall. The rail Y carries
A_N | B_N and the rail Y_N carries A & B, so the pair (Y, Y_N) is the NAND of
the two inputs. In a chain, (Y, Y_N) of one stage drives (A, A_N) of the
next.


1.1 Function
~~~~~~~~~~~~

The output for each input value at the end of evaluation, and for the
spacer, is listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 20 28

   * - A
     - B
     - A, A_N, B, B_N
     - Y, Y_N
     - Output value
   * - 0
     - 0
     - 0, 1, 0, 1
     - 1, 0
     - 1
   * - 0
     - 1
     - 0, 1, 1, 0
     - 1, 0
     - 1
   * - 1
     - 0
     - 1, 0, 0, 1
     - 1, 0
     - 1
   * - 1
     - 1
     - 1, 0, 1, 0
     - 0, 1
     - 0
   * - spacer
     - spacer
     - 0, 0, 0, 0
     - 0, 0
     - spacer

The inputs may arrive one after the other. Y rises as soon as either input is
0, while Y_N rises only once both inputs are 1. With one input still at the
spacer, the output is therefore 1 if the other input is 0 and stays at the
spacer otherwise.


1.2 Pins
~~~~~~~~

The pins and the meaning of each rail are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Meaning
   * - A
     - input
     - true rail of input A, high for the value 1
   * - A_N
     - input
     - complement rail of input A, high for the value 0
   * - B
     - input
     - true rail of input B, high for the value 1
   * - B_N
     - input
     - complement rail of input B, high for the value 0
   * - P
     - input
     - precharge, high to precharge and low to evaluate
   * - Y
     - output
     - true rail of the output (A_N | B_N), high for the value 1
   * - Y_N
     - output
     - complement rail of the output (A & B), high for the value 0
   * - VDD
     - inout
     - power, the middle rail
   * - VSS
     - inout
     - ground, both outer rails, joined outside the cell


1.3 Operation
~~~~~~~~~~~~~

The cell has two dynamic nodes, one per half. DN, in the bottom half, is
pulled down by the A_N and B_N NMOS in parallel and drives Y through an
inverter. DP, in the top half, is pulled down by the A and B NMOS in series
(B next to VSS) and drives Y_N. Each input rail goes to the NMOS source of
one control inverter, whose two gates are on P, and the inverter output
(PC_A, PC_A_N, PC_B, PC_B_N) gates one PMOS of a precharge tree. The tree of
DN is PC_A_N at VDD in series with PC_B_N at DN, and the tree of DP is PC_B
at VDD in series with PC_A at DP. Each tree thus waits for exactly the rails
of its own pull-down. A weak keeper PMOS from VDD holds each node, gated by
the output that the node drives.

In evaluation (P low) the control PMOS hold every PC node high and both trees
are off. The control NMOS have their gate low and stay off whatever their
rails do. One rail of each input then rises. DN discharges as soon as A_N or
B_N is high, DP only once A and B are both high. The node that discharges
raises its output, which turns its keeper off. The other node floats high and
is held by its keeper against charge sharing in the series stack and against
leakage at the slow corner.

In precharge (P high) the control PMOS are off and the control NMOS conduct,
so each PC node follows its rail down once that rail has fallen to 0. A tree
conducts only when both of its PC nodes are low, that is when both rails of
its pull-down are back at 0. The node then charges to VDD and its output
falls, so each output returns to the spacer as soon as the inputs of its own
node have. The pull-down of a node is off before its tree turns on, which is
why the gate needs no foot device.


1.4 Protocol
~~~~~~~~~~~~

The cell works only with inputs that keep the precharge protocol of *oscchain
architecture* (Section 2.5). An input rail may rise only while P is low and
may fall only while P is high, and every rail goes back to 0 in each
precharge phase before it carries the next value. A rail held at 1 would keep
its PC node high and its node from ever precharging. An input that is
logically constant is therefore taken from a separator output and never tied
to a supply. The separator at the head of each precharge chain forces its
outputs to the spacer while P is high, so every stage of the chain sees
inputs that return to the spacer.

Sign-off's ``legal`` and ``precharge`` settings cannot express the return to
the spacer. Driven from them, the logic check moves a rail from 1 straight to
its complement while P is high, the series tree never turns on, and a correct
cell fails. The cell's entry in the sign-off configuration therefore has a
``vectors`` list of 17 steps. It starts with P high and every rail at 0, and
for each of the four input values it sets P low, then the rails of the value,
then P high, then every rail back to 0.


1.5 Device sizes
~~~~~~~~~~~~~~~~

All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13, except the
keepers with L = 0.5. The sizes and the reason for each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 22 14 44

   * - Group
     - Devices
     - W/L
     - Reason
   * - Control inverters
     - 4 PMOS, 4 NMOS, gates on P
     - 0.3/0.13
     - Each drives one tree gate only. Small devices keep the load on P and
       the charge that a falling rail draws from its PC node low, and the
       PMOS width bounds the separator PMOS (Section 1.6).
   * - Precharge trees
     - 4 PMOS, two in series per node
     - 0.6/0.13
     - The plan's starting size. It sets how fast a node charges once its
       rails are at the spacer.
   * - Pull-down of DN
     - 2 NMOS in parallel
     - 0.74/0.13
     - The plan's starting size, equal to the NMOS of the kit's
       sg13g2_nand2_1. Either device alone discharges DN.
   * - Pull-down of DP
     - 2 NMOS in series, B at VSS
     - 0.96/0.13
     - Wider than the parallel pair because the two conduct in series. The
       plan starts at 1.0, and 0.96 is the widest single NMOS finger of the
       template.
   * - Output inverter NMOS
     - 2 NMOS, one finger each
     - 0.74/0.13
     - The plan's starting size, equal to the NMOS of the kit's
       sg13g2_nand2_1. It pulls the rail of the next stage down and so sets
       constraint 2 (Section 1.6).
   * - Output inverter PMOS
     - 2 PMOS, each two fingers of 0.56
     - 1.12/0.13
     - The plan's starting size, equal to the PMOS of the kit's
       sg13g2_nand2_1. It is drawn as two fingers with a shared drain
       because one PMOS finger of the template is at most 1.01.
   * - Keepers
     - 2 PMOS, gated by Y and Y_N
     - 0.3/0.5
     - Weak enough for a pull-down to overcome, strong enough to hold a
       floating node against charge sharing and leakage.

The layout departs from the plan's starting sizes (*oscchain architecture*,
Section 2.1) in two places. The series NMOS of DP are 0.96 instead of 1.0,
because one NMOS finger of the template is at most 0.96 wide (*oscchain cell
template*, Section 2.1). The 1.12 output PMOS keep their width but are drawn
as two fingers of 0.56 each.


1.6 Sizing constraints
~~~~~~~~~~~~~~~~~~~~~~

Two timing constraints of the footless gate (*Design of Microcontroller with
Completion Detection Capability by using Dual-Rail Domino Circuit*, Section
5.1) depend on device sizes, and the plan states the sizing rules in *oscchain
architecture*, Section 2.1. For this cell they read as follows.

Constraint 1 asks that a tree be off before its pull-down starts to conduct
after P falls. It is a race in the first stage after P falls, where a
separator PMOS raises an input rail while the control PMOS of this cell raise
the PC nodes. A separator that drives this cell must therefore have a PMOS no
wider than the 0.3 control PMOS. osc_separator_1 uses 0.15 (Section 2.4).

Constraint 2 asks that a pull-down stop before its tree starts to conduct
after P rises. It depends on how fast an input rail falls against how fast
its PC node follows. It is therefore set by the NMOS that pull the rails down
(the separator NMOS, and the 0.74 output NMOS of the stage before), and only
weakly by the 0.3 control NMOS of this cell.

The review of the plan measured margins of only a few to a few tens of
picoseconds, so every change to these sizes is judged at fan-out 1, 4 and 8
with the constraint benches of *oscchain architecture* (Section 6.3). Those
benches are not written yet. The sizing runs of the separator (Section 2.5)
measured both margins of this cell in the first stage after a separator.


1.7 Area
~~~~~~~~

The cell measures 5.28 by 7.56, which is 39.917 um2 (sign-off figure
osc_footless_nand2_1.area_um2). The kit's sg13g2_nand2_1 measures 1.92 by
3.78, which is 7.258 um2, so the footless cell takes about 5.5 times its
area. For that area it gives both rails of a dual-rail NAND2 and its own
self-timed precharge.


1.8 Delays
~~~~~~~~~~

The cell's arc delays at 50 ps and 10 fF are listed with those of the other
cells in Section 5.


2 osc_separator_1
-----------------

osc_separator_1 heads every footless precharge chain, after the separator of
*Design of Microcontroller with Completion Detection Capability by using
Dual-Rail Domino Circuit* (Section 5.3.3). It passes one dual-rail signal
while P is low and forces it to the spacer while P is high, so the first
footless stage of a chain sees inputs that keep the precharge protocol even
where the primary input does not return to the spacer. It has 4 devices and
is 3.36 wide (7 sites) and 7.56 tall. X carries A & !P and X_N carries
A_N & !P.


2.1 Function
~~~~~~~~~~~~

The outputs for each state of P and of the input are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 30

   * - P
     - A, A_N
     - X, X_N
     - Output value
   * - 1
     - any
     - 0, 0
     - spacer
   * - 0
     - 1, 0
     - 1, 0
     - 1
   * - 0
     - 0, 1
     - 0, 1
     - 0
   * - 0
     - 0, 0
     - 0, 0
     - spacer


2.2 Pins
~~~~~~~~

The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Meaning
   * - A
     - input
     - true rail of the input, passed to X
   * - A_N
     - input
     - complement rail of the input, passed to X_N
   * - P
     - input
     - precharge, high to hold both outputs at 0 and low to pass the input
   * - X
     - output
     - true rail of the output (A & !P)
   * - X_N
     - output
     - complement rail of the output (A_N & !P)
   * - VDD
     - inout
     - power, the middle rail
   * - VSS
     - inout
     - ground, both outer rails, joined outside the cell


2.3 Operation
~~~~~~~~~~~~~

Each rail has a PMOS whose source is the input rail and whose drain is the
output, and an NMOS from the output to VSS. All four gates are on P. The rail
A is drawn in the bottom half and A_N in the top half.

While P is high the NMOS hold both outputs at 0 and the PMOS are off, since
their gates are at VDD and their sources no higher. When P falls the NMOS
turn off and the PMOS pass a high input rail to its output. A PMOS passes a
low level only down to about its threshold, but under the protocol of
*oscchain architecture* (Section 2.5) an input rail never falls while P is
low, so an output falls only through its NMOS when P rises. The input may be
valid before P falls. The first stage after the separator then sees its
rails rise on the P edge itself, which is the case that constraint 1 limits
(Section 2.5).

Each output charges through its 0.15 pass PMOS, so its rising edge slows
quickly with load. The Liberty files limit X to 26.93 fF at tt and 14.30 fF
at ss (X_N to 26.95 and 14.29 fF), the load at which the rising slew, with P
falling at 551 ps, reaches the footless ``max_transition`` (*oscchain
characterisation*, Section 6). Fan-out 4 of the sizing runs (Section 2.5) loads an output
beyond the ss figure, and fan-out 8 beyond both.


2.4 Device sizes
~~~~~~~~~~~~~~~~

All devices have L = 0.13. The sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 22 14 44

   * - Group
     - Devices
     - W/L
     - Reason
   * - Pass PMOS
     - 2 PMOS, gates on P
     - 0.15/0.13
     - The narrowest device of the kit. Constraint 1 needs it no wider
       than the 0.3 control PMOS of osc_footless_nand2_1, and at 0.3 the
       first stage failed that constraint at the ff corner (Section 2.5).
   * - Pull-down NMOS
     - 2 NMOS, gates on P
     - 0.96/0.13
     - The widest single NMOS finger of the template. It gave the largest
       constraint 2 margin at fan-out 8 of the widths tried (Section 2.5).

The PMOS is narrower than a contact, so its Activ is widened to 0.30 under
each contact (*oscchain cell template*, Section 2.1).


2.5 Sizing runs
~~~~~~~~~~~~~~~

The sizes were chosen with ``tclsh benches/review/separator_sizing.tcl``, a
review script that is not run in CI and has no tests of its own. The figures
of this section and of Section 2.6 come from its runs on the cells as
committed in 2adbf07, with the argument ``forward`` for the supply-side
reading and ``device`` for the device's own, and ``drawn`` for the drawn
separator. It drives
one footless stage (the extracted osc_footless_nand2_1) from two separators,
with fan-out 1, 4 or 8 on every separator output (the stage and its load
gates, each a real extracted cell) and 1 fF plus 0.5 fF per fan-out of wire
on each rail. Both inputs are valid before P falls, and P falls and rises
with a 20 ps ramp. The first cycle carries the value 11, which discharges
DP, and the second the value 00, which discharges DN. The script reports c1
and c2 of each node by the event table of *oscchain architecture* (Section
6.3), at tt (1.20 V, 25 C), ss (1.08 V, 125 C) and ff (1.32 V, -40 C), for
PMOS widths of 0.15, 0.22 and 0.30 and NMOS widths of 0.30, 0.60, 0.96 and
1.92 with models of those sizes, and once more with the drawn and extracted
separator.

The margins of the drawn separator are listed below in ps. Each device is
taken as conducting while its gate overdrive is positive, with vth read from
the device and vgs taken from the terminal on the supply side of its
network (Section 2.6).

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Fan-out
     - c1 of DP
     - c2 of DP
     - c1 of DN
     - c2 of DN
   * - tt
     - 1
     - 55.3
     - 17.9
     - 19.8
     - 18.3
   * - tt
     - 4
     - 145.9
     - 29.7
     - 81.3
     - 32.0
   * - tt
     - 8
     - 265.9
     - 43.0
     - 172.4
     - 47.2
   * - ss
     - 1
     - 118.9
     - 35.9
     - 61.1
     - 37.9
   * - ss
     - 4
     - 299.9
     - 60.4
     - 194.3
     - 65.0
   * - ss
     - 8
     - 560.4
     - 87.0
     - 384.1
     - 97.5
   * - ff
     - 1
     - 34.1
     - 9.8
     - 8.8
     - 10.1
   * - ff
     - 4
     - 91.4
     - 14.7
     - 44.0
     - 16.1
   * - ff
     - 8
     - 166.0
     - 16.4
     - 98.0
     - 17.5

Constraint 1 is tightest at fan-out 1 on node DN, whose parallel pull-down
turns on with the first rail. With the models of the sizes tried, a 0.30
PMOS gave c1 of DN at -1.6 ps at ff (0.96 NMOS), 0.22 gave 2.5 ps and 0.15
gave 6.7 ps, while the delay from P to X at fan-out 8 and tt grew from 271 to
351 and 365 ps. The 0.15 PMOS was taken for the margin, at about 4 % more
delay than 0.22.

Constraint 2 is the case of DR-5 (*Design review of the first plan*). A rail
that falls slowly lets the PC nodes of the stage follow it and turn the tree
on while the pull-down still conducts, and fan-out 8 makes the rail slowest.
With a 0.15 PMOS, c2 of DN at fan-out 8 was -69.3, -9.9, 17.6 and 15.5 ps at
ff for NMOS widths of 0.30, 0.60, 0.96 and 1.92, and 62.8, 63.5, 47.0 and
29.9 ps at tt. A wider NMOS speeds the rail but also the PC nodes, which
discharge into the rail through the control NMOS, so the margin peaks near
0.96 at ff and falls again above it. The 0.96 NMOS, one finger of the
template, is therefore the one that keeps fan-out 8 positive at every corner
tried with the most margin at ff, the corner where it is smallest.

The margins are nominal. Whether they hold under mismatch is measured by the
Monte Carlo benches at fan-out 4 and 8 (*oscchain architecture*, Section
6.3), which are not written yet.

One margin was also read by hand from a saved waveform of the run at tt and
fan-out 8 with the drawn separator. On node DN both input rails cross the
threshold of their pull-down NMOS (about 0.45 V) about 74.7 ps after P rose
through 50 %. PC_A_N reaches VDD less the threshold of its tree PMOS at about
113 ps, and the inner tree PMOS, whose source is the internal node of the
tree, turns on at about 122 ps. The hand value of c2 is thus 47.3 ps against
47.2 ps from the script.


2.6 Events taken from the device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan reads gate overdrive as vgs less vth, both as the device reports
them (*oscchain architecture*, Section 6.3). The kit's PSP model reports vgs
from whichever terminal is the source at the moment. In the sizing runs a
fast falling rail coupled the discharged node below VSS, down to -0.39 V at
fan-out 1, and the rising PC nodes coupled the inner tree node above VDD, up
to 1.52 V.
A pull-down NMOS whose drain has gone below VSS then reports a positive
overdrive from that node, and so does a tree PMOS whose inner terminal has
risen above VDD. Both conduct backwards, bringing the node back to its rail,
and neither fights the precharge or the evaluation. Read that way, the drawn
separator gives c2 of DN at -25.2 ps at fan-out 8 and tt, against 47.2 ps
from the supply-side terminal, and c1 of DN at -9.8 ps at ff and fan-out 1,
against 8.8 ps. The sizes above were chosen with the supply-side reading.
The constraint benches have to settle which reading they report before
their limits can be judged. The case is listed in *Design review findings*
(S-1) and kept open on the pending list.


2.7 Area
~~~~~~~~

The cell measures 3.36 by 7.56, which is 25.402 um2 (sign-off figure
osc_separator_1.area_um2). Per rail it computes A & !P, the function of the
kit's sg13g2_nor2b_1 (!(A | !B_N) with P on A and the rail on B_N), which
measures 2.40 by 3.78, 9.072 um2. Two of them, one per rail, take
18.144 um2, so the separator takes about 1.4 times their area. Most of its
area holds the pin bars, which run 0.5 clear of both side edges.


3 osc_footed_nand2_1
--------------------

osc_footed_nand2_1 is the footed dynamic DCVSL NAND2 that the footless gate is
measured against, the reference gate of *Design of Microcontroller with
Completion Detection Capability by using Dual-Rail Domino Circuit* (Section
5.2.1) with the two keepers that the cell library of that thesis counts
(Table 3.1). It has 13 devices and is 4.32 wide (9 sites) and 7.56 tall.
The rail Y carries CLK & (A_N | B_N) and the rail Y_N carries CLK & A & B, so
in evaluation the pair (Y, Y_N) is the NAND of the two inputs, as for
osc_footless_nand2_1.


3.1 Function
~~~~~~~~~~~~

The outputs are listed below for CLK low and, at the end of evaluation with
CLK high, for each input value.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 22 18 22

   * - CLK
     - A
     - B
     - A, A_N, B, B_N
     - Y, Y_N
     - Output value
   * - 0
     - any
     - any
     - any
     - 0, 0
     - spacer
   * - 1
     - 0
     - 0
     - 0, 1, 0, 1
     - 1, 0
     - 1
   * - 1
     - 0
     - 1
     - 0, 1, 1, 0
     - 1, 0
     - 1
   * - 1
     - 1
     - 0
     - 1, 0, 0, 1
     - 1, 0
     - 1
   * - 1
     - 1
     - 1
     - 1, 0, 1, 0
     - 0, 1
     - 0


3.2 Pins
~~~~~~~~

The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Meaning
   * - A
     - input
     - true rail of input A, high for the value 1
   * - A_N
     - input
     - complement rail of input A, high for the value 0
   * - B
     - input
     - true rail of input B, high for the value 1
   * - B_N
     - input
     - complement rail of input B, high for the value 0
   * - CLK
     - input
     - clock, low to precharge and high to evaluate
   * - Y
     - output
     - true rail of the output (CLK & (A_N | B_N)), high for the value 1
   * - Y_N
     - output
     - complement rail of the output (CLK & A & B), high for the value 0
   * - VDD
     - inout
     - power, the middle rail
   * - VSS
     - inout
     - ground, both outer rails, joined outside the cell

The input capacitances of the committed Liberty files, from the
characterisation run named in *oscchain characterisation* (Section 9), are
listed below. Each is the largest charge over swing on any edge of the pin
(Section 4 of that document). A and B_N draw most when they
rise under CLK with their node still precharged, A with B at 1 and B_N with
A_N at 0, because they then discharge DP or DN and add the Miller charge of
their gates.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Pin
     - tt (fF)
     - ss (fF)
   * - A
     - 2.571
     - 2.493
   * - A_N
     - 2.134
     - 2.072
   * - B
     - 2.724
     - 2.646
   * - B_N
     - 2.724
     - 2.664
   * - CLK
     - 5.487
     - 5.264


3.3 Operation
~~~~~~~~~~~~~

The cell has the two dynamic nodes of osc_footless_nand2_1. DN, in the bottom
half, is pulled down by the A_N and B_N NMOS in parallel and drives Y through
an inverter. DP, in the top half, is pulled down by the A and B NMOS in series
(B next to the foot) and drives Y_N. Both networks end on the node FOOT,
which one NMOS gated by CLK joins to VSS. Each node has one precharge PMOS
gated by CLK and a keeper PMOS gated by its output.

While CLK is low the precharge PMOS charge both nodes to VDD, both outputs
are at 0, and the foot is off, so the inputs may change without a path from
VDD to VSS. When CLK rises the precharge PMOS turn off and the foot turns on.
The node whose network conducts then discharges and raises its output. The
inputs must be valid or rise monotonically while CLK is high, because a
node, once discharged, is not charged again before CLK falls. Unlike the
footless gate the cell needs no spacer between values, and sign-off drives it
from ``legal = "(A ^ A_N) & (B ^ B_N)"`` and ``precharge = "!CLK"``.


3.4 Device sizes
~~~~~~~~~~~~~~~~

All devices have L = 0.13, except the keepers with L = 0.5. The sizes are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 22 14 44

   * - Group
     - Devices
     - W/L
     - Reason
   * - Precharge
     - 2 PMOS, gates on CLK
     - 0.6/0.13
     - The width of one tree PMOS of the footless gate, so that both
       styles precharge through devices of one size.
   * - Pull-down of DN
     - 2 NMOS in parallel
     - 0.74/0.13
     - As in osc_footless_nand2_1.
   * - Pull-down of DP
     - 2 NMOS in series, B at the foot
     - 0.96/0.13
     - As in osc_footless_nand2_1.
   * - Foot
     - 1 NMOS, gate on CLK, drawn as two fingers of 0.96 side by side
     - 1.92/0.13
     - Twice the series width, the usual choice for a foot that closes a
       stack of three in the DP network.
   * - Output inverters
     - 2 NMOS, 2 PMOS of two fingers
     - 0.74 and 1.12/0.13
     - As in osc_footless_nand2_1, so both styles drive their loads alike.
   * - Keepers
     - 2 PMOS, gated by Y and Y_N
     - 0.3/0.5
     - As in osc_footless_nand2_1.

The pull-down, output and keeper devices have the sizes of the footless cell,
so the two styles differ only in how they precharge and in the foot.


3.5 Layout
~~~~~~~~~~

The bottom half holds the foot, both pull-down networks and the two
precharge PMOS, so the foot node FOOT and the inner node SN of the series
pair stay within it. Its NMOS row reads FOOT, A_N, DN, B_N, FOOT, CLK, VSS,
CLK, FOOT, B, SN, A, DP, and each foot finger lies under one precharge PMOS
on the same CLK poly, so CLK needs no wire to the other half. A Metal2 strap
over the NMOS contacts joins the three FOOT diffusions. DN and DP leave their
pull-down drains below the NMOS and rise along the side walls to the
precharge drains, round the three rows of input pins.

The top half holds both output inverters and both keepers. DN and DP reach it
as gate nets, each in a poly crossing of the VDD rail from a poly contact just
below the rail into the spine of its output gates (*oscchain cell template*,
Section 3.3). A poly contact low on the outer output gate feeds each keeper
drain, so the keeper holds its node through about 110 ohm of poly, small
beside its own on resistance. FOOT and SN stay in the bottom half, and the
cell has no Metal2 near a rail, so it routes with the platform's power grid
unchanged.

Extraction keeps capacitance only, so the poly resistance of CLK (one contact
for both foot fingers and both precharge gates) and of the crossings (18 and
21 ohm, hand values) is in no simulation. Against a few femtofarads of gate
each adds a delay of the order of 0.1 ps (a hand estimate), small beside the
gate delay.


3.6 Area
~~~~~~~~

The cell measures 4.32 by 7.56, which is 32.659 um2 (sign-off figure
osc_footed_nand2_1.area_um2), about 4.5 times the 7.258 um2 of the kit's
sg13g2_nand2_1 and 0.82 times osc_footless_nand2_1. For that area it gives
both rails of a dual-rail NAND2.


4 osc_footless_aoi21_1
----------------------

osc_footless_aoi21_1 is a footless dual-rail domino AOI21 with self-timed
precharge, built as osc_footless_nand2_1 is (Section 1) with three inputs per
node. It has 30 devices and is 7.20 wide (15 sites) and 7.56 tall. The rail Y
carries (A1_N | A2_N) & B1_N and the rail Y_N carries (A1 & A2) | B1, so the
pair (Y, Y_N) is the AND-OR-INVERT of the three inputs: its value is
!((A1 & A2) | B1).


4.1 Function
~~~~~~~~~~~~

The output for each input value at the end of evaluation, and for the
spacer, is listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 40 30

   * - A1
     - A2
     - B1
     - Y, Y_N
     - Output value
   * - 0
     - 0
     - 0
     - 1, 0
     - 1
   * - 0
     - 1
     - 0
     - 1, 0
     - 1
   * - 1
     - 0
     - 0
     - 1, 0
     - 1
   * - 1
     - 1
     - 0
     - 0, 1
     - 0
   * - 0
     - 0
     - 1
     - 0, 1
     - 0
   * - 0
     - 1
     - 1
     - 0, 1
     - 0
   * - 1
     - 0
     - 1
     - 0, 1
     - 0
   * - 1
     - 1
     - 1
     - 0, 1
     - 0
   * - spacer
     - spacer
     - spacer
     - 0, 0
     - spacer

The function is not symmetric in A1 and B1. Only the values (1, 0, 0) and
(0, 0, 1) tell them apart, so a test that must find the two inputs swapped
applies both. The sign-off vectors of the cell hold both.


4.2 Pins
~~~~~~~~

The pins and the meaning of each rail are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Meaning
   * - A1, A1_N
     - input
     - true and complement rails of input A1
   * - A2, A2_N
     - input
     - true and complement rails of input A2
   * - B1, B1_N
     - input
     - true and complement rails of input B1
   * - P
     - input
     - precharge, high to precharge and low to evaluate
   * - Y
     - output
     - true rail of the output ((A1_N | A2_N) & B1_N), high for the value 1
   * - Y_N
     - output
     - complement rail of the output ((A1 & A2) | B1), high for the value 0
   * - VDD
     - inout
     - power, the middle rail
   * - VSS
     - inout
     - ground, both outer rails, joined outside the cell

The true rails and Y_N are in the top half, the complement rails, P and Y in
the bottom half. The protocol of Section 1.4 holds for every input.


4.3 Operation
~~~~~~~~~~~~~

DN, in the bottom half, is pulled down by the A1_N and A2_N NMOS in parallel
in series with the B1_N NMOS, which sits at DN, and drives Y. DP, in the top
half, is pulled down by the A1 and A2 NMOS in series (A2 at VSS) in parallel
with the B1 NMOS, and drives Y_N. Each of the six rails has its control
inverter, and each node has a precharge tree of three PMOS in series, gated
from VDD by the PC nodes of A1, A2 and B1 (or of their complements). A tree
therefore conducts only once every rail of its pull-down is back at 0.
Evaluation, precharge and the keepers work as in Section 1.3.

With B1_N high and both A1_N and A2_N still at 0, DN shares its charge with
the inner node SN of the stack. A run of ``benches/review/aoi21_charge_sharing.sp``
on the extracted cell, after an evaluation that left SN at -0.18 V, let DN
fall to 1.086 V at tt and Y rise to 6 mV, and at ss DN fell to 0.990 V and Y
rose to 7 mV. The keeper restores DN in both.


4.4 Device sizes
~~~~~~~~~~~~~~~~

All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13, except the
keepers with L = 0.5. The sizes are listed below. The control inverters,
output inverters and keepers are those of Section 1.5.

.. list-table::
   :header-rows: 1
   :widths: 20 24 14 42

   * - Group
     - Devices
     - W/L
     - Reason
   * - Control inverters
     - 6 PMOS, 6 NMOS, gates on P
     - 0.3/0.13
     - As in osc_footless_nand2_1, so that a separator sized for the NAND2
       meets constraint 1 here too.
   * - Precharge trees
     - 6 PMOS, three in series per node
     - 0.6/0.13
     - The width of the NAND2's trees, so each PC node carries the same
       gate load and constraint 2 is set as in Section 1.6. The three-high
       tree charges its node more slowly (Section 4.7).
   * - Pull-down of DN
     - 3 NMOS, A1_N and A2_N in parallel, in series with B1_N
     - 0.96/0.13
     - Every path is two devices in series, sized as the NAND2's series
       pair.
   * - Pull-down of DP
     - A1 and A2 in series, B1 alone
     - 0.96/0.13 and 0.74/0.13
     - The series pair as the NAND2's, and B1 as the NAND2's parallel
       devices.
   * - Output inverters
     - 2 NMOS, 2 PMOS of two fingers
     - 0.74/0.13 and 1.12/0.13
     - As in osc_footless_nand2_1.
   * - Keepers
     - 2 PMOS, gated by Y and Y_N
     - 0.3/0.5
     - As in osc_footless_nand2_1.


4.5 Layout
~~~~~~~~~~

Each half has one PMOS row under the VDD rail and NMOS islands along its
VSS rail. Three gate columns carry the pull-down gates below and the tree
gates above, one rail each, in the order A1, A2, B1 from the left, so that
the column of a rail holds both its pull-down NMOS and the tree PMOS of its
PC node. The NMOS island of DN reads SN, A1_N, VSS, A2_N, SN, B1_N, DN, and
that of DP reads DP, A1, SP, A2, VSS, B1, DP, so the dynamic node sits at
the end of the island under the end of its tree. The control inverter of A1
stands at the left side wall, that of B1 to the right of the output
inverter, and that of A2 at the right side wall.

The middle column A2 is reached in Metal2, since the columns on either side
take both levels of poly contacts in the band between the rows. Its PC node
runs from the right wall along a Metal2 track over the PMOS row (half-local
y 3.225 to 3.425), and its rail from the control source along a Metal2 track
at the foot of the cell (0.355 to 0.555). Both tracks keep out of the
supply via bands of *oscchain cell template*, Section 3.3. DN and DP and
each output also rise from the NMOS to the PMOS row in Metal2.

P has one poly contact, on a stub of the right control column under the P
pin. A poly spine in each half joins the three control gates, and a crossing
of the VDD rail at x 5.85 to 6.15 joins the spines. The far control gate,
that of A1_N at the left, is 55.6 squares (389 ohm at 7.0 ohm a square) from
the contact (a hand value from the drawn widths), against 37.8 in
osc_footless_nand2_1 (*oscchain cell template*,
Section 3.3).

Measured from the committed LEF by ``tclsh tech/pin_access.tcl``, the pins
of A1, A2, P, Y and their complements hold at least two via1 landing points
at every Metal2 track offset. B1 and B1_N sit between the output drain and the B1
control drain, and their pads of 0.435 give none at some offsets; both stand
on the pending list.


4.6 Area
~~~~~~~~

The cell measures 7.20 by 7.56, which is 54.432 um2 (sign-off figure
osc_footless_aoi21_1.area_um2), 6.0 times the 9.072 um2 of the kit's
sg13g2_a21oi_1 (2.40 by 3.78) and 1.36 times osc_footless_nand2_1. For that
area it gives both rails of a dual-rail AOI21 and its self-timed precharge.


4.7 Delays and input limit
~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell's arc delays at 50 ps and 10 fF are listed with those of the other
cells in Section 5. Its rising arcs take 100 to 110 ps at tt, as the NAND2's
do, since each path of a pull-down is at most two devices high. Its falling
arcs take 242 to 310 ps, against 205 to 229 ps for the NAND2, because each
node charges through a tree of three PMOS in series.

The characteriser's constraint-2 bench (*oscchain characterisation*, Section
6) runs six cases of this cell, one for each rail. In the characterisation
run of the four cells on the sources of this step, the least margin, case B1
with (A1, A2, B1) = (0, 0, 1), falls to 6 ps at a fall slew of 551 ps at tt
(1.38 ps at 600 ps), while the NAND2 holds 31.6 ps at 600 ps. The footless
limit of the library is the least over cells and corners, so every footless
rail of both Liberty files now carries a max_transition of 551 ps, and the
slew index of the footless cells ends there.


5 Delays
--------

The delays and output slews of every arc at an input slew of 50 ps and a
load of 10 fF are listed below, read from the committed Liberty files by
``tclsh char/datasheet.tcl`` and, for sg13g2_nand2_1 and sg13g2_a21oi_1,
from the kit's ``sg13g2_stdcell_typ_1p20V_25C.lib`` and
``sg13g2_stdcell_slow_1p08V_125C.lib`` at the same point. The Liberty files
are those of the characterisation run of the four cells described in
*oscchain characterisation*, on the sources that added osc_footless_aoi21_1.
A rising footless arc is an evaluation delay and a falling one the precharge
delay from the last rail of the tree.

.. list-table::
   :header-rows: 1
   :widths: 20 18 16 9 9 9 9

   * - Cell
     - Arc
     - Condition
     - tt delay (ps)
     - tt slew (ps)
     - ss delay (ps)
     - ss slew (ps)
   * - osc_footless_nand2_1
     - A_N to Y rise
     - ``!P & !B_N``
     - 96.8
     - 55.3
     - 142.9
     - 86.0
   * - osc_footless_nand2_1
     - A_N to Y fall
     - ``P & !B_N``
     - 218.4
     - 67.2
     - 342.6
     - 107.6
   * - osc_footless_nand2_1
     - B_N to Y rise
     - ``!P & !A_N``
     - 97.2
     - 55.3
     - 143.6
     - 85.9
   * - osc_footless_nand2_1
     - B_N to Y fall
     - ``P & !A_N``
     - 229.0
     - 67.1
     - 359.7
     - 107.6
   * - osc_footless_nand2_1
     - A to Y_N rise
     - ``!P & B``
     - 103.1
     - 57.1
     - 154.1
     - 88.6
   * - osc_footless_nand2_1
     - A to Y_N fall
     - ``P & !B``
     - 227.1
     - 64.1
     - 352.5
     - 102.8
   * - osc_footless_nand2_1
     - B to Y_N rise
     - ``!P & A``
     - 103.8
     - 57.0
     - 156.5
     - 88.6
   * - osc_footless_nand2_1
     - B to Y_N fall
     - ``P & !A``
     - 205.3
     - 63.9
     - 318.2
     - 102.4
   * - osc_footless_aoi21_1
     - A1_N to Y rise
     - ``!P & !A2_N & B1_N``
     - 106.5
     - 57.3
     - 159.8
     - 89.0
   * - osc_footless_aoi21_1
     - A1_N to Y fall
     - ``P & !A2_N & !B1_N``
     - 241.8
     - 75.3
     - 377.2
     - 120.1
   * - osc_footless_aoi21_1
     - A2_N to Y rise
     - ``!P & !A1_N & B1_N``
     - 106.6
     - 57.3
     - 160.2
     - 89.0
   * - osc_footless_aoi21_1
     - A2_N to Y fall
     - ``P & !A1_N & !B1_N``
     - 254.1
     - 75.3
     - 396.4
     - 120.0
   * - osc_footless_aoi21_1
     - B1_N to Y rise
     - ``!P & (A1_N | A2_N)``
     - 100.1
     - 57.3
     - 148.7
     - 89.0
   * - osc_footless_aoi21_1
     - B1_N to Y fall
     - ``P & !A1_N & !A2_N``
     - 260.3
     - 75.4
     - 404.4
     - 120.3
   * - osc_footless_aoi21_1
     - A1 to Y_N rise
     - ``!P & A2 & !B1``
     - 107.6
     - 57.7
     - 161.7
     - 89.7
   * - osc_footless_aoi21_1
     - A1 to Y_N fall
     - ``P & !A2 & !B1``
     - 309.9
     - 81.0
     - 483.4
     - 129.5
   * - osc_footless_aoi21_1
     - A2 to Y_N rise
     - ``!P & A1 & !B1``
     - 109.7
     - 57.7
     - 166.5
     - 89.6
   * - osc_footless_aoi21_1
     - A2 to Y_N fall
     - ``P & !A1 & !B1``
     - 288.3
     - 80.7
     - 454.2
     - 129.1
   * - osc_footless_aoi21_1
     - B1 to Y_N rise
     - ``!P & (!A1 | !A2)``
     - 100.9
     - 56.0
     - 149.7
     - 87.0
   * - osc_footless_aoi21_1
     - B1 to Y_N fall
     - ``P & !A1 & !A2``
     - 262.9
     - 80.8
     - 415.0
     - 129.1
   * - osc_separator_1
     - A to X rise
     - ``!P``
     - 189.2
     - 218.8
     - 326.5
     - 394.7
   * - osc_separator_1
     - P to X rise
     - ``A``
     - 190.1
     - 219.0
     - 331.5
     - 394.7
   * - osc_separator_1
     - P to X fall
     - ``A``
     - 44.0
     - 29.8
     - 58.6
     - 44.3
   * - osc_separator_1
     - A_N to X_N rise
     - ``!P``
     - 189.2
     - 218.9
     - 326.5
     - 394.5
   * - osc_separator_1
     - P to X_N rise
     - ``A_N``
     - 190.1
     - 218.7
     - 331.4
     - 394.5
   * - osc_separator_1
     - P to X_N fall
     - ``A_N``
     - 43.9
     - 29.8
     - 58.6
     - 44.4
   * - osc_footed_nand2_1
     - CLK to Y rise
     - ``A_N | B_N``
     - 105.2
     - 55.3
     - 160.6
     - 86.0
   * - osc_footed_nand2_1
     - CLK to Y fall
     - ``A_N | B_N``
     - 145.0
     - 53.9
     - 218.9
     - 86.7
   * - osc_footed_nand2_1
     - A_N to Y rise
     - ``CLK & !B_N``
     - 101.8
     - 55.3
     - 151.0
     - 85.9
   * - osc_footed_nand2_1
     - B_N to Y rise
     - ``CLK & !A_N``
     - 102.1
     - 55.3
     - 151.5
     - 85.9
   * - osc_footed_nand2_1
     - CLK to Y_N rise
     - ``A & B``
     - 116.5
     - 57.6
     - 179.6
     - 89.5
   * - osc_footed_nand2_1
     - CLK to Y_N fall
     - ``A & B``
     - 142.5
     - 53.8
     - 214.6
     - 86.6
   * - osc_footed_nand2_1
     - A to Y_N rise
     - ``CLK & B``
     - 110.2
     - 57.6
     - 166.0
     - 89.6
   * - osc_footed_nand2_1
     - B to Y_N rise
     - ``CLK & A``
     - 113.0
     - 57.6
     - 171.6
     - 89.5
   * - sg13g2_nand2_1
     - A to Y rise
     - ``any``
     - 60.4
     - 55.6
     - 85.6
     - 81.0
   * - sg13g2_nand2_1
     - A to Y fall
     - ``any``
     - 80.1
     - 72.3
     - 120.5
     - 114.6
   * - sg13g2_nand2_1
     - B to Y rise
     - ``any``
     - 65.3
     - 58.9
     - 91.9
     - 85.8
   * - sg13g2_nand2_1
     - B to Y fall
     - ``any``
     - 84.4
     - 70.2
     - 128.1
     - 112.7
   * - sg13g2_a21oi_1
     - A1 to Y rise
     - ``any``
     - 111.3
     - 102.7
     - 165.9
     - 157.1
   * - sg13g2_a21oi_1
     - A1 to Y fall
     - ``any``
     - 91.4
     - 80.9
     - 137.6
     - 128.1
   * - sg13g2_a21oi_1
     - A2 to Y rise
     - ``any``
     - 119.9
     - 110.6
     - 178.1
     - 168.1
   * - sg13g2_a21oi_1
     - A2 to Y fall
     - ``any``
     - 94.7
     - 79.2
     - 144.1
     - 126.8
   * - sg13g2_a21oi_1
     - B1 to Y rise
     - ``(A1 * !A2)``
     - 110.2
     - 112.4
     - 162.6
     - 169.7
   * - sg13g2_a21oi_1
     - B1 to Y fall
     - ``(A1 * !A2)``
     - 55.9
     - 48.8
     - 80.1
     - 73.0
   * - sg13g2_a21oi_1
     - B1 to Y rise
     - ``(!A1 * A2)``
     - 99.5
     - 104.9
     - 147.6
     - 158.9
   * - sg13g2_a21oi_1
     - B1 to Y fall
     - ``(!A1 * A2)``
     - 55.5
     - 43.6
     - 79.7
     - 66.3
   * - sg13g2_a21oi_1
     - B1 to Y rise
     - ``(!A1 * !A2)``
     - 80.0
     - 79.7
     - 116.1
     - 119.0
   * - sg13g2_a21oi_1
     - B1 to Y fall
     - ``(!A1 * !A2)``
     - 55.3
     - 43.7
     - 79.4
     - 66.4
   * - sg13g2_a21oi_1
     - B1 to Y rise
     - ``any``
     - 110.2
     - 112.4
     - 162.6
     - 169.7
   * - sg13g2_a21oi_1
     - B1 to Y fall
     - ``any``
     - 55.9
     - 48.8
     - 80.1
     - 73.0

At tt the footless gate evaluates in 97 to 104 ps at this point, against 60
to 84 ps for sg13g2_nand2_1, and the footed gate in 102 to 116 ps. The
footless AOI21 evaluates in 100 to 110 ps, against 55 to 120 ps for
sg13g2_a21oi_1, and its outputs return to the spacer 242 to 310 ps after the
last rail of a tree falls, against 205 to 229 ps for the two-high trees of the
NAND2. The
separator passes a rising rail in 189 ps through its 0.15 um PMOS, which
constraint 1 keeps narrow, and a rail driven by it rises with a 219 ps slew
at 10 fF.


6 Checks
--------

Sign-off (signoff 1.6c) was run on the three cells by ``make test``, which
``.ci/run`` calls, on a fresh clone of commit 2d5717f on two cores
(``taskset -c 0,1``), and ended with SIGNOFF OPEN. The whole CI run took
598 s. The checks lock, drc, abutment, lvs, pex, lef, original, logic and
rebuilt passed for every cell. The liberty and arcs checks passed every item
but four, which stand under two ``tool:`` rows in ``signoff/pending``: the
completeness of the footless cell's Y_N arcs and the capacitance of its
rail A, each at tt and ss (*oscchain characterisation*, Section 7). The
routed check is open because no block is placed and routed yet, and spec
because the chain, ring, constraint and mismatch benches are not written
yet; its row ``footless_c2_at_max_transition`` passed. The scope of the
passed checks that have one, and of the project's own runs, is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Run or check
     - Result
     - Scope
   * - sign-off drc
     - passed
     - The kit's KLayout deck. Density rules run only on cells with
       ``density = true``, and antenna rules are not run.
   * - sign-off abutment
     - passed
     - Every pair of the three cells in every flip, in rows of 7.56 with
       sg13g2_nand2_1, sg13g2_inv_1 and sg13g2_fill_1.
   * - sign-off lvs
     - passed
     - Magic extraction against the xschem netlist, compared by netgen.
   * - sign-off logic
     - passed
     - The Verilog and Liberty functions at tt 1.20 V 25 C and ss 1.08 V
       125 C. The footless cell runs its 49 vectors, the separator runs
       from ``legal`` and ``precharge = "P"`` and the footed cell from
       ``legal``, which admits the spacer, and ``precharge = "!CLK"``.
   * - sign-off liberty
     - passed but for two ``tool:`` items
     - OpenSTA and Yosys read both Liberty files with no complaint; pins,
       area, conditions and senses agree with the other views, and every
       Verilog delay comes from the tables.
   * - sign-off arcs
     - passed but for two ``tool:`` items
     - One grid point of every delay and slew table that sign-off can
       show, pin capacitance, the energy of each output and three leakage
       states of each cell, at tt and ss.
   * - sign-off spec, ``footless_c2_at_max_transition``
     - passed
     - 31.65 ps at tt and 154.93 ps at ss for a 600 ps fall slew, against
       at least 6 ps.
   * - sign-off rebuilt
     - passed
     - The committed LEF, Liberty and Verilog views against those just
       built.
   * - ``make lvs-klayout``
     - match
     - The kit's KLayout LVS deck (``run_lvs.py``, flat) on the GDS of each
       cell against its xschem netlist.
   * - ``tests/test_liberty_own.tcl``
     - passed
     - The falling Y_N arcs and rail A's falling edge of the footless cell,
       and ``max_capacitance`` of Y, at tt and ss.

The ``max_capacitance`` of X and X_N has since been set from both output
edges (Section 2.3), and ``tests/test_liberty_own.tcl`` now runs both edges
of Y, X and X_N at their ``max_capacitance``. On the sources of commit
3fd3834, ``make unit-tests`` passed, and sign-off's liberty, arcs, rebuilt
and spec checks (``--only``) gave the results of the table above.

The sign-off figures of area are 39.917 um2 (osc_footless_nand2_1), 25.402
um2 (osc_separator_1) and 32.659 um2 (osc_footed_nand2_1).

The three cells were then redrawn so that no net crosses the VDD rail on
Metal2 (*oscchain cell template*, Section 3.3), at unchanged widths. On the
sources of commit 528671e, ``make test`` on the development machine passed
579 unit tests, matched all three cells in ``make lvs-klayout``, found
no cell metal in the supply via bands (``make rail-bands``), and ended sign-
off with SIGNOFF OPEN: lock, drc, abutment, lvs, pex, lef, original, logic,
rebuilt and routed passed, and liberty, arcs and spec stayed open under the
same pending rows as before. The delays of Section 5 were then from the Liberty of
that build. The redraw lowered the capacitance of CLK of
osc_footed_nand2_1 at tt from 6.88 to 5.49 fF, since CLK lost the wire of
its Metal2 strap. The pin bars of A and A_N, the data inputs of the
chains, are as before the redraw, and B and B_N, which the chains hold
constant, carry the longer ones.
Section 3.2 gives the input capacitances of the committed Liberty files.

osc_footless_aoi21_1 was then added. On the sources of that step, ``make
test`` on the development machine (``JOBS=8``, ``CORES=8``) passed every
unit test but ``second_calculation_at_max_transition``, whose saved
waveform was still that of the NAND2 at 600 ps (it was then moved to the
AOI21's case B1, which sets the new limit, and passes), matched all four
cells in ``make lvs-klayout``, found no cell metal in the supply via bands, passed the
checks of the routed core, and ended sign-off with SIGNOFF OPEN: lock, drc,
abutment, lvs, pex, lef, original, logic, rebuilt, routed and faults passed,
the faults check catching all four swaps of A1 and B1 (in the layout labels,
in schematic and layout together, in the LEF, and in the Liberty function).
Liberty, arcs and spec stayed open under the pending rows, now with a third
``tool:`` row for the completeness of the AOI21's falling arcs. The rows
``footless_c2_at_max_transition`` and ``footless_aoi21_c2_at_max_transition``
passed at the new ``max_transition`` of 551 ps, with 34.71 ps at tt and
148.90 ps at ss for the NAND2 and 6.03 ps at tt and 118.03 ps at ss for the
AOI21. The delays of Section 5 are from the Liberty of that build. The CI
run of commit 1be66fb on a fresh clone, on two cores (``taskset -c 0,1``)
and in an empty home, ended with exit 0 after 2997 s: 779 unit tests
passed, every cell matched in ``make lvs-klayout``, and sign-off ended with
the same verdict, its faults check taking 36 s.

