oscchain die core
=================

The die core is the first block built from the oscchain cells. It holds the
six 20-stage NAND2 chains of the study, one for each style at fan-out 4 and 8,
and it is placed and routed by OpenROAD-flow-scripts (ORFS) on the kit's
ihp-sg13g2 platform with the oscchain views added. Every drawn cell of the
library stands in it, so it is also the routed block that sign-off's routed
check judges. The rings, the AOI21 test, the detectors, the scan chain and the
pads are added in later steps.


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
it. The 240 P leaves of the two footless chains hang on 30 sg13g2_buf_8
branches under one sg13g2_buf_16 root from the port p_footless. The data
separator shares the leaf of stage 1. The footed chains have one CLK leaf for
every eight gates, 30 leaves on 4 branches under one root from the port
clk_footed.

One gate a side separator is a choice of this core. The separator raises its
output through a pass PMOS, which constraint 1 keeps no wider than the control
PMOS of the gates, so its max_capacitance is set by its rising edge, 29.85 fF
at tt and 15.71 fF at ss. With one gate, B carries 3.6 fF of pin and B_N
5.9 fF, plus at most 2.5 fF of wire in the run of Section 8. With two gates B_N would carry 11.7 fF
of pins and up to 3.7 fF of wire, within 0.4 fF of the ss limit.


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
   * - osc_footed_nand2_1
     - 240
     - 240
     - 240
   * - osc_separator_1
     - 242
     - 242
     - 242
   * - sg13g2_nand2_1
     - 240
     - 240
     - 240
   * - sg13g2_buf_4, sg13g2_buf_8, sg13g2_buf_16
     - 270, 34, 2
     - 270, 34, 2
     - 270, 34, 2
   * - sg13g2_tiehi, sg13g2_tielo
     - 300, 270
     - 300, 270
     - 300, 270
   * - sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4, sg13g2_decap_8
     - 0
     - 0
     - 590, 532, 463, 3501
   * - total
     - 1838
     - 1838
     - 6924

A deliberate test bug (``tests/faults/core_drop_load.patch``) drops one load
gate from a copy of the generator, and the check fails on it.

Counts cannot see wiring, so ``die/connect.tcl`` checks the routed netlist
against the plan's numbers, not against the generator. Every stage output
rail drives exactly N inputs of its own chain, every load output drives
nothing, every footless side input comes from a separator that feeds one gate
and shares its P net, and every leaf of the P and CLK trees hangs on a branch
under the root. In the run of Section 8 it judged 200 stage output rails, 240
side separators and the 240 P and 30 CLK leaves, and found no fault. Three deliberate test bugs (a separator moved to another P leaf, a load
gate on the previous stage, a side input from a tie cell) each keep every
count and fail this check.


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
     - 327.64 by 327.64 um
   * - Core
     - 292.32 by 291.06 um, from (17.76, 18.90)
   * - Rows
     - 77 CoreSite rows and 38 DoubleSite rows
   * - Cell area
     - 34,256 um\ :sup:`2`, 40 % of the core
   * - Placement density
     - 0.60, not timing driven

The oscchain cells sit on the DoubleSite rows (``ADDITIONAL_SITES =
DoubleSite``). Each of the 722 oscchain instances stands on an even kit row,
counted from the core's lower edge, in R0 or MX, which ``die/count.tcl``
checks. On an odd row the cell's outer rails would meet VDD. The placed core
is shown below (ORFS's placement picture of the run of Section 8).

.. image:: core_placement.png
   :width: 60 %

The power grid is the platform's: Metal1 rails on every row boundary,
TopMetal1 and TopMetal2 stripes and a ring, and a via stack from each rail to
each TopMetal1 stripe above it, built by ``pdn.tcl`` before placement and left
as it is. The stacks land with pads on Metal2 to Metal5 wherever a stripe
crosses a rail, so the oscchain cells keep their metal out of those bands and
cross their middle VDD rail in poly only (*oscchain cell template*, Section
3.3). In the run of Section 8 the grid held 468 rail-to-stripe stacks (Via1
arrays on supply nets) after floorplan and the same 468 in the final database,
counted by a one-off OpenROAD script that is not kept. The ports of the core
lie on its top and bottom edges on Metal2. On the side edges a Metal3 port can
fall on a rail line beside the ring's supply via stacks, and in the runs of
commits 76c4e40 and 01091c2 the router cleared such a spacing fault only after
more than twenty iterations of detailed routing (case GR-2 of the design
review).


4 Routing
---------

The router uses Metal2 to Metal5. The run of Section 8 ended with no
violation in the router's own check, 29,293 um of wire (17,645 um on Metal2,
11,314 um on Metal3, 330 um on Metal4, 2 um on Metal5) and 9,503 vias. Sign-off's routed
check then found every library cell used as now drawn, no violation in the
kit's KLayout DRC deck, and 21,760 devices matching in LVS.

The router reached every pin of the oscchain cells. The three pins of
osc_footless_nand2_1 with fewer landing points than the cell template asks
(A_N, A and B_N, kept as listed misses) were all reached. The LEF views
carry the cells' Via1 cuts, which Magic's LEF writer leaves out. Without them
the router dropped its own cuts over those of the cells, and the core's DRC
found 86 V1.a, 86 M2.c1 and 24 V1.b errors.


5 Footless limits
-----------------

A footless input rail that falls too slowly breaks constraint 2, so the
Liberty gives A, A_N, B and B_N of osc_footless_nand2_1 a max_transition of
600 ps and every output that drives them a max_capacitance (*oscchain
characterisation*). ``die/limits_judge.tcl`` times the routed core with
OpenSTA at tt and ss, with the SPEF of the run (one OpenRCX extraction at
typical), and fails on any violation at a footless input or its driver, or
anywhere else.

B_N of every footless gate comes from a side separator whose A_N is tied
low, so it is 0 at all times. OpenSTA holds these 240 pins at 0 from the tie
cells' functions and times no path through them, yet it still computes a slew
there and checks it (up to 328.1 ps at ss on a rising edge that never
occurs). The check therefore lists the pins that OpenSTA holds constant, sets
their slews apart and still judges the load of their nets. It fails on a
constant anywhere else than B_N at 0, and on any footless input that has no
slew and is not on the list. The least slack of the real edges and of the
driver loads per chain of the run of Section 8 is listed below. No pin or net
violates.

.. list-table::
   :header-rows: 1
   :widths: 12 18 20 20 30

   * - Corner
     - Chain
     - Rising slew (ps)
     - Falling slew (ps)
     - Least load slack (fF)
   * - tt
     - footless_fo4
     - 165.0 (A)
     - 130.0 (A)
     - 21.55 (B_N net, 8.33 of 29.88)
   * - tt
     - footless_fo8
     - 265.5 (A)
     - 217.0 (A)
     - 16.13 (stage 20, 63.87 of 80)
   * - ss
     - footless_fo4
     - 295.6 (A)
     - 211.0 (A)
     - 7.44 (B_N net, 8.28 of 15.71)
   * - ss
     - footless_fo8
     - 410.4 (A)
     - 354.1 (A)
     - 7.85 (B_N net, 7.86 of 15.71)

The worst rising slews at FO4 fall on A of stage 1, which the data separator
raises through its pass PMOS, and at FO8 on A of a load gate of stage 20. The
least load slack at ss is on a side separator's B_N net, since the
separator's max_capacitance is set by its slow rising edge.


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
     - 5.61
     - 3.45
     - 8.95
     - 3
   * - footless
     - 8
     - 38
     - 10.36
     - 8.28
     - 12.79
     - 5
   * - footed
     - 4
     - 38
     - 4.90
     - 2.65
     - 8.19
     - 3
   * - footed
     - 8
     - 38
     - 9.43
     - 6.77
     - 12.56
     - 5
   * - static
     - 4
     - 19
     - 2.09
     - 1.03
     - 6.74
     - 3
   * - static
     - 8
     - 19
     - 3.63
     - 2.52
     - 7.67
     - 5

The domino nets carry 1.6 to 2.1 times the stated figure, because each
domino cell is two rows tall and 3.4 to 5.3 um wide, so its load gates lie
farther apart than those of the 1.92 um sg13g2_nand2_1.

The other nets of the chains are listed below, with their mean and range in
fF. The SPEF of an output net holds its wire only, and the output port's load
of the SDC comes on top.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Nets
     - Count
     - Mean (least to greatest)
   * - footless data separator to stage 1, FO4 and FO8
     - 2, 2
     - 1.16 (0.95 to 1.37), 1.75 (1.59 to 1.92)
   * - stage 20 output, footless FO4 and FO8
     - 2, 2
     - 6.44 (6.08 to 6.80), 11.50 (11.12 to 11.88)
   * - stage 20 output, footed FO4 and FO8
     - 2, 2
     - 5.74 (5.24 to 6.24), 10.09 (10.09 to 10.10)
   * - stage 20 output, static FO4 and FO8
     - 1, 1
     - 3.19, 4.69
   * - side separator outputs, FO4 and FO8
     - 160, 320
     - 1.24 (0.55 to 2.47), 1.12 (0.43 to 2.06)
   * - P leaves, FO4 and FO8
     - 80, 160
     - 1.75 (0.67 to 3.21), 1.60 (0.71 to 3.66)
   * - CLK leaves, FO4 and FO8
     - 10, 20
     - 8.65 (7.57 to 10.53), 8.69 (7.29 to 10.18)

The figure is compared with a second calculation, the routed length on each
layer times the unit capacitance of the kit's technology LEF (CPERSQDIST x
WIDTH + 2 x EDGECAPACITANCE, 0.093 fF/um on Metal2 and 0.092 fF/um on Metal3).
That figure has no neighbour, so it is compared with each net's ground part,
and the mean total of each group is compared with the group's mean LEF figure.
In the run of Section 8 the ground parts of all 954 nets lie at 0.59 to 1.47
times the LEF figure and the group totals at 1.09 to 1.77 times, inside the
window of 0.5 to 2 that catches a factor of 2. Every rail pair of the stage,
data and output nets carries coupling capacitance. A side separator's pair
feeds one gate over a few um and may have no neighbour, so those pairs are
judged as a group, which must carry some (17 of the 240 pairs had none in
this run). A SPEF without coupling fails the check.


7 Timing
--------

The core has no register. A virtual clock of 20 ns, one phase of P and CLK in
the chain benches, times each chain from its input port to its output port
with 1 ns at each port. The longest path at tt is the precharge ripple of the
footless FO8 chain, from p_footless through its separators and the falling
arcs of its 20 stages, at about 0.38 ns a stage. Its slack in ORFS's final
report of the run of Section 8 is 9.82 ns.


8 Runs
------

The figures of this document come from one ORFS run of the core by ``make
core`` on eight threads of the development machine (``CORES`` is the machine's
thread count by default), on the sources of commit 528671e, which took 172 s,
and from ``make core-checks`` and sign-off's routed check on its result in
``make test``. The cells of that run cross their VDD rail in poly only, the
core uses the platform's power grid unchanged, and its ports lie on the top
and bottom edges. The earlier runs named in Section 3 and in the design review
had the same flow with the ports on all four edges.
