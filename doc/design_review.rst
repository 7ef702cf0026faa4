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
     - ``signoff run`` logic and arcs on ``stl_lsup_x1`` at all three corners, with A driven from 0 V to VIN.
   * - R3
     - The kit buffer does not switch at 0.4 V to 0.6 V, and its failed measure voids the shifter's figures in
       a shared deck.
     - medium
     - The kit buffer gets its own bench with its measures in ``may_fail`` and a 0/1 switch figure.
     - Study benches, not written yet (pending).
   * - R4
     - At ss and -40 C an sg13_lv_nmos with its gate at 0.5 V carries about 8.5 times less current than at
       125 C, so the full-swing target could pass hot and fail cold.
     - high
     - The 0.5 V full-swing rows bind at ss at both -40 C and 125 C, and the datasheet says that the slow
       Liberty is not the worst case for low-swing pins.
     - ``signoff run`` spec rows ``lsup_swing_low_slow`` and ``lsup_swing_high_slow`` (bench
       ``study/benches/lsup_swing.sp`` at the slow corner with ``at = {temp = [-40, 125]}``). The paper's form
       misses the low row at -40 C, and the miss is pending. The datasheet carries the note.
   * - R5
     - Rows added only in the project's copy of the locked limits break the lock, and rows left out bind
       nothing.
     - medium
     - The study's binding rows are added to the lock together with the study, and a pending row lists them
       until then.
     - ``signoff run`` lock passes on every run; the study rows are pending.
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
       and a missing LU entry. LU.a and LU.b on the routed block come with the register file (pending).
   * - R9
     - With a fixed fine time step the Liberty alone would take about 113 minutes on two cores.
     - medium
     - Adaptive steps within a maximum, loops bounded by count, a guard time-out that fails the corner, and a
       guard around ``make test`` in ``.ci/run``.
     - ``char/`` lets ngspice choose its steps within a twentieth of each edge's window, retries an
       unsettled point at most twice with a longer window, and fails the corner on a run past its 900 s
       guard (``tests/test_char.py``). ``make test`` took 66 s on this machine's 8 cores in the last
       ``.ci/run``, whose guard stops it at 55 minutes. The BL fault comes with ``stl_rfbit_x1`` (pending).
   * - R10
     - The row's cell mix gives about 27 % Activ and 12 % GatPoly against the kit's minima of 35 % and 15 %.
     - low
     - ``stl_fill_1`` and ``stl_fill_4`` carry dummy Activ and GatPoly, and the die's fill margin is sized from
       a density estimate.
     - The block's full DRC with density, with the fill cells (pending).

Second review
-------------

A second reading of the plan raised five cases. Each was run where a part exists, and the part that does not
exist yet carries the rule in its description and a row in ``signoff/pending``.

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
     - The sizing benches run ss and sf at 1.32 V and -40 C with VIN = 0.5 V for both forms of the shifter.
       The paper's form needs 0.522 V at ss and passes at sf with under 5 mV of margin, and the miss is
       listed. The ratioed variant passes both. The project's configuration binds the ss case on the
       extracted cell.
     - ``python3 study/sizing/run.py`` (rows ss_1p32V_m40C and sf_1p32V_m40C), and ``signoff run`` spec rows
       ``lsup_swing_low_slow_high_vdd`` and ``lsup_swing_high_slow_high_vdd`` on the extracted netlist at
       ss, 1.32 V, -40 C. The sf corner is run at schematic level only, because signoff's corners are the
       locked three.
   * - S2
     - The slow Liberty is hot, so no timing view shows the longer delay of a rising low-swing input at ss and
       -40 C, and a write pulse set from the slow view can be too short.
     - high
     - A locked corner ss, 1.08 V, -40 C, VIN = 0.5 V is needed. The project cannot add a locked corner, so
       the case stays open on the pending list for the specification's owner.
     - none yet (pending)
   * - S3
     - ``stl_lslat_x1`` takes D and EN at VIN but is simulated only at the three Liberty corners, so a latch
       that stalls at ss, -40 C and 0.5 V passes every row.
     - high
     - The full-swing and lowest-swing benches will run on ``stl_lslat_x1`` too, capturing and holding both
       data values, at the shifter's binding conditions. The cell is not built yet.
     - none yet (pending)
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
     - The sizing benches run 30 fixed-seed mismatch samples at ss, -40 C, 1.08 V and 1.32 V with VIN = 0.5 V
       for both forms. A gated [[spec]] row with ``samples = 30`` comes with the study.
     - ``python3 study/sizing/run.py --mismatch 30``
