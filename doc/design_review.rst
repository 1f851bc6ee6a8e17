=============
Design review
=============

1 Review of the plan
====================

The plan was reviewed before any design work against the user's
requirements alone. Each finding below is a failing case worked through
with the kit's models and tools, with the fix taken into the plan and the
test or run that covers it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An egal_and2 on phase 0 drives egal_xor2 on phase 1 with
       a = b = 1. In the and2's hold its inputs fall to null, and a model
       Y = PC & A & B gives a legal but wrong 0 while phase 1 evaluates.
     - high
     - Each cell is modelled as a latch on PC. The state follows the
       function while PC is low and holds while PC is high.
     - Icarus tests of a three-stage buffer chain on phases 0 to 2, and
       of the same chain with a purely combinational buffer, which must
       fail. The processing element's Icarus run (tests/block.test), and
       signoff's logic check with the four-phase vectors of
       ``signoff/vectors.toml``, which hold the inputs null while PC is
       high and judge the outputs there (datasheet, section 8).
   * - R2
     - Energy benches of ten cells at two corners and three frequencies,
       run twice and followed by the kit comparison, exceed 60 minutes on
       2 cores before the drawn checks start.
     - high
     - Each bench runs once per CI, inside sign-off's spec check, and the
       report reads its figures. The kit comparison and extra corners run
       outside CI. Budgets are kept in core-minutes.
     - Every CI log prints the time of each stage. The energy bench runs
       once per cell, corner and frequency inside ``signoff run``. The
       step comparison (datasheet, section 6.2) kept T/800, because
       T/400 moved %NED by 0.105 % at 1 MHz.
   * - R3
     - A four-deep stack at ss, 125 C, 1.08 V, 100 MHz flips statically
       from W = 0.35 um but leaves 0.12 to 0.20 V on the previously high
       output at the end of idle for W = 0.40 to 0.50 um.
     - high
     - Widths are set by two lower bounds: the static flip at every
       corner, and an end-of-idle residual of at most 5 % of VPC at ss,
       125 C, 100 MHz with 10 fF.
     - ``char/sizing.tcl``, whose ``-check`` run in ``make test`` holds
       the schematics' widths to its result (datasheet, section 6.4). The
       energy bench's output check holds the extracted cells to the
       end-of-idle bound at ss, 125 C, 100 MHz with its 10 % limit.
   * - R4
     - The kit comparison with input ramps of T/4 measures crowbar
       current (1.32 pJ a period for sg13g2_nand2_1 at 1 MHz against
       19.4 fJ with a sharp edge).
     - medium
     - Kit cells are driven once per period by 0.1 ns edges from the
       corner's own supply.
     - A hand check of one kit energy, not built yet.
   * - R5
     - A row-long Metal1 PC stripe shorts kit input pins that lie on the
       PC track (sg13g2_inv_1 A, sg13g2_nand2_1 A and B) in mixed rows.
     - medium
     - The cell keeps its own Metal1 bar and a block reaches it from a
       Metal3 stripe of its phase.
     - Rows 6 and 7 of the routed processing element place 12 kit
       capture cells each beside egal cells, under the PC3 stripe.
       signoff's routed check (DRC and LVS of the block) passed on
       2026-12-20 (datasheet, section 7.4).
   * - R6
     - The installed ngspice start-up asks for two OpenMP threads, so two
       make workers run four threads on 2 cores.
     - medium
     - ``set num_threads=1`` in the project's ``.spiceinit`` and in the
       sign-off configuration's ``[spice]`` init.
     - tcltest ``spiceinit.test`` runs a probe deck and checks the thread
       count that ngspice reports.
   * - R7
     - Moving 1 fF of Y's 10 fF load from ground to PC on a balanced xor2
       gives 7.7 %NED at 100 MHz, and the total capacitance hides it.
     - medium
     - The extracted capacitance of Y and Y_N is reported split by
       neighbour, with a design target of at most 0.3 fF difference in
       each part.
     - ``char/capacitance.tcl`` (``make capacitance``) and
       ``tests/capacitance.test`` on a fixture netlist with hand-summed
       values. The report is in the datasheet, section 6.5.
   * - R8
     - Removing one device from D_GND also leaves an output partly charged
       at the end of idle (0.45 V on Y_N of egal_xor2), while the values
       in hold stay correct.
     - medium
     - The fault is planted in egal_and2 and its entry names the NED row.
     - The ``[[fault]]`` entry missing_duplicate_device, caught by
       ned_egal_and2 at all six points (42.5 to 78.1 %NED), and
       ``tests/missing_device.test``, which finds every held value on its
       rail at 1 and 10 MHz. At 100 MHz the residual of 0.52 V makes the
       latch resolve the wrong way in two of the 16 cycles, so there the
       fault does not leave the logic intact (datasheet, section 6.6).

2 Second review of the plan
===========================

A second reading of the plan and the specification gave the cases below.
Each was checked against the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In a block netlist an egal_and2 has B on q but B_N on m_n by
       mistake. A model that derives Y_N from one state ignores B_N, so
       Icarus and block LVS both pass, while in silicon A = q = 1 and
       m = 0 turn on both halves of each network and short PC to ground.
     - high
     - The model's state is x unless every input pair is complementary
       while PC is low, so Y and Y_N become x in hold.
     - Icarus test of an egal_and2 with a miswired complement rail beside
       a correctly wired one (``tests/verilog.test``, verilog-3.1), and the
       block test pe-3.2 in ``tests/block.test``, which wires B_N of the
       and2 forming q m1 to m1_n in a copy of ``block/pe.v`` and fails on
       all 1024 vectors with x on the outputs.
   * - S2
     - ``make corners`` writes only energies, capacitances and areas, so a
       cell that resolves wrongly or keeps charge at the end of idle at
       -40 C passes as a normal row.
     - medium
     - ``make corners`` gives output_errors and %NED for every egal
       point and fails on a point above the limit that the pending list
       does not name (datasheet, section 6.8).
     - The corner run of ``make report`` on 2026-12-21 at revision
       a34b56d: 336 egal points, none above 2.53 %NED, no output error.

3 Change: outputs on Metal2
===========================

The plan kept cells to Metal1 and below. The first layouts showed that
one output contact of every Euler strip is enclosed by the Metal1 tracks
of the network's two internal nodes, so Y and Y_N were moved to Metal2
lines inside the cell. That first Metal2 layout was reviewed against the
requirements alone, with Magic extraction, the kit's DRC decks, an
OpenROAD trial of 48 cells and a four-phase ngspice bench written for the
review. The findings are below with the fixes now in the layout
(datasheet, section 4).

The residual differences quoted in the table were summed by neighbour
from the netlists that ``signoff extract signoff/egal.toml`` writes for
the current layout. The project's own capacitance report now does the
same (datasheet, section 6.5).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The two internal nodes of each network ran on tracks beside
       different rails (one under the PC bar, one over the VSS rail), and
       D_GND swapped them against D_PC. Every cycle with A = 0 cost
       1.88 to 1.97 fJ and every cycle with A = 1 cost 2.65 to 2.75 fJ on
       egal_xor2 at 1 MHz, giving 14 to 32 %NED on the two-input cells.
     - high
     - Each network is drawn symmetric about its PC or VSS contact, both
       internal nodes run on the lower track, and D_GND has the same
       geometry as D_PC. n1 and m1 now differ by 0.025 fF to PC and
       0.06 fF to VSS.
     - The energy bench on the extracted cells (datasheet, section 6.1).
   * - M2
     - Input buses at 0.34 um pitch left no legal Via1 for the router
       (0.21 by 0.29 um of Metal1). OpenROAD found no access point for
       pin A of 48 of 48 instances.
     - high
     - Buses at 0.39 um pitch (2.085, 2.475, 2.865, 3.255 um). The trial
       block then routed with no violation, on the earlier layout.
     - The routed processing element: every input pin of its 30 egal
       cells is reached, with 0 violations at the end of detailed
       routing (``make block``, datasheet section 7.4).
   * - M3
     - The A bus ran next to the PC bar, with 0.88 fF to PC against
       0.06 fF for A_N on egal_xor2. A falling in hold draws C VPC^2 from
       PC, which is counted, so the energy depended on A.
     - high
     - Each pair swaps tracks above the twist, and the rail that would
       run shorter beside the bar is stretched to equal length. A and A_N
       now differ by 0.03 fF to PC.
     - Layout test of equal bus lengths on the track next to the bar.
   * - M4
     - The Y line ran beside the PC bar and the Y_N line over the VSS
       rail, with different lengths (6.41 and 9.98 um on egal_or2). Y
       had 0.12 to 0.16 fF more to PC and Y_N up to 0.52 fF more to VSS.
     - medium
     - The lines twist between D_PC and D_GND, and the latch is split
       into mirror-image inverters at the two ends. Y now has 0.07 fF
       more to PC and 0.05 fF more to VSS, which act on the energy in
       opposite states.
     - The capacitance report and the energy bench (datasheet,
       sections 6.1 and 6.5).
   * - M5
     - A Via2/Via1 stack on the PC bar fits only at the cell ends, where
       no upper output line runs, and the LEF did not show where.
     - medium
     - A Via1 and a Metal2 pad at each end of every cell, given as
       shapes of the PC pin.
     - Layout test of the two pads; sign-off lef check.
   * - M6
     - The Metal2 output lines block vertical Metal2 routing over the
       lower half of every egal cell.
     - medium-low
     - None in the cell. The router crosses egal rows on Metal4; routing
       all 96 outputs of the trial block gave no violation.
     - The routed processing element, 0 violations, and signoff's
       routed DRC with no violation (datasheet, section 7.4).
   * - M7
     - The kit flow's Metal3 tracks are at 0.48 um pitch, so a PC stripe
       on y = 1.68 um lies between two tracks and blocks both.
     - low
     - ``block/flow.tcl`` sets Metal3 tracks at 0.42 um pitch from the
       die origin, and the core starts on a multiple of 0.42 um, so the
       PC line of every row (N and FS) lies on a track.
     - The routed processing element, whose eight PC stripes lie on
       tracks, 0 violations (datasheet, section 7.4).
   * - M8
     - In rows that share VSS, the lower lines of two facing cells are
       0.80 um apart, with 0.43 fF between them in Magic.
     - low
     - None. The coupling is between cells, as for any routed wire.
     - Open. In the routed processing element the lower lines face
       across VSS between rows 1 and 2, 3 and 4, and 5 and 6, but the
       block has not been extracted, so the coupling is not measured.

4 Follow-up review of the fixes
===============================

The layout with the fixes of section 3 was reviewed again in the same
way. The review's ngspice bench on the extracted cells (tt, 10 fF on each
output, energy from PC and VDD, every ordered pair of input states) gave
the %NED below, with the schematic in brackets.

==========  ============  ============  ============
Cell        1 MHz         10 MHz        100 MHz
==========  ============  ============  ============
egal_buf    2.24 (0.04)   1.61 (0.00)   0.71 (0.00)
egal_and2   5.19 (0.43)   3.95 (0.09)   2.83 (0.03)
egal_or2    5.15 (0.41)   3.97 (0.11)   2.52 (0.02)
egal_xor2   5.02 (0.02)   3.88 (0.02)   3.04 (0.01)
==========  ============  ============  ============

Findings M2, M3 and M5 were found fixed: 48 instances routed with no
violation and no missing access point, and a row of eight abutted cells
with a Via2 on each of the 16 PC pads and a Metal3 stripe passed the
kit's DRC. The two findings below were new.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Each internal-node track passes under the output contact between
       its two contacts. On egal_xor2 n1 passed under o and n2 under o_n,
       so every cycle with B = 1 cost 4.38 fJ and every cycle with B = 0
       4.16 fJ at 1 MHz (5.0 %NED). Averaging the internal nodes' Y and
       Y_N capacitances alone brought egal_xor2 to 0.51 %.
     - medium-low
     - egal_xor2 was reordered so that both tracks pass under an o
       contact. The o minus o_n coupling of its n1 and n2 now agree
       within 0.011 fF. In egal_and2 and
       egal_or2 the track of n1 passes under one o and one o_n contact,
       leaving 0.04 to 0.06 fF between its couplings to o and o_n. The
       table above was measured before this fix.
     - The capacitance report and the energy bench (datasheet,
       sections 6.1 and 6.5). After the fix the project's bench gave
       at most 0.99 %NED on egal_xor2 and 4.71 % on egal_or2, before
       the always-off devices of finding L1 were added.
   * - N2
     - The buses of different pairs sit next to each other only with
       opposite rails (A_N beside B on the left, A beside B_N on the
       right), 0.46 to 0.49 fF against 0.07 to 0.14 fF for equal rails.
       Two egal_buf driving A and B of egal_xor2 spent energy that follows
       A XNOR B, 3.89 %NED at 100 MHz against 0.71 % for one driver.
     - low
     - None yet. A second swap of the B pair at a quarter and three
       quarters of the width would even the neighbours, but it needs
       room between gate columns that the cells do not have.
     - The capacitance report gives 0.30 to 0.57 fF between the
       opposite-rail neighbours (datasheet, section 6.5), above the
       0.3 fF target. The block's energy is not measured yet.

5 Review of the routed block
============================

A second review read the plan's block against the cells' LEF, with short
OpenROAD trials of a three-row block with N and FS rows and a kit capture
row under its PC stripe. It found the two faults below. The pipeline, the
capture cells' pin access, the supply via stacks beside the output lines
and the 0.42 um Metal3 grid held in its trials.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With the die equal to the core and vertical block pins on Metal2,
       the pin placer put pins on the lower output line of an egal_and2
       in the bottom row (y = 0.40 to 0.60 um). Detailed routing did not
       finish in 500 s, and three iterations left five violations (Metal2
       shorts with Y_N, a Metal3 short and a Metal2 spacing).
     - low to medium
     - Vertical block pins on Metal4, at the top and bottom die edges
       only, with a margin between die and core.
     - The routed processing element, 0 violations, and signoff's routed
       DRC with no violation (datasheet, section 7.4).
   * - B2
     - A Via1 on the PC bar away from the end pads lands Metal2 at
       y = 1.58 um, 0.16 um from the upper output line, under the 0.21 um
       spacing rule. Finding the right pad by mirroring the left one
       misses the right pad of egal_and2 by 0.15 um, because the pads sit
       at 0.30 um and W - 0.45 um (W - 0.33 um on egal_buf).
     - low
     - ``block/pc_wiring.tcl`` puts a Via2 on every Metal2 shape of the
       PC pin, read from the LEF and placed with the instance's
       orientation.
     - Tests route-5.1 to route-5.5 in ``tests/route.test`` (a pad in
       every orientation), and the routed block's 60 Via2 in N and FS
       rows, with signoff's routed DRC clean (datasheet, section 7.4).

6 Review of the leakage balance
===============================

A third review, held when the central cells were reviewed, ran the
extracted cells at hot, fast corners and found the three faults below.
The fixes were made after the energy bench had landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The extracted egal_and2 and egal_or2 at ff, 125 C, 1.2 V, 1 MHz
       with 10 fF on each output gave 13.8 and 15.6 %NED, over the
       specification's 10 % inside the -40 to 125 C range (ff, 150 C:
       17.5 and 18.6 %). The cycle energy of egal_and2 followed B,
       because its two-level network has one off device across the full
       PC voltage per copy with B = 0 and two with B = 1. CI's corners
       showed at most 4.7 %.
     - high
     - Rule 4 of the balance (datasheet, section 2.1): one always-off
       sg13_lv_nmos with its gate on VSS in each copy (egal_and2: n1 to
       Y and m1 to Y_N; egal_or2: n1 to Y_N and m1 to Y), at 0.50 um.
       egal_or2's networks were also reordered so that n1 couples
       equally to both outputs.
     - ``char/balance.tcl`` in ``make test``, and the energy bench on
       the extracted cells at ff 125 C and 150 C, fs 125 C and CI's
       points (datasheet, section 6.7), where egal_and2 and egal_or2
       give 1.20 and 1.35 %NED at ff, 125 C, 1 MHz.
   * - L2
     - In the networks of the three- and four-input cells the off
       counts take three to five values a copy (nand3 and nor3: 1 to 3;
       aoi21 and oai21: 3 to 5; nand4: 1 to 4; aoi22: 4 to 8), and no
       single node pair differs in exactly the short states. A first
       search needed 12 devices for aoi22, at 15 % more energy, and the
       count depends on the order of the inputs.
     - medium
     - Rule 4 is met by the smallest set of always-off devices that
       equalises the counts. ``char/balance.tcl`` searches node pairs
       for it and proposes the set for any unbalanced schematic.
     - ``char/balance.tcl`` on every schematic in ``make test``. For
       egal_nand3 it proposes, for the network without its added
       devices, a balance leaf on C and two always-off devices a copy.
       The schematic holds the leaf, the first device and, from the
       other set that balances, n4 to n5 (datasheet, section 2.1). The
       search is
       also tested on the earlier egal_and2 and egal_or2, where it
       proposes exactly the devices that were added, and on a copy of
       egal_nand3 without its added devices (``tests/balance.test``).
   * - L3
     - Equal counts in the legal states do not cover hold, where the
       inputs fall to null and the leakage depends on which output is
       high. A schematic nand3 with equal counts still gave 6.7 %NED at
       ff, 125 C, 1 MHz and 8.3 % at 150 C.
     - high
     - The width of the always-off devices is trimmed with the energy
       bench, whose cycle includes the hold with falling inputs, at
       ff 125 C and 150 C, 1 MHz. For egal_and2 and egal_or2 0.50 um
       was best (datasheet, section 2.1).
     - The trim runs and the corner table (datasheet, sections 2.1 and
       6.7). For egal_nand3 the trim of its always-off devices from
       0.70 to 0.94 um at ff, 125 C and 150 C, 1 MHz, on the schematic,
       and the extracted cell at the same points (datasheet, sections 2.1
       and 6.9): at the chosen 0.84 um 1.91 and 3.62 %NED on the
       schematic, within the 2 and 4 % targets.
   * - L4
     - A schematic nand3 with two always-off devices that equalise the
       count of off devices bridging PC's and VSS's levels still gave
       7.3 %NED at ff, 125 C, 1 MHz. The C = 1 states bridge n1 to n3,
       two internal nodes, and lose one end on a terminal, whose device
       leaks far more.
     - high
     - Rule 4 is two counts, the bridging devices (4a) and their ends on
       c, Y or Y_N (4b). A balance leaf supplies a pattern that no node
       pair has. Three-deep networks are sized on their own schematics.
     - ``char/balance.tcl`` with both counts on every schematic in
       ``make test``, with the count-only nand3 of this finding as a
       case that must be reported unbalanced in 4b
       (``tests/cases/balance/nand3_counts.spice``). egal_nand3 meets
       4a = 4 and 4b = 3 in every state. Its sizing run gives 0.92 um,
       and it is drawn at 0.94 um (datasheet, section 6.4).
   * - L5
     - Read literally, the plan's leaf joined the idle output's group in
       the states selected by X, which counts n2 to the leaf as a bridge
       in state 111 of nand3 and gives 4a = 5 for the correct set.
     - low
     - The leaf joins the idle output's group where X differs from the
       function. The checker computes the groups in every state and was
       not affected.
     - ``tests/balance.test`` (the leaf cases, and the proposal for
       egal_nand3 without its added devices).

7 Review of the routed rails
============================

The review of the routed block and its timing views extracted the block
with OpenRCX and ran gates in the energy bench with their routed loads.
It found the two faults below. The measurement that they ask for has
landed. The balancing itself has not.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The routed processing element, extracted with its PC wires drawn
       as ordinary wires, had rails of one pair up to 3.38 fF apart
       (median 0.69 fF over the 30 egal output pairs). With those loads
       at tt, 10 MHz egal_and2 p1 gave 10.67 %NED, egal_or2 c_f1 14.4 %
       and egal_buf c_h0_d 17.9 %, against 1.4 to 1.6 % with equal
       loads. True rails ran on the Metal3 track beside the next phase's
       stripe, and the complement input pins were 0.17 to 0.60 fF
       heavier than the true ones.
     - high
     - The block is extracted with every net, and every gate is run with
       its own loads against the specification's 10 %NED (rows
       ned_block_gates and errors_block_gates). Equal pin capacitances,
       a keep-out beside the PC stripes, pairs routed alike and trim
       wires follow.
     - Measured, not fixed. Magic's extraction of the whole block and the
       pair report of every pair (datasheet, sections 7.5 and 7.7), the
       per-gate runs in signoff's egal_pe bench at tt and ss (section
       7.9): 24 of 30 gates above 10 %NED, worst x_c_h0_d at 110 %, no
       output errors. A second extraction by OpenRCX gives 0.60 to 0.69
       of Magic's routing capacitance on the three pairs checked
       (section 7.6), an open miss. Open in ``signoff/pending``.
   * - W2
     - With 1 fF from Y of egal_xor2 to another phase's PC, counting
       every PC source, the %NED was 9.5 to 12.4 % against 4.45 % for a
       grounded fF, part of it carried into the next period. A single
       coefficient passed a pair with 0.4 fF more coupling to PC_k+1 on
       Y and, in another case, trimmed the heavier rail.
     - high
     - A pair is judged by component: the grounded difference and the
       coupling to each PC net, with a neighbouring rail counted as its
       phase's PC, and each gate is run with all four PC sources.
     - The sensitivities of every cell measured with all four PC sources
       and checked against a hand calculation for the grounded case
       (datasheet, section 7.8), the pair report's components, and the
       per-gate runs (section 7.9).

8 Review of the block after Magic extraction
============================================

A fifth review read the plan for balancing the routed block with the
rest of the plan, measured coupling with Magic and the kit's rules on
small test layouts, and rebuilt and extracted the four cells. Its
findings are below. W3, W5 and W8 are fixed in the layout by the move
of the power-clocks to Metal5 and the bit-slice columns (datasheet,
section 7.4). The shielded pairs, the cells' balanced pins and the trim
wires that answer W4, W6, W7 and X2 are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W3
     - Magic's extraction of the routed block with every net put 24 of
       its 30 egal gates above 10 %NED at their routed loads at tt
       (x_c_h0_d 110.4 %, x_hs1 75.3 %). Rails ran along the next
       phase's Metal3 stripe where their partners did not (c_h1_e:
       7.98 against 0.35 fF to PC2), rails of different pairs ran side
       by side for tens of microns, and nets ran up to 40 um along the
       rows.
     - high
     - The PC stripes on Metal5 with via stacks to the pads, signals on
       Metal2 to Metal4 only, and each bit-slice in a column of its own
       with every cell above its drivers. Shields and trims follow.
     - Partly fixed. The pair report and the per-gate runs of the
       present layout on 2026-12-20 (datasheet, sections 7.7 and 7.9):
       the largest difference of coupling to a foreign PC net fell
       from 7.634 to 0.132 fF, 1 of 30 gates is above 10 %NED
       (x_s0, 10.30 % at tt and 10.73 % at ss), and the row stays open
       in ``signoff/pending``.
   * - W5
     - The Metal3 and Metal4 landings of a PC stack couple 0.06 to
       0.15 fF to a rail on the next track and nothing to its partner,
       and a Metal4 rail that crosses a Metal5 stripe picks up 0.038 fF.
     - high
     - A routing obstruction around every landing covers the next track
       on each side, and the pair report counts the stripes that each
       rail crosses and the landings that it passes within Magic's
       8 um halo.
     - The flow's landing and keep-out tests (route-6.1 to route-6.7),
       the pair report's counts (``tests/shapes.test`` and
       ``tests/pairs.test``) and the pair report of the present layout.
       Open in part: the two rails of several pairs still cross
       different numbers of stripes (c_in1_d 5 against 1), which the
       pairs routed as one net are to remove.
   * - W8
     - TopMetal1 is 1.64 um wide at 1.64 um space, so four straps do not
       fit in the 3.84 um fill column, and a strap over the core couples
       unequally to a pair under its edge.
     - medium
     - Two TopMetal1 straps in each side margin, the outer one for the
       phase whose rows lie farther from its pin edge, and the Metal5
       stripes run out to them. The die is 3.84 um wider (75.84 by
       37.80 um).
     - ``make block`` on 2026-12-20, signoff's routed check (DRC and LVS
       with the PC nets, no violation) and a run of the kit's
       ``run_drc.py`` on the block that finds only the minimum density
       rules (datasheet, section 7.4).
   * - W4
     - Two pairs on Metal4 with one free track between them couple
       0.065 fF/um between the facing rails in Magic, and four free
       tracks still 0.0225 fF/um.
     - high
     - A VSS shield on the third track of every pair, shared with the
       next pair.
     - Open. On the present layout rails of different pairs still couple
       by up to 2.83 fF (p1_n and s_in1_d).
   * - W6
     - A fat wire of twice the width cannot be split into two clean
       rails, and the pins of a pair are not shifted copies of each
       other.
     - high
     - A non-default rule that reserves the pitch plus a wire, a
       three-track grid and routing abstracts with shifted pins.
     - Open.
   * - W7
     - The input pins of a pair differ by 0.025 fF in their coupling to
       their own PC on egal_and2, past the 0.02 fF per-pair limit before
       any wire.
     - medium
     - The design target is an energy budget of 1 % of Eav a gate, at
       most a quarter of it from the pins, and the cells' input pairs
       are to match within 0.005 fF.
     - The pair report's imbalance share and pin part (datasheet,
       section 7.7). Open: the pins alone take 0.88 to 2.51 % of Eav.
   * - X2
     - A field solution of the kit's stack differs from Magic by up to
       2.8 times high on neighbouring wires and 8 times low from Metal5
       to Metal3.
     - medium
     - Pairs are balanced by symmetry first, so the balance holds
       whichever extractor is right, and trimmed last.
     - Open. The second extraction by OpenRCX still gives 0.57 to 0.75
       of Magic on three pairs (datasheet, section 7.6).

9 Review of the block energy bench
==================================

Review C2 of the plan found that the whole extracted block in ngspice
would not fit CI. The block energy bench has now run over 256 vectors
(datasheet, section 7.10), and its first figures open two findings of
their own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C2
     - One period of the block's 480 devices was estimated at 9 to 13 s
       at T/800 on one thread, 39 to 56 minutes for 256 vectors in one
       run, which the CI budget did not hold.
     - medium
     - Eight chunks of 32 vectors run in parallel, each after a fill
       period, in ``make block-bench``, a report and not a CI gate; CI
       runs two chunks of two vectors.
     - The first block bench run on 2026-12-20: 942 to 967 s a chunk of
       34 periods, 28 s a period, 69.1 MB at most; about 36 minutes for
       the whole of ``make block-bench`` on 8 cores.
   * - E1
     - The block's power-clocks follow the weight of what their phase
       evaluates: r = -0.68 on PC3, -0.51 on PC1, -0.41 on PC0, and
       -0.38 for the egal total, though every gate stays under
       10.3 %NED at its routed loads.
     - high
     - The shielded pairs and the cells' balanced pins, which are to
       remove the complement rails' extra load (27 of 40 pairs heavier
       on the complement rail in the pair report).
     - Open. The planted 5 fF on p0 moved PC0 from -0.41 to -0.26 in
       the same bench, so the bench sees a load of this size.
   * - E2
     - The capture row draws 1479 fJ a period from VDD, 15.6 times the
       egal cells' total, as crossbar current while its inverters'
       inputs follow the 25 ns PC3 ramps.
     - medium
     - Not decided: a capture whose static inputs switch fast, or the
       capture outside the protected block.
     - Open. Its correlation with the captured outputs' weight is +0.04.

10 Review of corners and mismatch
=================================

The review of the plan found fault X1 below at hot, fast corners. The
mismatch report that it asks for has landed, and the cells are not
changed for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The extracted central cells with the kit's mismatch sections and
       five fixed seeds at ff, 125 C, 1 MHz: egal_and2 2.0 to 18.9 %NED,
       egal_or2 5.5 to 10.9 %, egal_xor2 10.2 to 17.5 %, egal_buf 5.5 to
       14.6 %, against 0.3 to 1.6 % without mismatch. The random
       thresholds make the leakage through PC depend on the evaluated
       state.
     - medium
     - None in the cells, because the specification's limits are
       nominal. Mismatch is reported per cell with ten fixed seeds, and
       a sizing study for mismatch follows once the family is built.
     - The mismatch table of ``make report`` on 2026-12-21 at revision
       98f75a9 (datasheet, section 6.8): at ff, 125 C, 1 MHz the worst
       seed gives 6.90 to 23.77 %NED and the mean 4.89 to 10.86 %, at
       tt, 27 C, 10 MHz at most 3.83 %, with no output error in 100
       runs.
   * - X3
     - Driven by extracted egal_buf cells, whose rails lag their PC,
       outputs kept 14 to 41 % of VPC after idle at ss, 100 MHz.
     - high
     - 1.20 um latch pMOS, 0.54 and 0.94 um networks.
     - Sizing check (datasheet, section 6.4).

11 Review of the input access of the wider cells
================================================

The central cells' crossbar has four Metal1 tracks above the PC bar,
enough for two input pairs, and the cells of the added family need six
and eight rails. The new access (datasheet, section 3.2) was worked
through for egal_nand3 on its first layouts with the cases below, on the
kit's DRC and LVS, Magic's extraction and the energy bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - A gate column lands only on a Metal1 track, and between the PC
       bar and the VDD rail four Via1 pads fit at most. At the twist of
       egal_nand3 six rails pass, and the two gates of A and A_N next
       to it leave no free track for a third pair.
     - high
     - Four tracks for landings. A rail runs on a track only over the
       stretch of its gates and passes other stretches on Metal2, or on
       Metal3 over a whole copy. Crossing Metal2 buses use a Metal3
       jumper.
     - signoff's drc and lvs of egal_nand3, and ``tests/layout.test``
       (every gate lands on one track of its net, a gate with none or
       with two is refused, every pair runs equal Metal1 lengths on each
       track).
   * - I2
     - Crossings of the output lines. Magic couples facing edges on one
       layer out to 8 um, and a rail whose coupling to Y differs from
       its coupling to Y_N draws a different energy when it falls in
       hold. A first layout carried A over D_PC on a Metal2 bus at
       y = 2.025 um, which coupled 0.70 fF to Y and 0.02 fF to Y_N. The
       extracted cell gave 10.33 %NED at tt, 1 MHz and 9.89 % at ss,
       1 MHz, with the states 100, 101 and 110 about 1 fJ above the
       others. With A on Metal3 the pair C, crossed once at the twist,
       coupled 0.03 fF to Y and 0.18 fF to Y_N on one rail and the
       reverse on the other, and the states with C = 0 stood 0.2 fJ
       high (4.47 %NED at tt, 1 MHz).
     - high
     - Buses over a whole copy on Metal3. The pair on Metal2 over the
       twist crosses three times, so that each rail lies nearer the
       output lines for the same length beside Y and beside Y_N. A and
       B now couple at most 0.049 fF to an output, C 0.084 and 0.149 fF
       to Y and Y_N, and C_N 0.156 and 0.109 fF.
     - ``make capacitance`` and signoff's spec rows of egal_nand3. The
       extracted cell gives 2.94 %NED at tt, 1 MHz and 1.18 % at ff,
       125 C, 1 MHz (datasheet, section 6.9).
   * - I3
     - Router access of every rail in a block. A Metal1 pin under a
       Metal2 bus cannot be reached, and B's rail on s1 lies under
       nothing only in the last three slots before the twist.
     - medium
     - Each pin is the part of its rail that the router reaches: B and
       B_N on s2, C and C_N on s3, with no Metal2 above them, and A and
       A_N on Metal3. The pins of a pair are shifted copies.
     - signoff's lef check of egal_nand3, and the routed processing
       element, in which egal_nand3 drives a real part of the logic
       (datasheet, section 7).
   * - I4
     - Abutment with kit cells. The new Metal2 and Metal3 shapes reach
       towards the cell's sides.
     - low
     - Metal3 and Via2 keep the 0.12 um side clearance of Metal2, and
       the generator refuses a cell that breaks one.
     - signoff's abutment check, with kit cells in every flip.
   * - I5
     - The X and X_N pin capacitances within 0.05 fF of each other. In
       the extracted egal_nand3 they differ by 0.201 fF for A, 0.111 fF
       for B and 0.048 fF for C. The rail that crosses under its partner
       in poly at a Metal1 swap gets more to VDD through the NWell
       (0.139 fF for A and 0.141 fF for B). The central cells show the
       same (egal_and2: 0.105 fF for A and 0.330 fF for B, to VDD).
     - medium
     - None yet. The pin match of every cell is the work of the shielded
       pairs (plan, section 8.1, item 5), which sets 0.05 fF grounded and
       0.005 fF to each PC net for each pair.
     - Open. The capacitance report of every build (``make
       capacitance``) prints the differences.
   * - I6
     - Two always-off gates of egal_nand3 sit between internal nodes,
       with no output contact beside them for the poly contact to VSS
       that the central cells use.
     - low
     - Each always-off gate stands in a strip of its own, 0.84 um high,
       with its poly contact to VSS below it, under a neighbouring
       contact that no lower track passes.
     - signoff's drc and lvs of egal_nand3, and ``tests/layout.test``
       (wide-3 and wide-4).
