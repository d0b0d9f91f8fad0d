Design review
=============

The plan of the library and of Tilqa was given, with the requirements only, to reviewers who had
no part in it. They worked concrete cases through it and reported the faults they could show.
A second reading of the plan added five cases, the first sign-off runs of the drawn cells
added three more, a review of the first landing at the skewed process corners added one,
the drawing of buf_2 added one, the kit comparison of the characterised cells added one, the
first run of Tilqa's own checks added two, a fresh build with an empty HOME and a run of
Tilqa on the kit's own cells added three, the reading of the release-2 plan added two, and the
first flip-flop's comparison with the kit added one.
Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. A row whose test belongs to a part not built yet names that
part, and the part stays on the pending list until it lands.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pin-access probe drops an mcon on a 0.29 by 0.23 um met1 landing (0.0667 um\ :sup:`2`).
       That breaks met1.6 (0.083 um\ :sup:`2`) at every crossing, so a clean pin scores zero and
       the planted flaw is caught for the wrong reason. A 0.29 um square pad also comes 0.125 um
       from the rail at tracks 1 and 10, under met1.2.
     - high
     - The access shape is an mcon with a 0.37 by 0.23 um met1 pad along the track
       (0.0851 um\ :sup:`2`).
     - ``tests/template.test`` (pad area at met1.6 and one step past it). The pins check and its
       hand count of inv_1's crossings come with Tilqa's own checks.
   * - 2
     - A planted off-grid shape of 0.0025 um cannot be drawn: Magic's ``gridlimit 5`` snaps it,
       so the OFFGRID rules stay clean and the fault is never caught, or a spacing rule catches
       it instead.
     - high
     - The fault's build step moves one vertex of the built GDS by 0.001 um with KLayout's
       Python module.
     - The off-grid fault, with Tilqa's own checks: its test confirms the moved vertex and that
       an OFFGRID rule fires. ``tests/draw.test`` shows a layout script cannot place a shape off
       the grid.
   * - 3
     - ``tap_1`` cannot keep the logic cells' edge profile, because its taps need the opposite
       implant in each band, and OpenROAD places a tap against a logic cell across a shared rail.
     - high
     - The template has a second edge profile for tap cells, and the checks pick the profile by
       cell class.
     - ``signoff`` abutment (tap_1 beside every cell in both flips and across shared rails), in
       CI. The wells and edges checks on tap_1 come with Tilqa's own checks.
   * - 4
     - A wells check that only asks the shapes at a side edge to cover the template's y range
       still passes an n-well pulled 0.005 um back, so its planted flaw is never caught.
     - medium
     - The wells check compares the exact x and y extents at each side edge with the class
       profile.
     - The overhang fault (0.185 um), with Tilqa's own checks.
   * - 5
     - A 0.36 um standard-cell nfet extracts as ``special_nfet_01v8`` and fails LVS against
       ``nfet_01v8``.
     - medium
     - The minimum device width is 0.42 um, and keepers are weakened by length.
     - ``signoff`` lvs on celem2k_1 in CI; tgff_1, tiff_1 and ddmr_1 with release 2.
   * - 6
     - One ngspice process per measurement loads the models some 700 times for the delay
       tables alone, and CI overruns 60 minutes on 2 cores.
     - high
     - One ngspice process per cell, corner and arc family, looping inside ``.control``.
       Budgets are kept in CPU-minutes.
     - ``doc/budget.md``, measured at every issue that adds work. ``char/char.tcl`` writes 24
       decks for the five release-1 logic cells at both corners, one for each cell, corner and
       input and one for leakage, and runs them in parallel.
   * - 7
     - The critical-charge study needs about 4,200 transients, some 7.6 CPU-hours, with no
       budget line.
     - high
     - One ngspice process per cell, node and corner, and a 20 CPU-minute budget. A larger cost
       changes the method, not the list of points.
     - ``doc/budget.md``, with the critical-charge study (release 3).
   * - 8
     - A linear charge bracket of 0 to 100 fC in 10 steps ends 0.098 fC wide, about 6 % of the
       C-element's expected Qcrit, so a correct search fails its own 2 % confirmation. A node that
       flips at the smallest charge returns a number.
     - medium
     - Bisection on log Q from 0.1 to 1000 fC in 12 steps, with Q = 0 and both bracket ends run
       first, and bounds reported instead of numbers.
     - Unit tests of the search, with the critical-charge study (release 3).
   * - 9
     - dly4_1 cannot reach the delay of ``sky130_fd_sc_hd__dlygate4sd3_1`` in 6 sites, so
       ddmr_1's budget was short too.
     - high
     - dly4_1 is budgeted at 8 sites with long inner stages, ddmr_1 at 32.
     - The dly4_1 bench and datasheet, with release 2.
   * - 10
     - With 15 row cells, every ordered pair in every flip is 900 junctions, over the 500 that an
       ordinary ``signoff run`` lays.
     - low
     - The Tilqa report states the junctions laid against the full count, and the cells are
       split over configurations that name each other when one run cannot cover them.
     - The Tilqa report, from release 2 on.
   * - 11
     - OpenROAD's ``tapcell -distance`` staggers taps between rows, so passing the template's
       pitch straight through can place taps twice as far apart in a row.
     - low
     - The block script converts the pitch by the command's documented meaning, and the routed
       block is judged by ``signoff``'s routed check with Magic's latch-up rules.
     - ``signoff`` routed on the release-1 block in CI, whose Magic and KLayout DRC found no
       violation. ``block/flow.tcl`` also measures the widest in-row spacing of the placed taps
       and stops when it passes the template's 29.9 um. It is exactly 29.9 um in every row, with
       ``tapcell -distance 14.95`` (``tests/block.test`` covers the measure).
   * - 12
     - A locked pending row was thought to be lost for good once dropped.
     - none
     - No change, because ``signoff lock`` accepts any project row that a locked row covers.
     - None needed.
   * - 13
     - Two tap cells meet diagonally across a shared rail in ``signoff``'s abutment array. With
       the tap patches reaching the rail centre line (psdm from 0 to 1.53 um, nsdm from 2.29 to
       4.08 um), the two psdm patches, and the logic cells' nsdm bands beside them, touch corner
       to corner, which breaks nsdm.1, nsdm.2, psdm.1 and psdm.2.
     - high
     - The tap profile keeps a 0.38 um nsdm strip along the VGND rail and a 0.38 um psdm strip
       along the VPWR rail, so the bands of every class run on unbroken along both rails. The
       tap's psdm patch now spans 0.38 to 1.53 um and its nsdm patch 2.29 to 3.70 um.
     - ``signoff`` abutment in CI, and ``tests/template.test`` for the profile's numbers.
   * - 14
     - Magic grows NPC 0.1 um around a poly contact. A contact 0.1 um inside a side edge meets
       its neighbour's copy with 0.2 um of NPC spacing, under npc.2 (0.27 um), although the poly
       itself keeps its own keep-out.
     - medium
     - The template has an NPC keep-out of 0.135 um, so a poly contact stays 0.235 um from a
       side edge.
     - ``signoff`` abutment in CI. The edges check on NPC comes with Tilqa's own checks.
   * - 15
     - In celem2k_1, a two-pfet stack of 1.0 um against a 0.42 by 0.6 um keeper nfet switches
       at tt 25 °C and ss 100 °C, but Y never falls at tt 0 °C, at -40 °C, at ss 25 °C or at
       the sf corner.
     - high
     - The pfet stack is widened to 1.5 um, the keeper nfet lengthened to 0.69 um and the keeper
       pfet kept at 0.15 um, because the nfet stack wins easily. The sizes were chosen from a
       one-off sizing sweep on the schematic netlist (tt, ss, ff, sf and fs at -40, 25 and
       100 °C), in which every arc switched, also with the keeper nfet 0.05 um shorter. That
       sweep's decks are not kept in the project. The cost is a slow falling output at ss -40 °C
       (1.6 ns on the extracted netlist) and a sixth site.
     - The ``celem2k_corners`` command bench (tt, ss, ff, sf and fs) and the ``celem2k_keeper``
       deck, both in CI, replace the one-off sweep. They showed that this sizing fails at sf,
       which row 21 mends.
   * - 16
     - ddmr_1 duplicates only the master latches. While the clock is low the single slave latch
       alone holds Q, so one upset in it changes Q until the next rising edge, which the
       C-element upstream cannot correct.
     - high
     - The slave latch is duplicated as well, and the two slave outputs meet in a C-element with
       keeper that drives Q. The C-element after the masters stays for input glitches, and the
       site budget is set again when ddmr_1 is drawn.
     - The upset run on each slave node in both clock phases, with ddmr_1 (release 2) and the
       critical-charge study (release 3). Pending row ``brief:cell:ddmr_1``.
   * - 17
     - The pins check calls a crossing free when its access pad adds no DRC error. A pad that
       lands inside a wide met1 strap of another net merges with it without any error, so a
       crossing that would short the pin is counted.
     - medium
     - A crossing is also rejected when its pad touches or overlaps met1 that is not on the
       pin's own net, and a test case with a foreign met1 strap over a pin is added.
     - The pins check and that case, with Tilqa's own checks. Pending row ``brief:check:pins``.
   * - 18
     - The critical-charge searches run over node, value, clock phase and time constant but not
       over the inputs. celem2k_1 stores only while A and B differ, so a search with A = B = 1
       finds the node immune, and the weakest storage node is reported as not upset.
     - high
     - Each search also names its input state. A C-element node is written, then its inputs are
       made to differ, both differing states are searched, and the lower charge is reported.
       The same holds for the C-element nodes in ddmr_1.
     - The critical-charge study (release 3). Pending row ``brief:qcrit:study``.
   * - 19
     - Setup and hold are one number per edge, with no slew. A data edge of 1 ns slew reaches a
       flop's input stage about 0.17 ns after its 50 % point, so a path reported with 0.1 ns of
       slack fails in silicon.
     - medium
     - Setup and hold are characterised as tables over data slew and clock slew, over the same
       range as the delay tables.
     - ``signoff`` arcs on tgff_1, tiff_1 and ddmr_1 (release 2). Pending row
       ``brief:liberty:release2``.
   * - 20
     - The committed Verilog with its ``specify`` delays is not compared with the rebuilt one,
       so a layout change can ship new Liberty beside Verilog that still carries the old delays.
     - medium
     - A ``[[rebuilt]]`` entry compares every committed ``verilog/CELL.v`` with
       ``build/verilog/CELL.v``.
     - ``signoff`` rebuilt in CI, with entries for ``liberty/*.lib`` and ``verilog/*.v``.
   * - 21
     - celem2k_1 never switches at sf, -40 °C and 1.6 V. In the kit's sf section the nfet is fast
       and the pfet slow. In a scratch DC run on the schematic netlist (not kept), the two-pfet
       stack of row 15 settled yb at 0.47 V against the 0.42 by 0.69 um keeper nfet, under the
       output inverter's 0.65 V switching point, so Y stays high. The review's runs on the
       schematic netlist gave a fall of 0.66 ns after the last input at 1.8 V, 26 ns at 1.7 V,
       and none at 1.65 or 1.6 V, and ``signoff`` logic at a scratch sf corner found 24 of 48
       steps wrong. CI ran only tt and ss, so it could not see the case.
     - high
     - The keeper nfet is lengthened to 1.15 um, which settled yb at 1.0 V in the same scratch
       run, and the cell grows to 7 sites. At sf, -40 °C and 1.6 V the fall takes 0.43 ns on
       the schematic netlist (``tests/corners.test``) and 0.56 ns on the extracted one
       (``celem2k_corners`` in ``signoff run``), against a limit of 1.0 ns. A scratch sweep of
       the keeper length (not kept) gave 1.4 ns at L 0.9 um, and with L 1.15 um the cell still
       switched at 1.45 V (4.1 ns), so the margin below the supply band is about 0.15 V. Y rise
       and fall are each held to 1.0 ns with 10 fF, because ddmr_1 puts this circuit in its
       clock-to-Q path. A keeper gated by the inputs would remove the fight altogether, but it
       is no longer a weak keeper and needs four more devices. The weaker keeper also lowers
       the charge that upsets yb while the inputs differ, which the critical-charge study
       measures in release 3.
     - The ``celem2k_corners`` command bench in CI (tt, ss, ff, sf and fs, at -40, 25 and
       100 °C, 1.6 and 1.95 V, with a logic walk through every state and input change), the
       ``celem2k_keeper`` deck at tt and ss with its hold rows over 30 mismatch samples, and
       the ``celem2k_old_keeper`` fault, which puts back the row 15 sizing and must fail the
       corner bench.
   * - 22
     - A first stage of 0.42 by 0.64 um in buf_2, as the kit's buffer has, needs a diffusion
       step between its gate and the first output finger, 0.075 um from the input gate (poly.4)
       and 0.25 um from the finger (poly.7). Four sites leave 0.31 um between those gates at
       licon.11's 0.055 um, and a drawn step broke poly.7 by 0.015 um. A fifth site would cost
       25 % of the cell's area.
     - low
     - The first stage is drawn at inv_1's widths (nfet 0.65 um, pfet 1.0 um), so both strips
       run without a step, and A's gate area grows from 0.159 to 0.2475 um\ :sup:`2`. The
       kit's 0.05 um inside areaid.standardc (licon.11a) would free 0.02 um, but Magic's own
       check of the drawn cell (``TILQA_DRC=1``) holds 0.055 um, because the marker exists only
       in the written GDS. The cost shows in ``doc/compare.md``: A loads its driver with 2.72 fF
       against 1.92 fF for the kit's buffer at the kit's middle table point.
     - ``signoff`` drc and lvs on buf_2 in CI.
   * - 23
     - Every release-1 cell is drawn with the standard-threshold ``pfet_01v8``, while the kit's
       cells use ``pfet_01v8_hvt``. The kit comparison (``make compare``, tt, 1.8 V, 25 °C)
       gives a mean leakage of 256 pW for inv_1 against 4.70 pW for the kit's, 767 pW against
       13.9 pW for buf_2 and 534 pW against 22.7 pW for maj3_1.
     - medium
     - Not fixed in release 1. A high-threshold pfet needs the hvtp layer over its gate in the
       template and the hvt device in each schematic, and every cell would be drawn and
       characterised again. The speed that the standard devices buy is also in the comparison
       (inv_1's rising output 114 ps against 144 ps).
     - ``doc/compare.md``, regenerated by ``make compare`` (not run in CI).
   * - 24
     - Magic writes a pin label's text at the centre of its box, and ``draw::pin`` labelled the
       whole pin rectangle, so every signal label sat off the track crossings, some of them off
       the 0.005 um grid as well (inv_1's Y at 1.122, 1.875 um). The grid check failed all five
       logic cells on its first run.
     - medium
     - ``draw::pin`` centres the label box on the crossing nearest the pin's centre, and a pin
       rectangle with no crossing inside it stops the layout script. buf_2's X pin had the
       crossing only on its outline and is now declared on its p-side contact column. The li1
       geometry, the LEF views and the extracted netlists are unchanged.
     - Tilqa's grid check in CI, and ``tests/draw.test`` (a pin between tracks, a crossing on the
       outline, ties and label positions read back from the GDS).
   * - 25
     - maj3_1's A and B pins each reach exactly 2 free crossings, the template's count. The
       third crossing of each, at x 2.07 um, is blocked because the 0.17 um contact reaches
       past the pin strip into li.3 of the neighbouring li1. Any change that blocks one more
       crossing fails the pins check.
     - low
     - None in release 1, because the count is met. The block's router is the final judge of
       access, and the routed check covers it.
     - Tilqa's pins check in CI, with the free count of every pin in ``doc/report.md``. The
       release-1 block (52 maj3_1) routes with no violation left by the detailed router, and
       ``signoff``'s routed DRC and LVS pass on it.
   * - 26
     - A fresh clone built with an empty HOME (``make -j8 views``, and ``make -j1 layouts`` in
       the same setting) wrote tap_1 without its nsdm patch (y 2.29 to 3.70 um) and its psdm strip
       along VPWR, while the same build in another environment wrote them. Tilqa's wells check,
       the abutment check (nsdm.1 between tap_1 copies) and the clean run of the
       ``wells_overhang`` fault then failed. ``draw::hint`` set a ``MASKHINTS_`` property again
       for every rectangle, and Magic 8.3.629's ``property`` command reads uninitialised memory
       when it parses such a value (valgrind, in ``CmdDoProperty``) and keeps only some
       rectangles, in a way that follows the environment. Setting each property once lost
       rectangles too, in a probe.
     - high
     - ``draw::hint`` collects the rectangles, and ``draw::end`` writes them into the saved
       ``.mag`` file and reads the cell back before it writes the GDS and the LEF, because
       Magic's file reader parses the same text with no error under valgrind. Every cell's GDS
       is the same, layer by layer, as the correct build.
     - ``tests/draw.test`` (a cell with three nsdm hint rectangles, and tap_1, drawn in three
       environments and read back from the GDS), and CI on a fresh clone with an empty HOME.
   * - 27
     - The rails were compared with the profile only inside the keep-out strip at each side
       edge. inv_1 with its VGND rail narrowed by one grid step from x 0.07 to 1.31 um, in the
       drawing and the LEF alike, passed every Tilqa check and every sign-off check.
     - medium
     - The edges check compares the profile's met1 and li1 rails with the drawing over the whole
       cell width, and any part of a rail that is not drawn fails. Extra metal that meets a rail
       inside the cell is a strap, and extra area is still judged only within the keep-out
       strips. The areaid.standardc marker is compared with the profile over the whole cell
       in the same way.
     - ``tests/checks.test`` (the VGND and VPWR met1 rails and the li1 rail narrowed by one
       grid step from x 0.07 to 1.31 um, the clean rails, and the marker one step short).
   * - 28
     - ``signoff extract`` joins the VPB and VNB ports of fill_1 and fill_2 to nothing, and the
       wells come out as inner nodes on 1e15 ohm to ground, while Magic's own extraction of the
       same GDS makes them the port nodes. The rails bench said that the wells sat on the rails.
     - low
     - The command is not changed. The deck, the spec texts and the README say that the wells
       float in that netlist and are not part of the fill figures, and the pending list holds a
       ``tool:`` row.
     - ``benches/rails.sp`` in ``signoff run``.
   * - 29
     - Characterisation by the plan's method needs about 40 CPU-minutes, with some 440 transients
       for each flop and corner, 8 to 10 s of model loading for each ngspice process and 0.2 s
       for each ``reset``, against 25 in the budget.
     - medium
     - Characterisation is budgeted at 40 CPU-minutes. The setup and hold searches are seeded
       from the neighbouring table point with a narrow bracket, setup and hold share one
       reference run, and the data edge moves with ``alter``, so each search runs inside one
       ngspice process.
     - ``doc/budget.md``. tgff_1 takes 526 transients at tt and 535 at ss in six processes for
       each corner, and all characterisation took 10.3 CPU-minutes on 2 cores with tgff_1 and
       5.0 without it.
   * - 30
     - A minimum pulse width taken at the bare capture boundary moves with the time step (91.50
       to 91.57 ps at 1 ps and 91.91 to 91.98 ps at 10 ps on dfxtp_1), so whether the sign-off
       finds the written width working is chance. One number cannot follow the clock slew
       either, while the kit writes 0.17, 0.83 and 2.5 ns for 0.01, 0.5 and 1.5 ns slews.
     - medium
     - The width is taken where clock-to-Q is pushed out by 10 %, as for setup and hold, and
       written as a table over clock slew for the high and the low pulse.
     - ``signoff`` arcs on tgff_1 at tt and ss, which simulates each pulse width again at one
       grid point and requires the cell to work at the written width and to be disturbed 30 %
       short of it. All 177 arcs items passed in the whole run of 1984352.
   * - 31
     - Between index points, tgff_1's setup and hold tables read up to 78 ps under ngspice, and
       Q missed D at 19 of 68 typical placements.
     - high
     - Bend points along each table's bending axis, plus a 3 ps guard.
     - ``tgff_1_liberty_*`` rows.
