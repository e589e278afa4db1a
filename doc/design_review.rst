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
     - Row retrigger_recovery on the schematic in ``signoff run`` (``benches/retrig.sp``, which needs exactly two SENSE rises)
   * - R2
     - RCH released at the detection threshold leaves the VCR alone to pull ANODE from 0.84 V to 0.2 V. At 100 kOhm the VCR saturates at 1 to 2 uA, and the dead time comes to 60 to 68 ns.
     - serious
     - The RCH pulse is sized to take ANODE from VDDH to below 0.1 vex at the slowest corner. The VCR is modelled as a MOS device in triode and saturation.
     - ``gila/equations/recharge.py``, row dead_time on the schematic at 100 kOhm in ``signoff run``
   * - R3
     - The recharge_open fault with a cut gate leaves ngspice without an operating point, and the gate couples up to about 0.8 V, so the device still conducts.
     - serious
     - The patch cuts the drain from ANODE, in schematic and layout. The pulse bench runs for 400 ns. Logs of open-net patches are read for a fallback operating point.
     - Fault recharge_open in ``signoff run``, and ``make oplog`` on its runs in CI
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
     - ``gila_hv`` drawn with one p+ ring around its seven thick NMOS and one VDDH well with its n+ ring around its four thick PMOS (``make layout``, ``make ringcheck``, drc and lvs of ``gila_hv`` in ``signoff run``, ``doc/layout.md``). The front end's own area is not built: ``todo:cell/gila_fe``, ``gila:spec:area``
   * - R10
     - RCH one gate after QN overlaps the rising QN by 0.4 to 1.1 ns and draws about 0.4 mA from VDDH.
     - minor
     - RCH is asserted only once QN is sensed high at the up shifter's complementary node. The pulse bench prints the overlap. R21 replaced that node by a replica of the quench device.
     - ``overlap_ns`` of ``benches/pulse.sp`` in the logs of ``signoff run``, compared in ``doc/front_end.md``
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
     - Logs of every open-net patch are read for a fallback operating point before the fault counts as caught. ``make oplog`` counts source stepping and ngspice's transient operating point, which follow a failed gmin stepping, and not a dynamic gmin stepping that completes, which the clean runs also take at cold points.
     - ``make oplog recharge_open`` in CI, after ``signoff run``
   * - S1
     - The control latch can power up set. With no set edge there is no hold-off, no RCH pulse and no reset, so SENSE stays high and the pixel is dead until power is cycled. Every row starts from idle and passes.
     - serious
     - The reset is taken from a delayed level of the latch output, so a set latch always times out. The pulse bench gets supply-ramp runs starting with the latch in each state.
     - Our own row powerup in ``signoff run`` (``benches/powerup.sp``, one run with the latch woken set and one woken reset)
   * - S2
     - If the Schmitt output is still high when RCH ends and stays high past the minimum SENSE low time, the latch sets again with no avalanche. The dead time still reads about 17 ns, and a false second edge satisfies the retrigger row.
     - serious
     - The RCH pulse outlasts the Schmitt output's fall with margin. The pulse bench fails unless SENSE rises exactly once, and the retrigger bench unless it rises exactly twice.
     - ``sense_rises`` in ``benches/pulse.sp`` and ``benches/retrig.sp``, whose delay figures fail unless SENSE rises exactly once and exactly twice, at every point of ``signoff run``
   * - S3
     - The dead-time sweep accepts a second event with 0.9 vex of excess, which ANODE reaches about 1.3 ns into a 3 to 5 ns RCH pulse. The sweep ends 18 to 29 % before the bench's ready instant, so a correct pixel fails the 10 % comparison.
     - serious
     - The sweep also asks that the second SENSE edge follows its event by the first event's delay within 0.25 ns, which excludes events during RCH.
     - Not built: ``todo:case/crosscheck_dead_time``

Second round: the front end's revision
--------------------------------------

After the Schmitt trigger was built, the plan of the front end was revised from a transistor-level prototype of its critical path on the schematic at every corner and temperature, and the revision went to one reviewer who had no part in it and got only the requirements, the plan and the locked specification. R14 to R17 and R22 came from the prototype, R18 to R21 from the reviewer's own decks. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The down shifter's pull-up was driven back from the trigger's side, so it is off while ANODE is high. After the recharge nothing pulls DET up again, the trigger never returns and the pixel stays quenched.
     - serious
     - DET is pulled up by a weak thin PMOS that is always on (MPUD, W 0.42 L 1 um).
     - Rows dead_time and retrigger_recovery on the schematic at every point in ``signoff run``: the ready instant needs SENSE low, and the pulse bench fails unless SENSE rises exactly once
   * - R15
     - With both inputs low the prototype's latch woke in either state, and one of them holds the quench on at rest (case S1).
     - serious
     - The reset comes from a delayed level of the latch's own output: a set latch runs the hold-off, the quench-off sense and the RCH delay and resets itself.
     - Our own row powerup in ``signoff run``: the supplies ramp over 10 us with the latch woken set and woken reset, and one event must give exactly one SENSE rise in both runs
   * - R16
     - An RCH pulse of 3 ns ends before the trigger returns, which took 3.5 to 4.0 ns at ss and 125 C. The latch then sets again with no event and every cycle quenches again, while the dead time still reads about 17 ns.
     - serious
     - The RCH delay is charged by the same weak PMOS as DET, so it tracks the return, and its capacitor is sized for the return at ss and 125 C times a stated margin (``gila/equations/recharge.py``).
     - Row dead_time at every point in ``signoff run`` (SENSE must rise exactly once); ``return_ns`` and ``rch_width_ns`` in the pulse bench's logs
   * - R17
     - With a 3.3 V gate on the recharge device an avalanche during recharge holds ANODE at 0.73 to 1.06 V, at or below the detection threshold, so the event is seen only when the pulse ends.
     - minor
     - RCH is driven at 1.8 V from the control logic.
     - Row retrigger_recovery on the schematic in ``signoff run``
   * - R18
     - Simulating the predicted sigmas again would add about 12 minutes on two cores, and the fault rebuilds 2 to 8 minutes more, past the 60 minutes of CI.
     - serious
     - ``make predict`` reads what ``signoff run`` has just measured and simulates only what no row produces. Fault copies reuse the clean tree's fit.
     - The step times that ``.ci/run`` prints
   * - R19
     - The quench fault patched the quench width in the design point, which the fault copy's build writes afresh, so the netlist kept the full device and every point passed.
     - serious
     - A patch changes a source of the fault copy's build, never a file that the build writes again. The recharge drain is cut in the template. The quench fault scales MQ to one eighth in ``design/gila_hv.json`` and builds with ``make render layout``, which take ``design/`` as it stands and never size, so the netlist and the layout of ``gila_hv`` carry the narrow device. ``make size`` is kept out of that build, since a sizer that refuses an unmeetable target would stop it (P6).
     - Faults quench_w8 and recharge_open in ``signoff run``, and ``tests/test_make.py`` (render and layout alone never size)
   * - R20
     - The quench fault's reasoning took the VCR as a linear 10 kOhm. It is a MOS device in saturation there and sinks 41 to 96 uA at 2.5 V, not 250 uA.
     - minor
     - The figures were corrected. A one-eighth quench device still lifts ANODE to only 1.96 to 2.32 V at 27 and 125 C.
     - Fault quench_w8 in ``signoff run``, and ``i_low_ua`` of ``benches/vcr.sp`` in ``make predict``
   * - R21
     - The up shifter's complementary node falls 0.35 to 0.46 ns before QN reaches 2.4 V, because it drives QN up. RCH crossed 0.9 V from 3 ps before to 56 ps after QN reached 2.4 V.
     - minor
     - A small thick PMOS replica of the quench device, gated by QN, senses it off, and RCH waits for it.
     - ``overlap_ns`` of ``benches/pulse.sp`` at every point in the logs of ``signoff run``
   * - R22
     - The kit's device subcircuits default ad, as, pd and ps to zero, and then carry no junction capacitance.
     - minor
     - Every template passes them as Magic draws the device.
     - ``tests/test_area.py``, the junctions of one thick device against Magic's extraction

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
     - The quench fault scales MQ in the design point and builds with ``make render layout``, so the netlist and the layout of ``gila_hv`` carry the same narrow device. Sizing stays out of its build, because a sizer that refuses a target that no size can meet would stop a fault copy built from ``make size``, and a failed build catches nothing.
     - Fault quench_w8 in ``signoff run``, caught by row quench_delay on the schematic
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

The front end's schematic
-------------------------

The front end was built with a NAND latch, an arming delay for the minimum SENSE low time, three delays charged by weak PMOS devices and a replica of the quench device with its own down shifter, which is more than the plan described. Before its sizes were frozen, one reviewer who had no part in it got only the requirements and a description of this schematic. The reviewer rebuilt it in ngspice on the kit's models at every corner, temperature and VCR setting, and the rebuild landed within about 10 % of our prototype's figures (quench delay 1.64 to 2.35 ns, dead time 11.1 to 17.4 ns).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The hand-set VCR (W 0.65, L 1 um) gives 10.46 kOhm at VTUNE = VDDH at ss and 125 C, over the row, so the 10 kOhm setting cannot be trimmed there.
     - serious
     - The VCR is sized by ``gila/equations/vcr.py`` for the row with a stated margin, and comes out at W 0.9 um.
     - Row vcr_r_min on the schematic in ``signoff run``
   * - F2
     - An avalanche during the RCH pulse is held near 1.2 to 1.6 V against the recharge device until the pulse ends, the latch resets and ARM recharges. It is counted, but quenched 5 to 9 ns after it arrives, and it carries 1.2 to 2.5 pC against 0.2 to 0.4 pC for a first event.
     - serious
     - None in this change. The plan counts such an event at the end of the pulse (R1), and the retrigger_recovery row holds that case. The reviewer's fix, a flag that quenches at once while the pulse runs, changes the control and is left for a later change.
     - ``requench_ns`` of ``benches/retrig.sp``, listed as ``miss:case/requench_in_recharge`` with its figures
   * - F3
     - The DET and QOFF pull-ups conduct for the whole quench. With HOLD_EXT high after an event the front end draws 18 to 26 uA from VDD, which a hold-off of microseconds turns into the pixel's main current.
     - minor
     - None yet. DET's pull-up must stay on (R14), and the quiescent row, at rest, is met. Gating the QOFF pull-up is left for the hold-off counter behind HOLD_EXT.
     - Not covered by a row; named here
   * - F4
     - QS is undriven between QONB falling and QN falling, and QN's fall couples through MS to pull QS 0.44 to 0.59 V below VSS for about 0.2 ns.
     - minor
     - MSP's gate moved from QONB to QN, so MS and MSP form an inverter on QN and QS is always driven.
     - The template ``gila/templates/gila_hv.spice.j2`` and the pulse bench at every point
   * - F5
     - Later runs with gila_hv and the trigger extracted: the RCH pulse can last under twice the return; documents omitted the rows' supply and VTUNE conditions and SENSE rising at power-up.
     - minor
     - Both documents state them.
     - README, front-end note

The reviewer also worked through these cases, which held on the rebuild: one SENSE rise for a single event at every point, the latch's set race with up to 30 fF on L, QOFF rising only with QN at 3.28 V or more, an event in the arming delay, the second hold-off after a retrigger, HOLD_EXT high at the event or pulsed during RCH, the power-up ramp from either latch state, 0.2 to 2.9 nA at rest, and the up shifter at ss and -40 C. On the rebuild the RCH pulse outlasted the trigger's return by a factor of 1.57 at ff and 125 C, which about 28 fF of extra wiring on DET would use up. We then sized the pulse for twice the return (``rch_margin``), and the sized design's pulse lasts 1.89 times the return or more at every point (``rch_width_ns`` and ``return_ns`` in the logs of ``make signoff``). DET's capacitance must still be checked after extraction.

Third round: any SPAD
---------------------

Measurements of the front end on the schematic with SPADs other than the default led to the plan's section on any SPAD. One reviewer who had no part in that revision got the requirements and the revised plan, read our cells and benches, and ran copies of the pulse and retrigger benches at three points, a DC deck of the quench device against the VCR, and one pulse run with cj 500 fF and rs 5 kOhm. The findings on the control's revision (R23, R25 and R28 to R31) are taken up with that revision. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - A sizer that refuses a design whose prediction misses would stop the quench fault from building, because quench_w8 was rebuilt with ``make size render`` and its narrow device lifts ANODE only to 1.96 to 2.32 V.
     - serious
     - ``make size`` refuses a target that no size can meet, with the figure, the point and the target, and writes nothing. The quench fault scales MQ in ``design/gila_hv.json`` and builds with ``make render layout``, which never size.
     - ``tests/test_region.py`` (an unmeetable dead time stops ``gila size`` and leaves ``design/`` unchanged), ``tests/test_make.py``, and fault quench_w8 in ``signoff run``
   * - R26
     - Parts of the stated SPAD box cannot be served. At vex 0.5 V the avalanche stays under the 0.83 to 1.09 V detection threshold. Near vex 2.8 V the quench target reaches VDDH. With cj 500 fF and rs 5 kOhm the quench delay is 5.2 to 7.2 ns.
     - serious
     - The specification takes the box (cj 20 to 500 fF, rs 0.5 to 5 kOhm, vex 0.5 V to VDDH - 0.5 V, a reach of 2 to 100 kOhm) and refuses a value outside it by name. Inside it the sizer checks the four conditions (own rise, detection, recharge against a second avalanche, quench) and refuses with the condition and its figures. Our own cases lie just inside the region's edges and must meet every row. Cases just outside it are refused in tests.
     - ``tests/test_spec.py`` (each limit just inside and outside), ``tests/test_region.py`` (detection at vex 1.3 V, quench at vex 2.8 V, own rise at cj 200 fF and rs 2 kOhm with vex 1.6 V), ``tests/test_hv_equations.py`` (the detection margin), and the four front-end cases in ``make predict``
   * - R27
     - Every own front-end case at every point is 18 pulse, 18 retrigger and 9 each of power-up, idle and VCR runs, about 3.7 minutes of two cores, so eight cases would add about 30 minutes to CI.
     - minor
     - In CI each front-end case runs at three points (tt 27 C, ss 125 C, ff -40 C, at each VCR setting). ``make predict-full`` runs every point outside CI and its report names its run.
     - ``make predict`` and its time in ``doc/predictions.md``

Fourth round: the sizer in seconds
----------------------------------

An audit of the any-SPAD sizer (six SPADs across the box, sized and simulated on the schematic) and the CI runs on record led to the plan's paragraphs on the timing model and on CI. One reviewer who had no part in them got the requirements and the revised plan. The rows below are those that the timing model and CI's share of ``make predict`` take up. R33, R34, R36 and the rest of R35 are taken up with the sizing of the quench chain and the hold level.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - The CI budget closed only on the quietest run: 39 minutes from a run of 1728 s, while the runs on record took up to 49 min 18 s and ``make predict`` alone 1111 to 1524 s. The own Schmitt cases spent about 800 s of CPU on mismatch at every point, and the fault threshold_swap ran the whole cross-check on both of its copies.
     - serious
     - The timing model integrates every point at once, so ``make size`` of the default takes seconds. The own Schmitt cases run their mismatch at the three CI points in ``make predict`` and at every point in ``make predict-full``, which also reads the ``miss:predict-full/`` rows of misses that only it sees. threshold_swap runs ``make crosscheck-thresholds``.
     - ``make benchmark`` (``doc/benchmark.md``), the times that ``.ci/run`` prints, ``tests/test_predict.py`` (a Schmitt case's samples at each of the three points alone, the rows of the full run), ``tests/test_crosscheck.py``
   * - R35 (loops)
     - A width loop that waits for exact equality can fail to settle, and a stage integration that does not settle stopped ``make size`` with a message about the integrator: ``SOUT rising has not settled after 12 windows`` for hysteresis_wide and ``DET rising has not settled after 12 windows`` for sigma_tight and sigma_wide, sized through the whole front end.
     - minor
     - The widths on ANODE end once no width moves by more than a drawing step. A stage runs for twelve windows of time, or up to the dead time that the specification allows, and then stops with the stage, the point and the nets' levels. The quench stage counts ANODE as stalled only once QN has fallen.
     - ``tests/test_region.py`` (a trigger of 8 um devices for 2 mV of sigma sized through the front end, one for 480 mV of hysteresis refused for its quench delay), ``tests/test_timing.py``
