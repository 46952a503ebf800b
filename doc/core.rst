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
       sg13g2_tielo, one separator for every two gates.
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
side separator and its two gates share one P leaf buffer (sg13g2_buf_4). A
separator whose P fell before the P of the gates it feeds would raise their
rails while their trees still conduct, and no timing arc from P would show
it. The 120 P leaves of the two footless chains hang on 15 sg13g2_buf_8
branches under one sg13g2_buf_16 root from the port p_footless. The data
separator shares the leaf of stage 1. The footed chains have one CLK leaf for
every eight gates, 30 leaves on 4 branches under one root from the port
clk_footed.

Two gates a side separator is a choice of this core. The separator raises its
output through a pass PMOS, which constraint 1 keeps no wider than the control
PMOS of the gates, and at ss its rising output reaches the footless
max_transition of 600 ps at about 16 fF. With two gates, B carries 7.7 fF of
pins and B_N 11.7 fF, plus wire.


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
     - 122
     - 122
     - 122
   * - sg13g2_nand2_1
     - 240
     - 240
     - 240
   * - sg13g2_buf_4, sg13g2_buf_8, sg13g2_buf_16
     - 150, 19, 2
     - 150, 19, 2
     - 150, 19, 2
   * - sg13g2_tiehi, sg13g2_tielo
     - 180, 150
     - 180, 150
     - 180, 150
   * - sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4, sg13g2_decap_8
     - 0
     - 0
     - 466, 418, 393, 2719
   * - total
     - 1343
     - 1343
     - 5339

A deliberate test bug (``tests/faults/core_drop_load.patch``) drops one load
gate from a copy of the generator, and the check fails on it.

Counts cannot see wiring, so ``die/connect.tcl`` checks the routed netlist
against the plan's numbers, not against the generator. Every stage output
rail drives exactly N inputs of its own chain, every load output drives
nothing, every footless side input comes from a separator that feeds at most
two gates and shares their P net, and every leaf of the P and CLK trees hangs
on a branch under the root. In the run of Section 8 it judged 200 stage output
rails, 120 side separators and the 120 P and 30 CLK leaves, and found no
fault. Three deliberate test bugs (a separator moved to another P leaf, a load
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
     - 296.58 by 296.58 um
   * - Core
     - 261.12 by 257.04 um, from (17.76, 18.90)
   * - Rows
     - 68 CoreSite rows and 34 DoubleSite rows
   * - Cell area
     - 27,370 um\ :sup:`2`, 41 % of the core
   * - Placement density
     - 0.60, not timing driven

The oscchain cells sit on the DoubleSite rows (``ADDITIONAL_SITES =
DoubleSite``). Each of the 602 oscchain instances stands on an even kit row,
counted from the core's lower edge, in R0 or MX, which ``die/count.tcl``
checks. On an odd row the cell's outer rails would meet VDD. The placed core
is shown below (ORFS's placement picture of the run of Section 8).

.. image:: core_placement.png
   :width: 60 %

The power grid is the platform's: Metal1 rails on every row boundary,
TopMetal1 and TopMetal2 stripes and a ring, and a via stack from each rail to
each TopMetal1 stripe above it. The grid is built before placement. The
footless cell, the separator and the footed cell carry a Metal2 strap of P or
CLK across their middle VDD rail, so a stack can land on such a strap, which
shorts P or CLK to VDD, or beside it, which breaks M2.b. The flow therefore
takes out, just before detailed routing, every stack whose Metal2 comes within
the Metal2 spacing of any cell's Metal2 (``die/pdn_clear.tcl``). The step runs
after the last placement change, because the legaliser of the clock step
turns cells that the mirroring pass had flipped. In the run of Section 8 it
took out 19 of 380 stacks, and each rail keeps its other stacks and the ring.


4 Routing
---------

The router uses Metal2 to Metal5. The run of Section 8 ended with no
violation in the router's own check, 23,326 um of wire (12,403 um on Metal2,
10,677 um on Metal3, 245 um on Metal4) and 7,588 vias. Sign-off's routed
check then found every library cell used as now drawn, no violation in the
kit's KLayout DRC deck, and 18,076 devices matching in LVS.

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
there and checks it (up to 562.6 ps at ss on a rising edge that never
occurs). The check therefore lists the pins that OpenSTA holds constant, sets
their slews apart and still judges the load of their nets. It fails on a
constant anywhere else than B_N at 0, and on any footless input that has no
slew and is not on the list. The least slack of the real edges per chain of
the run of Section 8 is listed below. No pin or net violates.

.. list-table::
   :header-rows: 1
   :widths: 12 18 22 22 26

   * - Corner
     - Chain
     - Rising slew (ps)
     - Falling slew (ps)
     - Driver load (fF)
   * - tt
     - footless_fo4
     - 222.7 (B)
     - 126.8 (A)
     - 32.99 of 80
   * - tt
     - footless_fo8
     - 264.4 (A)
     - 215.8 (A)
     - 63.63 of 80
   * - ss
     - footless_fo4
     - 398.5 (B)
     - 205.6 (A)
     - 32.79 of 80
   * - ss
     - footless_fo8
     - 414.7 (B)
     - 352.4 (A)
     - 63.15 of 80

The worst rising slews fall on B, which a side separator raises through its
pass PMOS, and the worst falling slews on A, driven by the output inverter of
the stage before.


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
     - 4.72
     - 2.61
     - 6.55
     - 3
   * - footless
     - 8
     - 38
     - 9.04
     - 6.97
     - 11.99
     - 5
   * - footed
     - 4
     - 38
     - 4.01
     - 2.52
     - 6.19
     - 3
   * - footed
     - 8
     - 38
     - 7.81
     - 6.19
     - 10.30
     - 5
   * - static
     - 4
     - 19
     - 1.84
     - 1.15
     - 3.58
     - 3
   * - static
     - 8
     - 19
     - 3.40
     - 2.72
     - 5.22
     - 5

The domino nets carry 1.3 to 1.8 times the stated figure, because each
domino cell is two rows tall and 3.4 to 5.3 um wide, so its load gates lie
farther apart than the 1.92 um sg13g2_nand2_1.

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
     - 1.13 (0.97 to 1.30), 1.06 (0.92 to 1.19)
   * - stage 20 output, footless FO4 and FO8
     - 2, 2
     - 5.70 (4.99 to 6.42), 11.96 (11.62 to 12.29)
   * - stage 20 output, footed FO4 and FO8
     - 2, 2
     - 5.10 (4.87 to 5.34), 9.47 (9.19 to 9.74)
   * - stage 20 output, static FO4 and FO8
     - 1, 1
     - 3.09, 4.54
   * - side separator outputs, FO4 and FO8
     - 80, 160
     - 1.92 (0.88 to 3.34), 1.90 (0.81 to 3.65)
   * - P leaves, FO4 and FO8
     - 40, 80
     - 2.13 (1.45 to 3.03), 2.04 (1.33 to 3.42)
   * - CLK leaves, FO4 and FO8
     - 10, 20
     - 6.24 (4.13 to 7.44), 6.71 (5.39 to 8.57)

The figure is compared with a second calculation, the routed length on each
layer times the unit capacitance of the kit's technology LEF (CPERSQDIST x
WIDTH + 2 x EDGECAPACITANCE, 0.093 fF/um on Metal2 and 0.092 fF/um on Metal3).
That figure has no neighbour, so it is compared with each net's ground part,
and the mean total of each group is compared with the group's mean LEF figure.
In the run of Section 8 the ground parts of all 594 nets lie at 0.77 to 1.29
times the LEF figure and the group totals at 0.98 to 1.56 times, inside the
window of 0.5 to 2 that catches a factor of 2. Every one of the 202 rail pairs
carries coupling capacitance, and a SPEF without it fails the check.


7 Timing
--------

The core has no register. A virtual clock of 20 ns, one phase of P and CLK in
the chain benches, times each chain from its input port to its output port
with 1 ns at each port. The longest path at tt is the precharge ripple of the
footless FO8 chain, from p_footless through its separators and the falling
arcs of its 20 stages, at about 0.38 ns a stage. Its slack in ORFS's final
report of the run of Section 8 is 9.92 ns.


8 Runs
------

The figures of this document come from one ORFS run of the core on four
threads (``tclsh die/flow.tcl die/config.mk build/core 4``) on the sources of
this step, which took 222 s, and from ``make core-checks`` and sign-off's
routed check on its result. ``make core`` runs the same flow with ``CORES``
threads.
