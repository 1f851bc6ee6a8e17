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
(sg13_lv_nmos, sources on VSS). Every device of the central cells has
W = 0.30 um and L = 0.13 um. The widths are to be checked by the sizing
bench, which is not written yet.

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

The central cells are listed below. Y_N is always the complement of Y, so
each cell also gives the inverted function.

============  =========  ========  =======  ===========
Cell          Y          Inputs    Devices  Width (um)
============  =========  ========  =======  ===========
egal_buf      A          A         8        7.20
egal_and2     A & B      A, B      16       13.44
egal_or2      A | B      A, B      16       13.44
egal_xor2     A ^ B      A, B      16       13.44
============  =========  ========  =======  ===========

Every logical input X is a pair of pins, X and X_N. The pins are listed
in this order in the SPICE subcircuit, the LEF and the Verilog module,
which has no supply pins.

=========  =========  ======================================================
Pin        Direction  Use
=========  =========  ======================================================
Y, Y_N     output     dual-rail result, Metal2
A, A_N     input      first operand, true rail first, Metal1
B, B_N     input      second operand (two-input cells), Metal1
PC         input      power-clock of the phase, Metal1 bar and two Metal2 pads
VDD        supply     n-well bias, 1.2 V DC, Metal1 rail
VSS        supply     ground and substrate, Metal1 rail
=========  =========  ======================================================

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
egal_and2     50.80        sg13g2_and2_1   9.07         5.60
egal_or2      50.80        sg13g2_or2_1    9.07         5.60
egal_xor2     50.80        sg13g2_xor2_1   14.52        3.50
============  ===========  ==============  ===========  =====

The kit cells are static single-rail gates with 4, 6, 6 and 10 devices.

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
are shapes of the PC pin, so a routed block reaches PC with a Via2 from
its Metal3 stripe.

==========================  ================  =================
Cells                       Left pad x (um)   Right pad x (um)
==========================  ================  =================
egal_buf                    0.30              6.87
egal_and2, or2, xor2        0.30              12.99
==========================  ================  =================

Elsewhere the bar cannot take a via, because the upper output line (top
edge 1.42 um) lies closer than 0.21 um to any Metal2 landing pad on the
bar.

4 Layout
========

Cells are generated by Magic 8.3 in batch with the kit's tech file:

::

   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/build.tcl CELL

``layout/template.tcl`` draws the row template, ``layout/devices.tcl``
places device strips and their wiring on a 0.51 um contact pitch, and
``layout/CELL.tcl`` lists one cell's networks and input buses. The run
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
Activ         0.74 to 1.04    nMOS row, contacts centred on 0.89
Metal1        1.22 to 1.38    inverter inputs to their line vias
Metal1        1.56 to 1.80    PC bar
Activ         2.06 to 2.36    latch pMOS, at the two ends
Metal1        2.085 to 3.255  input buses at 0.39 um pitch
Metal2        0.40 to 0.60    lower output line
Metal2        1.22 to 1.42    upper output line
============  ==============  ==============================================

Each network is drawn as three strips, symmetric about its PC or VSS
contact, for example for egal_xor2 (o is the output the network pulls
towards c, o_n the other):

::

   o_n  B  n1  B_N  o  |  n1  A  c  A_N  n2  |  o  B  n2  B_N  o_n

Both internal nodes run on the lower Metal1 track, and every contact has
its own via or stub, so each internal node of D_PC has an identical
partner in D_GND. An internal node's track passes under the output
contact between its two contacts and couples to it. The strips are
ordered so that this coupling does not depend on the data. In egal_xor2
both tracks pass under an o contact. In egal_and2 and egal_or2 only n1,
the node with a device to each output, matters, and its track is run one
slot further so that it passes under one o and one o_n contact.

With Metal1 alone, one output contact of each network would be enclosed
between the tracks of the internal nodes, so Y and Y_N run on Metal2
inside the cell, contrary to the plan's rule that cells use Metal1 and
below. The o contacts reach the upper line and the o_n contacts the lower
line through a Via1 at y = 0.91 um. Over D_PC the upper line is Y, and
over D_GND it is Y_N. At the twist one output rises in Metal2 while the
other crosses under it on a Metal1 bridge at the device row, so each
output runs half its length beside the PC bar and half beside the VSS
rail. Where D_PC ends and D_GND starts on the same net (egal_buf,
egal_or2) the bridge joins those two contacts. Otherwise (egal_and2,
egal_xor2) it ends on a via of its own in the twist.

The input buses are reached by the gate columns through poly contacts.
Each dual-rail pair swaps tracks above the twist, one rail stepping in
Metal1 and the other crossing under it in poly, so the true and the
complement rail run equal lengths on the track next to the PC bar. The
LEF gives the left halves of the buses and of the output lines as pins
and all other metal as obstruction. Vertical Metal2 routing cannot cross
the lower half of an egal cell.

5 Verification
==============

The sign-off of a build is ``signoff run signoff/egal.toml``. On the build
of this revision its drawn checks pass for all four cells.

==========  ==================================================
Check       Result
==========  ==================================================
drc         no violation of the kit's KLayout deck
abutment    clean beside each other and the kit cells, in every flip
lvs         16 devices (8 for egal_buf) and all ports match
pex         extracted netlist written for the other checks
lef         size, site, pins and obstructions true to the layout
original    differs from every kit cell
rebuilt     committed LEF equal to the rebuilt one
==========  ==================================================

The logic, liberty, arcs, spec and routed checks are open and stand in
``signoff/pending``. The logic check drives every input combination,
including both rails high, which the cells never see. It needs the legal
input pairs and a four-phase vector list, which come with the Liberty
files.

``make test`` also runs the tcltest suites: the generator's geometry, the
single-thread ngspice start-up, and the Icarus tests of the Verilog
models (truth tables, a three-stage buffer chain over phases 0 to 2, and
a miswired rail).
