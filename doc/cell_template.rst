oscchain cell template
======================

Every oscchain cell is two kit rows tall. The lower row is drawn as a kit row
and the upper row as its mirror image about the VDD rail, so a cell carries
the rails VSS, VDD and VSS from bottom to top and sits on the project's
double-height site DoubleSite. The cells abut the sg13g2_stdcell cells of the
kit on all four sides. Geometry that has to meet a kit cell at a common edge
follows the kit's own template, which was measured from the GDS of
sg13g2_nand2_1, sg13g2_inv_1 and sg13g2_fill_1 (*Kit notes*, Section 2).
Like the kit cells, every cell is tapped inside, so no tap or endcap cell and
no tap distance rule apply.

Lengths are in um, with the origin at the bottom left corner of the cell.
Global y runs from 0 to 7.56. Devices and tracks are given in half-local y,
which is 0 at the outer VSS rail and 3.78 at the VDD rail in both halves, so
one set of numbers describes the bottom half and, mirrored, the top half.
The layout scripts draw with the template's Magic procedures, and a GDS step
after Magic adds the pSD bands (Section 1.2). The example cell throughout is
osc_footless_nand2_1, 5.28 um wide. osc_separator_1 (3.36 wide),
osc_footed_nand2_1 (4.32 wide) and osc_footless_aoi21_1 (7.20 wide) are drawn
on the same template.


1 Frame
-------

The frame of a cell is listed below beside the same item of a single-height
kit cell. All values are in global y.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Item
     - Template
     - Kit cell
   * - Height
     - 7.56 (two rows of 3.78)
     - 3.78
   * - Width
     - a multiple of 0.48
     - a multiple of 0.48
   * - Cell outline (189/4)
     - 0 to 7.56
     - 0 to 3.78
   * - Metal1 rails
     - 0.44 wide, full width, centred on y = 0 (VSS), 3.78 (VDD) and
       7.56 (VSS)
     - -0.22 to 0.22 (VSS) and 3.56 to 4.00 (VDD)
   * - NWell
     - 1.75 to 5.81, 0.24 past both side edges
     - 1.75 to 4.17, 0.24 past both side edges
   * - ptap Activ
     - -0.15 to 0.15 and 7.41 to 7.71, full width
     - -0.15 to 0.15, full width
   * - ntap Activ
     - 3.63 to 3.93, full width
     - 3.63 to 3.93, full width
   * - pSD of the ptap strips
     - -0.18 to 0.18 and 7.38 to 7.74
     - -0.18 to 0.18
   * - pSD bands of the PMOS
     - 1.76 to 3.60 and 3.96 to 5.80, 0.07 past both side edges
     - 1.76 to 3.60

The template's NWell is the union of the NWell of a kit cell in the lower row
(1.75 to 4.17) and that of a mirrored kit cell in the upper row (3.39 to
5.81), so the well runs on without a step into a kit cell abutted at either
side in either row.


1.1 Taps
~~~~~~~~

Both VSS rails lie over a ptap strip and the VDD rail over an ntap strip,
each 0.30 tall as in the kit. The contacts are 0.16 square and sit at
x = 0.24 + 0.48 k, the centre of every site.


1.2 pSD bands
~~~~~~~~~~~~~

The PMOS of each half lie in a pSD band that spans the whole cell and runs
0.07 past both side edges, as the kit's band does. Magic draws pSD only
around p-type diffusion, so its own output ends short of the side edges by an
amount that depends on the devices nearest to them. Two abutted cells then
left a pSD gap narrower than pSD.b (0.31) at their common edge, which
sign-off's abutment check reported. The build therefore adds both bands to
the GDS after Magic has written it (``tech/implants.py``). The bands of
neighbouring cells, kit or oscchain, then overlap and merge into one band.


2 Devices
---------

Devices are the thin-oxide sg13_lv_nmos and sg13_lv_pmos only. The NMOS sit
along the outer VSS rail of each half and the PMOS in the middle band, next
to the VDD rail.


2.1 Device bands
~~~~~~~~~~~~~~~~

The limits of the device bands and the rules that set them are listed below
in half-local y.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Limit
     - y
     - Rule
   * - NMOS gate, lowest edge
     - 0.48
     - pSD.j, 0.30 from the pSD edge of the ptap strip at 0.18
   * - NMOS Activ, highest edge
     - 1.44
     - NW.d, 0.31 from the NWell edge at 1.75
   * - NMOS contact cuts, highest edge
     - 1.10
     - M1.b, 0.18 from the Metal1 of track L1 (Section 3.1)
   * - PMOS Activ, lowest edge
     - 2.06
     - NW.c, 0.31 inside the NWell edge at 1.75
   * - PMOS contact cuts, lowest edge
     - 2.84
     - M1.b, 0.18 from the Metal1 of track T4 (2.64 for a drain contact
       that joins a bar on T4)
   * - PMOS Activ, highest edge
     - 3.07
     - Gat.c end cap 0.18 and Gat.b space 0.18 below the P spine at 3.43

A single NMOS finger is therefore at most 0.96 wide (1.44 less 0.48), and a
single PMOS finger at most 1.01 (3.07 less 2.06). The kit's sg13g2_nand2_1
uses a 0.74 NMOS and a 1.12 PMOS. The NMOS fits one finger of the template,
while a PMOS of that width is drawn as two fingers. The widths drawn in
osc_footless_nand2_1 are 0.30, 0.74 and 0.96 for the NMOS (tops at 0.78,
1.22 and 1.44) and 0.30, 0.60 and twice 0.56 for the PMOS (bottoms at 2.77,
2.47 and 2.51).

A contact needs 0.30 of Activ across it (a 0.16 cut and 0.07 of enclosure on
each side), so a device narrower than 0.30 is drawn with its Activ widened to
0.30 under each contact and left at the device width under the gate. The
widened pads keep 0.07 (Gat.d) from the gate column, which puts a contact
centre 0.285 from the gate centre instead of 0.255. The 0.15 PMOS of
osc_separator_1 is drawn that way, with its Activ from 2.92 to 3.07 under the
gate and from 2.77 to 3.07 under the contacts.


2.2 P spines and rail crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

P drives the gates of every control inverter in both halves. In each half a
poly spine 0.13 wide (half-local y 3.43 to 3.56) runs above the PMOS band
from the first to the last control gate column, 0.07 (Gat.d) below the ntap
Activ at 3.63. The control gates hang from the spine through the PMOS band and
the NMOS band below it. All other gates end 0.18 (Gat.b) below the spine.
The bottom half has the one poly contact of P, on track T4 under the P pin bar
at the first control gate. Beside that contact a poly crossing 0.30 wide at
x 0.57 to 0.87 joins the two spines across the VDD rail (Section 3.3).

The resistance of the path from the P contact to the far control gate of
the top half is listed below as hand values, at the kit's typical sheet
resistance of salicided poly (7.0 ohm a square, 6.02 to 7.98 over the
corners, from the kit's resistor corner library).

.. list-table::
   :header-rows: 1
   :widths: 46 16 18

   * - Path
     - Squares
     - Resistance (ohm)
   * - first control gate column from the contact pad (half-local 2.655)
       up to the spine, 0.775 long and 0.13 wide
     - 6.0
     - 42
   * - rail crossing, 0.44 long between the spines, 0.30 wide
     - 1.5
     - 10
   * - top spine from the crossing to the far control gate (x 4.665),
       0.13 wide
     - 30.3
     - 212
   * - total
     - 37.8
     - 265

The far control gate of the bottom half is 37.6 squares from the contact
(6.0 up the first column and 31.6 along the spine). With the Metal2 strap of
the earlier drawing each half had a contact of its own, and its far gate was
the same 37.6 squares away, so the crossing adds 0.2 squares to the top half.
The first drawing's poly bridge put the far gates about 64 squares away (case
T-1 of the design review). Extraction keeps all eight control gates on one P
node, so none of this resistance is in the extracted netlist. The constraint
benches add it (pending row ``plan:bench:p_spine_rc``).

osc_separator_1 uses the same scheme for its two gate columns. Each half has
a spine from x 1.035 to its gate column, the bottom half has the P contact
under the P bar on T4 with a 0.13 wide riser to the spine, and a crossing
0.30 wide at x 1.05 to 1.35 joins the two spines. The gate of the bottom
half is 16.6 squares from the contact (6.0 of riser and 10.6 of spine, about
116 ohm) and the gate of the top half 17.3 squares (6.0 of riser, 1.5 of
crossing and 9.8 of spine, about 121 ohm).


3 Routing
---------

3.1 Metal1 tracks
~~~~~~~~~~~~~~~~~

Between the NMOS contacts and the PMOS contacts each half has four horizontal
Metal1 tracks. They are listed below in half-local y with their use in
osc_footless_nand2_1. Adjacent tracks are 0.18 (M1.b) apart, and so are the
outer tracks and the contacts next to them.

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 64

   * - Track
     - Centre
     - Width
     - Use in osc_footless_nand2_1
   * - L1
     - 1.435
     - 0.21
     - input pin bar (B_N, A) with the poly contacts of the pull-down gates
   * - T2
     - 1.80
     - 0.16
     - dynamic node to the output inverter gates
   * - T3
     - 2.14
     - 0.16
     - control outputs to the precharge tree gates
   * - T4
     - 2.505
     - 0.21
     - output pin bar (Y, Y_N) with the keeper gate, and the P pin bar

Pin bars are 0.21 tall so that the Metal1 pad of a Via1 fits them without
widening. The control inverter outputs run vertically along both side walls
of the cell.


3.2 Internal Metal2
~~~~~~~~~~~~~~~~~~~

A net that has to cross the tracks within one half does so on Metal2.
osc_footless_nand2_1 has two vertical Metal2 straps per half, 0.20 wide and
joined to Metal1 by a Via1 at each end. They are listed below in global
coordinates.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Net
     - x
     - y
     - Joins
   * - DN
     - 2.41 to 2.61
     - 0.705 to 3.065
     - pull-down drain to the precharge tree drain
   * - Y
     - 3.80 to 4.00
     - 0.705 to 2.965
     - output NMOS drain to the output PMOS drain
   * - DP
     - 2.41 to 2.61
     - 4.495 to 6.855
     - pull-down drain to the precharge tree drain
   * - Y_N
     - 3.80 to 4.00
     - 4.595 to 6.855
     - output NMOS drain to the output PMOS drain

The LEF lists the DN and DP straps as Metal2 obstruction (OBS), so a router
neither connects to them nor routes Metal2 over them. The Y and Y_N straps
belong to their ports. osc_separator_1 has no Metal2.

osc_footed_nand2_1 has one Metal2 strap, for the foot node FOOT, at x 0.57
to 2.81 and y 0.845 to 1.045 in the bottom half. It joins the drains of the
two foot fingers and the sources of both pull-down networks over the NMOS
contacts, and the LEF lists it as OBS.

osc_footless_aoi21_1 has the two vertical straps of the footless NAND2 in
each half, for the dynamic node at x 2.77 to 2.97 and for the output at x
4.16 to 4.36, and two more nets in Metal2 that reach the middle gate column
(x 2.005 to 2.205) of each half. They are listed below in half-local y.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Net
     - x
     - y
     - Joins
   * - A2_N, A2
     - 2.005 to 6.37
     - 0.355 to 0.555, and up the middle column to 1.86
     - source of the A2 control NMOS to the pull-down gate of the middle
       column
   * - PC_A2_N, PC_A2
     - 2.005 to 6.88
     - 3.225 to 3.425, down the middle column to 2.15 and the right wall
       to 2.775
     - right wall (drains of the A2 control inverter) to the tree gate of
       the middle column

The rail tracks belong to the A2 and A2_N ports, and the PC tracks, the
dynamic node straps and both halves' middle-column risers are OBS. The two
horizontal tracks lie just inside the supply via bands of Section 3.3, so a
router that crosses the cell in Metal2 at those heights finds them taken over
x 2.0 to 6.9.


3.3 Supply via bands
~~~~~~~~~~~~~~~~~~~~

The platform's power grid (``pdn.tcl`` of the ORFS ihp-sg13g2 platform) puts a
via stack from each Metal1 rail up to each TopMetal1 stripe that crosses it,
with landing pads on Metal2 to Metal5. The stacks are placed before any cell
and the stripes run at a pitch of 75.6, so a stack can land at any x of any
rail of a cell. The pads of a stack, read from the via definitions of the
routed core of the run on the sources of commit 528671e (*oscchain die
core*, Section 8, names the later runs), reach the heights
below from the centre line of its rail. No cell metal of these layers may lie
within the pad height plus the layer's spacing of the centre line of any of
the three rails.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 46

   * - Layer
     - Pad, from the rail centre
     - Spacing
     - Band kept free of cell metal, global y
   * - Metal2
     - 0.145
     - 0.21 (Mn.b)
     - below 0.355, 3.425 to 4.135, above 7.205
   * - Metal3
     - 0.100
     - 0.21 (Mn.b)
     - below 0.31, 3.47 to 4.09, above 7.25
   * - Metal4
     - 0.145
     - 0.21 (Mn.b)
     - below 0.355, 3.425 to 4.135, above 7.205
   * - Metal5
     - 0.310
     - 0.24 (Mn.e, since the pad is 0.62 wide)
     - below 0.55, 3.23 to 4.33, above 7.01

The cells draw no metal above Metal2, and their Metal2 lies within each half.
A net that has to reach the other half is a gate net and crosses the VDD
rail in GatPoly. The crossings of the library are listed below, each 0.30
wide and running from global y 3.43 to 4.13. The resistance is a hand value
from the poly contact to the far gate that the crossing feeds, at 7.0 ohm a
square.

.. list-table::
   :header-rows: 1
   :widths: 26 12 18 44

   * - Cell
     - Net
     - Poly x
     - Path and resistance
   * - osc_footless_nand2_1
     - P
     - 0.57 to 0.87
     - contact to the far control gate of the top half, 37.8 squares,
       265 ohm, of which the crossing is 1.5 squares (Section 2.2)
   * - osc_separator_1
     - P
     - 1.05 to 1.35
     - contact to the gate of the top half, 17.3 squares, 121 ohm, of which
       the crossing is 1.5 squares (Section 2.2)
   * - osc_footed_nand2_1
     - DN
     - 1.53 to 1.83
     - contact below the rail to the far output gate of the top half,
       2.6 squares, 18 ohm
   * - osc_footed_nand2_1
     - DP
     - 2.49 to 2.79
     - contact below the rail to the far output gate of the top half,
       3.0 squares, 21 ohm
   * - osc_footless_aoi21_1
     - P
     - 5.85 to 6.15
     - contact on a stub of the right control column to the far control
       gate of the bottom half, 55.6 squares, 389 ohm (1.5 along the stub,
       8.2 up the column and 45.9 along the spine); to the far control gate
       of the top half 54.8 squares, of which the crossing is 1.5

Extraction keeps each of these nets as one node, so none of the resistance is
in the extracted netlists. The footed crossings feed the output inverter
gates, and their 18 and 21 ohm against about 3 fF of gate add a delay of the
order of 0.1 ps (a hand estimate). They also feed the keeper drains of the top
half, each through a poly contact low on the outer output gate, about 15
squares (110 ohm) from the DN or DP contact below the rail. So DN and DP are
diffusion nets in both halves, and this is the one place where current of a
diffusion net passes the rail in poly. The keeper is a 0.3/0.5 PMOS whose on
resistance is tens of kilohms (a hand estimate), so the poly adds well under
one percent to the path that holds the node.

The ntap strip opens under the crossing, 0.07 (Gat.d) each side of the poly,
and loses the one tap contact at that site, while the rail Metal1 runs on
unbroken above the poly. The procedure ``osc::rail_crossing`` of the template
draws a crossing at a site centre, between 0.13 and 0.52 wide, so that the
neighbouring tap contacts keep their 0.07 Activ enclosure, and refuses a
crossing on the first or last site of the cell or on the site next to another
crossing, either of which would leave an ntap Activ sliver narrower than
Act.a. Apart from the keeper feeds of the footed cell, no diffusion net
crosses a rail.

``make rail-bands`` runs ``tech/rail_bands.py`` over the GDS of every cell.
It fails on any shape of Metal2 to Metal5 or of the vias between them that
reaches into the band of its layer (a via takes the wider band of its two
metals), on any TopMetal or TopVia shape, and on a cell whose outline is not
0 to 7.56 tall.

An earlier drawing carried P and CLK, and the footed cell's foot node, on
Metal2 straps across the VDD rail. Stacks landed on the straps, and the die
core routed only after a flow step had taken out 37 of 468 stacks (case G-1
of the design review).


4 Pins
------

Signal pins are Metal1. A pin is either a 0.21 bar on track L1 or T4 or a
0.44 wide pad over the left control column (A_N and B in
osc_footless_nand2_1). Each pin is to offer at least two Via1 landing points
on the Metal2 routing grid, none within 0.5 of a side edge (*oscchain
architecture*, Section 3). VDD and VSS are the rails, written with SHAPE
ABUTMENT. VSS has two ports, the two outer rails, which the power grid of the
block joins outside the cell.

The pins of osc_footless_nand2_1 are listed below in global coordinates by
their Metal1 label boxes in the layout script.

.. list-table::
   :header-rows: 1
   :widths: 10 34 28 28

   * - Pin
     - Shape
     - x
     - y
   * - A
     - bar on L1, top half
     - 2.82 to 4.49
     - 6.02 to 6.23
   * - A_N
     - pad over the left control column, bottom half
     - 0.60 to 1.04
     - 0.50 to 1.88
   * - B
     - pad over the left control column, top half
     - 0.60 to 1.04
     - 5.68 to 7.06
   * - B_N
     - bar on L1, bottom half
     - 2.82 to 4.49
     - 1.33 to 1.54
   * - P
     - bar on T4, bottom half
     - 0.56 to 2.22
     - 2.40 to 2.61
   * - Y
     - bar on T4, bottom half
     - 2.82 to 3.98
     - 2.40 to 2.61
   * - Y_N
     - bar on T4, top half
     - 2.82 to 3.98
     - 4.95 to 5.16

Magic's ``lef write`` gives each LEF port the whole Metal1 of its net, and for
Y and Y_N the Metal2 strap, so a port is larger than its label box. The
``-pinonly`` option is not used, because it wrote tile fragments of the bars
as ports. Magic also writes the poly of each net into its port and the
remaining poly into OBS. ``tech/lef_poly.tcl`` drops that poly before the view
is stamped, as the kit's LEF carries none; a review run of OpenROAD's pin
access on 28 placed cells took 64 s with the poly and 30 s without it, with the
same 848 access points.


5 Site
------

The site DoubleSite is 0.48 by 7.56, CLASS CORE and SYMMETRY Y, and is
defined in the project's site LEF. The kit's CoreSite is 0.48 by 3.78. Each
cell LEF names SITE DoubleSite and SYMMETRY X Y.

Since the rails read VSS, VDD, VSS, a cell may be placed as drawn (R0) or
mirrored about its horizontal axis (MX). It must start on an even kit row,
whose bottom rail is VSS, because on an odd row its VSS rails would lie on
VDD. With SITE CoreSite, OpenROAD's detailed placement put such cells on odd
rows without a warning. With DoubleSite given through ``ADDITIONAL_SITES``
every instance landed on an even row (*Kit notes*, Section 3). Every block
that uses the cells is therefore built with ``ADDITIONAL_SITES =
DoubleSite``.


6 Pin access from the Metal2 grid
---------------------------------

The ORFS ihp-sg13g2 platform lays its routing tracks from the die origin with
offset 0. Metal1 has a pitch of 0.48 and Metal2 a pitch of 0.42, in both
directions. Metal2 is the vertical routing layer, so a pin is reached by a
vertical Metal2 track at x = 0.42 k from the die origin that drops a Via1 onto
the Metal1 port.

A cell's left edge lies on a 0.48 site boundary, and each placement column
moves it 0.06 further along the 0.42 track pitch. With the row origin on the
track grid, the tracks therefore cross a cell at local x = o + 0.42 k, where
the offset o is one of 0.00, 0.06, 0.12, 0.18, 0.24, 0.30 and 0.36, and the
pattern repeats every seven columns (3.36 = 7 x 0.48 = 8 x 0.42). Every cell
width is a whole number of sites, so a cell flipped left to right sees the
same seven offsets. A pin has to be reachable at each of them. In y, a row is
3.78 = 9 x 0.42 tall, so the 0.42 grid falls at the same local y in every row
and in a mirrored cell.

The kit's tech LEF gives Via1_XX and Via1_YY a 0.19 cut, a Metal1 pad of 0.29
by 0.21 and a Metal2 pad of 0.29 by 0.20, long in x for Via1_XX and long in y
for Via1_YY. (The Via1_XX_s and Via1_YY_s variants carry the same Metal1 pad
and a 0.72 long Metal2 pad.) A landing point is a Via1 on a track whose
Metal1 pad lies wholly inside the port and whose Metal2 pad keeps the Metal2
space of 0.21 from the Metal2 of every other net in the cell. On a 0.21 bar
the pad of Via1_XX just fits the height, and the track must lie at least
0.145 from either end of the bar. On a 0.44 wide pad the pad of Via1_YY leaves
a window of 0.23 for the track, less than the track pitch, so such a pad meets
a track at some offsets and at none at others. Along one track a port holds
one cut, and one more for every further 0.41 of its length (the 0.19 cut and
the 0.22 Via1 space). In osc_footless_nand2_1 the Y and Y_N straps at x 3.80
to 4.00 cross the B_N and A bars and take the tracks near them.

The side-edge distance of a pin is the distance from its port to the nearer
side edge of the cell. The least and the most landing points over the seven
offsets and the side-edge distance of each pin, listed below, were measured
from the committed LEF by ``tclsh tech/pin_access.tcl
views/lef/osc_footless_nand2_1.lef osc_footless_nand2_1``. The script counts
the Via1 pads only, not the Metal2 wire that leaves them.

======  =======================  ======================  ============================
Pin     least landing points     most landing points     side-edge distance (um)
======  =======================  ======================  ============================
A       1                        2                       0.765
A_N     0                        3                       0.600
B       2                        4                       0.600
B_N     1                        2                       0.765
P       3                        4                       0.560
Y       2                        3                       1.275
Y_N     2                        3                       1.275
======  =======================  ======================  ============================

Every pin keeps 0.5 from the side edges. A_N, A and B_N fall short of two
landing points at some offsets, and each stands as a listed miss on the
pending list. A_N is a 0.44 wide pad held between the control-output wall of
PC_A_N and the contact of DN, which leaves no track at three of the seven
offsets. The bars of A and B_N lose the tracks near the Y and Y_N straps. For
comparison, the same script gives least 0 landing points on every signal pin
of the kit's sg13g2_nand2_1, whose pins lie 0.32 from the side edges.

The same script gives the figures below for osc_separator_1 from its
committed LEF.

======  =======================  ======================  ============================
Pin     least landing points     most landing points     side-edge distance (um)
======  =======================  ======================  ============================
A       3                        4                       0.500
A_N     3                        4                       0.500
P       2                        3                       0.500
X       4                        5                       0.500
X_N     4                        5                       0.500
======  =======================  ======================  ============================

Every pin of the separator reaches two landing points at every offset. Its
bars all start 0.50 from the left edge and run right to their device columns.
A first drawing 2.88 wide left the P bars 0.95 long, one landing point at
some offsets, because the input column that crosses T4 limits them. The
script counted one track once even where it crossed both P bars of that
drawing, so the cell was widened to 3.36 and the P bars made 1.43 long. The
P bar of the bottom half is now the only one, since P reaches the top half in
poly, and alone it still meets two tracks at every offset.

The figures of osc_footed_nand2_1 from its committed LEF are listed below. All
five inputs lie in the bottom half, which holds the gates they drive. That
half therefore has three rows of 0.21 pin bars between the NMOS and the PMOS,
at half-local y 1.33 to 1.54 (L1), 1.72 to 1.93 and 2.11 to 2.32, in place of
the tracks T2 to T4, and its dynamic nodes run round them along the side
walls. B_N has the first row to itself and runs across the cell, A_N and B
share the second, and CLK and A share the third. Y and Y_N are bars on T4 of
the top half. A first drawing gave the first row only a short bar under the
bars of the two rows above, so that its pin and the pin above it had the same
two tracks, and Metal2 could not reach it from below past the FOOT strap. ORFS
then took 702 s on six threads for the core (sources of commit fa71012), most
of it in detailed routing on ten spacing faults at footed inputs. A second
drawing ran A_N across the first row, which routed in 191 s on eight threads
(commit 76c4e40) but added 0.6 fF to A_N, a data input of every chain stage
(review case GR-1). B_N now has the long bar, since in the chains of the die
it is held constant.

======  =======================  ======================  ============================
Pin     least landing points     most landing points     side-edge distance (um)
======  =======================  ======================  ============================
A       2                        3                       0.560
A_N     2                        2                       0.560
B       3                        4                       0.560
B_N     7                        7                       0.560
CLK     3                        3                       0.560
Y       2                        3                       0.570
Y_N     2                        3                       0.570
======  =======================  ======================  ============================

Every pin of the footed cell reaches two landing points at every offset.


7 Regenerating views
--------------------

``make`` checks the environment (``PDK_ROOT``, a ``$PYTHON_EXE`` with the
klayout module, and the tools on the path) and then builds every view under
``build/``. The xschem netlists, the Magic layout with its LEF, the GDS with
the pSD bands and the Verilog view are made in that run. ``make
update-views`` makes the same build and copies the LEF and Verilog views over
the committed ones in ``views/``. Sign-off's rebuilt check compares the
committed views with those just built, so a change to a layout script or to
the template is followed by ``make update-views`` before it is committed. GDS
is never committed.
