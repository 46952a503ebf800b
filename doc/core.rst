oscchain die core
=================

The die core is the first block built from the oscchain cells. It holds the
six 20-stage NAND2 chains of the study, one for each style at fan-out 4 and 8,
and the AOI21 test, one osc_footless_aoi21_1 behind separators. It is placed
and routed by OpenROAD-flow-scripts (ORFS) on the kit's ihp-sg13g2 platform
with the oscchain views added. Every drawn cell of the library stands in it,
so it is also the routed block that sign-off's routed check judges. The
rings, the detectors, the scan chain and the pads are added in later steps.


1 Design
--------

Each chain is 20 stages of one NAND2 style. Fan-out N means that every stage
output rail drives N gate inputs, the next stage and N-1 load gates of the
same cell whose outputs are left open. Every load gate is a real cell, because
a footless input loads its driver differently in the two phases. The side
input B of every stage and load gate is held at logic 1, so each stage
inverts. The chains are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Chain
     - Gates
     - Input and side input
   * - footless_fo4, footless_fo8
     - 80 and 160 osc_footless_nand2_1
     - A data separator from the ports d_footless, d_footless_n into stage 1.
       B and B_N from side separators whose inputs are a sg13g2_tiehi and a
       sg13g2_tielo, one separator for each gate.
   * - footed_fo4, footed_fo8
     - 80 and 160 osc_footed_nand2_1
     - Stage 1 from the ports d_footed, d_footed_n. B and B_N from a tie
       pair for every eight gates.
   * - static_fo4, static_fo8
     - 80 and 160 sg13g2_nand2_1
     - Stage 1 from the port d_static. B from a sg13g2_tiehi for every eight
       gates.

Stage k drives stage k+1 and the N-1 load gates of stage k. Stage 20 drives
its N-1 load gates and the output ports of the chain (``footless_fo4_y``,
``footless_fo4_y_n`` and so on) until the scan chain captures them. The data
separator drives stage 1 only.

A footless side input may never come from a supply, since its rail must
return to 0 in every precharge phase, so B and B_N come from separators. Each
side separator and its gate share one P leaf buffer (sg13g2_buf_4). A
separator whose P fell before the P of the gate it feeds would raise its
rails while its trees still conduct, and no timing arc from P would show
it. The 240 P leaves of the two footless chains and the leaf of the AOI21
test hang on 31 sg13g2_buf_8 branches under one sg13g2_buf_16 root from the
port p_footless. The AOI21 leaf is the 241st and stands alone on the last
branch. The data separator shares the leaf of stage 1. The footed chains have
one CLK leaf for every eight gates, 30 leaves on 4 branches under one root
from the port clk_footed.

One gate a side separator is a choice of this core. The separator raises its
output through a pass PMOS, which constraint 1 keeps no wider than the control
PMOS of the gates, so its max_capacitance is set by its rising edge, 26.93 fF
on X and 26.95 fF on X_N at tt and 14.30 and 14.29 fF at ss (*oscchain
characterisation*). With one gate, B carries 3.59 fF of pin and B_N 5.86 fF
at tt (3.55 and 5.80 fF at ss), plus at most 2.38 fF of wire in the run of
Section 8. With two gates B_N would carry 11.60 fF of pins at ss. The B_N net
with the most wire in that run carries 2.31 fF to its one gate, so with a
second gate it would hold 13.91 fF before any wire to that gate is counted,
0.38 fF under the ss limit of 14.29 fF. That margin is about 4 um of Metal2 at
0.093 fF/um, and nothing in the flow keeps the second gate that close to the
first. Two gates a side separator would therefore exceed the ss limit on the
nets with the most wire.

The AOI21 test is one osc_footless_aoi21_1 (aoi21_gate) with an
osc_separator_1 for each of its dual-rail inputs A1, A2 and B1 (aoi21_sep_a1,
aoi21_sep_a2 and aoi21_sep_b1). Every rail of the gate comes from the X or
X_N output of the separator of its own input, and each separator output
drives that one gate pin only. The three separators and the gate share one P
leaf (aoi21_pleaf_01), as a side separator and its gate do. Until the scan
chain exists, ports stand in for it. The ports of the AOI21 test are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Port
     - Direction
     - Connection
   * - aoi21_a1, aoi21_a1_n
     - input
     - A and A_N of aoi21_sep_a1, whose X and X_N drive A1 and A1_N
   * - aoi21_a2, aoi21_a2_n
     - input
     - A and A_N of aoi21_sep_a2, whose X and X_N drive A2 and A2_N
   * - aoi21_b1, aoi21_b1_n
     - input
     - A and A_N of aoi21_sep_b1, whose X and X_N drive B1 and B1_N
   * - aoi21_y, aoi21_y_n
     - output
     - Y and Y_N of aoi21_gate

The function is not symmetric in A1 and B1, and only the input values (A1,
A2, B1) = (1, 0, 0) and (0, 0, 1) tell the two apart. The values that the
scan chain will drive must therefore hold both.


2 Netlist
---------

``die/core.tcl`` writes the structural Verilog ``die/core.v``, which is
committed, and sign-off compares it with the netlist that ``make
core-verilog`` writes. The generator also states the counts that the
structure sets, computed apart from the netlist it writes. Every instance
carries ``(* keep *)``, so synthesis keeps the load gates whose outputs drive
nothing. ORFS then marks every instance and every signal net dont_touch at
the start of floorplan (``die/dont_touch.tcl``), after connecting the supply
pins, since global connection passes dont_touch instances by. No repair step
buffers, resizes or removes anything.

``die/count.tcl`` compares the instances after synthesis and in the routed
database with the generator, instance by instance, and fails on any instance
lost or given another cell. The counts of the run of Section 8 are listed
below. The flow adds only fill and decap cells.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - Generator
     - After synthesis
     - Routed
   * - osc_footless_nand2_1
     - 240
     - 240
     - 240
   * - osc_footless_aoi21_1
     - 1
     - 1
     - 1
   * - osc_footed_nand2_1
     - 240
     - 240
     - 240
   * - osc_separator_1
     - 245 (240 side, 2 data, 3 AOI21)
     - 245
     - 245
   * - sg13g2_nand2_1
     - 240
     - 240
     - 240
   * - sg13g2_buf_4, sg13g2_buf_8, sg13g2_buf_16
     - 271, 35, 2
     - 271, 35, 2
     - 271, 35, 2
   * - sg13g2_tiehi, sg13g2_tielo
     - 300, 270
     - 300, 270
     - 300, 270
   * - sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4, sg13g2_decap_8
     - 0
     - 0
     - 595, 501, 475, 3500
   * - total
     - 1844
     - 1844
     - 6915

A deliberate test bug (``tests/faults/core_drop_load.patch``) drops one load
gate from a copy of the generator, and the check fails on it.

Counts cannot see wiring, so ``die/connect.tcl`` checks the routed netlist
against the plan's numbers, not against the generator. Every stage output
rail drives exactly N inputs of its own chain, every load output drives
nothing, every footless side input comes from a separator that feeds one gate
and shares its P net, and every leaf of the P and CLK trees hangs on a branch
under the root. In the run of Section 8 it judged 200 stage output rails, 240
side separators, the 241 P leaves on 31 branches and the 30 CLK leaves on 4
branches, and found no fault. Three deliberate test bugs (a separator moved to
another P leaf, a load gate on the previous stage, a side input from a tie
cell) each keep every count and fail this check.

For the AOI21 test the check asks that each separator take A and A_N from the
ports of its own input, that each of the six gate rails be driven by the
output of exactly that separator, that the gate outputs drive only their
ports, and that the four P pins share one net on a leaf of the P tree. A rail
from a tie, a constant, a port, another separator or a chain gate fails, as
does any swap of inputs or of the two rails of one input. Three more
deliberate test bugs keep every count and fail the check: the A1 and B1
separators swapped at the gate (``tests/faults/core_aoi21_swap.patch``),
B1_N taken from a tie cell (``tests/faults/core_aoi21_tie.patch``) and the
gate moved to a chain's P leaf (``tests/faults/core_aoi21_p_leaf.patch``).
In the run of Section 8 the check found no fault in the AOI21 test. All six
input rails of aoi21_gate came from their own separators, and the four P pins
shared aoi21_p_01, whose leaf has the greatest fan-out of the P tree, 4.


3 Floorplan and placement
-------------------------

The floorplan is set by a core utilisation of 40 %. The figures of the run of
Section 8 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Die
     - 328.36 by 328.36 um
   * - Core
     - 292.80 by 291.06 um, from (17.76, 18.90)
   * - Rows
     - 77 CoreSite rows and 38 DoubleSite rows, 610 sites each
   * - Cell area
     - 34,425 um\ :sup:`2`, 40 % of the core
   * - Placement density
     - 0.60, not timing driven

The oscchain cells sit on the DoubleSite rows (``ADDITIONAL_SITES =
DoubleSite``). Each of the 726 oscchain instances of that run, the four of
the AOI21 test included, stands on an even kit row, counted from the core's
lower edge, in R0 or MX, which ``die/count.tcl`` checks. On an odd row the
cell's outer rails would meet VDD. The placed core is shown below (ORFS's
placement picture of the run of Section 8).

.. image:: core_placement.png
   :width: 60 %

The power grid is the platform's: Metal1 rails on every row boundary,
TopMetal1 and TopMetal2 stripes and a ring, and a via stack from each rail to
each TopMetal1 stripe above it, built by ``pdn.tcl`` before placement and left
as it is. The stacks land with pads on Metal2 to Metal5 wherever a stripe
crosses a rail, so the oscchain cells keep their metal out of those bands and
cross their middle VDD rail in poly only (*oscchain cell template*, Section
3.3). The final DEF of the run of Section 8 holds 468 Via1 arrays on the
supply nets, one at the foot of each stack (312 under the eight TopMetal1
stripes and 156 under the sides of the ring), and as many arrays on each via
level above, Via2 to TopVia1. They were counted from the via names in the
DEF's special wiring. The grid after floorplan was not counted in this run.
The run on the sources of commit 528671e, before the AOI21 test, held the
same 468 stacks after floorplan and in its final database.
The ports of the core lie on its top and bottom edges on Metal2. On the side
edges a Metal3 port can fall on a rail line beside the ring's supply via
stacks, and in the runs of commits 76c4e40 and 01091c2 the router cleared such
a spacing fault only after more than twenty iterations of detailed routing
(case GR-2 of the design review).


4 Routing
---------

The router uses Metal2 to Metal5. The run of Section 8 ended with no
violation in the router's own check after six iterations of detailed routing
(486 after the first), with 29,552 um of wire (18,156 um on Metal2, 11,161 um
on Metal3, 234 um on Metal4 and none on Metal5) and 9,471 vias. Sign-off's
routed check then found every library cell used as now drawn,
osc_footless_aoi21_1 included, no violation in the kit's KLayout DRC deck,
and 21,832 devices matching in LVS.

The router reached every pin of the oscchain cells. Its pin access step found
an access point on each of the 6,500 cell pins it scanned. The pins with fewer
landing points than the cell template asks, which stand as listed misses (A_N,
A and B_N of osc_footless_nand2_1, B1 and B1_N of osc_footless_aoi21_1), were
all reached. The LEF views carry the cells' Via1 cuts, which Magic's LEF
writer leaves out. Without them the router dropped its own cuts over those of
the cells, and the core's DRC found 86 V1.a, 86 M2.c1 and 24 V1.b errors.


5 Footless limits
-----------------

A footless input rail that falls too slowly breaks constraint 2, so the
Liberty gives every footless input rail of both footless cells (A, A_N, B and
B_N of osc_footless_nand2_1 and the six inputs of osc_footless_aoi21_1) a
max_transition of 551 ps, which the AOI21 sets at tt, and every output that
drives them a max_capacitance (*oscchain characterisation*).
``die/limits_judge.tcl`` times the routed core with OpenSTA at tt and ss, with
the SPEF of the run (one OpenRCX extraction at typical), and fails on any slew
or load violation at a footless input or its driver, or anywhere else. The six
inputs of osc_footless_aoi21_1 (A1, A1_N, A2, A2_N, B1 and B1_N) and the three
separators that drive them are judged in the same way, against the limits of
the AOI21's own Liberty, and are reported as the group aoi21. The check stops
before judging when the routed core holds another number of footless inputs
than the generator sets, 966 with the AOI21 test (240 NAND2 gates of four
inputs and one AOI21 of six). The run of Section 8 held exactly 966.

B_N of every footless gate comes from a side separator whose A_N is tied
low, so it is 0 at all times. OpenSTA holds these 240 pins at 0 from the tie
cells' functions and times no path through them, yet it still computes a slew
there and checks it (up to 322.5 ps at ss in the run of Section 8, on a rising
edge that never occurs). The check therefore lists the pins that OpenSTA holds
constant, sets their slews apart and still judges the load of their nets. It
fails on a constant anywhere else than B_N of osc_footless_nand2_1 at 0, so a
constant input of the AOI21, which no tie drives, fails. It also fails on any
footless input that has no slew and is not on the list. In the run of Section
8 OpenSTA held exactly the 240 B_N pins constant at both corners. The least
slack of the real edges and of the driver loads per chain and for the AOI21
test in that run is listed below. No pin or net violates.

.. list-table::
   :header-rows: 1
   :widths: 12 18 20 20 30

   * - Corner
     - Group
     - Rising slew (ps)
     - Falling slew (ps)
     - Least load slack (fF)
   * - tt
     - footless_fo4
     - 158.7 (A)
     - 135.0 (A)
     - 18.79 (B_N net, 8.16 of 26.95)
   * - tt
     - footless_fo8
     - 258.0 (A)
     - 211.4 (A)
     - 17.98 (stage 18, 62.02 of 80)
   * - tt
     - aoi21
     - 152.3 (B1_N)
     - 22.4 (B1_N)
     - 20.26 (B1_N net, 6.69 of 26.95)
   * - ss
     - footless_fo4
     - 284.4 (A)
     - 219.1 (A)
     - 6.18 (B_N net, 8.11 of 14.29)
   * - ss
     - footless_fo8
     - 398.4 (A)
     - 344.6 (A)
     - 6.46 (B_N net, 7.83 of 14.29)
   * - ss
     - aoi21
     - 273.1 (B1_N)
     - 34.5 (B1_N)
     - 7.65 (B1_N net, 6.64 of 14.29)

The worst rising slews at FO4 fall on A of stage 1, which the data separator
raises through its pass PMOS, and at FO8 on A of the load gates of stage 18,
whose net y18 also has the least load slack at tt. The least load slack at ss
is on a side separator's B_N net, since the separator's max_capacitance is set
by its slow rising edge. The six inputs of the AOI21 are driven by separators,
as A of stage 1 is, and their slews are alike. At ss they rise in 208.5 to
273.1 ps and fall in at most 34.5 ps, against 284.4 and 33.9 ps on A of stage
1 of footless_fo4. The three separators of the AOI21 test carry 4.69 to
6.64 fF at ss, each with one gate pin and 0.71 to 1.45 fF of wire, at least
7.65 fF under their limit.


6 Wire load
-----------

The chain benches take the extracted wire capacitance of the chain nets in
place of the stated 1 + 0.5 x FO fF. ``die/wires_judge.tcl`` reads it from the
SPEF, which holds wire and coupling capacitance and no pin capacitance. The
stage-to-stage nets (y01 to y19 and their complements) of the run of Section
8 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 16 16 16 18

   * - Style
     - FO
     - Nets
     - Mean (fF)
     - Least (fF)
     - Greatest (fF)
     - Stated (fF)
   * - footless
     - 4
     - 38
     - 5.59
     - 2.93
     - 8.57
     - 3
   * - footless
     - 8
     - 38
     - 11.42
     - 8.12
     - 17.15
     - 5
   * - footed
     - 4
     - 38
     - 4.67
     - 3.13
     - 6.60
     - 3
   * - footed
     - 8
     - 38
     - 9.76
     - 6.57
     - 12.89
     - 5
   * - static
     - 4
     - 19
     - 2.36
     - 1.16
     - 6.89
     - 3
   * - static
     - 8
     - 19
     - 4.22
     - 2.78
     - 10.09
     - 5

The domino nets carry 1.6 to 2.3 times the stated figure, because each
domino cell of the chains is two rows tall and 3.4 to 5.3 um wide, so its load
gates lie farther apart than those of the 1.92 um sg13g2_nand2_1.

The other nets of the chains and the nets of the AOI21 test in the run of
Section 8 are listed below, with their mean and range in fF. The SPEF of an
output net holds its wire only, and the output port's load of the SDC comes on
top.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Nets
     - Count
     - Mean (least to greatest)
   * - footless data separator to stage 1, FO4 and FO8
     - 2, 2
     - 1.25 (1.04 to 1.47), 0.75 (0.44 to 1.06)
   * - stage 20 output, footless FO4 and FO8
     - 2, 2
     - 7.51 (7.25 to 7.77), 11.39 (9.57 to 13.21)
   * - stage 20 output, footed FO4 and FO8
     - 2, 2
     - 6.90 (6.27 to 7.52), 9.90 (9.87 to 9.92)
   * - stage 20 output, static FO4 and FO8
     - 1, 1
     - 3.41, 4.36
   * - side separator outputs, FO4 and FO8
     - 160, 320
     - 1.12 (0.44 to 2.31), 1.16 (0.42 to 2.38)
   * - P leaves, FO4 and FO8
     - 80, 160
     - 1.40 (0.72 to 2.43), 1.64 (0.64 to 3.11)
   * - CLK leaves, FO4 and FO8
     - 10, 20
     - 8.61 (6.55 to 10.63), 8.98 (7.01 to 10.58)
   * - AOI21 separator outputs to the gate
     - 6
     - 1.08 (0.71 to 1.45)
   * - AOI21 outputs
     - 2
     - 4.28 (3.98 to 4.59)
   * - AOI21 P leaf
     - 1
     - 3.73

The figure is compared with a second calculation, the routed length on each
layer times the unit capacitance of the kit's technology LEF (CPERSQDIST x
WIDTH + 2 x EDGECAPACITANCE, 0.093 fF/um on Metal2 and 0.092 fF/um on Metal3).
That figure has no neighbour, so it is compared with each net's ground part,
and the mean total of each group is compared with the group's mean LEF figure.
In the run of Section 8 the ground parts of all 963 nets lie at 0.63 to 1.42
times the LEF figure and the group totals at 1.03 to 1.77 times, inside the
window of 0.5 to 2 that catches a factor of 2. Every rail pair of the stage,
data and output nets carries coupling capacitance. A side separator's pair
feeds one gate over a few um and may have no neighbour, so those pairs are
judged as a group, which must carry some (23 of the 240 pairs had none in
that run, 9 at FO4 and 14 at FO8). A SPEF without coupling fails the check.

The check also takes the nine nets of the AOI21 test, each kind as a group of
its own at fan-out 1. The three separator-to-gate pairs are judged as data
pairs and the output pair as an output pair, so each of the four pairs must
carry coupling, and the leaf net aoi21_p_01 is judged as a P leaf. With them
the check judges 963 nets in 23 groups and 326 rail pairs, as it did in the
run of Section 8. In that run every AOI21 net lay inside the window (ground
parts at 0.75 to 1.13 times the LEF figure, group totals at 1.45 to 1.69
times), and each of the four pairs carried coupling. The least was that of the
A2 pair, 0.049 fF, all of it on aoi21_sep_a2_x, whose complement has none of
its own. The AOI21 P leaf carries 3.73 fF, more than any leaf of the chains,
because it joins the leaf buffer to four pins over 27.9 um of wire.


7 Timing
--------

The core has no register. A virtual clock of 20 ns, one phase of P and CLK in
the chain benches, times each chain from its input port to its output port
with 1 ns at each port. The AOI21 test is timed in the same way from its six
input ports, which are held static like the data ports of the chains, to its
two output ports. The longest path at tt is the precharge ripple of the
footless FO8 chain, from p_footless through its separators and the falling
arcs of its 20 stages, at about 0.39 ns a stage. Its slack in ORFS's final
report of the run of Section 8 is 9.77 ns. The shortest path of that report
is one of the AOI21 test, from aoi21_a1_n through aoi21_sep_a1 and A1_N of
the gate to aoi21_y, 0.25 ns from port to port. The same report lists one
fan-out violation, the 31 branches on footless_p_root against the
default_max_fanout of 8 in the kit's Liberty, and no slew or capacitance
violation. No check of the core judges fan-out.


8 Runs
------

The figures of this document come from one ORFS run of the core by ``make
CORES=8 core`` on eight threads of the development machine, on the sources of
the step that added the AOI21 test, which took 241.7 s in ORFS, and from the
core checks of ``make core-checks`` (count, connect, limits and wires) and
sign-off's routed check on its result. The cells of that run cross their VDD
rail in poly only, the core uses the platform's power grid unchanged, and its
ports lie on the top and bottom edges. The earlier runs named in Section 3 and
in the design review had the same flow with the ports on all four edges and
no AOI21 test.
