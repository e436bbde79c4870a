.. ----------------------------------------------------------------------------------------
.. design_review.rst  failing cases found in reviews of the plan
.. ----------------------------------------------------------------------------------------

Design review
=============

The plan was reviewed twice by reading and hand calculation, before any simulation. The
table below keeps each failing case, its severity, the fix taken into the design (or the
reason for none) and the test or run that covers it. The status of each case in the current
design is tracked in ``docs/review.md``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At CLK rise the ramp is still at its peak, above COMP, so a reset-dominant latch
       set by the edge never sets and PH1 never rises.
     - fatal
     - The ramp runs only while CLK is high and rests at its base while CLK is low.
     - startup (PH1 pulse count), vout_typ
   * - DR2
     - No maximum duty: at slow_hot, 1.08 V, 0.5 mA COMP rises above the ramp peak, PH2
       never comes and the loop's sign reverses past 45-50% duty.
     - fatal
     - CLK low resets the latch; COMP is clamped near the ramp's 45% level.
     - vout_mean, t_start at slow_hot
   * - DR3
     - HOLD leaves the output near 0.2 V, so soft-start begins from 0 V.
     - major
     - Pre-charge switch S0 from VIN to VOUT while HOLD; 4 uA soft-start current.
     - startup (VOUT at the end of HOLD)
   * - DR4
     - A max(VIN, VOUT) gate-drive rail cannot bootstrap at slow, -40 C, 1.08 V.
     - fatal
     - VBOOT of about 2 VIN from a clocked doubler, charged during calibration.
     - t_start at slow, vboot_min_v
   * - DR5
     - S2a as a PMOS with its well on the drive rail does not conduct (body effect).
     - fatal
     - S2a's well on VIN.
     - vout_mean at slow
   * - DR6
     - Efficiency budget short of 50% at typical.
     - major
     - Drivers on VBOOT, two switch segments, control at most 85 uA.
     - eff_typ, eff_all, iq_noload
   * - DR7
     - No output headroom at slow_hot, 1.08 V: output resistance 1.4-1.6 kohm.
     - major
     - Output resistance at most 0.9 kohm with 50 ohm switches (segment B on).
     - vout_mean, t_start at slow and slow_hot
   * - DR8
     - A search with trim proportional to code - 16 leaves up to one LSB.
     - major
     - Half-LSB offset of the trim DAC (superseded by SR2).
     - vos_cal, logic bench
   * - DR9
     - Calibration can start before the bias is up.
     - major
     - 16-clock wait (0.8 us); bias start within 0.6 us.
     - bias_start, offset
   * - DR10
     - Loop gain spreads 4-8 times; no phase margin at fast.
     - major
     - Crossover 0.7-2.5 MHz, OTA GBW at least 30 MHz, feed-forward capacitor, loop delay
       at most 30 ns.
     - loop_pm, ota_pm, line and load steps at fast
   * - DR11
     - The line step has no margin against 60 mV.
     - major
     - Highest crossover that DR10 allows; ramp proportional to VIN - VOUT/3 as fallback.
     - line_dev, line_rec
   * - DR12
     - Whole-converter runs too slow for the CI aim.
     - minor
     - At most 4 CPU-minutes a run, only used nodes saved.
     - CI wall time, run times in the README
   * - DR13
     - Ripple near its limit at fast.
     - minor
     - Drivers off VOUT; transfer spread over PH2.
     - ripple at fast

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - Segment B's on (40%) and off (15%) levels overlap once segment A alone needs 2.9
       times the duty: at slow, 1.08 V, 0.45 mA B turns off at 14% duty, A alone then
       needs 41%, B turns on again, and the output is disturbed each time.
     - major
     - Off level near 10% so that A alone needs about 29%; a slow, 1.08 V run that sweeps
       the load from 0.5 to 0.1 mA and back.
     - seg_select bench (not built yet)
   * - SR2
     - With a fixed half-LSB DAC offset the search thresholds move with the final trim:
       an offset that needs +1.4 LSB ends on code 16 (0.9 LSB left) instead of 17.
     - major
     - The half-LSB leg is switched by CAL: trim proportional to code - 16 while CAL is
       high and code - 15.5 after it.
     - vos_cal (offset bench); logic bench (not built yet)
