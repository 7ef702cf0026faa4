Design review
=============

The plan of the library was reviewed before design work began. This table keeps each finding with the case
that fails without its fix, the fix, and the test or run that covers it in this project. A row whose part is
not built yet says so, and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A one-site tap with NWell and pSD drawn edge to edge leaves 0 um around its ties at a row end, so the
       kit's deck reports NW.e and pSD.c1.
     - high
     - Every cell draws NWell 0.24 um (NW.e) and pSD 0.075 um (at least pSD.c1) past both side edges, at the
       template's heights. ``stl_tap`` is one site and the row end cap.
     - ``signoff run`` drc (each cell laid between taps) and abutment on ``stl_tap`` and ``stl_lsup_x1``;
       the row check ``tech/stl_checks.py`` on every drawn cell, with ``tests/test_checks.py`` moving an
       edge by 5 nm. The routed block comes with the register file (pending).
   * - R2
     - Without ``levels``, signoff drives A of ``stl_lsup_x1`` from 0 V to VDD and passes a shifter that
       fails at 0.5 V.
     - high
     - The locked limits give A ``levels = {A = [0, "vin"]}``. The characteriser reads VIN from the same
       corner parameter of the locked limits.
     - ``signoff run`` logic on ``stl_lsup_x1`` at all six locked corners and arcs at the four Liberty
       corners, with A driven from 0 V to VIN.
   * - R3
     - The kit buffer does not switch at 0.4 V to 0.6 V, and its failed measure voids the shifter's figures in
       a shared deck.
     - medium
     - The kit buffer gets its own bench with its measures in ``may_fail`` and a 0/1 switch figure. Its
       delays are measured only where it switches, and -1 is printed elsewhere.
     - ``signoff run`` bench study_buf at VIN 0.4, 0.5, 0.6 and 1.0 V at every corner, beside study_lsup in the
       same run. sg13g2_buf_2 does not switch from 0.4 or 0.5 V at any corner (study/README.rst).
   * - R4
     - At ss and -40 C an sg13_lv_nmos with its gate at 0.5 V carries about 8.5 times less current than at
       125 C, so the full-swing target could pass hot and fail cold.
     - high
     - The 0.5 V full-swing rows bind at ss at both -40 C and 125 C, and the datasheet says that the slow
       Liberty is not the worst case for low-swing pins.
     - ``signoff run`` locked rows ``lsup_x1_swing_low`` and ``lsup_x1_swing_high`` (bench
       ``study/benches/lsup_swing.sp``) at every corner, slow_1p08V_125C and slow_1p08V_m40C among them, at
       VIN 0.5 V and 1.0 V. The reduced shifter meets both. The datasheet carries the note.
   * - R5
     - Rows added only in the project's copy of the locked limits break the lock, and rows left out bind
       nothing.
     - medium
     - The study's binding rows are added to the lock together with the study, and a pending row lists them
       until then.
     - ``signoff run`` lock passes on every run. The study's figures are stretch rows in the project's file,
       and their binding rows are pending for the owner of the locked limits.
   * - R6
     - The stock flow stops on the bitline's three-state drivers, removes the wordline buffers and puts a
       full-swing buffer on every port, so a 0.5 V write never arrives.
     - high
     - Own Yosys script, netlist through ``SYNTH_NETLIST_FILES``, ``DONT_BUFFER_PORTS = 1``,
       ``GPL_TIMING_DRIVEN = 0``, dont_touch on structural instances, shifters and ``stl_buf_x8`` in
       ``DONT_USE_CELLS``, and a check of the nets from low-swing ports.
     - The low-swing net check with a planted buffer, with the register file (pending).
   * - R7
     - A PCell placed in a top cell keeps its shapes and labels in a child, which signoff does not read, and
       children of one name merge in the block's GDS.
     - medium
     - ``make gds`` flattens each placed PCell into one cell named after it, labels included, without context
       information.
     - ``tests/test_views.py`` (one flat cell, labels in it, no context record) on ``stl_tap`` and
       ``stl_lsup_x1``; ``signoff run`` lvs and pex on both.
   * - R8
     - Subtracting the widest cell from the latch-up distance shrinks the tap pitch until no row can be placed.
     - medium
     - ``tech/stl_taps.py`` takes min(LU.a, LU.b) less the tap's half width and the tie offset (2.06 um),
       rounded down to the site grid, independent of cell width. The widest cell must be narrower than twice
       the distance less one tap.
     - ``tests/test_taps.py``, with LU values 5 nm short of a site step, unequal LU.a and LU.b in both orders
       and a missing LU entry. ``tests/test_platform.py`` writes the platform's tapcell script just inside
       and just past a site step. LU.a (the kit's maximal deck) and LU.b (its main deck) ran on stl_routetest
       in signoff's routed check with no marker; the logs of that check list both rules.
   * - R9
     - With a fixed fine time step the Liberty alone would take about 113 minutes on two cores.
     - medium
     - Adaptive steps within a maximum, loops bounded by count, a guard time-out that fails the corner, and a
       guard around ``make test`` in ``.ci/run``.
     - ``char/`` lets ngspice choose its steps within a twentieth of each edge's window, retries an
       unsettled point at most twice with a longer window, and fails the corner on a run past its 900 s
       guard (``tests/test_char.py``). The CI time of each landing is given under T1. The BL fault comes with ``stl_rfbit_x1`` (pending).
   * - R10
     - The row's cell mix gives about 27 % Activ and 12 % GatPoly against the kit's minima of 35 % and 15 %.
     - low
     - ``stl_fill_1`` and ``stl_fill_4`` carry dummy Activ and GatPoly, and the die's fill margin is sized from
       a density estimate.
     - The block's full DRC with density, with the fill cells (pending).

Second review
-------------

A second reading of the plan raised five cases. Each was run where a part exists, and the part that does not
exist yet carries the rule in its description and a row in ``signoff/pending``. S1, S2, S3 and S5 are now bound
in the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - The 0.5 V full-swing target binds only at 1.20 V and 1.08 V. At 1.32 V and -40 C a pull-up gated by the
       input sees 0.82 V of overdrive, and the slow-NMOS fast-PMOS corner is never run.
     - high
     - The locked limits hold slow_1p32V_m40C and sf_1p32V_m40C with VIN = 0.5 V, and the full-swing and
       static-current rows bind there. The paper's form needed 0.522 V at ss, so the library's shifter is now
       the reduced form, whose lowest working VIN on the extracted cell is 0.462 V at ss and 0.435 V at sf.
     - ``signoff run`` locked rows ``lsup_x1_swing_low``, ``lsup_x1_swing_high`` and
       ``lsup_x1_current_at_vin`` at both corners; ``python3 study/sizing/run.py --cdl
       extracted=build/extracted/stl_lsup_x1.spice`` for the lowest working VIN.
   * - S2
     - The slow Liberty is hot, so no timing view shows the longer delay of a rising low-swing input at ss and
       -40 C, and a write pulse set from the slow view can be too short.
     - high
     - The locked limits hold slow_1p08V_m40C with VIN = 0.5 V, and ``lib/stl_slow_1p08V_m40C.lib`` is
       written for it. Write timing uses this view.
     - ``signoff run`` logic, liberty and arcs at slow_1p08V_m40C.
   * - S3
     - ``stl_lslat_x1`` takes D and EN at VIN but is simulated only at the three Liberty corners, so a latch
       that stalls at ss, -40 C and 0.5 V passes every row.
     - high
     - The locked limits hold the latch to capture and retention at every corner at VIN 0.5 V and 1.0 V, on 30
       mismatch samples at slow_1p08V_m40C and slow_1p32V_m40C, and to its closed and open supply currents.
       Bench ``lowest_lslat`` finds the lowest swing that captures and holds both values at every corner.
     - ``signoff run`` locked rows ``lslat_x1_hold_low``, ``lslat_x1_hold_high``, their mismatch rows,
       ``lslat_x1_current_closed`` and ``lslat_x1_current_open`` (benches ``study/benches/lslat_hold.sp`` and
       ``lslat_static.sp``), and the stretch rows ``lslat_lowest_vin`` and ``lslat_lowest_confirmed``.
       ``make static-check`` compares the open current with a DC operating point and the capture delay with
       two plain writes, and ``tests/test_benches.py`` checks both benches against hand calculations.
   * - S4
     - No gap is set between wsel falling and wload rising, so new data can pass the latches while GN is
       still low and overwrite the word just written.
     - medium
     - ``block/regfile/README.rst`` states the rule: a minimum time from wsel falling to wload rising, taken
       from the extracted paths over all corners and VIN from 0.5 V to 1.0 V, and constrained in the SDC.
       The block is not built yet.
     - none yet (pending)
   * - S5
     - The full-swing target is judged on nominal devices only, so a shifter with a few millivolts of margin
       passes while a mismatched instance fails.
     - medium
     - The locked limits hold both full-swing rows with ``samples = 30`` at slow_1p08V_m40C and
       slow_1p32V_m40C. The bench prints the delay at 950 fF beside the swing, so the samples differ.
     - ``signoff run`` locked rows ``lsup_x1_swing_low_mismatch`` and ``lsup_x1_swing_high_mismatch`` on the
       extracted netlist, 30 samples at each corner.

Third review
------------

The plan was reviewed again after the paper's form of the shifter missed the cold slow corner. The rows below
are those that concern the shifter, its corners and the budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1
     - The budgets assumed more cores than CI may have, so the Liberty and the study could run past the
       60-minute CI limit on 2 cores.
     - high
     - The Liberty has 49 points an arc at four corners, 196 points for the shifter. The study in CI runs
       about 240 transients for each of the shifter, the paper's form and the kit buffer, and the bisections;
       the 50 fF sweep and the mismatch run are make targets.
     - ``make lib`` wrote 196 points in 6 s on 8 cores. ``make test`` on a clean clone, with the study's
       benches in ``signoff run``, took 85 s on 8 cores and 3 min 36 s on 2 (under ``taskset -c 0,1``).
   * - T2
     - The static-current row passed only because the fast corner drives 1.0 V; a fast die at 1.32 V and
       -40 C draws over 1 uA with A held at 0.5 V.
     - medium
     - The locked rows bind the current and the swing at VIN 0.5 V and 1.0 V at every corner. The reduced
       shifter draws 913 nA there on the extracted netlist, under the 1 uA row.
     - ``signoff run`` locked rows ``lsup_x1_current_at_vin`` and ``lsup_x1_current_at_zero`` (bench
       ``study/benches/lsup_static.sp``), and ``make static-check``, which compares the bench with a DC
       operating point (``tests/test_benches.py`` checks both against a hand calculation).
   * - T3
     - The energy over one settled cycle grew with the hold time, because the cell draws current with its
       input at VIN.
     - medium
     - The characteriser takes the charge in each edge's window less the settled current over that window.
       The static current is given on its own in the Liberty and the datasheet.
     - ``tests/test_char.py`` (energy by hand, with 1 uA standing current subtracted). ``study/checks.py`` in
       ``make test`` compares the study's energy with half of C V2 of the load and with the Liberty's
       internal energy.
   * - T4
     - The first kit signs off a layout that the next kit replaces.
     - medium
     - Kept. The reduced shifter was drawn first with the channel kit (20 sites) and then with the band kit
       (13 sites). Every locked row runs again on each landing, so the redrawn cell is held to the same rows.
     - ``signoff run`` whole in ``make test`` on every landing.
   * - T5
     - The first sizing's output stage matched sg13g2_buf_4 while the tables compared it with sg13g2_buf_2.
     - low
     - MP31 and MN31 have the widths of sg13g2_buf_2's output stage, in three fingers each. At tt the extracted
       cell gives 478 uA pull-up and 569 uA pull-down against 473 uA and 580 uA for sg13g2_buf_2.
     - Bench study_drive in ``signoff run`` at every corner, and ``study/report.py``, which fails when the
       study's buffer is not the nearest by output current (``tests/test_study.py`` in three orders).

Routing probe
-------------

Twelve shifters of the paper's form were placed and routed on stl_site, and the kit's deck was run on the
merged GDS. The band kit of ``pcells/stilra/bands.py`` enforces the drawing rules that the probe asked for in
its own checks, which every PCell runs before it writes a shape, and a failed check stops ``make gds``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - P1
     - A cell's Via1 between track 11 and the rail lay 0.085 um from the Via1 that the power grid drops on the
       rail (V1.b).
     - high
     - The kit's check requires every Via1 at a vertical-track x and a horizontal-track y of tracks 1 to 11.
       stl_lsup_x1 has no Via1 at all, and its pins hold their landings on tracks 6 and 8. stl_lslat_x1 joins
       its bands on Metal2 with Via1 on tracks 2 to 11 only.
     - ``tests/test_bands.py`` (a Via1 moved 5 nm each way off its crossing, and one between track 11 and the
       rail, must fail). The kit's DRC decks on stl_routetest in signoff's routed check: no marker
       (``make test``, 2026-12-20).
   * - P2
     - A tap between empty sites had 0.227 um2 of pSD, under pSD.k.
     - high
     - stl_tap raises its own pSD strip by 0.05 um over its width (``tech/stl_row.py``, tap_psd_rise) to
       0.2508 um2. The row check expects the rise on the tap only.
     - ``tests/test_tap_drc.py`` runs the kit's DRC deck on lone taps in both row flips and beside stl_lsup_x1,
       with no marker, and on the old tap, which gives the pSD.k marker. ``tests/test_checks.py`` moves the
       rise by 5 nm.
   * - P3
     - Two cells two sites apart left an NWell notch under NW.b.
     - medium
     - The flow fills every gap, with stl_tap until the fill cells exist (``FILL_CELLS`` in
       ``platform/config.mk.in``).
     - ``make routetest`` filled 734 gaps of stl_routetest with stl_tap, and signoff's routed check ran the
       kit's decks on the merged GDS with no marker, NW.b, NW.b1 and NBL.d included (``make routetest`` and
       ``signoff run signoff/stl_cells.toml --only routed``, 2026-12-20).
   * - P4
     - The 59-site shifter fitted only the inner rows between the taps that tapcell puts every 17.28 um.
     - medium
     - The kit's check refuses a cell wider than 35 sites. stl_lsup_x1 is 13 sites.
     - ``tests/test_bands.py`` (35 sites pass, 36 fail) and the width test of every library cell.
       In the run of 2026-12-20 stl_routetest placed one 28-site stl_lslat_x1 in its last row, between the
       taps that tapcell puts every 17.28 um there, and routed with no violation.
   * - P5
     - Off-track Metal2 blocked two tracks each and hid pin Y.
     - medium
     - The kit's check requires Metal2 to be a line on a vertical track, and a pin net may have no Metal2
       outside its pin. stl_lsup_x1 has no Metal2, and every Metal2 of stl_lslat_x1 lies on a vertical track
       on a net that is not a pin.
     - ``tests/test_bands.py`` (Metal2 moved 5 nm off its track, and Metal2 on a pin net, must fail).

Fourth review
-------------

A fourth reading covered the latch, the register bit, the buffer and the route test block. The rows below
give each finding with what covers it in this project so far.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - U1
     - A legal wsel pulse closes the word before the data latch's Q has settled, so the word keeps its old
       value.
     - high
     - The register file's README will state the shortest wsel pulse and the least time from wload falling
       to wsel falling, from the extracted paths, and its SDC declares wload and wsel as clocks. The block is
       not built yet.
     - none yet (pending)
   * - U2
     - signoff does not compare BL's capacitance, so a Liberty figure taken with the driver on would pass.
     - high
     - ``make bl-check`` measures BL's charge over its swing with RE at 0 on the extracted stl_rfbit_x1
       (``study/benches/bl_check.py``) and holds the Liberty's capacitance, rise_capacitance and
       fall_capacitance within 1.35 of it in both directions at every Liberty corner, both as committed and
       as ``python -m char capacitance`` measures them again.
     - ``tests/test_bl_check.py`` (1.349 and 1.351 high, 0.741 and 0.740 low, each edge alone, the worse stored
       value in both orders, missing and garbled inputs, and the bench against a hand calculation of the off
       driver's junction, overlap and fringe within 0.70 to 1.02). The [[fault]] rfbit_bl_driver_on measures BL
       again with RE at 1, and ``make bl-check`` then fails at every corner (42 times the bench at
       typ_1p20V_25C, ``signoff run``, 2026-12-20).
   * - U3
     - Four 3 by 3 constraint tables with full bisections cost about 288 transients a corner for each latch.
     - high
     - Only the first entry of each table bisects, in 8 steps over -2 to 4 times the cell's slowest delay.
       Every other entry brackets its neighbour's result in 3 steps, with one wider bracket of 5 steps where
       the boundary lies outside, so no entry takes more than 8. A search that cannot decide fails the
       corner.
     - ``tests/test_char_latch.py`` (step counts, the bracket rule, a search that cannot decide).
       ``make lib`` took 133 to 158 transients a corner for the latch's four tables and 274 to 295 for the
       whole cell. For stl_rfbit_x1 it took 183 to 208 transients a corner for the four tables, over the
       budget of 128 without wider brackets, because its setup for a falling D moves from 0.17 to 1.6 ns across
       the slews, and 373 to 398 for the whole cell (``make lib``, 2026-12-20). ``make test`` took 1172 s on
       2 cores before the register bit joined (closing note of the route test block's issue) and is measured
       again with it.
   * - U4
     - A shifter in front of EN would double the data hold after wload falls.
     - medium
     - wload drives EN directly. The latch's own hold for a rising D at slow_1p08V_m40C is 2.80 ns at VIN
       0.5 V and 6.02 ns at 1.0 V on the extracted cell, longer than the 5.1 ns of the schematic search, and
       the register file must state it.
     - ``make lib`` (``lib/stl_slow_1p08V_m40C.lib``, cell attribute ``hold_rise_at_vin_1v0``), checked by
       ``make static-check`` against a second search on the same netlist (5.39 ns by the laxer rule that Q
       ends within 10 % of its rail), and printed in ``doc/datasheets/stl_lslat_x1.rst``.
   * - U5
     - The routed block would lose a cell at the next landing.
     - medium
     - stl_routetest stays the library's routed block, and every new row cell joins it in the change that
       adds the cell. ``tests/test_platform.py`` requires at least two instances of every cell with logic in
       ``cells/stl_functions.toml``.
     - signoff's routed check on stl_routetest: every row cell used as now drawn, lvs (128 devices) and the
       kit's decks pass (``make test``, 2026-12-20).

Block probe
-----------

A block of twelve shifters was signed off as a block of its own, to learn what the register file's sign-off
needs. Only B1 is built in this project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1
     - The cells' LEF carries no antenna data, so the block's antenna check refuses to run.
     - high
     - ``pcells/stilra/lef.py`` traces each signal pin's net in the drawn cell and writes ANTENNAGATEAREA
       (GatPoly over Activ) on inputs and ANTENNADIFFAREA (Activ outside GatPoly) on outputs, in the kit's
       order.
     - ``tests/test_antenna.py``: a hand calculation of A on stl_lsup_x1 from its CDL (0.15 x 4.0 + 5.1 x
       0.13 + 0.6 x 0.13 = 1.341 um2, written 1.3410), a hand-drawn cell reached through Metal2, and missing,
       garbled and unconnected inputs. The flow's antenna check on stl_routetest ran and found 0 net and 0
       pin violations (``make routetest``, 2026-12-20).
   * - B2
     - A tapless cell compared alone in the block's lvs sits on floating wells.
     - medium
     - Decided with the register file.
     - none yet (pending)
   * - B3
     - Density fails without fill.
     - medium
     - Fill cells and metal fill before the kit's full DRC.
     - none yet (pending)
   * - B4
     - The cold shifter sets the block's period and port budgets.
     - medium
     - The register file's budgets come from its extracted paths at slow_1p08V_m40C.
     - none yet (pending)
