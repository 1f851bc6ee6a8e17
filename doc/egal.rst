======================================
egal dual-rail quasi-adiabatic library
======================================

1 Design
========

egal cells are dual-rail quasi-adiabatic gates for IHP SG13G2 after the
scheme of the WCS-QuAL paper ("Investigating the effectiveness of Without
Charge-Sharing Quasi-Adiabatic Logic for energy efficient and secure
cryptographic implementations", Microelectronics Journal 76, 2018),
section 5. A cell is a cross-coupled latch between the outputs Y and Y_N
and two copies of one differential nMOS evaluation network. D_PC connects
the power-clock PC to the output that must rise, and D_GND connects the
other output to VSS. Each output is attached to the same devices in every
input state, so the energy drawn from PC does not depend on the data.

The latch holds P1 and P2 (sg13_lv_pmos, sources on PC) and N1 and N2
(sg13_lv_nmos, sources on VSS). Every device has L = 0.13 um. The latch
pMOS are 1.20 um wide and the latch nMOS 0.30 um in every cell. The
evaluation devices are 0.30 um wide in egal_buf, 0.54 um in the
two-input cells and 0.94 um in egal_nand3, the widths that the sizing
bench finds with every input pair driven by an egal cell of the previous
phase (section 6.4).

A cell works in a four-phase scheme. The power-clock of phase k lags that
of phase k-1 by a quarter period, and each period has four equal parts.

=========  ========  ============================  ===============================
Part       PC        Inputs (from phase k-1)       Outputs
=========  ========  ============================  ===============================
Idle       0         rise to the new legal state   both discharged to 0
Evaluate   0 to VPC  stable                        one follows PC, the other at 0
Hold       VPC       fall to null (both rails 0)   held by the latch
Recover    VPC to 0  0                             charge returns to PC
=========  ========  ============================  ===============================

2 Cells
=======

The cells drawn so far are listed below, the four central cells and the
first cell of the added family. Y_N is always the complement of Y, so
each cell also gives the inverted function.

============  ==============  ========  =======  ===========
Cell          Y               Inputs    Devices  Width (um)
============  ==============  ========  =======  ===========
egal_buf      A               A         8        7.20
egal_and2     A & B           A, B      18       15.36
egal_or2      A | B           A, B      18       15.36
egal_xor2     A ^ B           A, B      16       13.44
egal_nand3    !(A & B & C)    A, B, C   32       24.48
============  ==============  ========  =======  ===========

Every logical input X is a pair of pins, X and X_N. The pins are listed
in this order in the SPICE subcircuit, the LEF and the Verilog module,
which has no supply pins.

=========  =========  ======================================================
Pin        Direction  Use
=========  =========  ======================================================
Y, Y_N     output     dual-rail result, Metal2
A, A_N     input      first operand, true rail first, Metal1 (Metal3 in
                      egal_nand3)
B, B_N     input      second operand, Metal1
C, C_N     input      third operand (egal_nand3), Metal1
PC         input      power-clock of the phase, Metal1 bar and two Metal2 pads
VDD        supply     n-well bias, 1.2 V DC, Metal1 rail
VSS        supply     ground and substrate, Metal1 rail
=========  =========  ======================================================

VDD must be at its level before any power-clock swings and must stay
there until every power-clock is back at 0. The latch pMOS have their
sources on PC and their n-well on VDD, so a power-clock that swings
while VDD is low forward-biases those junctions, which is a latch-up
hazard on silicon.

The Verilog model holds an internal state that follows the function while
PC is low and holds while PC is high, with Y = PC & state and
Y_N = PC & !state. The state is x unless every input pair is
complementary while PC is low, so a miswired rail shows as x in a block
simulation.

The areas below are the ``area_um2`` figures of ``signoff run
signoff/egal.toml`` on the build of this revision. The kit's figures are
the SIZE of each cell in the kit's LEF, times the row height.

============  ===========  ==============  ===========  =====
egal cell     Area (um2)   Kit cell        Area (um2)   Ratio
============  ===========  ==============  ===========  =====
egal_buf      27.22        sg13g2_buf_1    7.26         3.75
egal_and2     58.06        sg13g2_and2_1   9.07         6.40
egal_or2      58.06        sg13g2_or2_1    9.07         6.40
egal_xor2     50.80        sg13g2_xor2_1   14.52        3.50
egal_nand3    92.53        sg13g2_nand3_1  9.07         10.20
============  ===========  ==============  ===========  =====

The kit cells are static single-rail gates with 4, 6, 6, 10 and 6
devices.

2.1 Balance
-----------

Equal device counts at Y and Y_N are not enough to make the energy
independent of the data. Every evaluation network of the library meets
four rules in every legal input state, with PC high:

1. Exactly one path conducts from c to an output, and every conducting
   path has the same number of devices in series.
2. Every internal node is connected to c or to an output, so no node
   keeps charge from an earlier cycle.
3. D_GND is the same network as D_PC, with VSS for PC, m<k> for n<k>
   and the outputs exchanged.
4. Two counts are the same in every state, in each copy. Count 4a is the
   number of bridging off devices, whose one end is joined to c (and so
   to the rising output) and whose other end is joined to the idle
   output. Count 4b is the number of their ends that are c, Y or Y_N.

Under rules 1 to 3 each internal node is charged exactly once a cycle,
either with the rising output in D_PC or as the partner of a node hung on
the rising output in D_GND. Rule 4 keeps the leakage drawn from PC over
evaluate and hold equal in every state, which matters at low frequency on
hot, fast silicon. A pass device leaves a high internal node about a
threshold below its source, so an off device with an end on a terminal
leaks far more than one between two internal nodes, and equal bridging
counts alone still left 7.3 %NED on a schematic nand3 (design review,
L4). In the two-level network of egal_and2 rule 4 fails without help:
D_PC has one bridging device (XM3, n1 to Y) in the states with B = 0 and
two with B = 1. One always-off sg13_lv_nmos with its gate on VSS, from n1
to Y in D_PC (XM13) and from m1 to Y_N in D_GND (XM14), adds one in
exactly the states with B = 0, with an end on an output like XM3.
egal_or2 is the dual, with XM13 from n1 to Y_N and XM14 from m1 to Y.
egal_buf and egal_xor2 are balanced by symmetry and have no such device.

``char/balance.tcl`` reads each schematic in ``cells/`` with its function,
evaluates every legal input state at switch level and checks the four
rules. For an unbalanced cell it searches the smallest set of additions
that makes both counts equal, over always-off devices between node pairs
and balance leaves (a new node joined to o by an input X and to o_n by
X_N, on an input next to the outputs), in every input order that keeps
the function, and checks the result against all four rules again.
``make test`` runs it on every cell of the library and fails on a broken
rule. The table below is its report on this revision for the central
cells, as the series count and the counts 4a and 4b, which are the same
in D_PC and D_GND. For the earlier egal_and2 it reports 4a of 1 (states
00 and 10) against 2 (01 and 11) and proposes exactly XM13 and XM14.
Both counts of egal_and2 in state 00 were also worked out by hand from
the schematic.

============  ======  ======  ======  ======  ======  ======  ======  ======
State (A B)   buf     buf     and2    and2    or2     or2     xor2    xor2
              series  4a, 4b  series  4a, 4b  series  4a, 4b  series  4a, 4b
============  ======  ======  ======  ======  ======  ======  ======  ======
0 (0 0)       1       1, 2    2       2, 2    2       2, 2    2       3, 3
1 (0 1)       1       1, 2    2       2, 2    2       2, 2    2       3, 3
2 (1 0)       \-      \-      2       2, 2    2       2, 2    2       3, 3
3 (1 1)       \-      \-      2       2, 2    2       2, 2    2       3, 3
============  ======  ======  ======  ======  ======  ======  ======  ======

For egal_buf the states are A = 0 and A = 1.

egal_nand3 uses the reduced three-level network of the plan's study, in
the order A B C with A next to c. Each copy holds the fourteen devices
below, named as in D_PC.

======  ====  ====  ======  ===============================================
Device  From  To    Gate    Role
======  ====  ====  ======  ===============================================
XM1     c     n1    A       first level
XM2     c     n2    A_N     first level
XM3     n1    n3    B       second level
XM4     n1    n4    B_N     second level, to the node of the decided 1
XM5     n2    n4    B       second level
XM6     n2    n4    B_N     second level
XM7     n3    o_n   C       the one path to o_n, with XM1 and XM3
XM8     n3    o     C_N     third level
XM9     n4    o     C       third level
XM10    n4    o     C_N     third level
XM11    n5    o     C       balance leaf
XM12    n5    o_n   C_N     balance leaf
XM13    n1    o_n   VSS     always-off
XM14    n4    n5    VSS     always-off
======  ====  ====  ======  ===============================================

Without XM11 to XM14, count 4a takes 1 to 3 and count 4b 1 or 2. No node
pair of the ten-device network has the pattern that makes both equal, so
n5 is added as a balance leaf. It conducts to an output in every state,
so it adds no path from c, and it joins the idle output's group in
exactly the states where C differs from the function. With the leaf and
the always-off devices XM13 and XM14 both counts are 4 and 3 in every
state, as the checker reports below. For the schematic without XM11 to
XM14 the search proposes four devices a copy, in every input order,
since the function is symmetric in its inputs: the leaf, XM13 and an
always-off device from n2 to n5. The only other pair of always-off
devices that balances with the leaf puts XM14 from n4 to n5, and that
one is drawn, because its contact to the VSS rail fits beside the
internal-node tracks (section 4). The counts of state 011 in D_PC were
also worked out by hand: XM1, XM4, XM8 and XM12 bridge, with ends on c,
o and o_n.

==============  ======  ======  ======  ======  ======  ======
State (A B C)   Y       D_PC    D_PC    D_PC    D_GND   D_GND
                        series  4a      4b      series  4a, 4b
==============  ======  ======  ======  ======  ======  ======
0 (0 0 0)       1       3       4       3       3       4, 3
1 (0 0 1)       1       3       4       3       3       4, 3
2 (0 1 0)       1       3       4       3       3       4, 3
3 (0 1 1)       1       3       4       3       3       4, 3
4 (1 0 0)       1       3       4       3       3       4, 3
5 (1 0 1)       1       3       4       3       3       4, 3
6 (1 1 0)       1       3       4       3       3       4, 3
7 (1 1 1)       0       3       4       3       3       4, 3
==============  ======  ======  ======  ======  ======  ======

The network devices and the leaf have W = 0.94 um, the width of the
sizing bench (section 6.4). The counts stand for equal devices, so the
always-off devices start at the same width, and they were trimmed at
ff, 125 C, 1.2 V and ff, 150 C, 1.32 V, 1 MHz with the results below. The
design targets are 2 % and 4 %, and 0.84 um, the widest that leaves room
for the rail contacts below their strips (section 4), meets both.

=========  ====================  =====================
W (um)     ff, 125 C, 1.2 V      ff, 150 C, 1.32 V
           %NED                  %NED
=========  ====================  =====================
0.70       3.53                  5.35
0.77       2.27                  4.22
0.84       1.91                  3.62
0.94       2.38                  4.48
=========  ====================  =====================

The final schematic, with the always-off devices at 0.84 um, gave the
figures below before layout. All runs in this section are
``char/energy.tcl`` on copies of ``cells/egal_nand3.spice`` with the
always-off devices resized, every input pair driven by the extracted
egal_buf (section 6.1), on 2026-12-21. The residual at 150 C is dynamic,
in the floating internal nodes of hold (plan, section 3.3).

===========================  ========  =======  =======
Point                        Eav (fJ)  %NED     %NSD
===========================  ========  =======  =======
ff, 125 C, 1.2 V, 1 MHz      33.89     1.91     0.54
ff, 150 C, 1.32 V, 1 MHz     70.92     3.62     1.06
tt, 27 C, 1.2 V, 100 MHz     14.35     1.38     0.63
ss, 125 C, 1.08 V, 100 MHz   13.07     2.14     0.78
ss, -40 C, 1.08 V, 100 MHz   12.79     2.30     0.77
===========================  ========  =======  =======

The always-off devices of egal_and2 and egal_or2 have W = 0.50 um.
Schematic runs of the energy bench with the two devices at other widths
gave the figures below (ff, 1 MHz, egal_and2; egal_or2 agreed within
0.04 %), and 0.50 um gives the least %NED at both points. At 0.50 um
egal_and2 gave 0.26 %NED at tt, 100 MHz and 0.37 % at ss, 125 C,
100 MHz.

=========  ==============  ==============
W (um)     ff 125 C %NED   ff 150 C %NED
=========  ==============  ==============
0.30       5.70            6.32
0.40       3.70            3.81
0.46       2.37            2.13
0.50       1.54            1.83
0.54       1.88            2.23
0.62       3.86            4.57
=========  ==============  ==============

These were runs of ``char/energy.tcl`` on copies of the schematic with
the two devices resized, every input pair driven by the extracted
egal_buf, on 2026-12-21 (1.2 V at 125 C, 1.32 V at 150 C).

3 Row template
==============

Every cell fits the kit's CoreSite row and abuts kit cells and other egal
cells in every flip. The values below are those of the kit's own cells.

===============  ===================================================
Item             Value
===============  ===================================================
Height           3.78 um (9 Metal1 tracks at 0.42 um)
Width            a whole number of 0.48 um sites, at least 2
VSS rail         Metal1, y = -0.22 to 0.22 um, full width
VDD rail         Metal1, y = 3.56 to 4.00 um, full width
NWell            y = 1.75 to 4.17 um, 0.24 um beyond each side
Substrate tie    p+ Activ y = -0.15 to 0.15 um under the VSS rail
Well tie         n+ Activ y = 3.63 to 3.93 um under the VDD rail
Tie contacts     every 0.48 um, first at x = 0.24 um
Boundary         prBoundary from (0, 0) to (width, 3.78)
===============  ===================================================

Shapes of a cell's own, other than the template's, keep the clearances
below to the cell's sides. The generator refuses a cell that breaks one.

========================  ==============
Layer                     Clearance (um)
========================  ==============
Activ and its contacts    0.12
GatPoly                   0.10
Metal1                    0.10
Metal2 and Via1           0.12
========================  ==============

3.1 Power-clock track
---------------------

PC is a Metal1 bar 0.24 um wide, centred on y = 1.68 um (track 4 of the
Metal1 grid), from x = 0.14 um to the width less 0.14 um. In a row
flipped about x (FS) the bar is centred 2.10 um above the row's bottom.
The bar never reaches the cell's sides, so cells of different phases can
abut. It lies in the gap between the nMOS and pMOS devices and is never
joined to the rails.

A Via1 on the bar under a Metal2 pad of 0.29 by 0.50 um, centred on the
bar, is drawn at each end of the cell at the x positions below. Both pads
are shapes of the PC pin, so a routed block reaches PC with a Via2 on
either pad (section 7.4).

==========================  ================  =================
Cell                        Left pad x (um)   Right pad x (um)
==========================  ================  =================
egal_buf                    0.30              6.87
egal_and2                   0.30              15.03
egal_or2                    0.30              15.03
egal_xor2                   0.30              12.99
egal_nand3                  0.30              23.70
==========================  ================  =================

Elsewhere the bar cannot take a via, because the upper output line (top
edge 1.42 um) lies closer than 0.21 um to any Metal2 landing pad on the
bar.

3.2 Inputs of the wider cells
-----------------------------

The central cells carry their two input pairs on four Metal1 tracks above
the PC bar (section 4), and a fifth track would overlap the VDD rail.
Every gate column can land on one of four tracks at most, because the
Metal1 between the PC bar and the VDD rail has room for four pads of a
Via1 and no more. The three- and four-input cells therefore keep the four
tracks for the gates and put each rail on a track only over the stretch
where its gates are. A rail that must pass a stretch without gates of its
own, while four other rails land there, runs above the tracks on Metal2
or Metal3. The levels are listed below.

=======  ======  ===========  ================================================
Level    Layer   y (um)       Use
=======  ======  ===========  ================================================
s1       Metal1  2.085        gate landings, pair swaps in Metal1 and poly
s2       Metal1  2.475        as s1
s3       Metal1  2.865        as s1
s4       Metal1  3.255        as s1
low      Metal2  2.435        bus over a stretch of other gates
high     Metal2  2.845        bus over a stretch of other gates
top      Metal3  3.36         bus over a whole copy, on the block's Metal3 grid
=======  ======  ===========  ================================================

A Metal2 bus lies 0.41 um from the next and from the pad of any Via1 that
it passes on a track, so every Via1 on a track has a Metal1 pad 0.21 um
high, which clears the PC bar on s1 and the VDD rail on s4. A Via1 and a
Via2 stacked on a track have a Metal2 pad 0.74 um wide, for the Metal2
area rule. Where two Metal2 buses cross, one rail passes over the other
on a Metal3 jumper.

The rails of a pair run equal lengths on every level. On Metal1 each
pair swaps tracks in a twist, one rail stepping in Metal1 and the other
crossing under it in poly, and the shorter segment on each track is
stretched outwards to the length of its partner's. A swap whose stretch
would pass an inverter's drain pad is refused (``tests/layout.test``,
routes-9). Magic couples facing edges on one layer out to 8 um, so a
Metal2 bus couples to the output lines below the PC bar. A rail whose
coupling to Y differs from its coupling to Y_N draws a different energy
in hold, when it falls to null while one output is held high. A Metal2
bus over a whole copy was tried for A of egal_nand3. It coupled 0.70 fF
to Y and 0.02 fF to Y_N, and the extracted cell gave 10.3 %NED at tt, 1
MHz, with the three states in which A falls while Y is held high 1 fJ
above the rest. Such a bus is therefore on Metal3, which Magic does not
couple to Metal2 edges. On a short stretch the two rails of a pair take
both Metal2 levels in turn, so that each lies below its partner, nearer
the output lines, for the same length beside Y and beside Y_N.

egal_nand3 uses the levels as below (section 4 gives the strips). D_PC
lands A at its left end and A_N at its right end, B and C between them,
and D_GND repeats this 22 slots to the right.

=========  =====================  ===========================  ===================
Pair       Over D_PC              Over the twist               Over D_GND
=========  =====================  ===========================  ===================
B, B_N     s1 and s2              swap on Metal1 and poly      s2 and s1
C, C_N     s3 and s4              Metal2 low and high, three   s4 and s3
                                  crossings on Metal3 jumpers
A          Metal3 top             s4, swap, s3 to its gate     \-
A_N        \-                     s3 from its gate, swap, s4   Metal3 top
=========  =====================  ===========================  ===================

Each pin of a pair is a shifted copy of its partner: A and A_N are the two
Metal3 buses, B and B_N the two halves of the pair on s2, and C and C_N
the two segments on s3. The router reaches the Metal1 pins from Metal2
or through a Via2 and Via1 stack, because no Metal2 lies over them, and
the Metal3 pins directly. The failing cases of this access are worked in
the design review, section 11.

4 Layout
========

Cells are generated by Magic 8.3 in batch with the kit's tech file:

::

   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/build.tcl CELL

``layout/template.tcl`` draws the row template, ``layout/devices.tcl``
places device strips and their wiring on a 0.51 um contact pitch,
``layout/crossbar.tcl`` draws the input buses of the central cells and
``layout/routes.tcl`` the input levels of the wider cells (section 3.2),
and ``layout/CELL.tcl`` lists one cell's networks and input wiring. The run
writes ``build/mag``, ``build/gds`` and ``build/lef``. The committed LEF
files in ``lef/`` are renewed by ``make views`` and compared with the
rebuilt ones by sign-off.

All nMOS devices sit in one row below the PC bar, because the NWell is
fixed above 1.75 um. The cell is built from left to right as the left
inverter of the latch (P1, N1), D_PC, a twist of two sites' width, D_GND
and the right inverter (P2, N2). The two inverters are mirror images, and
D_GND is the same geometry as D_PC with PC replaced by VSS and the
outputs exchanged. Horizontal wiring uses the levels below.

============  ==============  ==============================================
Level         y (um)          Carries
============  ==============  ==============================================
Metal1        0.44 to 0.60    internal network nodes
Activ         0.74 to 1.28    nMOS row, contacts centred on 0.89 (0.50 to
                              1.44 in egal_nand3)
Metal1        1.22 to 1.38    inverter inputs to their line vias
Metal1        1.56 to 1.80    PC bar
Activ         2.06 to 3.26    latch pMOS, at the two ends
Metal1        2.085 to 3.255  input buses at 0.39 um pitch
Metal2        0.40 to 0.60    lower output line
Metal2        1.22 to 1.42    upper output line
============  ==============  ==============================================

Each network of egal_xor2 is drawn as three strips, symmetric about its
PC or VSS contact (o is the output the network pulls towards c, o_n the
other):

::

   o_n  B  n1  B_N  o  |  n1  A  c  A_N  n2  |  o  B  n2  B_N  o_n

Both internal nodes run on the lower Metal1 track, and every contact has
its own via or stub, so each internal node of D_PC has an identical
partner in D_GND. An internal node's track passes under the output
contact between its two contacts and couples to it. The strips are
ordered so that this coupling does not depend on the data. In egal_xor2
both tracks pass under an o contact. In egal_and2 and egal_or2 only n1,
the node with a device to each output, matters, and its track passes
under one o and one o_n contact.

egal_and2 and egal_or2 add a fourth strip at the far end of each network
for the always-off device (section 2.1), for example for egal_and2:

::

   o_n  B  n2  B_N  o_n  |  n2  A_N  c  A  n1  |  o  B  n1  B_N  o_n  |  n1  VSS  o

egal_or2 has the same strips with A and A_N exchanged, o in place of o_n
in the first strip, and o_n at the end of the fourth. In both cells the
n1 track ends at the fourth strip's n1 contact, and the always-off
device's gate runs down past it to a poly contact under the outer output
contact, which is joined to the VSS rail in Metal1. The strip makes these
cells two slots and four sites wider. The n1 strips stand at the far end
of each network, because at the near end n1 couples more to o_n than to
o.

egal_nand3 has five strips a copy, and each copy starts and ends on its
common contact, because n4, the node that the A = 1, B = 0 path shares
with every A = 0 path, must reach devices on both sides of c (for
D_PC):

::

   c  A  n1  |  o_n  VSS  n1  |  n3  B  n1  B_N  n4  C  o  C_N  n3  C  o_n  C_N  n5  C  o  C_N  n4  |  n5  VSS  n4  |  n2  B  n4  B_N  n2  A_N  c

Its evaluation devices are 0.94 um wide. An nMOS of up to 0.70 um grows
up from the row's bottom at 0.74 um, and a wider one fills the row to
1.44 um, the last height that keeps the 0.31 um space to the NWell, and
reaches below its contacts, here to 0.50 um. The generator allows 0.40
um at most, where the end caps keep 0.07 um from the substrate tie. The
contacts stay on the row's bottom, so the tracks and vias are those of
the other cells. The gates on VSS stand in strips of their own, 0.84 um
high (Activ from 0.60 um), so that a poly contact at y = 0.23 to 0.53 um
fits below them. Each gate runs down to it under the contact beside it
that has no stub to the lower track (o_n, and n4 on the upper track), and
a Metal1 bar joins the contact to the VSS rail. The generator refuses a
gate on VSS whose contact would stand beside a lower track. Five
internal nodes need two tracks: n3, n5 and n2 run on the lower Metal1
track and n1 and n4 on a track at 1.22 to 1.38 um, under the upper
output line. The twist takes three slots, because the stubs of the PC
and VSS contacts stand on either side of it, and the upper line's net is
bridged in Metal1 between two vias 0.565 um each side of the riser.

With Metal1 alone, one output contact of each network would be enclosed
between the tracks of the internal nodes, so Y and Y_N run on Metal2
inside the cell, although a row cell normally keeps to Metal1 and leaves
Metal2 to the router. The o contacts reach the upper line and the o_n
contacts the lower line through a Via1 at y = 0.91 um. Over D_PC the
upper line is Y, and over D_GND it is Y_N. At the twist one output rises
in Metal2 while the other crosses under it on a Metal1 bridge at the
device row, so each output runs half its length beside the PC bar and
half beside the VSS rail. Where D_PC ends and D_GND starts on the same
net (egal_buf, egal_or2) the bridge joins those two contacts. Otherwise
(egal_and2, egal_xor2) it ends on a via of its own in the twist.

The input buses are reached by the gate columns through poly contacts.
Each dual-rail pair swaps tracks above the twist, one rail stepping in
Metal1 and the other crossing under it in poly, and the high rail is
stretched outwards where it runs shorter. Where the stretch would reach
the inverter's drain pad it stops short, and only the high rail is ever
stretched, so the rails are not equal on every track. The listed misses
of ``tests/layout.test`` (cells-12), which draws the generator in tclsh,
give 0.06 um on the lower track of B in egal_and2, egal_or2 and
egal_xor2 and on the upper track of A in egal_buf, and 0.68 um on the
upper tracks of A and B in egal_and2 and egal_or2. They are open misses
of the pin match, left to the shielded pairs. The LEF gives the left
halves of the buses and of the output lines as pins and all other metal
as obstruction. Vertical Metal2 routing cannot cross the lower half of
an egal cell.

5 Verification
==============

The sign-off of a build is ``signoff run signoff/egal.toml``. On the build
of this revision its drawn checks pass for all five cells.

==========  ==================================================
Check       Result
==========  ==================================================
drc         no violation of the kit's KLayout deck
abutment    clean beside each other and the kit cells, in every flip
lvs         32 devices for egal_nand3, 18 for egal_and2 and egal_or2,
            16 for egal_xor2 and 8 for egal_buf, and all ports match
pex         extracted netlist written for the other checks
lef         size, site, pins and obstructions true to the layout
original    differs from every kit cell
rebuilt     committed LEF, Liberty and Verilog equal to the rebuilt ones
logic       the four-phase vectors in ngspice against the models (8.5)
liberty     OpenSTA and Yosys read the libraries, which fit the views
arcs        PC-rise delays, transitions and pin capacitances (8.5)
spec        %NED and output errors of the energy bench (section 6.1),
            and of every gate of the block at its routed loads
            (section 7.9)
faults      the missing-device fault fails ned_egal_and2 (section 6.6)
routed      the processing element uses every cell as now drawn, and
            passes DRC and LVS (section 7.4)
==========  ==================================================

The spec rows of the cells that are not drawn yet and two arcs items at
a 50 ns PC transition (section 8.5) are open and stand in
``signoff/pending``. The ``make test`` run of 2026-12-21 on revision
98f75a9 ended SIGNOFF OPEN with nothing else open, the %NED of the
block's gates at their routed loads included (section 7.9).

5.1 Time of a CI run
--------------------

``.ci/run`` prints the wall time of every stage of ``make test``. The
table below sets the stages of ``.ci/run`` in a clean clone of revision
f5a15ef with an empty HOME, on 8 cores on 2026-12-21 (1007 s in all),
beside the plan's budget in core-minutes for ten cells and the wall
times that the plan records for the four central cells. The last column
is an estimate for the eleven cells of the specification on 8 cores, not
a measurement. It scales each stage of this run as the earlier estimate
scaled the stages of the run before the cells were redrawn, and the
sizing check by its runs as drawn of the three- and four-input cells
(three and eleven parallel parts of 24 transitions).

=======================================  ===========  ==========  ==========  ============
Stage                                    Plan (core-  Four cells  This run    Eleven cells
                                         minutes)     (s)         (s)         (s, estimate)
=======================================  ===========  ==========  ==========  ============
tcltest, sizing and balance checks       2            36          102         300
cells, extraction, capacitance report    4            3           3           6
Liberty characterisation, tt and ss      35 to 50     761         194         520 to 700
own protocol checks and tests/built      3            99          167         280
block flow, extraction, sensitivities,   8            111         159         240
pair report, cross-check
block energy bench (short), corners      5            140         125         320
signoff run                              50           118         257         640
total                                    107 to 122   1268        1007        2300 to 2490
=======================================  ===========  ==========  ==========  ============

Characterisation runs one make target a cell and corner with one job a
core, and each target picks the slowest states at one point before the
full tables (section 8.1). The sizing check took 66 s, because the
width of two devices in series is found by a search from 0.30 um in
batches of widths, and the protocol stage holds egal_nand3's setup and
hold runs and the fine-step arcs cases in ``tests/built/``, which run
one after another. On 8 cores the estimate stays within the 60 minutes
that CI allows. On 2 cores the estimated characterisation alone would
take 35 to 47 minutes, so the budget does not close there for the whole
library.

``make test`` also runs the tcltest suites: the generator's geometry (the
input levels of the wider cells among it), the
single-thread ngspice start-up and the parallel runs, the Icarus tests of
the Verilog models (truth tables, a three-stage buffer chain over phases
0 to 2, and a miswired rail), the processing element's model and
testbench (section 7), the energy bench's procedures, the capacitance
report, the sizing bench, the balance checker, the block flow's counts,
the pair report, the sensitivity fit and its hand check, the cross-check
of the two extractions, the per-gate bench's loads, the block energy
bench's and its kit version's procedures on committed logs, the characteriser's
procedures, the Verilog writer, the logic vectors and the held values of
the missing-device fault. It also runs the balance checker on every
schematic (section 2.1), the block's extraction, two chunks of two
vectors of the block energy bench and of its kit version (section 7.10),
sensitivities, pair report and cross-check (sections 7.5 to 7.8), and
after characterisation
the protocol checks and the tests in ``tests/built/`` (section 8.5).

6 Characterisation
==================

6.1 Energy bench
----------------

``char/energy.tcl`` runs one cell through the four-phase scheme of
section 1 on its extracted netlist. PC is a trapezoid whose idle,
evaluate, hold and recover parts each last a quarter period. Every input
pair is driven by an extracted egal_buf on the previous phase, as a gate
of a block is driven by a cell of the phase before it. The drivers have
a power-clock and a VDD source of their own, which are not counted, and
their inputs are ideal piecewise-linear rails that rise through the
drivers' idle and fall in their hold. A driver's output lags its
power-clock (section 8.4) and falls in recovery only to about the pMOS
threshold, so the cell's inputs arrive late in its idle and are
discharged only in the drivers' next idle. The drivers also evaluate the
state after the last one, so that the last cycle sees the same inputs
as in a long run. ``-driver none`` gives ideal input rails in their
place. Y and Y_N each carry 10 fF to ground. After one warm-up cycle the
input states follow a de Bruijn sequence of order 2, so every ordered
pair of states occurs exactly once (4 transitions for egal_buf, 16 for
the two-input cells, 64 for egal_nand3). ngspice 45 runs in batch with
one thread, reltol 1e-4 and a maximum step of T/800.

The power-clocks of the other three phases run beside the cell's own,
so that a load from an output to any PC net can be given (section 7.8).
With the default loads nothing is connected to them.

The energy of a cycle is the integral of v·i over all four PC sources and
VDD from the start of its idle part to the start of the next, so the
charge returned in recovery is credited to the cycle that drew it. The
bench prints the figures below as ``name = value`` and writes the energy,
the four output samples, both outputs at the end of recovery and the
work of PC on each output's charge (section 7.8) of every cycle to
``energies.txt`` in its run folder.

=============  ==============================================================
Figure         Definition
=============  ==============================================================
eav_fj         mean cycle energy E_av over the n transitions (fJ)
ned_pct        100 (E_max - E_min) / E_max
nsd_pct        100 sigma / E_av, sigma = sqrt(sum((E_i - E_av)^2) / n)
output_errors  samples more than 10 % of VPC from their rail: Y and Y_N at
               mid-hold against the function, and both at the end of idle
               against 0
=============  ==============================================================

Note that sigma is the population form. Equation (3) of the WCS-QuAL
paper prints n outside the root, which halves sigma for four energies, so
``tests/energy.test`` holds the bench to hand-computed values that tell
the two forms apart.

A standalone run takes any corner, temperature, frequency and netlist,
for example ``tclsh char/energy.tcl egal_xor2 -process ss -temp 125 -vdd
1.08 -freq 100``, and reads ``build/extracted/CELL.spice`` and the
driver's ``build/extracted/egal_buf.spice`` by default. Under ``signoff
run`` every cell has a ``[[bench]]`` entry that also names egal_buf, so
that the netlist that sign-off supplies holds the driver, and the bench
runs once for every corner and frequency of the cell's spec rows on that
netlist and sign-off's model header. A failed simulation, an unreadable
netlist or driver, a missing measure or an unparsed value stops it with
a non-zero exit and no figures.

The results below were printed by ``signoff run signoff/egal.toml`` in
``make test`` on 2026-12-21, on revision 98f75a9 (tt at 1.2 V and 27 C,
ss at 1.08 V and 125 C). Every point meets the specification's 10 %NED
with no output error.

===========  ======  ====  =======  =====  =====  ======
Cell         Corner  MHz   Eav fJ   %NED   %NSD   Errors
===========  ======  ====  =======  =====  =====  ======
egal_buf     tt      1     1.931    2.24   1.08   0
egal_buf     tt      10    2.368    1.69   0.79   0
egal_buf     tt      100   3.719    0.86   0.39   0
egal_buf     ss      1     1.981    1.77   0.86   0
egal_buf     ss      10    2.102    1.50   0.71   0
egal_buf     ss      100   3.750    0.60   0.27   0
egal_and2    tt      1     5.286    1.04   0.39   0
egal_and2    tt      10    5.672    1.06   0.40   0
egal_and2    tt      100   7.628    1.16   0.46   0
egal_and2    ss      1     4.812    0.83   0.32   0
egal_and2    ss      10    4.874    1.00   0.38   0
egal_and2    ss      100   7.325    1.26   0.43   0
egal_or2     tt      1     5.386    0.37   0.12   0
egal_or2     tt      10    5.766    0.48   0.16   0
egal_or2     tt      100   7.711    0.76   0.29   0
egal_or2     ss      1     4.893    0.30   0.10   0
egal_or2     ss      10    4.951    0.46   0.16   0
egal_or2     ss      100   7.388    0.91   0.30   0
egal_xor2    tt      1     4.929    0.70   0.26   0
egal_xor2    tt      10    5.299    0.59   0.23   0
egal_xor2    tt      100   7.144    0.48   0.18   0
egal_xor2    ss      1     4.543    0.59   0.23   0
egal_xor2    ss      10    4.554    0.53   0.20   0
egal_xor2    ss      100   6.861    0.52   0.15   0
egal_nand3   tt      1     13.48    2.94   0.84   0
egal_nand3   tt      10    13.47    2.71   0.77   0
egal_nand3   tt      100   16.21    1.76   0.51   0
egal_nand3   ss      1     11.76    2.53   0.72   0
egal_nand3   ss      10    11.32    2.41   0.69   0
egal_nand3   ss      100   14.75    2.53   0.48   0
===========  ======  ====  =======  =====  =====  ======

These corners do not show the leakage through PC at ff and 125 C
(design review L1). Section 6.7 gives those corners.

6.2 Time step
-------------

T/400 would halve the bench's run time, so it was run against T/3200 on
egal_xor2 at tt, 27 C with driven inputs (``tclsh char/energy.tcl
egal_xor2 -freq F -steps S``, 2026-12-21, revision 98f75a9). T/400 may
be used only where %NED moves by less than 0.01 % absolute.

=====  =========  =========  =========
MHz    T/3200     T/800      T/400
=====  =========  =========  =========
100    0.46984    0.48208    0.49826
1      0.67374    0.69908    0.73710
=====  =========  =========  =========

At 1 MHz T/400 moves %NED by 0.038 % against T/800, so the bench keeps
T/800. T/800 itself is 0.025 % from T/3200 at 1 MHz and 0.012 % at
100 MHz.

6.3 Energy against a hand calculation
-------------------------------------

The energy integral was compared with a plain RC load on PC, given the
ports of egal_buf (``tests/cases/rc_load.spice``: 10 kohm in series with
100 fF), with ideal input rails (``-driver none``). At 10 MHz each
25 ns ramp dissipates C V^2 (RC/tau)(1 - RC/tau) = 5.530 fJ at 1.2 V,
or 11.059 fJ a cycle. The bench gave 11.049 fJ in every cycle. A sign
error on the recovered charge would give C V^2 = 144 fJ and a doubled
integrand 22 fJ. ``tests/energy.test`` keeps the comparison, within
1 %.

6.4 Evaluation widths
---------------------

The width of the evaluation devices is set by two lower bounds, and the
larger one wins.

1. At ss, 125 C, VPC = 1.08 V and 100 MHz with 10 fF on each output, the
   output that was high must be below 5 % of VPC (54 mV) at the end of
   idle in every cycle, with PC as in the energy bench and every input
   pair driven by the extracted egal_buf on the previous phase.
2. With PC held at VPC, an input change with 0.1 ns edges to a state of
   the opposite output must flip the latch within 20 ns (new high output
   above 90 %, new low output below 10 % of VPC) at tt 27 C 1.2 V, ss
   125 C 1.08 V, ff -40 C 1.32 V, sf 125 C 1.2 V and fs -40 C 1.2 V.

In idle the output that was high is discharged only through the
evaluation network, whose gates are the incoming rails, and a rail
rises only as its driver carries it up with the previous power-clock.
Between VPC - Vtn and |Vtp| neither the driver's pass devices nor its
pMOS conduct well, and at ss, 1.08 V, -40 C the two thresholds nearly
add up to VPC, so the rail arrives late and the receiving network turns
on only in the last part of idle. The latch pMOS of every cell are
therefore 1.20 um wide (Activ from 2.06 to 3.26 um), which makes every
output a fast enough driver, and the network widths follow from the two
bounds. A wider pMOS also resists the static flip harder, so the flip
sets the width of two devices in series. A trial of ``char/sizing.tcl``
with every latch pMOS at 0.90 um, driven by a copy of egal_buf's
extraction with its pMOS widths changed to 0.90 um, gave 0.45 um for two
devices in series and 1.08 um for egal_nand3, more than the 1.04 um that
the row holds (section 4).

``char/sizing.tcl`` steps the width of every evaluation device from
0.30 um in 10 nm steps and takes the first that meets both bounds. Depth
(the series devices from c to an output) 1 is run on egal_buf and depth 2
on egal_and2, through the energy bench's input sequence. egal_nand3 is
sized on its own schematic, leaf included, because its added devices
load the internal nodes. Its always-off devices keep their drawn width,
set by the leakage trim (section 2.1), and the bench runs all 64 ordered
pairs of its states in three parallel runs. For a depth with no cell of
its own, a stand-in is used: a series stack of d devices to o and the d
parallel complement devices to o_n, in D_PC and again in D_GND, with the
latch of egal_buf's schematic. The flip margin is the chosen width over
the smallest width that still flips at that corner, found by six
bisection steps down to 0.10 um. Where 0.10 um still flips, the margin
is a lower limit (>=).

The results below were printed by ``make sizing`` on 2026-12-21 on
revision 98f75a9, driven by the extraction of that revision's egal_buf
(9.5 min with eight parallel runs). The last five columns are the flip
margins at each corner.

=====  ==========  ======  ========  ======  ======  ======  ======  ======
Depth  Network     W (um)  Residual  tt      ss      ff      sf      fs
                           (mV)
=====  ==========  ======  ========  ======  ======  ======  ======  ======
1      egal_buf    0.30    0.6       2.46    2.59    1.50    1.08    >=3.00
2      egal_and2   0.54    7.0       1.24    1.22    1.15    1.01    1.44
3      egal_nand3  0.92    54.0      1.47    1.47    1.33    1.22    1.64
3      stand-in    0.76    6.0       1.21    1.21    1.10    1.00    1.37
4      stand-in    0.97    13.3      1.20    1.20    1.09    1.00    1.34
=====  ==========  ======  ========  ======  ======  ======  ======  ======

egal_buf meets both bounds at the layout's 0.30 um floor, and two devices
in series need 0.54 um to flip at sf, 125 C, where the static flip is
hardest. egal_nand3 is set by the discharge, 53.99 mV at 0.92 um
against the limit of 54.0 mV, and is drawn at 0.94 um, where the check
below gives 52.8 mV. Its worst transition runs from 111 to 111, where
the internal nodes that hang on the previously high output must
discharge through the three-deep path while the inputs still rise. It
left 73.8, 63.1 and 55.3 mV at 0.70, 0.80 and 0.90 um. The stand-ins
are set by the flip and say little about a real network with its added
devices.

``make test`` runs ``char/sizing.tcl -check``, which runs depths 1 and 2
and egal_nand3 as drawn (every ordered pair at ss and the static flips
at every corner) and fails if the smallest network width of any
schematic in ``cells/`` is below the width of its depth, if egal_nand3
misses a bound, or if a schematic, a simulation, a measure or the
extracted egal_buf is missing. It runs after the extraction and steps
the widths of each depth a batch at a time.

6.5 Rail capacitance
--------------------

The two rails of every dual-rail pair are meant to carry equal loads,
because an unequal load shows up directly in the normalized energy
deviation. ``make capacitance`` runs ``char/capacitance.tcl`` on the
netlists that ``signoff extract signoff/egal.toml`` wrote for the build of
this revision and sums the extracted capacitance of each rail by
neighbour net (VSS, VDD, PC, the other rail, every other pin and every
internal node). The design target is a difference of at most 0.3 fF
between the true and the complement rail for each neighbour.

The table below gives, for each pair, the two neighbours with the largest
difference, taken as the true rail's capacitance less the complement
rail's, from ``make capacitance`` on 2026-12-21 on revision 98f75a9. The
internal nodes n1 to n5 belong to D_PC, and m1 to m5 to D_GND.

============  =========  ===========  =========  ===========  =========
Cell          Pair       Largest      Neighbour  Next         Neighbour
                         (fF)                    (fF)
============  =========  ===========  =========  ===========  =========
egal_buf      Y / Y_N    0.071        PC         0.053        VSS
egal_buf      A / A_N    -0.097       VDD        -0.040       VSS
egal_and2     Y / Y_N    0.208        m2         -0.198       n2
egal_and2     A / A_N    -0.576       B          0.365        B_N
egal_and2     B / B_N    0.545        A_N        -0.397       A
egal_or2      Y / Y_N    0.188        n2         -0.177       m2
egal_or2      A / A_N    -0.540       B          0.295        B_N
egal_or2      B / B_N    0.479        A_N        -0.355       A
egal_xor2     Y / Y_N    -0.113       m2         0.112        n1
egal_xor2     A / A_N    -0.440       B          0.341        B_N
egal_xor2     B / B_N    0.408        A_N        -0.372       A
egal_nand3    Y / Y_N    0.246        n4         -0.244       m4
egal_nand3    A / A_N    0.139        VDD        0.108        B_N
egal_nand3    B / B_N    -0.571       C_N        0.491        C
egal_nand3    C / C_N    0.561        B          -0.500       B_N
============  =========  ===========  =========  ===========  =========

Every output pair, both pairs of egal_buf and A of egal_nand3 meet the
target. The other input pairs exceed it towards both rails of another
input, because one rail couples mostly to one rail of the neighbouring
pair and its partner to the other, by 0.295 to 0.576 fF. Towards PC,
where a difference costs more than one to ground, the output pairs of
the central cells differ by at most 0.077 fF and every input pair by at
most 0.030 fF. The outputs of egal_nand3 differ by 0.170 fF to PC,
because the stubs of D_PC's PC contacts cross the upper line, which is Y
over D_PC, and those of D_GND's VSS contacts the lower line, which is Y
over D_GND.

6.6 Missing-device fault
------------------------

``tests/faults/missing_duplicate_device.patch`` removes XM11 (Y to m2,
gate B) from D_GND of egal_and2, in the schematic and in the layout. The
patched cell still passes DRC and LVS, because both views lose the same
device. Sign-off's ``[[fault]]`` entry expects the row ned_egal_and2 to
fail. In the ``make test`` run of 2026-12-21 on revision 98f75a9 it
failed at all six points with 34.5 to 72.9 %NED.

With the device gone, Y keeps charge at the end of idle in the
transition from state 11 to state 01: 0.34 V at 1 MHz, 0.40 V at 10 MHz
and 0.47 V at 100 MHz, tt, in standalone runs of the energy bench on a
patched copy on 2026-12-21, where it is the only output error. The latch
still resolves correctly and every value in hold is on its rail at all
three frequencies (``tests/missing_device.test`` holds this at 1 and
10 MHz), so the fault leaves the evaluated logic intact.

6.7 Hot and fast corners
------------------------

At low frequency on hot, fast silicon the leakage drawn from PC over
evaluate and hold becomes a visible part of a cycle's energy, and rule 4
of the balance (section 2.1) sets it. CI's corners (tt 27 C, ss 125 C)
do not show this. The table below gives the %NED of the energy bench on
the extracted cells at the corners and temperatures where the leakage is
largest, at CI's points and at ss, 1.08 V, -40 C, 100 MHz, where the
inputs arrive latest, from the corner run of section 6.8. Every point
has 0 output errors and lies under 3 %NED.

======  =====  ====  ====  =====  =====  =====  =====  =====
Corner  T (C)  V     MHz   buf    and2   or2    xor2   nand3
======  =====  ====  ====  =====  =====  =====  =====  =====
ff      125    1.20  1     0.43   1.20   1.35   0.13   1.18
ff      125    1.20  10    1.66   0.73   0.36   0.57   2.14
ff      150    1.32  1     0.21   0.98   1.13   0.07   2.30
ff      150    1.32  10    1.25   0.59   0.24   0.43   1.63
fs      125    1.20  1     1.21   1.19   1.24   0.27   1.48
tt      27     1.20  1     2.24   1.03   0.37   0.70   2.94
tt      27     1.20  10    1.69   1.06   0.48   0.59   2.71
tt      27     1.20  100   0.85   1.16   0.76   0.48   1.76
ss      125    1.08  1     1.77   0.83   0.30   0.59   2.53
ss      125    1.08  10    1.50   1.00   0.46   0.53   2.41
ss      125    1.08  100   0.60   1.25   0.91   0.52   2.53
ss      -40    1.08  100   0.33   1.23   0.98   0.63   2.73
======  =====  ====  ====  =====  =====  =====  =====  =====

6.8 Corners and the kit cells
-----------------------------

``make corners`` runs the energy bench of section 6.1 on every cell and
on its nearest kit cell at 84 points: tt, ff, ss, sf and fs at 1.2 V, ss
at 1.08 V and ff at 1.32 V, each at -40, 27, 125 and 150 C and at 1, 10
and 100 MHz. Every cell also runs with the kit's mismatch sections and
seeds 1 to 10 at ff, 125 C, 1 MHz and at tt, 27 C, 10 MHz. The seed is
given by ``.options seed`` ahead of the models, because only then does a
draw repeat. ``char/corners.tcl`` runs the 752 decks on every core, one
folder a run under ``build/corners/``, and prints one line as each run
ends. A run whose deck, netlist and model header are unchanged keeps its
log. An egal point above the specification's 10 %NED or with an output
error fails the target unless the pending row brief:report:corners names
it, and the 150 C points are held to the same limit. ``make test`` runs
the six points of the nominal corners with the same script.

The kit cells are paired as below. A kit cell runs on the netlist that
``signoff extract`` writes for it (``char/kit_cell.tcl``), supplied from
the corner's VDD. Its true-rail inputs switch at the start of each
period with 0.1 ns edges through the same de Bruijn sequence as the egal
cell's, and its output carries 10 fF. The energy of a cycle is that drawn
from VDD over its period. The input sources are not counted, as in the
egal bench. A cycle that leaves the output unchanged can return a little
charge to VDD, so the kit's %NED can exceed 100.

==========  ==============
Cell        Kit cell
==========  ==============
egal_buf    sg13g2_buf_1
egal_and2   sg13g2_and2_1
egal_or2    sg13g2_or2_1
egal_xor2   sg13g2_xor2_1
egal_nand3  sg13g2_nand3_1
==========  ==============

``make test`` also holds the kit bench to a hand calculation on
sg13g2_inv_1 at tt, 27 C, 10 MHz and 1.2 V (``tclsh char/kit_cell.tcl
hand``). Over one rise and one fall of the output VDD supplies (10 fF +
C_own) V^2. C_own is 0.47 fF of extracted wiring on Y, 0.72 fF of drain
junctions at zero bias (cjorbot, cjorsti and cjorgat of the kit's models)
and 0.84 fF of gate-drain overlap (0.45 fF/um over 1.86 um of gate
width). The overlap is counted once, because the fall returns about half
of what the rise draws. This gives 2.02 fF and 17.31 fJ, and the bench
gave 17.91 fJ (four times Eav), a ratio of 1.035. The check fails outside
20 %, so a doubled or a halved energy cannot pass.

The full tables are in ``doc/results.rst``, which ``make report`` wrote
on 2026-12-21 from its corner run on revision 98f75a9 (14.7 min on 8
cores, 940 runs) and from the sign-off figures of the ``make test`` run
of the same revision. All 420 egal points meet the specification's
10 %NED with no output error, 150 C included. The greatest %NED of each
cell is given below, with the point that gave it.

==========  =====  ==========================  =====  ==========================
Cell        %NED   Point (-40 to 125 C)        %NED   Point (150 C)
==========  =====  ==========================  =====  ==========================
egal_buf    2.42   ff, 1.32 V, 27 C, 1 MHz     1.76   tt, 1.2 V, 150 C, 10 MHz
egal_and2   1.25   ss, 1.08 V, 125 C, 100 MHz  1.75   fs, 1.2 V, 150 C, 1 MHz
egal_or2    1.37   ff, 1.32 V, 125 C, 1 MHz    1.95   fs, 1.2 V, 150 C, 1 MHz
egal_xor2   0.76   ff, 1.32 V, -40 C, 1 MHz    0.61   ff, 1.32 V, 150 C, 100 MHz
egal_nand3  3.13   ff, 1.32 V, -40 C, 1 MHz    2.56   ss, 1.08 V, 150 C, 100 MHz
==========  =====  ==========================  =====  ==========================

Across egal_and2, egal_or2 and egal_xor2 the population sigma of Eav is
0.41 to 6.66 % of their mean over the 84 points. It is greatest at ff,
1.2 V, 150 C, 1 MHz (2.21 fJ), where the leakage through PC makes up most
of a cycle's energy. The same figure for sg13g2_and2_1, sg13g2_or2_1 and
sg13g2_xor2_1 is 17.2 to 20.0 %. The egal cells take 3.5 to 10.2 times
the area of their kit cells.

With mismatch no run gave an output error. The figures below are the
mean and the worst seed's %NED over ten seeds. Some are above the
specification's 10 % at ff, 125 C, 1 MHz, whose limits are nominal, so
they are reported and not judged (design review X1).

==========  ==========  ==========  ==========  ==========
Cell        ff mean     ff worst    tt mean     tt worst
==========  ==========  ==========  ==========  ==========
egal_buf    10.86       23.77       1.20        2.28
egal_and2   7.67        13.05       1.51        2.00
egal_or2    4.89        6.90        1.47        2.74
egal_xor2   10.18       13.39       1.80        2.99
egal_nand3  6.10        10.41       3.11        3.83
==========  ==========  ==========  ==========  ==========

6.9 egal_nand3 after extraction
-------------------------------

The extracted egal_nand3 gave the figures below in the corner run of
section 6.8 on 2026-12-21 (revision 98f75a9), with 10 fF on each output
and every input pair driven by the extracted egal_buf. Every point lies
under the specification's 10 %NED with no output error, the hot, fast
points and ss at -40 C included.

===================  ====  ========  =======  =======  ======
Corner               MHz   Eav (fJ)  %NED     %NSD     Errors
===================  ====  ========  =======  =======  ======
tt, 27 C, 1.2 V      1     13.48     2.94     0.84     0
tt, 27 C, 1.2 V      10    13.47     2.71     0.77     0
tt, 27 C, 1.2 V      100   16.21     1.76     0.51     0
ss, 125 C, 1.08 V    1     11.76     2.53     0.72     0
ss, 125 C, 1.08 V    10    11.32     2.41     0.69     0
ss, 125 C, 1.08 V    100   14.75     2.53     0.48     0
ss, -40 C, 1.08 V    100   14.61     2.73     0.55     0
ff, 125 C, 1.2 V     1     35.29     1.18     0.40     0
ff, 150 C, 1.32 V    1     72.71     2.30     0.70     0
===================  ====  ========  =======  =======  ======

The cycle energy depends on the final state only, within 0.004 fJ at
tt, 10 MHz. There state 100 stands highest (13.61 fJ) and state 011
lowest (13.25 fJ). The rail capacitances of ``make capacitance`` differ
by 0.238 fF in total between Y and Y_N, 0.170 fF of it to PC, because
the stubs of D_PC's PC contacts cross the upper line, which is Y over
D_PC, and those of D_GND's VSS contacts the lower line, which is Y over
D_GND. Each part lies within the 0.3 fF design target.

7 Montgomery processing element
===============================

``block/pe.v`` (module egal_pe) is a two-bit processing element of a
Montgomery multiplier, built from the central cells and egal_nand3.
Bit-slices j = 0 and
1 share b and q, and each forms

    s_j + 2 (c_h,j + c_f,j) = a_j b + q m_j + s_in,j + c_in,j

with a half adder of a_j b and s_in,j (sum hs_j, carry c_h,j) and a full
adder of hs_j, q m_j and c_in,j (sum s_j, carry c_f,j). Every data port is
a dual-rail pair, the true rail first and its complement with the suffix
_n. The ports are listed below.

===============================  =========  ==================================
Port                             Direction  Use
===============================  =========  ==================================
a0, a1, m0, m1                   input      operand bits of slices 0 and 1
b, q                             input      multiplier bit and quotient bit
s_in0, s_in1, c_in0, c_in1       input      partial sum and carry in
s0, s1                           output     sum bits
c_h0, c_h1, c_f0, c_f1           output     half-adder and full-adder carries
s0_q, s1_q, c_h0_q ... c_f1_q    output     the six results captured, static
PC0 to PC3                       input      power-clocks of the four phases
===============================  =========  ==================================

7.1 Stages
----------

Every cell takes its inputs from the phase just before its own. The
block's inputs therefore belong to phase 3 of the previous period and
drive the PC0 stage, and every result leaves on PC3, so one element can
drive the PC0 stage of the next. The stages of one slice are listed in
the table below, with p = a b, g = q m, t = g ^ c_in, k = g & c_in and
u = hs & t. A signal that skips a phase passes through an egal_buf.

=====  ======================================  ===============================
Stage  Cells of one slice                      Signals formed
=====  ======================================  ===============================
PC0    2 egal_and2, 2 egal_buf, 1 egal_nand3   p, g, k = q m c_in (the Y_N
                                               of the nand3); s_in and c_in
                                               carried
PC1    2 egal_xor2, 1 egal_and2, 1 egal_buf    hs = p ^ s_in, c_h = p & s_in,
                                               t; k carried
PC2    1 egal_xor2, 1 egal_and2, 2 egal_buf    s = hs ^ t, u; k and c_h
                                               carried
PC3    1 egal_or2, 2 egal_buf                  c_f = u | k; s and c_h carried
=====  ======================================  ===============================

The full-adder carry is the majority of hs, g and c_in. It equals u | k,
because t = 1 means that exactly one of g and c_in is 1, so u and k are
never 1 together. The WCS-QuAL paper (section 6.5.1) builds its full
adder in three phases, and the two products take one more phase here.
Test pe-4.1 in ``tests/block.test`` forms every function that one, two
and three stages of two-input cells (either rail, and, or, xor or a
buffer) can make from the six inputs of a slice. It finds s in three
stages but not c_f, so with the central cells alone the carry needs the
fourth stage. egal_nand3 forms k from the three inputs in the first
stage, where it needed two stages of egal_and2 before, and the carry
still takes four stages, because u needs hs and t.

The cells of the whole block are counted below.

================  =====  =========================================
Cell              Count  Use
================  =====  =========================================
egal_and2         8      products, carries c_h and u
egal_nand3        2      k, on its Y_N
egal_xor2         6      hs, t and s
egal_or2          2      c_f
egal_buf          14     signals that skip a phase
sg13g2_inv_1      12     capture, one on each output rail
sg13g2_nand2_1    12     capture, set-reset latches
================  =====  =========================================

7.2 Capture
-----------

Each of the six dual-rail results is captured into the static domain by
kit cells. An sg13g2_inv_1 on Y gives an active-low set and one on Y_N an
active-low reset for a set-reset latch of two cross-coupled
sg13g2_nand2_1. Y high in the PC3 evaluate sets the latch, Y_N high
resets it, and with both rails low (every other part of the period) the
latch holds. The captured output therefore changes once a period, just
after PC3 rises, and is steady for the rest of it. Each rail drives one
inverter input, so Y and Y_N of the last stage drive equal kit pins. The
routed wires of the two rails are not equal (section 7.7), and they set
the gates' balance far more than the pins do.

Note that the rails fall only to about the pMOS threshold in recovery and
are discharged in the next idle (section 1), so the inverters see an
intermediate level for part of each period. The capture row's current
at transistor level is that of the block energy bench (section 7.10),
and the block's egal gates have also been simulated each on its own
with its routed loads (section 7.9).

7.3 Reference model and testbench
---------------------------------

``block/pe_model.tcl`` computes the six results from the ten inputs and
writes the testbench's vector file, for example ``tclsh
block/pe_model.tcl build/block/pe_vectors.txt``. The file holds all 1024
input values once, shuffled by Park and Miller's generator from seed 1.
Each line gives the ten input bits (a0 a1 b q m0 m1 s_in0 s_in1 c_in0
c_in1) and, after a space, the six expected bits (s0 c_h0 c_f0 s1 c_h1
c_f1).

``block/pe_tb.v`` runs the block in Icarus with the cell models of
``cells/`` and the kit's Verilog models of the capture cells, read from
``$PDK_ROOT``. The period is 40 ns, PC is a plain level, and each phase
lags the one before by 10 ns. One vector is applied a period, legal from
1 ns into the idle of PC0 and null from 1 ns into its hold, so four
vectors are in flight at once. Each vector is checked twice: the twelve
output rails in the middle of PC3's hold, and the six captured outputs in
PC3's idle after the rails have returned to null. The testbench prints
one CHECK line a check and a closing line with the verdict and the
counts. A missing or empty vector file, a garbled line or a missing
``+vectors`` argument gives FAIL.

``make test`` runs ``tests/block.test`` in its unit stage. The results
below were printed by that stage on 2026-12-20, on the revision that
added the block. Both faults are patches that the test applies to a copy
of ``block/pe.v``.

======  ===================================  ====================================
Test    Netlist                              Result
======  ===================================  ====================================
pe-3.1  block/pe.v                           PASS, 1024 vectors, 2048 checks,
                                             0 mismatches
pe-3.2  B_N of the and2 forming q m1 on      FAIL, 1024 mismatches (512 rail and
        m1_n (and2_complement_rail.patch)    512 capture checks), x on outputs
pe-3.3  or2 for the sum xor2 of slice 1      FAIL, 512 mismatches, the vectors
        (sum_xor2_as_or2.patch)              with hs1 = t1 = 1
======  ===================================  ====================================

7.4 Layout
----------

``make block`` places and routes the element with OpenROAD and writes its
GDS with KLayout (``block/stream.py``) into ``build/block/``. The flow
reads the kit's technology and cell LEF, the committed egal LEF and
``block/pe.v``, and runs without timing. It does not read the Liberty
files of section 8 yet. ``block/flow.tcl`` sources the sizes, the
placement and the strap positions from ``block/settings.tcl`` and then
runs the steps below in order.

===================  ==========================================================
Script               Step
===================  ==========================================================
floorplan.tcl        rows, tracks, fixed placement and fill cells
supplies.tcl         VDD and VSS rails and straps (pdngen)
power_clock.tcl      PC stripes, stacks, landings, straps and pins
                     (procedures in ``pc_wiring.tcl``)
routing.tcl          signal pins, global and detailed routing
checks.tcl           DEF and database, figures and the flow's own checks
                     (procedures in ``route.tcl``)
===================  ==========================================================

The core holds nine rows of 136 CoreSite sites, alternately N and FS.
PC0 takes three rows, because its stage holds the 51-site egal_nand3
beside the products and the carried inputs, and each other phase a pair
of rows. A column of fill cells 3.84 um wide
at the left of every row carries the supply straps. Right of it each
bit-slice has a column of 64 sites (30.72 um), slice 0 on the left, in
which every cell stands above the cells that drive it, so that most
nets run up across the rows on Metal4. In the PC0 and PC1 rows the
column is split in two halves of 32 sites, with the cells that form or
carry p, s_in, hs and c_h on the left and those of g, c_in, t and k on
the right. egal_nand3 stands mirrored in the bottom row, below the cells
that it drives. The placement of slice 0 is listed below, with each
cell's offset in sites from the left of its column. Slice 1 is the same
64 sites further right, and kit fill cells close the gaps.

===  ======  =====  ===========================================================
Row  Orient  Phase  Cells (offset in sites)
===  ======  =====  ===========================================================
0    N       PC0    x_k0_e (13, mirrored)
1    FS      PC0    x_p0 (0), x_g0 (32)
2    N       PC0    x_s_in0_d (0), x_c_in0_d (32)
3    FS      PC1    x_hs0 (2), x_t0 (34)
4    N       PC1    x_c_h0_e (0), x_k0 (42)
5    FS      PC2    x_c_h0_d (0), x_s0_e (18), x_k0_d (46)
6    N       PC2    x_u0 (16)
7    FS      PC3    x_c_h0 (0), x_s0 (17), x_c_f0 (32)
8    N       \-     capture of c_h0 (0), s0 (17) and c_f0 (40), each an
                    sg13g2_inv_1 on Y, a mirrored sg13g2_inv_1 on Y_N beside
                    it and two sg13g2_nand2_1
===  ======  =====  ===========================================================

The two inverters of a pair are mirror images and abut, so Y and Y_N
reach pins at equal distances from their shared edge. Row 8 holds only
kit cells and has no PC stripe.

``block/pc_wiring.tcl`` draws the four PC nets as special wires through
odb, because pdngen does not reach the PC bars of core cells. Each row's
PC net runs on a Metal5 stripe 0.22 um wide along the row's PC line
(1.68 um above the bottom of an N row, 2.10 um in an FS row), from its
phase's strap across the whole core. Every Metal2 pad of the PC pin of
every egal cell is reached from the stripe by a stack of Via2, Via3 and
Via4 at the pad's centre, each pad taken from the LEF and placed with
the instance's orientation. The stack has a Metal3 landing of 0.72 by
0.21 um along the PC line and a Metal4 landing of 0.21 by 0.72 um across
it (0.151 um2 against the minimum area of 0.144 um2). Metal3 landings
less than 0.42 um apart, as at the abutting ends of two egal cells, are
drawn as one. Each landing carries a routing obstruction on its own
layer that covers the next track on both sides and one 0.42 um pitch
past each end, so no signal runs on a track beside a landing.

The straps are TopMetal1, 1.64 um wide, two in each side margin at the
layer's 1.64 um space, and a TopVia1 joins each stripe to the strap of
its phase. PC0 and PC1 stand in the left margin and end at the bottom
edge of the die as their block pins, PC2 and PC3 stand in the right
margin and end at the top edge. Each margin holds the strap of the
phase whose rows lie farther from its pin edge on the outside, so no
stripe passes under a strap of another phase. The stripe of each row
therefore runs out only to the margin of its own strap.

pdngen draws the Metal1 rails and one VDD and one VSS strap on Metal4
(0.80 um wide) in the fill column, so no supply via stack lands next to
an output line of an egal cell. Signals are routed on Metal2 to Metal4
only. The tracks of the horizontal layers are set at 0.42 um pitch from
the die origin, and the core starts 3.78 um above it, so every PC line
lies on a Metal3 track. The signal pins are vertical Metal4 pins at the
top and bottom edges over the two slice columns.

The flow fails on any violation at the end of detailed routing, on an
unrouted net, when the lengths and vias that it decodes from the
database disagree with the router's own per-net lengths (by more than
5 %) or with the vias written to the DEF, when a signal wire runs on a
layer outside Metal2 to Metal4 (Metal1 only at the pins), and when a PC
shape lies on a signal layer other than as a landing of at most 2 um
(tests route-6.1 to route-7.9 in ``tests/route.test``). The figures
below come from ``make block`` in ``make test`` on 2026-12-21 on revision
98f75a9 (``build/block/route.txt`` and the flow's log).

==========================  ==============================================
Figure                      Value
==========================  ==============================================
Die                         75.84 by 41.58 um (3153.4 um2)
Core                        65.28 by 34.02 um
Cells (without fill)        1603.9 um2, 72.2 %
PC stripes                  8 on Metal5
PC vias                     64 stacks of Via2 to Via4, 8 TopVia1
PC landings                 120
PC straps                   4 on TopMetal1, 1.64 um, in the side margins
Signal layers               Metal2 to Metal4
Signal nets                 108, all routed
Wirelength                  1140.66 um
Router's own wirelength     1189.06 um
Vias                        493
Violations                  0
==========================  ==============================================

No signal wire lies on Metal5, and the router reached the Metal3 pins of
egal_nand3 without a pin-access message.

signoff's routed check in the same run found all five egal cells used as
now drawn, 524 devices matched in LVS with the four PC nets (452 in the
32 egal cells, 72 in the 24 kit cells) and no violation of the kit's
KLayout DRC deck. That check leaves out density and antennas. The kit's
``run_drc.py`` with its density rules was not run on this layout. The
extraction of the routed block and the balance of its rails follow in
sections 7.5 to 7.9.

7.5 Extraction
--------------

The routed block is extracted by Magic with the kit's tech file, the same
extractor and rules that ``signoff extract`` uses for the cells, so the
cells and the wiring between them are extracted alike. Magic reads the
block's GDS, in which the four PC nets are drawn as they are. OpenRCX,
the flow's own extractor, skips special nets, and every PC net of the
block is one (section 7.4).

``block/extract.tcl`` places a label with the DEF name of every routed
net on a point of its own wire in the top cell, extracts the block
hierarchically (devices, and capacitance to substrate and between nets,
no resistance, no coupling threshold) and writes the flat netlist
``build/block/pe.spice``. Nets inside a cell keep the instance's name
(``x_p1/a_2158_148#``), and the fill cells' floating metal keeps the
fill instance's. The run fails when a labelled net names no node. On the
present layout (``make build/block/pe.spice`` in ``make test`` on
2026-12-21, revision 98f75a9) it labelled 108 nets and wrote 524 devices
and 4378 capacitors.

7.6 Second extraction
---------------------

The block's capacitance was extracted a second time, by OpenRCX with the
platform's ``IHP_rcx_patterns.rules``, and compared on three pairs.
``block/rcx.tcl`` redraws the PC straps, stripes, landings and via stacks
as ordinary wires of the PC nets in memory (the database on disk is not
changed), checks the redrawn shapes against the special wires box by box,
runs OpenRCX and writes ``build/block/pe.spef``. Without the redraw
OpenRCX leaves out the PC nets.

``char/crosscheck.tcl`` takes the three output pairs whose rails differ
most in Magic's extraction, relative to their mean, and compares each
rail's routing part (its total in ``pe.spice`` less the own wiring of
every cell pin on the net) with the net's total in the SPEF. A rail
passes within 0.80 to 1.25 of Magic's value, so a factor of 2 either way
fails. The difference of a pair, as a share of its mean, must have
Magic's sign and lie within 50 % of Magic's share, which a rail swapped
with its partner misses by at least twice the allowance. The table below
was printed by the cross-check stage of ``make test`` on 2026-12-21 on
revision 98f75a9.

=========  ===========  =========  ===========  =====
Pair       Rail         Magic fF   OpenRCX fF   Ratio
=========  ===========  =========  ===========  =====
p1         p1           3.400      1.857        0.546
p1         p1_n         2.066      1.209        0.585
c_h1_d     c_h1_d       1.280      1.057        0.826
c_h1_d     c_h1_d_n     0.824      0.607        0.737
g0         g0           1.907      1.088        0.570
g0         g0_n         1.260      0.654        0.519
=========  ===========  =========  ===========  =====

The signs and shares agree (p1 +0.49 against +0.42, c_h1_d +0.43
against +0.54, g0 +0.41 against +0.50), so no rail is swapped, but five
of the six rails miss the band on the low side and the check is open.
Most of the gap is the coupling between neighbouring wires. Magic's
Metal3 sidewall coefficient, 37.679 aF/um over the spacing less
0.045 um, gives 0.228 fF/um at the 0.21 um minimum space, and the
OpenRCX rules give 0.118 fF/um. No field solver was run, so it is not
known which extractor is closer. If OpenRCX is, the couplings of
sections 7.7 to 7.9 are up to twice too large. The per-gate runs were
not repeated with OpenRCX's values.

``make test`` runs the cross-check and prints its miss without stopping,
because the check exits with status 3 for a measured disagreement. Any
other failure (a missing or garbled input, an OpenRCX run that leaves out
a net) stops it.

7.7 Pair report
---------------

``char/pairs.tcl`` reads ``pe.spice``, ``block/pe.v``, the cells' own
extractions from ``signoff extract`` (the capture inverter's too), the
typical Liberty files and the sensitivity table of section 7.8. For each
of the 42 dual-rail pairs of the block (the 32 egal output pairs, and the
10 block input pairs, which the element before drives on PC3) it sums the
capacitance of each rail by neighbour: VSS, VDD, each PC net, each
neighbouring rail, the pair's other rail, the driver's inner nodes, the
inner nodes of other cells by phase, the capture's static nets, fill
metal, and the pins that the rail drives. A pin counts with its device
part only (its Liberty capacitance less its own wiring in the cell's
extraction), because the block netlist already holds the wiring.

The pair's phase sees a neighbouring rail, or the inner node of another
egal cell, as the PC net of that net's phase, since the net follows that
PC whenever it is high. The report gives the difference of the true rail
less the complement for the grounded part (supplies, static nets, fill
and pins) and for each PC net by its lag behind the pair's own: own,
next (+T/4), opposite (+T/2) and previous (-T/4). It also splits each
lag into the coupling to the PC net itself (stripes, straps, landings,
vias and the cells' PC bars) and the coupling to the rails and inner
nodes of that phase, and gives as foreign the largest difference of a
pair's coupling to the PC nets of the other three phases themselves.
The limits of a pair are 0.25 fF on the grounded difference and 0.02 fF
on the coupling to each other phase's PC. The full report is
``build/block/pairs.txt``, and the bench loads of every gate are written
to ``build/block/loads.txt``.

``char/pairs.tcl`` also reads ``build/block/shapes.txt``, which the flow
writes from its database with every metal rectangle of the signal wires
and the PC nets. For each rail it counts the
PC stripes that a segment of the rail on another layer crosses, and the
PC landings that a segment on the same layer faces within Magic's
coupling halo, the ``sidehalo`` of the kit's extraction rules (8 um). A
PC shape on Metal5, or one longer than 2 um on Metal3 or Metal4, counts
as a stripe, and a shorter one as a landing.

A gate's predicted imbalance is the sum over its bench loads of
``(|a| + |b|)`` times the magnitude of the load's difference, with the
sensitivities of section 7.8, as a share of its Eav. The part of it from the receiving
pins uses the pins' device parts and their own wiring in the receiving
cell's extraction, split into ground and the receiver's PC. The design
target of a gate is an imbalance of at most 1 % of its Eav, of which the
pins take at most 0.25 %. The report flags a gate past either part but
does not fail on it.

The spread of the differences over the 32 output pairs is given below
as the median, the upper quartile and the largest magnitude, from
``make pairs`` in ``make test`` on 2026-12-21 on revision 98f75a9.
Differences are in fF, shares in % of Eav.

=====================  ======  ========  =======
Difference             Median  Quartile  Largest
=====================  ======  ========  =======
Ground                 0.151   0.231     0.769
Own PC (folded)        0.151   0.333     1.028
Next PC (folded)       0.029   0.068     0.432
Opposite PC (folded)   0.003   0.006     0.015
Previous PC (folded)   0.146   0.211     0.845
Foreign PC nets        0.017   0.029     0.083
Predicted %NED         1.50    2.34      5.90
Imbalance share        3.10    3.98      11.71
Part of the pins       0.85    1.58      2.08
=====================  ======  ========  =======

The coupling to the foreign PC nets themselves is at most 0.281 fF over
all 42 pairs (b, a block input), and no pair is above 0.5 fF. The ten
gates with the largest predicted imbalance are listed below from the
same run, with the PC stripes crossed and the landings passed by the
true and the complement rail.

=========  ==========  ==  =======  ========  ====  =====  =======  =========
Pair       Cell        PC  Ground   Foreign   %NED  Share  Crossed  Landings
=========  ==========  ==  =======  ========  ====  =====  =======  =========
s_in1_d    egal_buf    0   -0.433   0.057     1.16  11.71  3/3      4/6
t1         egal_xor2   1   -0.720   0.018     2.89  8.47   3/3      12/10
g0         egal_and2   0   -0.087   0.042     5.48  7.85   1/1      7/0
s_in0_d    egal_buf    0   -0.399   0.054     5.09  7.17   3/3      2/4
g1         egal_and2   0   -0.056   0.031     5.20  7.12   1/1      7/0
hs1        egal_xor2   1   -0.116   0.013     5.90  6.55   3/3      13/8
hs0        egal_xor2   1   -0.381   0.006     3.20  5.62   3/3      8/8
t0         egal_xor2   1   -0.769   0.015     3.75  4.59   3/3      12/10
k0_d       egal_buf    2   -0.147   0.012     2.32  3.98   3/1      7/0
u0         egal_and2   2   -0.080   0.019     2.71  3.81   1/1      3/3
=========  ==========  ==  =======  ========  ====  =====  =======  =========

Only x_c_f0 meets the design target (0.99 %), and the pins alone take
0.29 to 2.08 % on every gate that drives egal cells, because the two
input pins of a pair differ in the cells themselves (design review,
W1 and W7). Rails of different pairs side by side carry most of the
folded own and previous differences (p0 couples 0.330 fF to s_in0_d and
its partner 1.855 fF), and several pairs cross different numbers of
stripes or pass different numbers of landings with their two rails
(k0_e_n 7 against 5 crossings), because the two rails are still routed
apart.

7.8 Sensitivities
-----------------

The energy bench takes a separate load on Y and on Y_N and a capacitor
from each output to each of the four PC nets, all four PC sources
running and counted (``char/energy.tcl CELL -load_y 11 -pc_y "0 1 0 0"``,
loads in fF). ``char/sensitivity.tcl`` runs every cell at tt, 27 C,
1.2 V, 10 MHz with 10 fF on each output, and again with 1 fF more from Y
to ground and to each PC net. It fits the change of every cycle's energy
as c + a r_i + b r_(i-1), where r_i is 1 when Y rose in cycle i, so a is
the change of E(Y rose) - E(Y_N rose) in the period and b the part that
is carried into the next period. The table below was printed by the
``sensitivity`` stage of ``make test`` on 2026-12-21 on revision 98f75a9.

==========  ==========  =======  =======  =======  =======  =======  =======
Load 1 fF   Figure      buf      and2     or2      xor2     nand3    Hand
from Y
==========  ==========  =======  =======  =======  =======  =======  =======
ground      a fJ        0.1268   0.1357   0.1357   0.1342   0.1449   0.1154
ground      b fJ        0.0023   0.0019   0.0020   0.0019   0.0017
own PC      a fJ        -0.0425  -0.0444  -0.0438  -0.0443  -0.0453
own PC      b fJ        -0.0002  0.0002   0.0003   0.0002   0.0006
next PC     a fJ        -0.3671  -0.3672  -0.3669  -0.3663  -0.3716
next PC     b fJ        0.2798   0.2707   0.2704   0.2736   0.2635
opposite    a fJ        -0.2031  -0.1908  -0.1916  -0.1933  -0.1794
opposite    b fJ        0.5004   0.5072   0.5073   0.5065   0.5134
previous    a fJ        0.1268   0.1366   0.1367   0.1336   0.1515
previous    b fJ        0.2265   0.2430   0.2433   0.2390   0.2560
baseline    Eav fJ      2.3679   5.6717   5.7659   5.2987   13.4708
baseline    %NED        1.686    1.060    0.478    0.593    2.706
==========  ==========  =======  =======  =======  =======  =======  =======

A fF of coupling to another phase's PC therefore costs 2.7 to 5.5 times
a grounded fF, part of it in the next period, and one coefficient cannot
stand for the PC coupling. The pair report predicts a gate's %NED as
``100 (|A| + |B|) / Eav``, where A and B sum a and b over the differences of
its bench loads, because both parts move the spread of the cycle
energies whatever their signs.

The grounded case is checked against a hand calculation in every run.
PC does the work of v(pc) dv(y) on the added capacitor's own charge,
whose rest after recovery is lost in the next idle, so 1 fF costs the
integral of v(pc) dv(y) over the cycles where Y rose less that over the
cycles where it fell, taken from the baseline run. For egal_xor2 this is
0.1154 fJ (column Hand). The fitted a lies 16 to 18 % above it on every
cell, because the slower output also changes the currents of the other
devices, which the hand value leaves out. The check fails outside 35 %,
so a factor of 2 or a swapped sign is caught. The charge left after
recovery alone, (1/2) dC V_end^2 with V_end = 0.398 V, would give
0.079 fJ.

7.9 Gates at their routed loads
-------------------------------

Every egal gate of the block is run in the energy bench with its own
output loads from the pair report: each rail's capacitance to ground and
to each PC net beyond what the cell's own extraction already holds, the
coupling between its two rails, and all four PC sources. The receivers'
pins are on the ground part. ``char/block_gates.tcl`` runs the 32 gates
in parallel, one ngspice thread a run, writes the figures of every gate
to ``gates.txt`` in its run folder and prints the worst %NED and the sum
of output errors. It is signoff's ``egal_pe`` bench, which judges the
specification's rows ned_block_gates and errors_block_gates at 10 MHz at
tt and ss, with the typical extraction at both corners. A cycle may
return more energy than it draws here, because coupling to other PC
nets carries energy from one period into the next, so the bench accepts
a negative cycle energy as long as the mean stays positive.

Every input pair of a gate is driven by an egal_buf on the previous
phase, as in the cell bench (section 6.1), on the bench's own loads.
In ``signoff run`` in ``make test`` on 2026-12-21 on revision 98f75a9
every one of the 32 gates lies under the specification's 10 %NED with
no output error, the worst being x_g0 at 5.82 % at tt and 6.33 % at ss,
and the two egal_nand3 gates lie at 3.6 and 3.8 %. The table below lists
every gate with the pair report's prediction at tt (section 7.7). The
runs with every neighbouring rail and inner node of another cell counted
as ground (``tclsh char/pairs.tcl -neighbours ground``) were not
repeated on this layout.

=========  ==========  =====  ======  ======  ======  =========
Gate       Cell        Phase  Eav fJ  tt      ss      Predicted
=========  ==========  =====  ======  ======  ======  =========
x_p0       egal_and2   PC0    5.17    2.0     2.4     1.5
x_p1       egal_and2   PC0    5.16    1.8     2.3     0.6
x_g0       egal_and2   PC0    4.79    5.8     6.3     5.5
x_g1       egal_and2   PC0    4.77    5.6     6.1     5.2
x_s_in0_d  egal_buf    PC0    2.81    5.5     5.6     5.1
x_s_in1_d  egal_buf    PC0    2.77    1.0     1.0     1.2
x_c_in0_d  egal_buf    PC0    2.05    3.4     3.3     1.4
x_c_in1_d  egal_buf    PC0    2.01    4.4     4.2     2.3
x_k0_e     egal_nand3  PC0    12.97   3.6     3.4     1.4
x_k1_e     egal_nand3  PC0    12.98   3.8     3.6     1.7
x_hs0      egal_xor2   PC1    4.97    3.8     3.9     3.2
x_hs1      egal_xor2   PC1    5.03    6.3     5.9     5.9
x_c_h0_e   egal_and2   PC1    4.72    2.3     2.3     1.2
x_c_h1_e   egal_and2   PC1    4.65    2.4     2.4     1.3
x_t0       egal_xor2   PC1    5.95    3.4     3.8     3.8
x_t1       egal_xor2   PC1    5.93    3.1     2.3     2.9
x_k0       egal_buf    PC1    1.60    4.2     4.1     1.4
x_k1       egal_buf    PC1    1.60    3.8     3.7     1.1
x_s0_e     egal_xor2   PC2    4.35    1.4     1.3     0.6
x_s1_e     egal_xor2   PC2    4.45    1.7     1.6     1.4
x_u0       egal_and2   PC2    4.91    3.3     3.3     2.7
x_u1       egal_and2   PC2    5.07    2.1     2.1     1.2
x_k0_d     egal_buf    PC2    1.98    4.3     4.3     2.3
x_k1_d     egal_buf    PC2    1.98    4.1     4.1     2.1
x_c_h0_d   egal_buf    PC2    1.49    5.3     5.6     2.0
x_c_h1_d   egal_buf    PC2    1.49    3.7     4.0     1.5
x_c_f0     egal_or2    PC3    5.01    0.9     0.9     0.6
x_c_f1     egal_or2    PC3    5.02    0.9     0.8     0.5
x_s0       egal_buf    PC3    1.68    4.7     4.9     2.1
x_s1       egal_buf    PC3    1.68    4.2     4.5     1.7
x_c_h0     egal_buf    PC3    1.71    3.5     3.6     1.1
x_c_h1     egal_buf    PC3    1.70    2.6     2.5     1.5
=========  ==========  =====  ======  ======  ======  =========

The prediction lies within 3.3 points of the simulation at tt for every
gate, and below it for 30 of the 32.
The same cells with equal 10 fF loads stay under 3 %NED (section 6.1).

7.10 Block energy bench
-----------------------

The block energy bench, ``char/block_bench.tcl``, runs the whole routed
block as Magic extracts it from its GDS (section 7.5): 524 devices and
4378 capacitors, the PC nets and the kit capture row included. The
capture row's devices and their capacitors to VDD (72 lines) are moved
onto a port of their own, VDD_CAPTURE, and both ports are held at 1.2 V
by separate sources, so that the egal cells' VDD current and the
capture row's are measured apart on an unchanged circuit. Four
trapezoidal PC sources, a quarter period apart as in the energy bench,
drive PC0 to PC3, and the 20 input rails are shaped as phase 3's
outputs. The run is at tt, 27 C, 10 MHz and T/800, over the first 256
vectors of the model's list (seed 1) in eight chunks of 32 that run in
parallel, one ngspice thread each. Every chunk starts with a fill
period on the vector before its first one in the list and ends with the
vector after its last, so each measured period follows the same vector
as in one long run. A phase's energy is taken over its own period, from
the start of its idle to the next, for vector n, the egal cells' VDD
over PC0's period and the capture row's over PC3's, in which it takes
PC3's outputs. For every vector the bench samples both rails of the
six PC3 outputs in hold and the six capture latches after the rails have
fallen, against the model, and fails on any sample more than 10 % of
VPC from its rail. The input sources are ideal and their energy is not
counted. The block's output pins carry only their routed wiring and the
capture row.

The same function in kit cells is the kit version: ``block/pe_function.v``
holds it in single-rail Verilog, ``block/kit_synth.tcl`` maps it with
Yosys onto the kit's typical library (18 cells: six sg13g2_a21oi_1, four
sg13g2_and3_1 and two each of sg13g2_nand3_1, sg13g2_nor2_1, sg13g2_or2_1
and sg13g2_xnor2_1, 185.07 um2 by the Liberty's areas, against
1451.5 um2 for the block's 32 egal cells), and ``char/kit_bench.tcl``
simulates it on the cells' netlists from ``signoff extract`` with 2 fF to
ground on every net, from a 1.2 V supply, its inputs switching at the
start of each period with 0.1 ns edges, over the same vectors and chunks
at T/800. Its outputs are sampled at 0.95 T against the model.

The figures below come from ``make -j2 block-bench`` on 2026-12-21 on
revision 98f75a9, which ran both benches, the planted case and the
comparison below. Every
captured output and every PC3 rail equalled the model for all 256
vectors in both benches. r is the Pearson correlation of a supply's
energy in each period with the Hamming weight of what it evaluates in
that period: for a power-clock, the true rails high among its phase's
gate outputs; for the egal cells' VDD and for their total (the four
power-clocks and VDD), those of all four phases; for the capture row,
the six captured outputs. The kit version is given against the weight
of its inputs and of its outputs and against their Hamming distance from
the vector before. %NED and %NSD are not given for a supply whose mean
is not positive.

============================  ========  ========  ========  ======  ======  ======
Supply                        Eav (fJ)  Min (fJ)  Max (fJ)  %NED    %NSD    r
============================  ========  ========  ========  ======  ======  ======
PC0                           50.78     47.96     54.20     11.51   2.76    +0.02
PC1                           26.23     24.96     26.97     7.45    1.75    +0.08
PC2                           20.29     19.16     21.11     9.24    2.14    -0.26
PC3                           23.21     22.74     23.64     3.81    0.92    -0.24
egal cells' VDD               -0.04     \-        \-        \-      \-      +0.53
egal total                    120.48    115.97    124.07    6.53    1.28    +0.39
capture row's VDD             1039.79   993.26    1106.48   10.23   2.22    +0.14
kit version, VDD              69.33     -4.59     154.71    102.96  43.82   see below
============================  ========  ========  ========  ======  ======  ======

The kit version's energy correlates with the Hamming distance of its
inputs (+0.38) and of its outputs (+0.48) and hardly with their weights
(-0.04 and -0.07). Its sigma over the vectors is 30.4 fJ against 1.55 fJ
for the egal total, 19.7 times less spread for 1.74 times the mean
energy. The egal block's energy still follows its data: PC2 and PC3
correlate with the weight of what they evaluate by -0.26 and -0.24, the
egal total with that of all four phases by +0.39, and a power-clock line
is a supply of its own that a probe can reach. The per-gate runs of
section 7.9, each gate under 6.4 %NED, do not bound this correlation.
The capture row draws 1040 fJ a period from its VDD, 8.6 times the egal
cells' total, mostly as crossbar current while its inverters' inputs
follow the 25 ns ramps of the PC3 rails. It correlates with the captured
outputs' weight by +0.14.

The plot ``doc/block_bench.svg``, which ``make block-bench`` writes with
``char/plot_bench.tcl`` from these figures, shows the energy of every
period of PC3 against its weight, and the kit version's against the
weight of its outputs.

Each phase's Eav is compared with the sum of the Eav of its gates in the
per-gate bench at their routed loads (section 7.9, run again by ``make
block-bench`` at tt), within a tolerance of 30 %, and the egal total with
the sum over all 32 gates. The per-gate bench counts what a gate draws
from every power-clock and VDD, the block bench a phase's own source,
so a share of the coupling to other phases moves between the two. PC3's
gates also drive the capture row, whose inverters the per-gate bench
takes as linear loads, and PC3 is a listed miss of this comparison.

=====  =====  ==============  ===============  =====
Phase  Gates  Block Eav (fJ)  Gates' sum (fJ)  Ratio
=====  =====  ==============  ===============  =====
PC0    10     50.78           55.49            0.915
PC1    8      26.23           34.45            0.762
PC2    8      20.29           25.71            0.789
PC3    6      23.21           16.80            1.382
Total  32     120.48          132.45           0.910
=====  =====  ==============  ===============  =====

The planted case is the same bench on a copy of the extracted block to
which ``tests/faults/block_extra_load.patch`` adds 5 fF from the true
rail p0 (x_p0, egal_and2, PC0) to VSS. It raised PC0's correlation from
+0.0158 to +0.1118 and its Eav by 0.199 fJ. The other phases moved by at
most 0.009 in r. p0 rises in 68 of the 256 vectors (a0 and b high), and
in those periods PC0 drew 0.745 fJ more on average, against 0.679 fJ
from the sensitivity table of section 7.8 (5 fF times 0.1357 fJ/fF for
egal_and2 to ground), 9.7 % above it, while the other 188 periods moved
by 0.0012 fJ. ``make block-bench`` fails if the planted load does not
raise PC0's correlation.

Each chunk of the block bench ran 34 periods on one thread in 1278 to
1293 s in ``make -j2 block-bench``, beside the planted run, 38 s a
period, and the peak was 73.2 MB. A chunk of the kit version ran in 64
to 68 s with a peak of 31.4 MB. ``make -j2 block-bench`` took 24 minutes
on 8 cores. A chunk of the block bench whose deck, netlist and model
header are unchanged keeps its earlier log, so a second ``make
block-bench`` reruns no block simulation; the kit version runs again.
The bench is a report figure and not a CI gate: ``make test`` runs two
chunks of two vectors of each bench on the block extracted in CI, which
checks the code and the captured outputs, and
``tests/block_bench.test`` tests the figures code on committed logs of
such a run.

The time step was checked as for the cell bench (section 6.2) on two
chunks of two vectors: the same four periods at T/3200 (``tclsh
char/block_bench.tcl -vectors 4 -chunks 2 -steps 3200`` on 2026-12-21,
revision 98f75a9, 4.7 min) gave every power-clock's energy of a period
within 0.11 fJ (0.34 %) of T/800 in ``make test``, each one lower, and
PC0's and PC2's %NED over the four periods at 9.096 and 4.770 against
9.077 and 4.768. The kit version over 16 vectors gave an Eav of
62.40 fJ at T/3200 against 62.54 fJ at T/800 and a %NSD of 46.51
against 46.33 (2026-12-20, on the same kit cells). T/400 was not tried.

8 Timing and Liberty
====================

Every cell holds its result through hold, while its inputs fall to null
and the next phase reads it, so the Liberty files and the Verilog models
describe it as a gate latched on PC. An internal state follows the
function while PC is low and holds while PC is high, and Y = PC & state,
Y_N = PC & !state. In Liberty this is a latch group with ``enable :
"!PC"`` and the function as ``data_in``, and the outputs have the
functions ``PC&IQ`` and ``PC&IQN``. PC is the clock pin.

``make characterise`` runs ``char/liberty.tcl`` on the netlists that
``signoff extract signoff/egal.toml`` writes and builds
``build/lib/egal_tt_1p20V_27C.lib`` (tt, 1.2 V, 27 C) and
``build/lib/egal_ss_1p08V_125C.lib`` (ss, 1.08 V, 125 C), one ngspice run
folder per cell and corner in ``build/char/``. The units and thresholds
are the kit's: ns, pF, V, uA and pW, 50 % for delays and 20 to 80 % for
transitions. ``make views`` copies them to ``lib/`` and writes
``cells/CELL.v`` from the committed typical library with
``char/verilog.tcl``. Sign-off compares the committed and the rebuilt
Liberty within 1 % and the models exactly.

8.1 Pins and arcs
-----------------

The Liberty of every cell holds the pins and arcs below.

=========  =========================  ===========================================
Pin        Liberty                    Meaning in a four-phase block
=========  =========================  ===========================================
PC         clock, capacitance         the power-clock of the cell's phase
X          capacitance, setup_rising  true rail; must be legal by the setup time
           and hold_rising on PC      and may fall to null after the hold time
X_N        capacitance                complement rail, which moves with X
Y, Y_N     combinational arcs from    rise: the output follows PC up in evaluate;
           PC, positive unate         fall: it follows PC down in recover
Y, Y_N     internal power on PC       energy from PC and VDD over idle,
                                      evaluate and hold (rise) and over recover
                                      (fall), in pJ
=========  =========================  ===========================================

The arc tables are indexed by the PC transition (0.1 to 150 ns, which
covers the 1.5, 15 and 150 ns ramps of the 100, 10 and 1 MHz trapezoids)
and by the load on the output that rises (0.5 to 20 fF). The delay is
that of the slowest input state that raises the output. Every such state
is run at one point, a 5 ns PC transition and 5 fF, and the full tables
are run for the state with the slowest rise there and for the one with
the slowest fall, each entry the larger of the two. The energy is the
mean over the states, scaled at the other transitions by the ratio found
at 5 ns. The rise and fall picks differ on egal_or2, egal_xor2 and
egal_nand3, for example on egal_or2, whose slowest rise of Y is state 3
and slowest fall state 2. Against tables over every state at every point,
run on the central cells of 2026-12-20 with 0.30 um devices and not
repeated since, this changed no delay, slew, setup, hold, capacitance or
leakage and the power by 0.31 % at most, and the state picked at 5 ns
was the slowest rise at all 35 points of every output (one fall point of
egal_xor2 differs by 0.0007 ps). Every crossing of an arc deck is
searched from PC's own edge, because the inputs' 0.1 ns edges couple
the rising output of egal_nand3 past 20 % of VPC on the lightest loads
before PC rises. The other output
carries the smallest load of the index, as a table of one output's load
assumes. Its load hardly matters: at a 50 ns PC transition with 5 fF on
Y, egal_and2 lagged PC by 189.1 ps with 0.5 fF or with 5 fF on Y_N, in
runs of its arc deck at a 0.01 ns step on 2026-12-21.

In recover the output that was high follows PC down only to about the
pMOS threshold, 0.28 to 0.47 V at tt and ss, and floats there until the
inputs of the next idle discharge it. Its 20 % point is never reached,
so the fall transition is given as twice the time from 80 % to 50 %.
Neither the Liberty nor the Verilog can describe an output that floats.
In the runs behind cell_fall and fall_transition the inputs go null, with
0.1 ns edges, 2 ns after PC reaches VPC (or 0.2 of the ramp, if longer),
and PC starts to fall 2 ns after that. The fall delay depends on how long
the inputs have been null, and in a block, where the inputs follow the
previous power-clock down and stop near the pMOS threshold, it differs
from the table in either direction.

The rise energy is counted from the start of idle, because the input
rails couple to VDD, which lends charge when they fall in hold and takes
it back when they rise in the next idle. It includes the charge of the
output's load, which PC mostly recovers in the fall, so a power tool's
own switching term for the load counts it a second time.

The leakage is given for every legal input state with PC held at VPC, as
the power drawn from all sources at the operating point. The pin
capacitance of an input rail is the charge it draws as it rises with PC
low and its partner low, and that of PC the charge PC draws as it rises
with legal inputs and no output load, each over the swing.

8.2 Inputs
----------

An input pair must be legal when PC starts to rise and must stay legal
until PC reaches VPC. In the Liberty both limits sit half a full ramp from
PC's 50 % point, 0.83 times the 20 to 80 % transition: the setup before
it and the hold after it. After that the pair may fall to null at any
time, as the protocol has it, and the latch keeps the result. A pair must
never change to its other legal value while PC is high, because both
networks then conduct and the cell is disturbed (section 8.5).

``char/liberty.tcl`` runs every cell at each limit, for every state in
which the true rail rises, at PC transitions of 1.5, 15 and 150 ns, and
fails if an output is off its rail in mid-hold. Runs with the inputs
arriving later or leaving earlier than these limits also gave the right
outputs, but only because the latch resolved a head start of a few
millivolts. Device mismatch, which no run here includes, would undo that,
so those runs are not taken as margin.

8.3 Verilog models
------------------

``char/verilog.tcl`` writes each model from the committed typical
library. The model keeps the behaviour of section 2 and adds a specify
block with the PC-to-Y and PC-to-Y_N delays at a PC transition of 1.5 ns
and a load of 10 fF, and a ``$setuphold`` on each true rail with the
values at 1.5 ns. Icarus applies the delays only with ``-gspecify`` and
does not run the timing checks.

8.4 Delays
----------

The table below gives the PC-to-output rise delay at 10 fF, the slowest
of Y and Y_N, at the PC transitions of the 100, 10 and 1 MHz trapezoids,
and the fall delay at 15 ns, from the committed libraries, which ``make
characterise`` in ``make test`` rebuilt equal on 2026-12-21 on revision
98f75a9 (ns). The output lags PC by less than a nanosecond at tt, so in a
four-phase block the output's ramp is PC's own. egal_buf's rise delay is
the lag of every input rail of the energy bench (section 6.1).

==========  ======  ========  ========  ========  ========
Cell        Corner  1.5 ns    15 ns     150 ns    Fall
==========  ======  ========  ========  ========  ========
egal_buf    tt      0.170     0.175     0.172     0.213
egal_and2   tt      0.234     0.259     0.252     0.260
egal_or2    tt      0.234     0.259     0.252     0.259
egal_xor2   tt      0.225     0.246     0.239     0.250
egal_nand3  tt      0.307     0.392     0.386     0.305
egal_buf    ss      0.302     0.397     0.380     0.408
egal_and2   ss      0.384     0.568     0.547     0.494
egal_or2    ss      0.384     0.568     0.547     0.492
egal_xor2   ss      0.372     0.540     0.519     0.474
egal_nand3  ss      0.474     0.816     0.833     0.573
==========  ======  ========  ========  ========  ========

At tt the PC pin carries 8.0 fF (egal_buf) to 16.6 fF (egal_or2) in the
central cells and 34.7 fF in egal_nand3, the input rails 2.1 to 7.4 fF
in the central cells and 5.5 to 14.0 fF in egal_nand3, and the central
cells leak 116 to 224 pW with PC high. egal_nand3 leaks 494 to 508 pW
at tt and 1800 to 1892 pW at ss, because its 28 network devices are
0.94 um wide and four of them are always off.

The arc decks step at most PC's ramp over 400 and at least 2 ps. At the
0.1 ns transition the ramp over 400 is 0.42 ps over an 11 ns run, about
half of a cell's characterisation time, and the 2 ps floor moved no
table entry of the five cells at tt or ss by more than 0.09 % or 0.1 ps
against a run without it (2026-12-21). It cut the characterisation of
the five cells from 1904 to 1184 s summed over the targets.

8.5 Sign-off and own checks
---------------------------

signoff's logic check drives each cell through ``signoff/vectors.toml``,
which ``char/vectors.tcl`` writes: for every ordered pair of input
states, as in the energy bench, the inputs go legal with PC low, PC
rises, the inputs fall to null while PC is high, and PC falls. The
outputs are judged after every step but the last. After PC falls with
null inputs, the output that was high floats near the pMOS threshold,
which neither the Liberty nor the Verilog can describe, so that step is
marked as not judged. That part of the period is covered by the energy
bench's output check, which requires both outputs within 10 % of 0 V at
the end of the next idle (section 6.1). Each cell gives the check its
legal inputs, every pair complementary, for example
"(A ^ A_N) & (B ^ B_N) & (C ^ C_N)" for egal_nand3, whose vectors run
260 steps over its 64 ordered pairs. The liberty check passes for all
five cells at tt and ss, and the arcs check simulates the PC-rise delays
and transitions and the pin capacitances.

In the ``make test`` run of 2026-12-21 on revision 98f75a9, 245 of 247
arcs items passed. The two others are rise delays at a 50 ns PC
transition and 10 fF at tt (egal_or2 and egal_nand3, PC to Y_N), where
the check reads the output's crossing from ngspice points up to 8.4 ns
apart on the 83 ns ramp and gives 231.1 and 352.7 ps. The same cases at
a 0.01 ns step give the tables' 248.6 and 382.5 ps, and
``tests/built/arcs.test`` holds the tables to such runs within 1 %, the
same case of egal_and2 PC to Y at 5 fF too. Both items stay open in
``signoff/pending`` with that reason.

signoff does not simulate setup, hold, the PC-fall arcs or the energy
with these vectors. ``char/protocol.tcl`` checks them on the committed
libraries, and ``make test`` runs it after characterisation together
with the tests in ``tests/built/``. In the same run it found:

* every cell gives the right outputs with each true rail legal only as PC
  starts to rise (the setup), and with the inputs null as PC reaches VPC
  (the hold), in every state at tt and ss;
* the PC-fall delay and transition of egal_and2 at 15 ns and 10 fF,
  re-simulated apart from the characteriser, agree with the tables within
  0.04 %;
* the energy per cycle of the Liberty (rise plus fall power of egal_and2
  at 15 ns and 10 fF) is 5.829 fJ against the energy bench's 5.672 fJ at
  10 MHz, 2.8 % apart, where the check allows 25 %;
* flipping B of egal_and2 from 1 to 0 five nanoseconds into hold turned
  the held Y from 1.2 V to 0 V and drew 111.67 fC from PC over evaluate
  and hold, against 32.56 fC without the flip.

The last run is the evidence for the rule of section 8.2 that a pair
must not change to its other legal value while PC is high. One delay and
one transition entry (egal_and2 PC to Y at 1.5 ns and 10 fF: 0.2314 and
1.4543 ns) and the capacitance of pin A (4.35 fF) were also measured
with hand-written ngspice decks (``tests/built/second.test``, whose
decks gave these figures on 2026-12-21) and agree with the tables within
0.1 %.
