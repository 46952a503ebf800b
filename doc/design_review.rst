Design review findings
======================

The oscchain plan was reviewed before design work began. The first review
worked concrete cases with the kit's models and kept ten faults (DR-1 to DR-10,
described in *Design review of the first plan*). A second review added five
cases (R2-1 to R2-5) that were reasoned from the plan, and a review of their
fixes kept four more (A-1 to A-4). The routed core added B-1 to B-5 and the
review of its step RC-1 to RC-7. The repair of the template for the platform's
power grid added G-1 and G-2, the review of that step GR-1 to GR-6, and case
V-3 of the plan's third review. Each finding is kept here with its failing
case, its severity, the fix or the reason why none is made, and the test or run
that covers it. Where that cover is not built yet, the entry names the step of
the order of work (*oscchain architecture*, Section 12) that adds it and the
pending row that keeps it open. Section numbers in the table refer to the
*oscchain architecture*.


1 Findings
----------

The findings of both reviews are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Driven from ``legal`` and ``precharge = "P"`` alone, the logic check
       moves A from 1 to 0 under P high with no spacer in between, so PC_B
       never falls and the series tree of DP stays off. Y_N then holds
       1.20 V (1.08 V at ss) where 0 is expected, and a correct cell fails
       4 of 19 steps at each corner.
     - critical
     - Every footless cell has a ``vectors`` list in the sign-off
       configuration that returns every rail to 0 under P high between
       values (Section 2.5).
     - Sign-off's logic check of osc_footless_nand2_1 and
       osc_footless_aoi21_1 at tt and ss, with every input value in their
       vectors.
   * - DR-2
     - With the inputs at the spacer both outputs are already 0 when P
       rises, so a P-to-output arc can only be shown by an illegal sequence.
       Sign-off reports such an arc as not simulated.
     - major
     - Footless cells carry no arc from P. Their falling arcs are data arcs
       in which the last rail of a tree falls while its other rails are
       already 0 (Section 5).
     - The liberty and arcs checks on the characteriser's Liberty (step 3).
       No arc from P is written. Sign-off cannot show the falling arcs of
       Y_N, where the last rail of the series tree falls with the other at
       0, because its function A & B changes no output there. Those arcs
       are simulated by ``tests/test_liberty_own.tcl`` and kept open as
       the ``tool:`` rows of ``oscchain:liberty`` and ``oscchain:arcs``.
   * - DR-3
     - Synthesis with the kit's Liberty removes a gate whose output is left
       open. Every FO4 and FO8 chain of the die would shrink to FO1 while
       the routed check still finds every cell in use.
     - major
     - Chain, ring and load instances are marked keep and dont_touch, or
       the netlist is handed in past synthesis (Section 7).
     - ``die/count.tcl`` in ``make core-checks``, which compares every
       instance after synthesis and in the routed core with the generator
       (*oscchain die core*, Section 2), and the deliberate test bug
       ``tests/faults/core_drop_load.patch`` in
       ``tests/test_core_count.tcl``.
   * - DR-4
     - Margins read from the wrong rails gave c1 = +2 ps from side input B
       against a true margin of at least 80 ps, and c2 = +14 ps from rail A
       although rail B had cut the series stack 216 ps earlier. A node that
       did not evaluate had no falling rail, and the failed measure voided
       the run.
     - major
     - Margins are taken per discharging node, with the counting rail event
       set by the type of network (Section 6.3). Each bench runs both data
       values so that every node discharges.
     - Not built yet. The constraint benches and the margin read from one
       saved waveform (step 7, ``plan:bench:constraints`` and
       ``plan:check:figures_second_calculation``).
   * - DR-5
     - At FO8 and tt a 0.3 um separator NMOS gave c2 = -46 ps, against
       +17 ps at FO4. At FO1 a 0.6 um separator PMOS gave c1 = -5 ps at tt
       and -17 ps at ff -40 C, so the sign of both margins depends on sizes.
     - major
     - The separator PMOS is no wider than the control PMOS (constraint 1),
       and the separator and output-inverter NMOS set constraint 2. Benches
       run at FO1, FO4 and FO8, Monte Carlo at FO4 and FO8, and a corner
       study is added (Sections 2.1 and 6.3).
     - Not built yet. The nominal constraint rows (step 7) and the sampled
       rows and ``signoff/study.toml`` (step 8), kept open by
       ``plan:bench:constraints`` and ``plan:study:corners``.
   * - DR-6
     - The domino chains hold 8,568 transistors and, at 5.25 ms per
       transistor per ns, take 29 minutes on two cores by themselves. The
       whole CI run came to 64 to 70 minutes against a limit of 60.
     - critical
     - Chain and ring decks use a 50 ps maximum step. Delay and energy rows
       run at tt only and ``functional`` at tt and ss, with real load gates
       and a two-core timing in each heavy issue (Sections 6.1 and 10).
     - Not built yet. The step comparison of the first chain issue and CI
       timed with ``taskset -c 0,1`` (step 6, ``plan:bench:chains``).
   * - DR-7
     - An FO8 footless chain needs 10.1 ns to precharge at ss before
       extraction, which overruns a 10 ns window. The ring period of at
       least 8.4 ns at ss leaves no room in a 30 ns run for start-up and
       three periods.
     - critical (for the rings at ss)
     - The evaluation window opens at the data edge, the precharge phase
       lasts 20 ns, and ring benches run at least 60 ns (Sections 6.1 and
       6.2).
     - Not built yet. The chain ``functional`` rows and the ring swing rows
       at ss (steps 6 and 9, ``plan:bench:chains`` and
       ``plan:bench:rings``).
   * - DR-8
     - Fifty clean samples only bound the violation rate below 5.8 % at
       95 % confidence. About 260 footless gates need about 3.8e-4 per gate
       (roughly 3.4 sigma) for 90 % of dies to hold, and a 3-sigma gate
       still shows no violating sample 33 % of the time.
     - major
     - The claim is stated as margin over sigma, with mean less three sigma
       positive in CI. A 300-sample run with a new seed outside CI reports
       the violation count with its interval (Section 6.3).
     - Not built yet. The 3sigma rows and ``make study`` (step 8,
       ``plan:bench:constraints`` and ``plan:study:monte_carlo_300``).
   * - DR-9
     - One ngspice deck per point costs 0.76 s, so 2,400 points take
       15 minutes on two cores and 32 minutes at a 1 ps step, about twice
       the budget.
     - critical (together with DR-6)
     - One ngspice process serves one arc at one corner and loops over the
       points with ``alterparam``, at about 0.36 s a point (Section 5).
     - The characteriser runs one process per arc and corner with
       ``alterparam`` (step 3). Its time and the CI time are given in
       *oscchain characterisation*, Section 9.
   * - DR-10
     - At 10 fF the arc is 85 ps and the output inverter alone 46 ps, so a
       table halved by a bug (43 ps) would lie within 7 % of the hand value.
       The bench figures, which sign-off does not re-simulate, had no second
       calculation at all.
     - major
     - Each kind of bench figure is compared with a second calculation
       whose window rejects half and double the value (Section 6.4).
     - Not built yet. One test per row of the second-calculation table
       (steps 6 to 9, ``plan:check:figures_second_calculation``).
   * - R2-1
     - A die whose gates violate c1 or c2 by about 10 ps still shifts out
       correct scan values, returns completion to 0, keeps the 11 detector
       at 0 and runs its rings. Both violations cost only a brief
       supply-to-ground current, and nothing on the die measures the
       margins or that current.
     - critical, because the die cannot answer the question it is built for
     - A footless array on its own supply pad has scan-selected delays
       between separator P and gate P that remove each overlap. Its charge
       per cycle is compared with and without the delays.
     - Not built yet. The constraint monitor of the die (step 10,
       ``plan:die:constraint_monitor``).
   * - R2-2
     - Fixed crossing thresholds leave out the threshold mismatch of the
       pull-down NMOS and tree PMOS, about 2 ps per sigma at FO8 (34.6 fF
       on a falling rail) rather than the 1 ps assumed. A mean c2 of 7 ps
       with a printed sigma of 1.5 ps then reads +2.5 ps at three sigma,
       whereas the true sigma of 2.5 ps gives -0.5 ps.
     - major, because the three-sigma rows can pass a negative margin
     - In every sample each crossing threshold is shifted by the threshold
       mismatch drawn for that pull-down NMOS or tree PMOS.
     - Not built yet. The Monte Carlo constraint benches (step 8,
       ``plan:bench:constraints_threshold_mismatch``).
   * - R2-3
     - The Liberty slew range reaches 600 ps (20 to 80 %), and with a rail
       falling at 1.2 mV/ps the PC node (about 1.7 fF) follows the rail and
       passes VDD - \|Vtp\| about 200 ps before the rail reaches Vtn. The
       constraint rows only test FO1 to FO8 with 5 fF of wire, so this
       large c2 violation goes unseen.
     - major, because the Liberty allows slews at which the cell fails
     - The rail fall slew at which c2 less three sigma reaches zero is
       written as max_transition on footless inputs with a matching
       max_capacitance, and routed blocks are checked against both.
     - The characteriser's one-gate c2 bench and the sign-off row
       ``footless_c2_at_max_transition`` (step 3), and the routed core's
       check against both limits (``die/limits_judge.tcl``, *oscchain die
       core*, Section 5). With device events
       the case does not hold at tt or ss inside the table range, but it
       does at ff (case C-1, Section 7 below). Before the bench was
       written, a one-gate run at tt on the extracted osc_footless_nand2_1
       (deck ``benches/review/r2_3_c2_slew.sp``) put c2 of node DN at zero
       for an 832 ps fall slew with thresholds taken at 0.05 V drain bias,
       and for 300 ps with thresholds taken in saturation, which showed
       that the threshold bias had to be fixed before the limit was set.
   * - R2-4
     - The energy windows open at 15 and 25 ns and miss the recharge of
       every PC node at the evaluation edge (5 ns). For the FO4 chain this
       is 4 x 80 x 1.7 fF x 1.44 V\ :sup:`2`, about 780 fJ a cycle, which
       favours the footless gate against footed DCVSL.
     - major, because it biases the comparison between the styles
     - The domino evaluation-energy window opens at the evaluation edge
       (5 ns) and counts the energy delivered by the P, CLK and data
       sources as well. The delay is still measured from data arrival.
     - Not built yet. The chain benches (step 6,
       ``plan:bench:chain_energy_window``). A one-gate run at tt on the
       extracted osc_footless_nand2_1 (deck
       ``benches/review/r2_4_pc_energy.sp``) drew 10.7 fJ from VDD when P
       fell with every rail at 0, or 858 fJ for 80 gates, against the case's
       780 fJ. The extracted wiring capacitance of the four PC nodes gives
       6.9 fJ by C x VDD\ :sup:`2`, within a factor of 2 of the run; the rest
       is device capacitance and the P wiring. The case holds.
   * - R2-5
     - P_FOOTLESS reaches about 240 gates through a buffer tree, and a
       separator whose P falls 30 ps before the P of the gate it feeds
       raises a rail while that gate's tree still conducts. Footless cells
       have no timing arc from P, so timing analysis cannot see the skew.
     - major, because the die's own P network can break constraint 1
       unseen
     - Each separator shares one P leaf buffer with the gates it feeds. The
       constraint benches run once with the P network extracted from the
       routed core.
     - The shared leaves are built in the routed core (*oscchain die core*,
       Section 1). The constraint run on the extracted P network is not
       built yet (steps 7 and 10, ``plan:die:p_network_skew``).
   * - A-1
     - A discharged node's pull-down carries 38 pA while fully on and each
       tree 25 to 33 pA before P falls, so a current threshold of
       100 nA x W/L marks none of the switching. Coupling pushes DP to
       1.435 V and -0.34 V at the P edges, each device crosses such a
       threshold two to six times per edge, and c1 of DP read +50 ps or
       0.0 ps by the crossing taken.
     - critical
     - A device conducts while its gate overdrive is positive, with vth
       read from the device (Section 6.3), and vgs taken against the
       terminal on its network's supply side (case S-1 below).
     - ``tests/test_c2_slew.tcl``, case ``a1_event_at_overdrive_crossing``:
       a saved waveform of the c2 bench in which DP of the AOI21's case B1
       lies below VSS at the event, where the pull-down stop is taken at the overdrive crossing
       and not where the device's own reading ends. The constraint benches
       follow in step 7 (``plan:bench:constraints``).
   * - A-2
     - One footless NAND2 with 50 ps ideal P edges: the P source delivered
       -4.16 fJ at the fall and +6.94 fJ at the rise, or -333 fJ in the
       evaluation window of the 80 gates of the FO4 chain, while the footed
       chain's CLK counts positive in its own window.
     - major
     - P, CLK and the data inputs are driven through kit buffers on the
       measured supply, and only supply energy is counted (Section 6.1).
     - Not built yet. The chain benches (step 6,
       ``plan:bench:chain_energy_window``) and the energy second calculation
       (``plan:check:figures_second_calculation``).
   * - A-3
     - Gate P delayed 250 ps against separator P with a weak separator gave
       c1 = -87 ps and 37.54 fC a cycle against 38.71 fC with no delay,
       because the charge that a rising rail lifts into PC comes from the
       data supply.
     - major
     - The monitor's separators and data drivers share its supply, and its
       step first simulates charge against delay (Section 7).
     - Not built yet. The constraint monitor (step 10,
       ``plan:die:constraint_monitor``).
   * - A-4
     - The schematic's XMN_DP_A is X16 after extraction; a probe of the
       schematic name read 0 with no warning, and a probe of X16 would read
       another device after a layout edit.
     - major
     - Benches that probe devices are sign-off ``command`` benches that
       find each device by its terminal nets, W and L, and fail unless
       exactly one matches (Section 6.3).
     - ``char/devices.tcl`` with ``tests/test_c2_slew.tcl``, cases
       ``finder_extracted_no_match``, ``finder_extracted_two_matches``,
       ``finder_schematic_no_match``, ``finder_schematic_two_matches`` and
       ``command_two_matching_devices``, and the c2 bench that uses it. W
       and L come from the one schematic device on the same nets, so a
       resize needs no edit of the bench. The constraint benches follow in
       step 7.


2 Review of the template as built
---------------------------------

The cell template departs from Section 3 of the plan in a few places: internal
Metal2 straps, pSD bands added after Magic, a 0.96 um series NMOS, a
two-finger output PMOS and, at first, a poly bridge for P through a gap in the
ntap strip. One reviewer who had no part in the design read the plan, the kit
notes and the template, and ran OpenROAD, KLayout and ngspice experiments on
the built cell. Three cases survived; they are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-1
     - P reached the top half through about 64 squares of poly (about
       470 ohm) from its one contact, while extraction, with ``c`` or
       ``rc`` parasitics, kept all eight control gates on one node. A
       simulation with a poly ladder put the far gates 1.0 to 1.2 ps late at
       tt and up to 1.9 ps at ss, which made c1 of node DP read 1.2 to 1.9 ps
       too high against a 2 ps marginal band.
     - major
     - P is carried to a second poly contact in the top half on a Metal2
       strap across the VDD rail, and the poly bridge and ntap gap are
       removed. The reviewer's simulation of that fix left a worst shift of
       0.5 ps, from the spine within each half, which extraction still
       leaves out. The strap was later replaced by a short poly crossing
       beside the one P contact (G-1 in Section 10), which puts the far
       control gate of the top half 37.8 squares from the contact against
       37.6 with the strap, counting the control gate column up to the
       spine (GR-4), and about 64 with the first bridge.
     - The layout of osc_footless_nand2_1, with sign-off's drc, lvs and
       abutment. The remaining spine delay stays open as
       ``plan:bench:p_spine_rc`` until the constraint benches (step 7)
       account for it.
   * - T-2
     - Magic's LEF put the poly of each net into its port and the rest into
       OBS, which the kit's LEF never does. OpenROAD's pin access on 28
       placed cells took 64 s with the poly and 30 s without it, with the
       same 848 access points.
     - minor
     - ``tech/lef_poly.tcl`` drops GatPoly from the ports and OBS before
       the view is stamped.
     - ``tests/test_lef_poly.tcl`` and sign-off's lef and rebuilt checks.
   * - T-3
     - The two-finger output PMOS gives 24 devices in the extracted netlist
       against 22 in the schematic, which costs about 9 % more simulation
       time in every footless bench, about 1.4 minutes of CI by the plan's
       rates.
     - minor
     - None now. The chain and Monte Carlo issues time CI on two cores and
       re-budget if needed.
     - CI timing of steps 6 and 8 (``plan:bench:chains``,
       ``plan:bench:constraints``).

The reviewer also found, with separators of its own sizing (0.3 um PMOS and
NMOS, not the project's separator, which is not drawn yet), c1 of node DP at
-2.4 ps for a 20 ps fall of P. That figure is not a margin of this library,
but it shows that the separator issue must check constraint 1 at FO1 before
its sizes are fixed.

The separator was then sized with constraint 1 checked at FO1, as that
finding asked. Its runs are described in *oscchain cell datasheet* (Section
2.5), and they raised the case S-1 below.


3 Status of the second review
-----------------------------

The cases of the second review and their state are listed below.

- R2-1 is not built yet (constraint monitor of the die) and is kept open by
  ``plan:die:constraint_monitor``.
- R2-2 is not built yet (threshold shift in the Monte Carlo benches) and is
  kept open by ``plan:bench:constraints_threshold_mismatch``.
- R2-3 is built for the first release's corners: the characteriser sets
  max_transition and max_capacitance on footless inputs, and sign-off's
  row ``footless_c2_at_max_transition`` holds it. The limit at ff is case
  C-1, kept open by ``plan:char:ff_limit``. The routed core is checked
  against both limits.
- R2-4 is not built yet (energy window of the domino chain benches) and is
  kept open by ``plan:bench:chain_energy_window``. The one-gate run confirms
  the case.
- R2-5 is built in part: each separator shares its P leaf buffer with its
  gates in the routed core. The constraint run on its extracted P network is
  kept open by ``plan:die:p_network_skew``.


4 Basis of the second review
----------------------------

The five cases of the second review were reasoned from the plan. Cases R2-3
and R2-4 were each simulated once on one gate at the typical corner, with the
decks of ``benches/review/`` on the netlist that ``signoff extract`` writes.
The command is given in the second line of each deck. Those decks record the
runs only; they are not part of CI and carry no tests of their own. Cases
R2-1, R2-2 and R2-5 need the die, the Monte Carlo benches or a routed P
network, so they were not simulated, and their figures remain estimates.


5 Findings of the separator sizing
----------------------------------

The sizing runs of osc_separator_1 (*oscchain cell datasheet*, Section 2.5)
found one case in the plan's definition of the constraint events. It is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S-1
     - The plan takes vgs as the device reports it. The kit's PSP model
       reports vgs from whichever terminal is the source at the moment, so
       a pull-down NMOS whose drain a falling rail has coupled below VSS,
       or a tree PMOS whose inner node the PC nodes have coupled above VDD,
       reads as conducting while it only returns that node to its rail.
       With the drawn separator and the extracted footless stage, c2 of DN
       reads -25.2 ps at FO8 and tt that way, against 47.2 ps with vgs
       taken from the terminal on the supply side (47.3 ps by hand from the
       saved waveform), from ``benches/review/separator_sizing.tcl`` on
       the cells of 2adbf07. A second run with a deck of its own, made by a
       helper that did not see the sizing script and not kept in the
       repository, gave -26.1 and 46.1 ps
       and found the pull-down current flowing from VSS into DN over that
       span. Read the device's way, the first stage alone is
       below zero at tt for the figures of the locked rows
       ``constraints_fo1_c2`` (c2 of DP, -2.1 ps) and ``constraints_fo8_c2``.
     - major, because it decides the sign of the margins that the study
       reports
     - A device's overdrive is taken from its gate against the terminal on
       the supply side of its network, with the device's own vth, held at
       its last forward value while the device is reversed. The rule was
       reviewed on its own (Section 6 below) and is used by the c2 bench of
       the characterisation (step 3).
     - ``char/events.tcl`` with ``tests/test_c2_slew.tcl``, cases
       ``events_held_vth`` and ``a1_event_at_overdrive_crossing``. The
       constraint benches follow in step 7
       (``plan:bench:constraints_event_source``).


6 Review of the event rule
--------------------------

The fix of case S-1 changes Section 6.3 of the plan, so one reviewer who had
no part in the plan or the change read the requirements and the plan with
the new rule, and worked cases with decks of its own on the extracted cells
(an FO8 stage chain with P driven through sg13g2_buf_4 and sg13g2_buf_16,
one-gate slew sweeps at tt, ss and ff, 30 mismatch samples with seeds 1001
to 1030, and a sweep of P skew). Its decks are not kept in the repository.
It found no case in which the rule passes a node through which charge flows
from VDD to VSS. Two faults survived, listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E-1
     - When P falls, the rising PC nodes push the inner tree node tn of
       stage 1 to 1.33 to 1.49 V. The outer tree PMOS is then reversed and
       returns charge to VDD, yet the rule keeps it on until its gate passes
       VDD - \|vth\|. Over 30 samples at FO8 and tt, c1 of DN read a mean
       of +7.7 ps with sigma 3.3 ps (one sample at -1.2 ps, mean less three
       sigma -2.1 ps), while at most 1.5e-6 fC flowed from VDD through the
       tree in any sample.
     - major, because c1 then reads 30 to 50 ps low and can decide the
       study's verdict, although the design is no less safe
     - The event is named the device's switching, not its conduction, and
       the constraint benches also print the charge from VDD to VSS through
       each node per edge, so that a negative margin with no such charge is
       seen as an effect of the rule. Taking a reversed device as off is no
       fix, since c2 would then follow DN's coupling below VSS.
     - Not built yet. The constraint benches (step 7,
       ``plan:bench:constraints_event_source``).
   * - E-2
     - The upper device of the series stack and the inner tree devices are
       read against the inner nodes sn, tn and tp, which pass the rails at
       the P edges (sn to -0.348 V, tn to 1.489 V, tp to 1.518 V). Their
       events follow that coupling (the upper DP device turned off 16 ps
       after the lower one), and their held vth is 21 to 29 mV old when
       they turn forward again. In every run a device on a rail decided
       the event, so no margin moved.
     - minor, until a cell has a tree in which an inner device decides
       (the three-high trees of the AOI21)
     - An inner-node device is read against its inner node clamped at the
       rail of its network.
     - ``char/events.tcl`` with ``tests/test_c2_slew.tcl``, cases
       ``e2_clamp_moves_events_past_rail`` and
       ``e2_clamp_still_inside_rail``, in the c2 bench of both footless
       cells (step 5). On the extracted cells at tt the clamp moved the
       NAND2's case B by +0.63 ps and the AOI21's cases A1 and B1_N by up to
       +0.68 ps, and no least margin. The constraint benches follow in step
       7 (``plan:bench:constraints_event_source``).

The reviewer also swept one gate's fall slew with the new rule and found
the least c2 at ss growing with slew, at tt reaching 6 ps only beyond 2 ns
of ramp, and at ff already at -74 ps for a 1000 ps ramp. It concluded that
Section 5's limit taken at the slower corner is the loosest, not the
tightest. The characteriser therefore takes the least limit over its
corners; the fast corner is case C-1 below.


7 Findings of the characterisation
----------------------------------

The c2 bench of the characteriser (*oscchain characterisation*, Section 6)
found C-1. C-2 was found by measuring the charge that the footed cell's
inputs draw on the edges of their arcs, in a run of
``tests/test_liberty_own.tcl`` against the Liberty files of commit 8cac0f8.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C-1
     - With the events of Section 6.3, the least c2 of one footless gate
       stays above 6 ps at tt up to an 899 ps fall slew, and at ss it grows
       with slew (25.95 ps at 20 ps, 154.93 ps at 600 ps, above 200 ps from
       1.2 to 3.2 ns), so neither corner limits the footless rails inside
       the table's 600 ps. At ff (1.32 V, -40 C) the same bench reaches
       6 ps at 109 ps. The first release has no ff corner, so its
       max_transition of 600 ps does not hold at ff.
     - major, because a block timed against the first release's Liberty
       can break constraint 2 at the fast corner
     - None in this release. The ff corner of the second release must
       carry its own limit, and the limit of every Liberty is to be the
       least over all corners.
     - ``plan:char:ff_limit``. The tt and ff figures are from ``tclsh
       char/c2_slew.tcl sweep`` with ``--corner tt --slews "300 600 1200"``
       and ``--corner ff`` on the cells of this step, the ss figures from
       the characteriser's own sweep and, past 600 ps, from a run of the
       same script with slews up to 3200 ps.
   * - C-2
     - Capacitance came from the vector blocks only, where footed A never
       discharges DP: 2.57 fF drawn, 1.51 fF stated at tt.
     - minor
     - Arc histories that no block holds are run too.
     - ``tests/test_liberty_own.tcl``


8 Findings of the routed core
-----------------------------

Building the first die core (*oscchain die core*) found the cases B-1 to B-5
below. Each was mended before the core was signed off by sign-off's routed
check. Their figures come from the flow runs, core checks and routed checks
made on the core as it stood before each fix. Those runs are not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - The load index of the Liberty ended at 40 fF, so max_capacitance on
       Y, Y_N, X and X_N was only the table end. An FO8 footless stage
       carries 8 x 6.0 fF of A pins and 7 to 12 fF of wire, and the first
       slew check of the core failed every FO8 stage net (44 to 59 fF). At
       80 fF and ss, 3 ns history steps left the separator's X at 70 % of
       VDD, so its falling arc from P could not be measured.
     - major, because the core failed on a limit that was a table
       artefact
     - Loads of 1, 4, 10, 30 and 80 fF, 6 ns history steps and an 8 ns
       window after each arc (Section 5 amended).
     - The characteriser's tests just past 80 fF and below 1 fF, and the
       core's slew check (*oscchain die core*, Section 5).
   * - B-2
     - With one side separator for every four footless gates, the
       separator's rising output, through its narrow pass PMOS, reached
       1.02 ns at the footless inputs at ss against the 600 ps limit, and
       the data separator driving stage 1 and its load gates reached
       1.83 ns.
     - major, because STA applies max_transition to both edges
     - One side separator for every two gates at first, then for each
       gate once max_capacitance was taken from both edges (RC-4), and the
       load gates of stage k on stage k's own outputs, so the data
       separator drives stage 1 only.
     - The core's slew and load check at tt and ss (*oscchain die core*,
       Section 5) and ``die/connect.tcl``.
   * - B-3
     - Magic's LEF writer leaves out Via1 cuts. The router placed its own
       cuts over the cells' cuts at the P, Y, Y_N and CLK straps, and the
       core's KLayout DRC found 86 V1.a, 86 M2.c1 and 24 V1.b errors.
     - major, because the routed core failed DRC
     - ``tech/lef_vias.py`` adds every Via1 cut of the layout to the LEF
       view, in the port of the pin whose Metal1 and Metal2 hold it, or
       in the obstruction.
     - ``tests/test_lef_vias.tcl``, sign-off's lef check of each cell,
       and the routed check's DRC.
   * - B-4
     - ORFS connects the supply pins after floorplan, and global
       connection passes dont_touch instances by, so every supply pin of
       the core was left open and LVS found every cell on nets of its own.
     - critical, because the core could not pass LVS
     - The supply pins are connected before every instance and signal net
       is marked dont_touch.
     - The routed check's LVS.
   * - B-5
     - The power grid puts its rail-to-stripe via stacks in place before
       any cell, and the footless, separator and footed cells carry a
       Metal2 strap of P or CLK across their middle VDD rail. Stacks landed
       on straps, and LVS found footed CLK leaves shorted to VDD, while
       the router reported no violation, since it does not judge two
       fixed shapes.
     - critical, because P or CLK leaves were shorted to VDD
     - At first ``die/pdn_clear.tcl`` took out every stack whose Metal2
       came within the Metal2 spacing of a cell's Metal2, whole, just before
       detailed routing (RC-1 below). The cells have since been redrawn
       without Metal2 near a rail and the step is removed (G-1 in Section
       10).
     - The routed check's DRC and LVS, and ``make rail-bands``.


9 Review of the routed core
---------------------------

The changes of the routed-core step were reviewed by one helper who had no
part in them and saw only the requirements of the step and the plan with its
amendments (the load index of B-1, the core structure of B-2, the flow
changes of B-3 to B-5 and the checks of the routed core). The reviewer read
the routed run of that time and ran one ngspice deck on the extracted
separator. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-1
     - The stack clearing then ran after detailed placement. ORFS's
       mirroring pass had left 290 of the 602 oscchain instances in MY or
       R180, and the legaliser of the clock step turned them back to R0 or
       MX without moving them, so the clearing had judged geometry that no
       longer existed. Six P, CLK and internal Metal2 shapes merged with VDD
       stacks in the final GDS, and none of the core's own checks saw it.
     - critical, because P, CLK and a footed internal node were shorted to
       VDD
     - The clearing runs just before detailed routing, after the last
       placement change. It takes only the vias of each stack at its own
       point and the patches centred on it, so a stripe-to-stripe via or a
       neighbouring stack is kept.
     - The routed check's DRC and LVS (21,782 devices matched in the run
       of that time). The clearing step and its tests were removed with
       G-1 (Section 10).
   * - RC-2
     - The count check compares counts and names with the generator, so a
       generator that keeps the counts but changes the wiring passes: a
       separator on another P leaf than its gates (the R2-5 case), load
       gates on the wrong stage, a side input from a tie cell.
     - major, because the structure that the study depends on has no
       check of its own
     - ``die/connect.tcl`` checks the routed netlist against the plan's
       numbers rather than the generator.
     - ``tests/test_core_connect.tcl`` with three deliberate test bugs
       (moved P leaf, load gate on the previous stage, side input from a
       tie cell).
   * - RC-3
     - B_N of every footless gate is held at 0 by a separator whose A_N is
       tied low, but OpenSTA timed its rising edge at 562.6 ps against
       600 ps at ss, 0.7 fF of wire short of failing on an edge that never
       occurs.
     - major, because a re-route could fail a correct core
     - OpenSTA already holds B_N at 0 from the tie cells' functions but
       still computes and checks a slew there. The slew check lists the
       footless inputs that OpenSTA holds constant (240 B_N pins), sets their
       slews apart, still judges their nets' loads, and fails on a constant
       anywhere else than B_N at 0 and on any footless input without a slew
       that is not on the list. With two gates a separator the worst real
       rising slew at ss was then 414.7 ps, on B.
     - ``tests/test_core_limits.tcl``.
   * - RC-4
     - max_capacitance on X and X_N was set from the falling slew only,
       80 fF, while the separator's rising slew reaches 600 ps at about
       16 fF at ss.
     - minor, because the core's slew check catches it, but a user of the
       Liberty would not be warned
     - max_capacitance is the least load at which either edge reaches the
       limit, 29.85 fF at tt and 15.71 fF at ss on X and X_N from the rising
       edge, 80 fF (the table end) on Y and Y_N. With two gates a side
       separator, B_N then came within 0.4 fF of the ss limit, so the core
       gives each footless gate its own side separator.
     - ``tests/test_char.tcl``, ``tests/test_liberty_own.tcl`` and the
       core's load check.
   * - RC-5
     - The row check accepts only R0 and MX, while the cells' symmetry
       allows MY and R180, and it counts row parity from the core's lower
       edge rather than from each row.
     - minor
     - None. The final orientations are R0 and MX after the legaliser, so
       the stricter set can refuse a correct core but never pass a wrong
       one, and row 0 of the platform's floorplan is R0 with VSS at its
       bottom. An odd row would also show as a VSS to VDD short in LVS.
     - The routed check's LVS.
   * - RC-6
     - The wire report covered only the stage-to-stage nets, not the data
       separator's net, the stage-20 outputs, the side-separator nets or
       the P and CLK leaves, and nothing required the coupling part to be
       present.
     - minor
     - The report gives each of those groups with the same second
       calculation, and fails a rail pair whose coupling is missing.
     - ``tests/test_core_limits.tcl``.
   * - RC-7
     - Not a fault. A deck on the extracted separator at ss with 80 fF put X
       at 97.7 % of VDD 6 ns after P falls against 70.6 % after 3 ns, and
       the falling arc from that state within 2 % of the Liberty.
     - none
     - None needed. It confirms the history step of B-1.
     - The reviewer's deck, not kept.


10 Findings of the power-grid repair
------------------------------------

The cells were redrawn so that the core routes with the platform's power grid
unchanged (*oscchain cell template*, Section 3.3). The case that led to the
repair and the plan review's case on the footed cell's foot are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G-1
     - The footless cell and the separator carried P, and the footed cell
       CLK and its foot node, on Metal2 straps across the middle VDD rail,
       where the grid's rail-to-stripe via stacks land with pads on Metal2
       to Metal5. The core routed only after a flow step had taken out 37 of
       468 stacks in its last run, and any other block built from these
       cells would have needed the same step and a weaker grid.
     - major, because the library did not route with the platform's own
       grid
     - No cell metal from Metal2 up lies within a stack pad plus the
       layer's spacing of any rail. Only gate nets cross the VDD rail, in
       GatPoly through an opening of the ntap strip: P in the footless cell
       and the separator, DN and DP on their way to the output inverters in
       the footed cell. The clearing step is removed.
     - ``make rail-bands`` on every cell (``tests/test_rail_bands.tcl``),
       the routed check's DRC and LVS of the core built with the platform's
       ``pdn.tcl`` unchanged (*oscchain die core*, Section 8), and
       ``tests/test_build.tcl`` for the crossing procedure.
   * - G-2
     - The first redraw of the footed cell put its five inputs on three
       rows of one half, with A_N under the bars of B_N and CLK and the
       FOOT strap on Metal2 below it. ORFS took 702 s on six threads for
       the core (sources of commit fa71012), most of it in detailed routing
       on ten spacing faults at footed inputs, against 182 s on six
       threads for the cells before the repair (commit 8319a64).
     - major, because CI runs the flow on two threads
     - The pin of the first row runs across the cell, so the router
       reaches it on tracks that no other pin needs. ORFS then took 191 s on
       eight threads with no violation left (commit 76c4e40, A_N across).
       B_N took that row in place of A_N after case GR-1 (Section 11).
     - The core's run in CI and its routed check (*oscchain die core*,
       Section 8).
   * - V-3
     - A foot in each half of the footed cell would add a second 1.92 um
       gate to CLK, about 3.2 fF or 47 % at tt, and 4.7 fJ a gate a cycle in
       the evaluation window, while a halved foot would slow the reference.
       Either would flatter the footless gate.
     - major
     - One shared foot of 1.92 um, drawn as two fingers side by side in the
       bottom half with both pull-down networks, so that only gate nets
       cross the rail. CLK reads 5.49 fF at tt and 5.27 fF at ss in the
       Liberty, against 6.88 and 6.67 fF with the Metal2 straps, which
       carried about 1.4 fF of wire.
     - LVS against the 13-device schematic (sign-off's lvs and ``make
       lvs-klayout``), and the CLK capacitance of the Liberty.


11 Review of the power-grid repair
----------------------------------

The repair was reviewed by one helper who had no part in it and saw the
requirements of the step, the plan, and what was built on the sources of
commit 76c4e40. The reviewer read the routed core's database and logs, ran
the kit's KLayout DRC, Magic and OpenROAD on its own cases and read the
Liberty, and ran no ngspice deck and no flow. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - GR-1
     - With A_N run across the footed cell (G-2), its pin capacitance rose
       from 2.125 to 2.721 fF at tt, 1.79 times that of A. Each chain stage
       output Y_N drives N A_N pins, and an interpolation of the tt Liberty
       put a pair of footed stages 2.5 % slower at FO4 and 3.8 % at FO8,
       which slows the reference for reasons of routing and flatters the
       footless gate.
     - major
     - B_N takes the long bar of the first row and A_N the short bar of
       the second, beside B. In the chains B_N is held constant, so its
       extra capacitance loads only a tie cell.
     - The footed pin capacitances of the Liberty (*oscchain cell
       datasheet*, Section 6), and the chain benches (step 6).
   * - GR-2
     - The output port footless_fo4_y_n was placed on Metal3 on a VDD rail
       line, 0.44 um from the ring stack's Metal3 pad. One spacing fault to
       VDD lasted from detailed-route iteration 3 to 26 and cleared at 27,
       26 s of the route on eight threads. A run that never cleared it
       would end with a routing DRC fault.
     - minor
     - The ports go on the top and bottom edges of the core
       (``PLACE_PINS_ARGS`` in ``die/config.mk``). The run of commit 01091c2,
       with ports on all edges, again cleared two such faults only in its
       last route iterations, and the run of commit 528671e with the ports
       moved cleared its last fault at the third iteration.
     - The router's own check and the routed check's DRC in every run.
   * - GR-3
     - The documents said that no diffusion net crosses a rail, yet DN and
       DP of the footed cell feed the keeper drains in the top half through
       a poly contact, about 15 squares (110 ohm) from the crossing's
       contact.
     - minor
     - The cell template and the datasheet state the exception and its
       resistance. It is harmless, since the keeper's on resistance is tens
       of kilohms.
     - Sign-off's lvs and ``make lvs-klayout`` (the keepers sit on DN and
       DP).
   * - GR-4
     - The hand resistance of P left out the first control gate column
       from the contact up to the spine, 6 squares (42 ohm), and the pending
       row gave no figure for the separator.
     - minor
     - The cell template gives 37.8 squares (265 ohm) to the far control
       gate of the footless cell and 17.3 squares (121 ohm) to the top gate
       of the separator, and the pending row names both.
     - ``plan:bench:p_spine_rc`` (step 7).
   * - GR-5
     - ``osc::rail_crossing`` accepted crossings on adjacent sites and on
       the first or last site. A case with crossings at x 0.72 and 1.20
       left an ntap Activ sliver of 0.04 um that the kit's deck flagged
       (Act.a, Act.d, pSD.g).
     - minor, because no cell drew such a crossing
     - The procedure refuses a crossing on the first or last site and on
       the site next to another crossing.
     - ``tests/test_build.tcl``, cases ``rail_crossing_first_site``,
       ``rail_crossing_last_site``, ``rail_crossing_neighbours`` in both
       orders, and ``rail_crossing_two_apart``.
   * - GR-6
     - No kept check shows that the grid is still the platform's. A removed
       stack leaves no DRC fault, and LVS takes the VSS pieces as joined
       by the level above. The band reaches of ``tech/rail_bands.py`` are
       constants read once from the stacks of the core.
     - minor
     - None in this step. The flow has no hook that touches the grid, and
       the stack count of the run that moved the ports (468 after
       floorplan and in the final database, commit 528671e) and of the run
       with the AOI21 (468 Via1 arrays in the final DEF; the count after
       floorplan was not taken) are written in *oscchain die core*, Section
       3.
     - Not covered by a kept check. It is listed as a weakness of the
       step.


12 Findings of the AOI21
------------------------

osc_footless_aoi21_1 was drawn on the template as repaired for the power
grid (Section 10), characterised with the other cells, added to the c2 bench
and placed in the die core. Its runs found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AO-1
     - With only B1 high on DP, (A1, A2, B1) = (0, 0, 1), the c2 margin of
       the extracted cell at tt falls to 6 ps at a fall slew of 551 ps and
       to 1.38 ps at 600 ps, while the NAND2 keeps 31.6 ps at 600 ps. The
       first release's max_transition of 600 ps on footless rails would
       have let a block break constraint 2 at this cell.
     - major
     - The characteriser runs the c2 sweep of every footless cell and takes
       the least limit over cells and corners, so both Liberty files carry
       551 ps on every footless rail, and the routed core is checked
       against it.
     - Sign-off's rows ``footless_c2_at_max_transition`` and
       ``footless_aoi21_c2_at_max_transition``, each run at the
       max_transition of every swept rail, and the core's slew check
       (*oscchain die core*, Section 5).
   * - AO-2
     - The middle gate column of each half cannot be reached in Metal1,
       since the columns on either side take both levels of poly contacts
       between the rows. Its rail and its PC node run on two horizontal
       Metal2 tracks at half-local y 0.355 to 0.555 and 3.225 to 3.425 over
       x 2.0 to 6.9, which a router crossing the cell in Metal2 at those
       heights finds taken.
     - minor
     - None in this step. Both tracks keep out of the supply via bands.
     - ``make rail-bands`` and the routed check of the core, which holds
       one AOI21.
   * - AO-3
     - The pads of B1 and B1_N, 0.435 wide between the output's Via1 and
       the B1 control drain, give no via1 landing point at 3 of the 7
       Metal2 track offsets.
     - minor
     - None in this step; the band holds no room for a longer bar. Both
       pins stand as listed misses.
     - ``tests/test_pin_access.tcl`` and the pending rows
       ``miss:pin_access:osc_footless_aoi21_1/B1`` and ``/B1_N``.
   * - AO-4
     - P reaches the far control gate, that of A1_N at the left of the
       bottom half, through 55.6 squares of poly (389 ohm, hand value) from
       its one contact at the right, against 37.8 squares in the NAND2.
       Extraction keeps P as one node.
     - minor
     - None in this step. The figure is added to the pending row of the
       P resistance.
     - ``plan:bench:p_spine_rc`` (step 7).
   * - AO-5
     - The 24 vector blocks and the three-high trees make the AOI21 the
       longest cell to characterise. In the CI run of commit 1be66fb on two
       cores the four cells took 1522.4 s against 358.8 s for three cells in
       the CI run before, the falling-arc stand-ins of
       ``tests/test_liberty_own.tcl`` 250.6 s against 84 s, and the whole
       run 2997 s, at the plan's 50 minutes.
     - minor
     - None in this step. A shorter history step is no remedy: a run of
       the four cells with a 3 ns step for the footless and footed cells,
       in place of the 6 ns that the separator's slow output needs, took
       47.9 min of processor time against 45.5 min, since the solver's time
       goes to the edges and not to the quiet time between them. Each
       point replays its whole history, so the cost grows with the edges
       of the longest histories. A run with ``reltol = 1e-3`` in place of
       1e-4 took 35.4 min but moved output slews at small loads by up to
       12 %, far past the 2 % that *oscchain architecture*, Section 10
       allows, so it is not used.
     - The CI time of the step, given in its closing note.
   * - AO-6
     - ORFS's final report of the core lists one fan-out violation: the
       sg13g2_buf_16 root of the P tree drives 31 sg13g2_buf_8 branches
       against the max_fanout of 8 in the kit's Liberty (30 branches before
       the AOI21's leaf). No check of the core judges fan-out, and the
       slew and load checks of the footless rails pass.
     - minor
     - None in this step. A second level of branches under the root would
       keep every buffer within eight.
     - Not covered by a kept check. It stands as the pending row
       ``plan:die:p_tree_fanout``.

A run of ``benches/review/aoi21_charge_sharing.sp`` on the extracted cell
found no failing case in the charge that DN shares with the inner node SN
when B1_N rises first (*oscchain cell datasheet*, Section 4.3).
