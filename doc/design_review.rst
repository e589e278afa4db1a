Design review
=============

Before any design work, reviewers who had no part in the plan worked concrete cases through it on the kit's models. Each finding below came with its failing case. A second set of cases (S1 to S3) was found later by reading the plan and the specification, without simulation. Every finding is open until the test or run in the last column exists, and each such part stands as a ``todo:`` row on ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An avalanche during recharge holds ANODE at 1.4 to 1.7 V against the recharge device, above the detection threshold. A latch that resets on the Schmitt output's falling edge never resets, and 0.5 mA flows through the SPAD for good.
     - serious
     - RCH is a timed pulse. When it ends with the Schmitt output still high, the latch sets again after a minimum SENSE low time. Row retrigger_recovery holds the case.
     - Not built: ``todo:bench/retrig``, ``gila:spec:retrigger_recovery``
   * - R2
     - RCH released at the detection threshold leaves the VCR alone to pull ANODE from 0.84 V to 0.2 V. At 100 kOhm the VCR saturates at 1 to 2 uA, and the dead time comes to 60 to 68 ns.
     - serious
     - The RCH pulse is sized to take ANODE from VDDH to below 0.1 vex at the slowest corner. The VCR is modelled as a MOS device in triode and saturation.
     - Not built: ``todo:equations/recharge``, ``todo:bench/pulse``
   * - R3
     - The recharge_open fault with a cut gate leaves ngspice without an operating point, and the gate couples up to about 0.8 V, so the device still conducts.
     - serious
     - The patch cuts the drain from ANODE, in schematic and layout. The pulse bench runs for 400 ns. Logs of open-net patches are read for a fallback operating point.
     - Not built: ``todo:fault/recharge_open``
   * - R4
     - The cross-check read figures from a sign-off run in progress, which ``signoff`` empties first, so the threshold_swap fault could not be judged.
     - serious
     - ``make crosscheck`` runs ``signoff extract`` and ``signoff sim`` itself on the tree it runs in.
     - ``make crosscheck`` in CI, and fault threshold_swap in ``signoff run``
   * - R5
     - The dead-time sweep took the first spacing at which a second event is counted, 17 to 24 % before the specification's ready instant.
     - serious
     - The sweep asks for a counted second event with at least 0.9 vex of excess, and reports the counting dead time apart. S3 shows that this is still not enough.
     - Not built: ``todo:crosscheck/dead_time``
   * - R6
     - The threshold-sigma budget took 18 mV of sigma VT for a 0.5 x 0.15 um nfet_01v8, where the kit gives 45 to 48 mV, so sigma of V_HL came to about 41 mV.
     - serious
     - ``gila fit`` fits sigma VT for each device type and size from the ``tt_mm`` section. The trigger uses L = 0.5 um and W of 1 um or more, and is sized for 15 mV.
     - ``make fit`` (``build/fit/mismatch.json``), ``make predict``, and rows v_hl_sigma and v_lh_sigma in ``signoff run``
   * - R7
     - The LDO's PSRR was predicted from the loop gain alone. With the gate drive referred to ground the supply reaches the output with a gain of 4.6 at 1 MHz.
     - serious
     - PSRR is predicted as abs((gm + gds - gm Hg) Zout) / abs(1 + T), gate drive referred to VIN, and compared with the ldo_ac bench.
     - Not built: ``todo:equations/ldo``, ``todo:bench/ldo``
   * - R8
     - The LDO's loop was sized at 1 mA, but the step starts at no load, where gm is 18 times lower and the gate must move 0.54 V. The 20 pF droops 100 mV in 6.3 ns.
     - serious
     - The loop and the amplifier's slew are sized at the starting current, with a stated bleed current.
     - Not built: ``todo:equations/ldo``, ``todo:bench/ldo``
   * - R9
     - The area budget counted seven thick devices and a 1.27 um well spacing. With eight or nine devices and the 2.0 um rule (nwell.8) the front end comes to 840 um2, 6 % under the limit.
     - serious
     - One p+ ring around all thick NMOS, one VDDH well for the quench and up-shifter PMOS, and a floorplan from Magic-generated boxes before the schematic is frozen.
     - Not built: ``todo:cell/gila_fe``, ``gila:spec:area``
   * - R10
     - RCH one gate after QN overlaps the rising QN by 0.4 to 1.1 ns and draws about 0.4 mA from VDDH.
     - minor
     - RCH is asserted only once QN is sensed high at the up shifter's complementary node. The pulse bench prints the overlap.
     - Not built: ``todo:bench/pulse``
   * - R11
     - A drain-to-source short of the Schmitt feedback pair gives a stage that never switches cleanly, so the fault was caught by a broken run.
     - minor
     - The patch ties the feedback gates to their sources. The hysteresis bench leaves a failed measure when a sweep finds no switching.
     - Fault schmitt_feedback_short in ``signoff run``
   * - R12
     - The CI budget left out the second copy of each command fault and the fault rebuilds.
     - minor
     - 12 minutes for faults, mismatch at two temperatures, cross-check runs limited by count, and CI prints its own time.
     - ``.ci/run`` prints its elapsed time
   * - R13
     - An open net can converge only by ngspice's transient fallback and give an arbitrary operating point.
     - minor
     - Logs of every open-net patch are read for a fallback operating point before the fault counts as caught.
     - Not built: ``todo:fault/recharge_open``
   * - S1
     - The control latch can power up set. With no set edge there is no hold-off, no RCH pulse and no reset, so SENSE stays high and the pixel is dead until power is cycled. Every row starts from idle and passes.
     - serious
     - The reset is taken from a delayed level of the latch output, so a set latch always times out. The pulse bench gets supply-ramp runs starting with the latch in each state.
     - Not built: ``todo:case/powerup_latch``
   * - S2
     - If the Schmitt output is still high when RCH ends and stays high past the minimum SENSE low time, the latch sets again with no avalanche. The dead time still reads about 17 ns, and a false second edge satisfies the retrigger row.
     - serious
     - The RCH pulse outlasts the Schmitt output's fall with margin. The pulse bench fails unless SENSE rises exactly once, and the retrigger bench unless it rises exactly twice.
     - Not built: ``todo:case/sense_edges``
   * - S3
     - The dead-time sweep accepts a second event with 0.9 vex of excess, which ANODE reaches about 1.3 ns into a 3 to 5 ns RCH pulse. The sweep ends 18 to 29 % before the bench's ready instant, so a correct pixel fails the 10 % comparison.
     - serious
     - The sweep also asks that the second SENSE edge follows its event by the first event's delay within 0.25 ns, which excludes events during RCH.
     - Not built: ``todo:case/crosscheck_dead_time``

Package reshaping
-----------------

The change gives each cell one descriptor, reads the device models from one table and sends every measured figure from the sign-off run to the documents. After it was built, one reviewer who had no part in it got only the requirements and a description of the change, and worked cases through it on paper. The reviewer ran no simulation and read no code.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The front end's rows sweep rvcr as well as temperature. ``signoff sim`` takes one ``--at``, so the points at 27 C that no row measures cannot be asked for at both rvcr settings, and the corners were not passed at all.
     - serious
     - Points are named by the corner and every swept parameter. ``make predict`` passes the corners it needs, and refuses a point with two swept parameters before any run until it can ask for both.
     - ``tests/test_predict.py``, two swept parameters fail before any run
   * - P2
     - Two cells that list the same figure, or one bench name with two decks, would share one ``miss:predict`` row, and one of them would always be reported as out of date.
     - serious
     - The cell table refuses a figure that two cells predict and a bench name that means two decks.
     - ``tests/test_cells.py``, one figure or bench name in two cells
   * - P3
     - A ``miss:predict`` row of an own case stands on ``signoff/pending``, so no release can be cut while it is listed.
     - serious
     - None. The project keeps one list of what is not met, and a release waits for it by design. A case that analysis and three attempts show out of reach stays with its best figure.
     - ``signoff/pending``
   * - P4
     - A 40-sample sigma lands more than 20 % from the true sigma about 8 % of the time, so a change of draws can flip a listed miss into agreement and fail CI.
     - serious
     - None to the 20 % limit, which is the requirement's. The draws are signoff's fixed seeds, and the report states the scatter. The sigma misses of this change are listed with their figures.
     - ``doc/predictions.md``, ``signoff/pending``
   * - P5
     - A row written with fewer corners than the specification would pass and leave the other corners unmeasured.
     - minor
     - None. The table is locked, and which corners a row holds is signoff's check, which we do not repeat.
     - ``signoff lock``
   * - P6
     - A fault that scales a device in the equations needs ``make size`` in its build, and one that keeps the old layout meets an LVS property error before its row.
     - serious
     - The quench fault patches the equations and rebuilds with ``make size render`` while the front end has no layout, and with the layout once it is drawn.
     - Not built: ``todo:fault/quench_w8``
   * - P7
     - A design point re-sized after the run would put new predictions beside the old run's figures, because the report's input hashes cover the netlists and layouts only.
     - minor
     - ``make signoff`` records the commit and the hash of each design point beside the report. ``make tables`` and ``make predict`` refuse a changed, missing or unrecorded design point. Each signoff run empties its folder, so no stamp outlives its run.
     - ``tests/test_results.py``, ``tests/test_tables.py``
   * - P8
     - CI regenerates the tables in its own clone, so a committed document can fall behind the design without CI failing.
     - minor
     - None. A generated table names the commit of its run, which is never the commit that holds it, so a diff in CI cannot pass. Each table names its run, so its age is visible.
     - Each generated table names its run
   * - P9
     - The count reference depends on the dead time, and a dead time 20 % off changes the reference by about 2.7 counts against the row's 1.
     - minor
     - The count bench will take the reference at the dead time that it measures itself.
     - Not built: ``todo:bench/count``, ``todo:reference``
   * - P10
     - ``make predict`` grows with cases, cells and points, and the change states no total against the 60 minutes of CI.
     - minor
     - The own cases are simulated only at the points they predict, and CI prints each step's time. Limits are by count, not by seconds.
     - ``.ci/run`` step times
