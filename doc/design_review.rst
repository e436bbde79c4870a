.. ----------------------------------------------------------------------------------------
.. design_review.rst  failing cases found in the reviews, their fixes, runs and status
.. ----------------------------------------------------------------------------------------

Design review
=============

One table of every failing case found by the reviews: DR1-DR13 (first review of the plan,
by reading and hand calculation), SR1-SR2 (second review of the plan), FC1-FC10 (review of the
first cut, from schematic runs of the whole converter), RV1-RV4 (review of the revised
plan), DC1-DC7 (review of the drawn core and the corners), FR1-FR10 (review of the landed
converter) and SE1-SE3 (the ends of the supply range and a late enable). Each row gives the
case, its severity, the fix in the design, the run or test that shows it and its status. Runs up to DC7 are schematic simulations in ngspice; from FR3 on the
whole-converter runs simulate the extracted layout of the power core (Magic's netlist merged by
``orange_lift/merge.py``) with every other block on its schematic. 'CI run' is the
``signoff run`` of ``.ci/run`` whose figures are in the README's results table, and a run
named by its folder (for example ``build/s-typ`` or ``s4-typ``) is a ``signoff sim`` run of that
name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Status
   * - DR1
     - At CLK rise the ramp is still at its peak, above COMP, so a reset-dominant latch set by the edge never sets and PH1 never rises.
     - fatal
     - The ramp runs only while CLK is high and rests at its base while CLK is low.
     - startup (PH1 pulse count)
     - handled: 30 PH1 pulses in the 30 cycles of the window at 1.08 V at every corner (CI run of commit f6f2eac); pulses skipped at 1.32 V are the ripple case (FC3), not a lost set
   * - DR2
     - No maximum duty: at slow_hot, 1.08 V, 0.5 mA COMP rises above the ramp peak, PH2 never comes and the loop's sign reverses past 45-50% duty.
     - fatal
     - CLK low resets the latch; COMP is clamped near the ramp's 45% level.
     - vout_mean and t_start at slow_hot
     - handled: vout_mean 2.478-2.481 V at slow_hot, 1.08 V (CI run of commit f6f2eac)
   * - DR3
     - HOLD leaves the output near 0.2 V, so soft-start begins from 0 V.
     - major
     - Pre-charge switch S0 from VIN to VOUT while HOLD.
     - startup (VOUT at the end of HOLD)
     - handled: VOUT at the end of HOLD 0.98-1.31 V (CI run of commit f6f2eac)
   * - DR4
     - A max(VIN, VOUT) gate-drive rail cannot bootstrap at slow, -40 C, 1.08 V.
     - fatal
     - VBOOT of about 2 VIN from a clocked doubler (now its own cell, boot), charged during calibration.
     - startup (vboot_min_v), t_start at slow
     - handled: vboot_min_v 2.00 V at slow and slow_hot, 1.08 V (runs v-s108, v-sh108); VBOOT now from the boot cell
   * - DR5
     - S2a as a PMOS with its well on the drive rail does not conduct (body effect).
     - fatal
     - S2a's well on VIN; S2a is now an sg13_lv PMOS driven 0/VIN.
     - vout_mean at slow
     - handled: vout_mean 2.463-2.535 V at slow (CI run of commit f6f2eac)
   * - DR6
     - Efficiency budget short of 50% at typical.
     - major
     - Drivers on VBOOT, two switch segments, control at most 85 uA; lv S1b and S2a, input decoupling.
     - eff_typ, eff_all, iq_noload
     - open: eff_typ 44.7% at typical, 1.2 V; eff_all 44.6-45.9% at 1.2 V and 39.2-40.2% at 1.32 V over the corners (CI run of commit b43fea0; signoff/pending, eff_typ and eff_all)
   * - DR7
     - No output headroom at slow_hot, 1.08 V: output resistance 1.4-1.6 kohm.
     - major
     - Output resistance at most 0.9 kohm with segment B on.
     - vout_mean, t_start at slow and slow_hot
     - handled for the row: 2.478 V at slow_hot, 1.08 V, 0.5 mA (CI run of commit f6f2eac); see FC4
   * - DR8
     - A search with trim proportional to code - 16 leaves up to one LSB.
     - major
     - Half-LSB offset of the trim DAC (superseded by SR2).
     - vos_cal
     - handled with SR2
   * - DR9
     - Calibration can start before the bias is up.
     - major
     - 16-clock wait (0.8 us); bias start within 0.6 us.
     - bias_start, offset
     - handled: bias t_start 0.14-0.43 us over the corners (CI run of 2026-12-22; bias unchanged), 0.18-0.36 us at the crossings (doc/crossings.md)
   * - DR10
     - Loop gain spreads 4-8 times; no phase margin at fast.
     - major
     - Crossover 0.7-2.5 MHz, OTA GBW at least 30 MHz, feed-forward capacitor, loop delay at most 30 ns.
     - ota_pm; loop_pm (model)
     - handled on the model: with Cp 0.3 pF in the type-II network (was 0.1 pF) and the core bench's reader mended (doc/failures.md, section 8), loop_pm is 67.12 deg at typical, 59.57 at slow, 71.07 at slow_hot and 59.92 at fast, worst over 1.08-1.32 V and 0.1-0.5 mA, crossover 0.84-4.3 MHz (model bench runs mfix-typ, mfix-slow, mfix-slow_hot, mfix-fast; 30.4, 20.3, 36.7 deg and no steady loop at fast with 0.1 pF); the planted fault ramp_resistor_double_length takes it to 34.5 deg at typical and to a loop that alternates between cycles at slow and fast, 1.32 V, where the model bench prints no margin. In the CI run of commit 555c18a the bench exited 1 there and signoff did not count the fault as caught; the bench now counts such points (row loop_osc: 0 on the unpatched model at every corner, CI run of commit 242e033) and prints no loop_pm_deg for them, and in the CI run of commit 242e033 the fault is caught by loop_pm. The same patch registered against loop_osc (2 points at slow) is not caught: at fast the patched loop's gain scatters at 0.1 mA and the bench stops (a listed miss in signoff/pending); ota_pm in the CI run (README, section 2)
   * - DR11
     - The line step has no margin against 60 mV.
     - major
     - Highest crossover that DR10 allows.
     - line_dev, line_rec
     - handled: line_dev 17.0 mV and line_rec 0 us at typical (run p-ltyp, from enable), 21.0-42.1 mV and 0-1.47 us at slow, slow_hot and fast (CI run of commit f6f2eac); the line bench now starts near the settled point (FC6)
   * - DR12
     - Whole-converter runs too slow for the CI aim.
     - minor
     - Only used nodes saved; see FC6 and RV3.
     - CI wall time, run times in the README
     - open, see FC6
   * - DR13
     - Ripple near its limit at fast.
     - minor
     - Drivers off VOUT; transfer spread over PH2.
     - ripple at fast
     - handled: ripple 41.6-49.4 mVpp at 0.5 mA at every corner with Cp 0.3 pF in the error amplifier (CI run of commit 6b2c6d0), from 83-91 mVpp at 1.32 V with 0.1 pF (CI run of commit ec319b0); see FC3
   * - SR1
     - Segment B's on and off levels overlap once segment A alone needs 2.9 times the duty.
     - major
     - Off level near 10%; a slow, 1.08 V load sweep 0.5 -> 0.1 -> 0.5 mA.
     - seg_select bench
     - open: seg_select rebuilt (VIN against VREF, switched taps, 10 us filter; spice/seg_select.spice) and not in the top; no load sweep run (signoff/pending, seg_select)
   * - SR2
     - With a fixed half-LSB DAC offset the search thresholds move with the final trim.
     - major
     - The half-LSB leg is switched by CAL: trim proportional to code - 16 while CAL is high and code - 15.5 after it.
     - vos_cal (offset bench); logic bench (logic_fail)
     - handled for the thresholds: vos_cal at most 0.514 mV over 30 seeds (CI run of commit d2281b9); the planted fault trim_bit3_wrong_side is caught. Open for the comparator: the logic bench on the model ends 84 of 337 calibrations one code from the nearest, inputs within 0.21 mV of a threshold not resolved in a bit when COMP starts at the opposite rail (run lg-typ, doc/failures.md section 7)
   * - FC1
     - No input decoupling: VIN at the pin swings 0.96-1.54 V in soft-start, 1.09-1.36 V while regulating (typical, 1.2 V, 0.5 mA).
     - major
     - cin cell: 40 sg13_hv_nmos MOS capacitors, about 1.1 nF with about 0.9 ohm of channel resistance in series, damping the bench's 1 nH.
     - startup prints vin_dev_mv and vin_over_v (rows vin_dev, vin_over)
     - handled: vin_dev_mv 23-43 mV while regulating, vin_over_v 0.031-0.053 V at every corner (CI run of commit f6f2eac); cin is one instance with m=40 (AC at typical: 1.09 nF, 0.88 ohm)
   * - FC2
     - Efficiency 43.9% against 50% and 0.78 mA at no load: the full width's gate charge paid every cycle; S1b and S2a take VBOOT drive and shifters although C1B swings only 0..VIN.
     - major
     - S1b and S2a as sg13_lv switches driven 0/VIN from the VIN domain; segment A resized to 35%; seg_select.
     - eff_typ, iq_noload, eff_all
     - open: lv S1b and S2a from the shifted phases and segment A at 35% built; efficiency 44.7% at typical, 1.2 V and 39.2-40.2% at 1.32 V (CI run of commit b43fea0); the segment select is built and not in the top (SE3)
   * - FC3
     - Ripple 113 mVpp at fast, 1.32 V, 0.5 mA: the shortest pulse moves more than a cycle's charge, PH1 pulses skipped.
     - major
     - seg_select, so that the loop works at a longer pulse with segment A.
     - ripple at fast; startup prints the PH1 count
     - handled for ripple: 42.7 / 49.4 / 41.6 / 48.1 mVpp at 0.5 mA, worst of 1.08 and 1.32 V, at typical / slow / slow_hot / fast (CI run of commit 6b2c6d0), after the loop's crossover was lowered (Cp 0.1 -> 0.3 pF, DR10); before, 88-100 mVpp at 1.32 V with PH1 pulses skipped (CI run of commit f6f2eac). seg_select, for efficiency, is still not in the top (FC2)
   * - FC4
     - Only 13 mV of headroom at slow_hot, 1.08 V, 0.5 mA before drawn wiring is added.
     - major
     - At least 30 mV of margin on the schematic before drawing.
     - vout_mean at slow and slow_hot, 1.08 V, 0.5 mA
     - handled at 1.08 V, 0.5 mA: 45.4 mV of margin at slow_hot (2.495 V) and 75.8 mV at slow (2.526 V) (CI run of commit d2281b9), 60.1 mV at slow (2.510 V, run v-s108b) with the 0.6 us fade; at slow, 1.08 V, 0.1 mA 2.548 V (run v-s108a, 2 mV inside the top), from 2.569 V with the 2 us fade (doc/failures.md)
   * - FC5
     - A run stops: fast, 1.08 V, 0.5 mA, 'timestep too small' at 10.38 us.
     - major
     - Find the node and device and mend the circuit.
     - every startup point at every corner
     - handled where run: the fast, 1.08 V, 0.5 mA startup run completes (2.501 V, CI run of commit f6f2eac); the line run at typical, 1.2 V, 0.5 mA that stopped at 12.08 us runs to the end with COMP held at ground before release and the fading start-up dead time (run p-ltyp), but the device that collapsed the step was not named (doc/failures.md)
   * - FC6
     - 14-33 CPU-minutes a whole-converter run, 68 minutes of CI.
     - major
     - Shorter windows, fewer edges and devices in the core; at most 8 CPU-minutes a run, CI at most 45 minutes.
     - run times in the README, CI wall time
     - open: 6.2-7.5 CPU-minutes a line run with damped trapezoidal integration and 7.5-9.8 a startup run at Gear, with chgtol 1e-13 and KLU's pivot threshold at 1e-2 (one run of each repeated); CI took 313.9 CPU-minutes and 2732 s on 8 cores (CI run of commit 7ff5aa8; doc/failures.md, section 13; signoff/pending, sim_cost)
   * - FC7
     - Switch wells forward biased: S2b's source-well junction up to 0.24 V (C1T above VBOOT).
     - major
     - Print the largest forward junction bias of every switch; at most 0.3 V.
     - startup prints well_fwd_v (row well_fwd)
     - open: 3 of the 16 startup points above 0.3 V (0.415 and 0.384 V at fast, 1.08 V; 0.338 V at slow, 1.08 V, 0.5 mA; CI run of commit 0b17a6b), from 10 of 16 (0.40-0.66 V, CI run of commit 2c9e0ef): the PWM comparator's latch, set on the CLK rise just before HOLD fell, gave a full 22-24 ns first pulse into the empty flying capacitors; the ramp and the latch now see HOLD through a latch open while CLK is low (doc/failures.md, section 11). What is left is COMP's rise to about 0.5 V after HOLD at 1.08 V, where the soft-start's first target lies above VOUT (signoff/pending, well_fwd)
   * - FC8
     - Block currents over budget: bias 6.8 uA (5), comparator up to 43 uA (25), dead time 7.3 uA (5).
     - minor
     - Within budget, or the miss and its cost in efficiency in doc/failures.md.
     - block benches
     - open, written down: bias 6.8 uA, comparator 34.6 uA at balance (run pc), dead time 7.3 uA; cost 0.6 points of efficiency (doc/failures.md)
   * - FC9
     - Two review documents in two folders.
     - minor
     - One table, this file; every document under doc/.
     - reading of doc/
     - handled: docs/ merged into doc/
   * - FC10
     - With CLK stopped and EN high the output falls to 0.72 V, held by S0's junction to its VOUT well (forward by about 0.48 V).
     - major
     - Clock-loss detector (clock_monitor: two RC timers reset by CLK high and CLK low) that forces HOLD, so S0 conducts VIN to VOUT.
     - clockloss bench: vout_vin_min_v and well_fwd_v (rows clockloss_headroom, clockloss_well)
     - handled: clockloss bench, typical, 1.2 V, 0.5 mA (run c-typ5): HOLD forced 0.14 us after the last clock pulse, lowest VOUT - VIN -0.069 V, largest forward junction bias 0.069 V (S0); with C2's bottom plate left floating it was 0.37 V on S2c (run c-typ4)
   * - RV1
     - seg_select cycles between segments at typical, 1.12 V, 0.5 mA and slow_hot, 1.08 V, 0.19-0.26 mA.
     - major
     - The ramp slope follows the active width (sawtooth has a SEGB input: one unit of three with A alone); levels more than 1.5 times apart.
     - load sweep 0.1 -> 0.5 -> 0.1 mA at slow and typical, 1.12 V
     - open: the sawtooth's SEGB input (one unit of three with A alone) is built; seg_select is built with VIN levels and is not in the top (see FR2 and signoff/pending, seg_select)
   * - RV2
     - The lv drivers would lead the shifted ones by about 3.3 ns at slow: both phases conduct.
     - major
     - S1b and S2a driven by an hv inverter on VIN fed from the shifter outputs, then lv inverters.
     - startup prints overlap_ns (row phase_overlap)
     - handled: a PH2-to-PH1 delay about 9 ns longer just after HOLD, fading out over about 0.6 us, covers S2c's slow turn-off while VOUT is low: overlap 0 at all 16 startup points with a 2 us fade (CI run of commit d2281b9), from up to 2.49 ns at 10 of them (CI run of commit dd16eda); with the 0.6 us fade 0 at slow, 1.08 V and slow_hot, 1.32 V (runs v-s108a, v-s108b, v-sh132b)
   * - RV3
     - The CI budget does not close: 26 whole-converter runs at 14-20 CPU-minutes.
     - major
     - At most 8 CPU-minutes a run; the line bench also runs the model's agreement.
     - run times in the README, CI wall time
     - open for the run cost: see FC6. The line bench runs the model's same step at 1.2 V and prints line_err_pct (benches/line_run.py), row model_agree (README, section 2; doc/failures.md, section 14)
   * - RV4
     - Soft-start at 4 uA begins too high: junctions to VOUT wells forward by 0.34-0.42 V.
     - major
     - About 2 uA (already in the first cut).
     - well_fwd_v in startup at every corner
     - handled for soft-start: 2 uA; the junction bias left after HOLD is FC7's
   * - DC1
     - The clock's return restarts the converter with no calibration and no soft-start: VOUT peaks at 2.643 V, C2T 0.65 V over S2c's VOUT well, 46 mA from VIN, VOUT 2.557 V 5 us later (typical, 1.2 V, 0.5 mA, CLK stopped 1.5 us).
     - major
     - LOSS resets cal_ctrl as EN low does (its synchroniser's reset), so a returning clock reruns wait, calibration and soft-start; a restart, not a resume, for any length of loss, since after a loss VBOOT and the flying capacitors are in no known state.
     - logic bench: the clock stopped for 100 ns and 1.5 us at four points of the sequence; clock-loss bench with the clock's return (not built)
     - partly: cal_ctrl takes LOSS into its reset, and the logic bench (Icarus, run logic of this change's ``signoff sim``) stops the clock in the wait, mid-search, in soft-start and after READY, for 100 ns and for 1.5 us, and checks the reset and a whole calibration after each return: 0 failures, 0 unknown outputs in 346 cases. No transistor run restarts CLK yet, so the return's peak VOUT, stress, junction bias and final VOUT are not measured (signoff/pending, clock_return)
   * - DC2
     - No power-on reset: with EN tied to VIN, or high before VIN is up, the sequencer is never reset.
     - major
     - A power-on reset (spice/por.spice: VIN against VREF with switched-tap hysteresis, a reference-present check, a 0.5 us filter) into cal_ctrl's reset (por_n); unused state codes to WAIT with reset outputs; HOLD = hold or CAL or LOSS in the top.
     - logic bench's reset test with EN high from time zero; por bench at every corner; a startup run with EN tied to a ramping VIN (make por-ramp)
     - closed: the logic bench starts with EN high from time zero and por_n low from 0.5 ns, checks every output known and in reset before and after the first clocks, then a whole calibration after the release, and drops por_n mid-search and in soft-start: 0 failures and 0 unknown outputs in 346 cases (``signoff sim`` run logic). The por bench's rows (release 1.014-1.016 V, reset 0.902-0.903 V, 200 ns dips rejected, a missing VREF holds the reset) are met at every corner (runs por of each corner). The supply-ramp run is FR8's
   * - DC3
     - The bias bench cannot fail a reference that never starts.
     - major
     - Each output held to its design current in both cases, timed from fixed starts; a scratch run without the start-up device fails bias_start.
     - bias rows bias_start, bias_low, bias_high; scratch runs nostart_typical and nostart_slow
     - closed: the bias bench times each output from EN's rise and from VIN reaching vdd and holds each final current to 0.7-1.3 uA in both cases (0.73-1.25 uA over the four corners, ``signoff sim`` runs of the bias bench). A scratch copy of the bias block without its start-up devices XMS1-XMS4 (runs nostart_typical and nostart_slow, outside the project tree) prints no t_start_us and names the outputs below the band, so bias_start gets no value and bias_low fails; the old bench passed the same copy at typical with t_start_us 0.0006
   * - DC4
     - A second regime at 1.2 V, outside every ripple row (91-103 mVpp at fast in the line bench's start); COMP swings a third of the ramp at typical, 1.32 V, 0.5 mA.
     - major
     - The line bench prints ripple before and after its steps, held to 75 mVpp; COMP's ripple well below the ramp with seg_select's longer pulses.
     - line prints ripple_pre_mvpp, ripple_post_mvpp and ripple_mvpp (row line_ripple)
     - partly: the line bench prints ripple_pre_mvpp, ripple_post_mvpp and ripple_mvpp, and the project row line_ripple holds the larger to 75 mVpp: 38.8 / 35.6 / 37.5 / 48.0 mVpp before the steps and 38.1 / 34.2 / 32.0 / 45.1 after them at typical / slow / slow_hot / fast (CI runs of commits 555c18a and 242e033, the same figures, schematic; fast from the rerun at trtol 1), where the near-settled start of an earlier line deck had found 91-103 mVpp at fast; efficiency is read in the regime the line run holds before its steps. COMP's swing at 1.32 V and seg_select are not touched (signoff/pending, seg_select)
   * - DC5
     - Entering HOLD from PH2 shoots through VIN, S2a, C1B, S1b to ground (estimated 0.5-1 ns at 35-50 mA an entry).
     - major
     - S1b's HOLD pull-up, C2B's HOLD clamp and S0's HOLD terms take HOLD with a delayed rise (10-21 ns, a long-channel PMOS into a gate capacitor) and a prompt fall, so they close only after every PH2 switch has opened.
     - clock-loss bench: hold_overlap_ns and iin_peak_stop_ma (rows hold_overlap, hold_iin)
     - closed: at typical, 1.2 V, 0.5 mA with CLK stopped low the PH1 and PH2 switches overlapped 1.94 ns before (S1b against S2a, the clamp against S2b; run he/cl_typ) and 0 ns after, with a peak VIN current of 1.09 mA after the stop against 26.1 mA in the running cycles and the junction bias 0.11 V (run he/cl_typ3; doc/failures.md, section 11)
   * - DC6
     - The start-up window is not settled: VOUT falls 20 mV across 8.5-10 us at slow, 1.08 V, 0.1 mA.
     - major
     - The loop settled before the window at every point; startup prints the drift across the window, held to 10 mV.
     - startup prints drift_mv (row drift)
     - closed: drift_mv at most 1.13 mV at all 16 startup points (slow, 1.32 V, 0.5 mA), with Cf 1 pF and its preset near the operating charge (CI run of commit d7a0bbc)
   * - DC7
     - The run cost does not fit CI's machine: 563 CPU-minutes for the converter's signoff run, CI 71-114 minutes on 8 cores.
     - major
     - The whole .ci/run within 240 CPU-minutes; benches in which the logic only holds its outputs take a tie-cell view, so ngspice keeps its analog trtol, once the collapse that stops such a run is mended; the extracted core merged.
     - README: CPU minutes of each bench, the CI's total and wall time
     - partly: every whole-converter deck keeps ngspice's analog trtol and KLU with a pivot threshold of 1e-2, which ends the kilovolt Newton iterates behind the stops (no run repeated at trtol 1 in the CI run of commit 7ff5aa8); the line, loadstep and clock-loss decks take damped trapezoidal integration; every such deck takes chgtol 1e-13; the late-enable start runs beside the converter's configuration. CI's 313.9 CPU-minutes and 2732 s still miss 240 and 45 minutes (README; signoff/pending, sim_cost)
   * - FR1
     - The feed-forward cancels only a third of the line gain: at fixed COMP the stage moves by about 2.1 V/V with a slope proportional to VIN, and the model rejects a 200 kHz VIN tone by 6.5 / 13.8 / 19.2 dB at 1.08 / 1.2 / 1.32 V.
     - major
     - A ramp slope proportional to VIN - V3, V3 about VOUT/3 from a buffered VREF (never from VFB or VOUT), its gain tuned on the model; more loop gain at 1.08 V.
     - rejection at every corner (stretch 26 dB), line_dev, loop_pm
     - closed for the slope: the sawtooth's current is (VIN - VREF) / R from a resistor held at VREF by an OTA (spice/sawtooth.spice), so the slope moves by 1 / (VIN - 0.8 V); line_dev 18.2-39.4 mV and line_rec 0-1.92 us at 1.08, 1.2 and 1.32 V at every corner (CI run of commit d7a0bbc; doc/failures.md, section 12). The stretch row rejection on the model, which now carries the bias's lag after a VIN step, misses 26 dB at every corner (signoff/pending, model)
   * - FR2
     - Segment select cannot reach the efficiency row's point: at typical, 1.2 V, 0.5 mA segment B must switch, and about 0.7 mW goes to drive, shifters, doubler, control and bias against 0.27 mW planned (45.9%).
     - major
     - A loss budget measured per block; segment A sized with its drivers to carry 0.5 mA at typical, 1.2 V with 150 mV of headroom; B on through soft-start and where A cannot hold the load.
     - eff_typ, iq_noload, a loss table, load sweeps
     - open: the segment select was built and tried in the top, B off once READY above 1.26 V: 44.9-46.1% at 1.32 V, but the change of segments kept the start-up at slow, 1.32 V from settling, so SEGB stays tied high; eff_typ 44.8% at typical, eff_all 39.3-39.5% at 1.32 V at typical, slow_hot and fast (CI run of commit d7a0bbc; signoff/pending, eff_typ, eff_all and seg_select)
   * - FR3
     - The converter rows did not see the drawn core, and on the drawn core a PH1 switch and S2c's segment A conducted together for up to 3.95 ns just after HOLD (typical, 1.08 V, 0.5 mA; run x-startup-typ); at typical, 1.32 V, 0.1 mA the startup run stopped at xtrtol 7.
     - major
     - ``make build`` extracts the drawn core (``signoff extract``) and merges its fingers and MIM units (``orange_lift/merge.py``, unit tests in tests/test_merge.py); power_core's ``layout`` and ``extracted`` keys make every whole-converter bench and the model's core bench simulate it. S2c's turn-off pre-drivers d3a and d3b are pulled down from the VIN domain as PH2 falls (XD3AH 2 um, XD3BH 6 um), since the VOUT-domain shifter is slow while VOUT is near 1 V; the start-up dead time's capacitor (XC2X, 73.5 fF) joins the PH2-to-PH1 delay node while EXT fades; both delay nodes carry 19.4 fF (XC1, XC2; about 3 ns between the phases, for the VBOOT-shifted turn-offs of S1b and S2b); the dead-time generator's logic nets carry 5 fF (doc/failures.md, section 10).
     - phase_overlap and every converter row at every corner on the extracted core
     - closed: every whole-converter bench (startup, line, loadstep, clock loss) and the model's core bench simulate the merged extracted core (power_core's ``layout`` and ``extracted`` keys in signoff/orange-lift.toml; ``build/merged/power_core.spice`` from ``make build``). In the CI run of commit 2c9e0ef phase_overlap is 0 ns at all 16 startup points, and no startup or line point reran at trtol 1: the stops at typical, 1.32 V (startup) and at slow, 1.32 V (startup, and the line run) were mended by 5 fF on the dead-time generator's logic nets and on the PWM comparator's O2 (doc/failures.md, section 10). At slow, 1.08 V, 0.5 mA KLU finds no operating point and the startup command repeats the run with Sparse 1.3, as it says in its note. Against the schematic core (CI run of commit 71ad9e9) every row met there is met on the drawn core but drift at slow_hot (10.4 against 8.7 mV; the row drift is in signoff/pending at slow as well, no mend tried); eff_typ (45.0%), well_fwd (0.66 V) and model_agree at slow (37.3%) stay in signoff/pending as before
   * - FR4
     - A short clock loss restarts the loop from zero duty with soft-start spent: VOUT fell about 0.5 V before it recovered.
     - major
     - A loss of any length restarts the converter through the logic's reset (DC1), chosen over resuming a short loss and written down in doc/datasheet.md, section 6.
     - the clock-loss bench at two loss lengths
     - partly: the choice is made and the logic does it (DC1); the clock-loss bench does not yet restart CLK at two loss lengths on transistors (signoff/pending, clock_return)
   * - FR5
     - The CPU budget assumed a 2-core CI machine; CI runs on 8 cores (CI of commit 71ad9e9: 300.9 CPU-minutes, 45 minutes alone).
     - minor
     - The specification's 30 minutes on 8 cores (240 CPU-minutes) stays the aim; the ceiling is 45 minutes of wall time alone.
     - the CPU sum and wall time that ``.ci/run`` prints
     - open: the CI run of commit 7ff5aa8 took 313.9 CPU-minutes and 2732 s of wall time on 8 cores, that of commit b43fea0 563.5 CPU-minutes and 4949 s with the same whole-converter decks on another machine, over both the aim of 240 CPU-minutes and the ceiling of 45 minutes (signoff/pending, sim_cost)
   * - FR6
     - The ramp's base is feed-forward that the model lacks: the base (the ramp current through 16 kohm, 0.08 VIN) moves the PWM pulse about as much as the slope, while the model holds it fixed.
     - major
     - The ramp bench prints base and slope against VIN and the model carries both, or the base comes from a fixed bias current.
     - model_agree, the ramp bench's figures
     - closed: the base is a 4 uA mirror of the bias into 25 kohm (spice/sawtooth.spice); the ramp bench takes the bias block, and the model carries the base's rise while the bias lags a VIN step (doc/failures.md, section 14)
   * - FR7
     - seg_select's levels as VIN taps have no off level under the matched ramp: B stays on or the segments cycle at 1.08-1.12 V, 0.35-0.45 mA.
     - major
     - Duty levels taken from the sawtooth's own current and base, with hysteresis larger than a toggle's duty jump.
     - load sweeps at typical, 1.08 and 1.12 V, and at slow
     - open: the select built takes its levels from VIN taps (1.26 V off, 1.23 V on, 10 us filter) and B stays on at 1.08-1.2 V; not in the top (signoff/pending, seg_select); no load sweep run
   * - FR8
     - A power-on reset from the bias block's start-up is too early: with EN tied to VIN on a 20 us ramp at slow the calibration ends at 0.70 V on code 31 and VOUT stands at 2.645 V.
     - major
     - A VIN detector against VREF with switched-tap hysteresis and a 0.5 us filter, released at 1.014-1.016 V and reset at 0.90 V at every corner (spice/por.spice).
     - the logic bench's reset test with EN high from time zero; a startup run with EN tied to a ramping VIN at slow
     - partly: the reset releases at 1.014-1.016 V at every corner (por bench). With EN tied to VIN on a 20 us ramp at slow (make por-ramp, run v3/por_ramp, outside CI) the reset released at VIN 1.080 V, the wait ended at 20.97 us with VIN at 1.080 V, the calibration ended on code 16, as the normal start at slow, 1.08 V, 0.5 mA did in the CI run of commit 0b17a6b, and VOUT stood at 2.461 V at the end of the 32 us run (peak 2.479 V). At slow_hot the amplifier reaches 60 dB of gain only at 1.06 V, above the 1.03 V ceiling of the release (signoff/pending, por_gain)
   * - FR9
     - The drawn core's cost was read under shared load (28.6 against 28.2 minutes side by side).
     - minor
     - The README's CPU table gives the CPU seconds that the commands themselves print.
     - the README's CPU table
     - closed: the README's CPU table gives each bench's CPU minutes from the notes that the startup, line, loadstep, clock-loss and model commands print (user and system time of the command and the ngspice, iverilog and vvp runs it waited for), from the CI run of commit 2c9e0ef, and the CI's CPU sum and wall time that ``.ci/run`` prints; the side by side of the drawn and the schematic core ran both at once on this machine with nothing else: 655 against 664 CPU-seconds at typical, 1.08 V, 0.5 mA (runs s8-typ and s8-sch-typ, commit a7c6afe)
   * - FR10
     - The plan said HOLD forces PH2 on; the landed dead time opens both phases while HOLD.
     - minor
     - The plan says that HOLD opens both phases.
     - reading
     - closed: the README's block table and ``spice/dead_time.spice`` say that HOLD opens both phases; read, no run
   * - SE1
     - Step up from 1.08 V at slow: 103 mV, over 3 us back to 1%.
     - major
     - Slope following VIN - VREF, fixed base, Cf 1 pF.
     - line_dev, line_rec
     - closed: 41.2 mV, 1.97 us (CI run of commit b43fea0)
   * - SE2
     - EN after a supply ramp: output still rising in the startup window at slow.
     - major
     - Cf preset near its operating charge: NRF on 0.171 VIN, NF via a transmission gate.
     - t_start_late
     - closed: 5.12 us (CI run of commit b43fea0)
   * - SE3
     - Efficiency 39.4% at 1.32 V, 0.5 mA against 40%.
     - major
     - None kept: a segment select met it, but upset the start-up.
     - eff_all at 1.32 V
     - open: 39.2-40.2% (CI run of commit b43fea0; signoff/pending, eff_all)
