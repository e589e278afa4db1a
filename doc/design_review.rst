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
