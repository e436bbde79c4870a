# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic simulations in ngspice at the corner named, but in sections 10 to 14, whose
whole-converter runs simulate the extracted layout of the power core.

## 1. Error amplifier

| failure | cause | fix |
|---|---|---|
| Bias start-up took 0.66 us at slow_hot. | About 0.6 pF of output-mirror gate area on the NMOS bias line, and the start-up sense device released the kick too early. | Output devices 4u/1u instead of 8u/2u; sense device 2u/1u. |
| The bias start-up circuit leaked into the core at fast (start-up node held at 0.43 V). | The pull-up was too strong. | Pull-up L = 40 um and a sense device of twice the core width. |
| Bias outputs came out 2.6 times the core current instead of 2. | Strong DIBL of sg13_lv NMOS (+33% from VDS 0.31 to 0.6 V, even at L = 4 um). | Resistor retuned for 1 uA at typical; cascoded outputs are still to come. |
| OTA DC gain of only 27-43 dB. | sg13_lv NMOS intrinsic gain is 24-35 at these currents. | Cascoded second-stage sink, input pair at L = 1 um. |
| OTA input pair in triode. | The low NMOS threshold puts the tail near 0.5 V while narrow PMOS loads needed VSG = 0.56 V. | Wide, short PMOS loads (VSG about 0.43 V). |
| OTA unstable (phase margin below zero). | About 1 pF of pair input capacitance (72 um2 of gate) and a current limiter degenerating the second stage. | 12 um2 pair, 12 uA second stage, limiter removed, Cc 0.42 pF with a 5.2 kohm zero resistor. |
| Tail and second-stage currents wrong. | They mirrored a diode of another channel length. | The NMOS bias diode uses L = 2 um like them. |
| Trim LSB of 1.03 mV against 0.8 mV. | DIBL raised the DAC unit current. | 33-unit reference diode: LSB 0.79 mV at typical. |
| About 10 mV of error in the calibration decision. | The type-II network's current flowed through the switch that ties the inverting input to VREF. | The network is opened as well while CAL is high. |

## 2. Ramp, comparator and dead time

| failure | cause | fix |
|---|---|---|
| A classic two-stage comparator (mirror load, then a common-source stage) took 5.8 ns at typical. | The high-impedance first-stage output had to swing about 0.45 V with gm x 10 mV of current. | Diode loads on the input pair and x4 mirrors into one output node. |
| COMP was pulled up 17 mV while the ramp ran. | With the mirror load the COMP-side input device went into triode and its gate-channel capacitance (about 80 fF) coupled RAMP into COMP. | Diode loads (as above). |
| Slow output with an inverter that trips near the PMOS threshold. | At 1.08 V and -40 C that inverter trips only near 0.43 V. | The output rests low and trips near the NMOS threshold; the latch was rebuilt in NAND form. |
| A cross-coupled gain boost made the delay 8.4 ns. | It takes current from the diodes that the mirrors copy. | Removed. |
| The comparator stopped tripping with a 6 uA limit on its PMOS output mirror. | The limit moved the balance point (a large systematic offset). | Removed; the current near balance is still over budget (see signoff/pending). |
| Second-stage mirrors at L = 0.5 um were too slow. | The pole at the PMOS mirror node and its Miller capacitance. | L = 0.25 um and a 10 uA tail. |

## 3. Power stage

| failure | cause | fix |
|---|---|---|
| VBOOT only 1.77-1.81 V at slow with 20 um doubler devices. | The hv NMOS refill device has a gate drive of only VIN with its body at GND. | Refill NMOS 160 um and pass PMOS 80 um: 1.91-1.99 V at slow. |
| Output resistance 1.15 kohm at slow with switches sized for 50 ohm from their DC resistance. | Partial charging and VBOOT droop weaken the switches. | Segment B widened 1.8-2.3 times: 0.84 kohm at slow, 0.93 kohm at slow_hot (still over 0.9). |
| Segment A alone peaks at 2.42 V at 0.5 mA, typical. | A is 20-24% of each switch, not 35%; a longer PH1 then shortens PH2 and lowers the output. | Open: segment B stays on until seg_select is built, at a cost in efficiency. |
| Switching power with segment A alone 0.22 mW against 0.17 mW. | The widened doubler devices. | Open. |
| S2b's source-well junction is forward biased by up to 0.24 V open loop at 45% duty. | C1T rises above VBOOT. | Open. |
| C2T reaches 3.40-3.49 V open loop with too much duty for the load. | Only the loop bounds the duty. | Closed-loop stress is measured by the startup bench (vmax_dev_v). |
| Open-loop bench: the operating point with `.ic` failed at ss, -40 C, and the fallback transient start ignored it. | Floating high-impedance nodes. | `.options rshunt=1e10` in the deck. |

## 4. Whole converter

| failure | cause | fix |
|---|---|---|
| The calibration ran twice as fast as designed in the whole converter (16 clocks took 0.4 us). | The input bridge of d_cosim had two thresholds; a clock edge passing through the band between them reads as 0 -> x -> 1, and Icarus counts both as rising edges. | One threshold at VIN/2. |
| The output rose to 2.05 V within 0.45 us of HOLD's release, ahead of soft-start. | The type-II network floats during calibration, and COMP leaves it at the comparator's rail: the first cycles run at high duty. | Cf is preset to -0.8 V while CAL is high (NF to VREF, the Rf end to GND). |
| Whole-converter runs stopped with "timestep too small" at 2.73 us (1.08 V, during the last calibration decision) and at 5.1-5.6 us (0.5 mA, during soft-start). | During calibration COMP sits near its trip point with the Miller capacitor open, and the ramp crossing it in the PWM comparator kicks that node (a real disturbance of the decision, and the collapse in the simulator). The later collapses are at switching edges. | The ramp now rests at its base while HOLD (its clock is gated by HOLD in the top). The whole-converter benches run with gmin 1e-10 and 100 Newton iterations a time point. |
| The output settled slowly at the end of soft-start: 2.474 V in the 9-11 us window at 1.32 V, 0.1 mA, and t_settle 7.8 us against 8. | The soft-start current has a subthreshold tail; 70 nA into the divider's 218 kohm is still 2% of the output. | The ramp's charging current is doubled (about 250 nA), so the tail ends about 2 us after SS_GO. |
| Every slow-corner run, and typical at 1.08 V and 0.5 mA, stopped with "timestep too small" 8-15 ns after a CLK rise in the first microsecond after HOLD, where the ramp crosses COMP. | Two causes were found. With 4 uA the soft-start aimed the loop below 0 V, so for about 1 us no charge was delivered and the load pulled VOUT 0.2-0.3 V below VIN, forward biasing the junctions of the PMOS switches whose wells sit on VOUT. Many short internal nets (stack nodes, latch nodes) carried no capacitance at all. | The soft-start current is 2 uA, which aims the loop near 1.0-1.15 V from the start. Every internal net carries at least 1 fF of wire load. |
| VOUT reached only 0.51 V by the end of HOLD at slow, 1.08 V, 0.5 mA, so soft-start began far below VIN. | S0's gate driver runs from VOUT; with VOUT near 0.5 V its pull-down (an hv NMOS driven to VOUT) stays off at -40 C, and S0 never turns on. | An hv NMOS pulls S0's gate down directly from HOLD in the VIN domain. |
| At fast, 1.08 V, 0.5 mA the startup run still stops with "timestep too small" at 10.38 us, after 3 us of regulation at 2.50-2.51 V. | Not found; the stop came at a switching edge like the others. | With the repaired core (input decoupling, lv S1b and S2a, the boot cell) the same point runs to the end (run s-fast: 2.501 V, 48.5 mVpp); the node and device of the old stop were not identified. |

## 5. Repairs of the first cut's review

Runs are named by their `signoff sim --out` folder under `build/` (schematic, one corner).

| failure | cause | fix |
|---|---|---|
| After HOLD the first PH1 pulled C1T to -1.05 V: 3.62 V across S2b (VBOOT to C1T), junctions at C1T and C2T forward by 0.76-1.13 V, and both phases counted as conducting for 2.7-3.8 ns (typical, 1.08-1.32 V, 0.5 mA, run s-typ). | HOLD left PH2 on, so C1 and C2 sat in series between VIN and VOUT (both near VIN through S0) and C1 took about -VIN from the operating point. The "overlap" was S1a conducting with its gate off, its source pulled below ground. | The dead-time generator holds PH2 low as well while HOLD: both phases open, C1 and C2 start near 0 V and charge with the right sign. |
| The input capacitor as 40 MOS instances added 40 model evaluations to every time point of a whole-converter run. | One instance per unit. | One instance with m=40; AC at typical: 1.09 nF and 0.88 ohm, as the 40 instances gave. |
| Block currents over their budgets (review FC8): bias 6.8 uA against 5 (CI run of 2026-12-22), PWM comparator 34.6 uA with COMP at the ramp base and 20.6 uA while the ramp runs against 25 (pwm_cmp bench, run pc, typical), dead time 7.3 uA against 5. | The comparator's x4 mirrors draw their full current near balance, where it rests while CLK is low; the bias block's five cascoded outputs; the dead-time delays' 6 uA starved pull-ups. | Not mended. The excess is about 14 uA, 17 uW at 1.2 V: 0.6 points of efficiency at 1.2 V, 0.5 mA (input power about 2.7 mW), and 2% of the 0.8 mA no-load budget. |
| The feedback divider alone put 47 mV of 3-sigma error on VOUT against the +-50 mV band (divider_match bench, 30 seeds, typical, run dm). | rhigh units of 0.5 x 14.5 um: too little area for their mismatch. | Units of 1 x 29 um (same resistance, four times the area): 23 mV (run dm2); the feed-forward capacitor from 0.25 to 0.31 pF keeps the divider's gain and phase near 1-3 MHz within 0.3 dB and 3 degrees of the first cut's. |
| With PH2 open while HOLD, C1 still started reversed: C1B sat at VIN while C1T sat near 0 V, so the first PH1 still pulled C1T to -1.03 V (3.60 V on S2b, 1.14 V of junction bias; typical, 1.32 V, run s-typ2). | At the operating point, with VBOOT still near 0 V, the VIN-domain drive of the lv switch S2a came out low, and S2a charged C1B to VIN. | The lv finals of S1b and S2a are NANDs with the inverted HOLD: while HOLD, S1b holds C1B at ground and S2a is off (0.50 V, 2.82 V; run s-typ3). |
| Just after HOLD, C2T rose 1.21 V above VOUT at slow, 1.08 V (run s-slow3). | S2c's pull-down was driven from the VOUT domain, and VOUT is near VIN then, so S2c's gate drive was weak as C2T rose. | S2c's final NMOS takes its gate from the VBOOT pre-driver that drives S2b: 0.48 V (run v-s108). The rest is the channel drop of S2c under the first full pulse (signoff/pending, well_fwd). |
| With the clock stopped and HOLD forced, C2T stayed 0.37 V above the falling VOUT, on S2c's well junction (clockloss, typical, run c-typ4). | C2 floated with its charge while VOUT fell to VIN through S0. | A small hv NMOS holds C2B at ground while HOLD, as S1b holds C1B: 0.07 V (run c-typ5). |
| A seg_select first cut in the whole converter (typical, 1.32 V, 0.5 mA, run s-seg) turned segment B off at 3.33 us and never on again; COMP swung 0.03-0.33 V through soft-start, VOUT reached 2.40 V by 5.1 us and ngspice stopped at 5.13 us with "timestep too small". | Not analysed yet: the hysteresis sits on COMP, which swings by more than the on-off spacing while the loop is far from regulation. | Open: seg_select stays out of the top (signoff/pending). |
| The line run at typical, 1.2 V, 0.5 mA stopped with "timestep too small" at 12.08 us, 2.1 us after the 120 mV step up (CI run of commit f6f2eac). | A rerun that saves the core's nodes (run diag) stops at the same point: 2 ns after a clock edge, with PH1 just risen, the ramp crosses COMP (0.232 V against 0.208 V) and the comparator resets the PWM latch inside PH1's rising edge, the shortest-pulse race that also skips pulses at 1.32 V. The device that collapses the step was not isolated. The same point ran to the end before the HOLD repairs, the sizes from make size, S2c's pull-down from VBOOT and the larger divider units (run l-typ). A second rerun saving every node from 12.06 us (run diag2, outside the project tree) stopped at the same 12.0762 us: the last points show the PWM latch's reset beginning (RSTB 1.29 -> 0.76 V, QN -4 to +7 mV) and every saved node smooth; the collapse is inside one step, and its device is still not named. | Not mended as a cause. With COMP held at ground between calibration and release and the longer start-up dead time (the two repairs above), the same run goes to the end: line_dev 17.0 mV, line_rec 0 us, eff 46.3%, VOUT 2.510 V (run p-ltyp). |
| S2c's C2T junction forward by 0.44-0.59 V in the first cycles after HOLD at every corner (CI run of commit dd16eda). | COMP leaves the calibration at the last decision's level (0.17-0.85 V) and had not settled in the one clock between CAL falling and HOLD falling: the first PH1 ran 8-14 ns wide with C1 and C2 empty, and the first PH2 dumped about 2 VIN of excess through S2c. | The error amplifier pulls COMP to ground while HOLD is high and CAL low (two series NMOS), so the loop raises COMP from below the ramp base after HOLD: the first PH1 is 0.8 ns (fast, 1.32 V, run p-f132). well_fwd 0.59 -> 0.50 V there (run p-f132b), 0.39 -> 0.27 V at slow_hot, 1.32 V (run p-sh132c), 0.48 -> 0.34 V at slow, 1.08 V (run p-s108c). What is left at fast is the soft-start limit cycle: 8-9 ns pulses every third clock. |
| A PH1 switch conducted while S2c was still turning off, up to 2.5 ns, in the first 0.6 us after HOLD (10 of 16 points, CI run of commit dd16eda). | S2c's turn-off runs on the VOUT domain, and VOUT is still 1.3-1.8 V then: its hv PMOS pull-up has 0.6-1.1 V of overdrive against 1.8 V when regulating. | Just after HOLD the dead-time generator adds 75 fF to its PH2-to-PH1 delay node through a switch whose gate is charged to VIN while HOLD and decays with 2 us after it (3.0 -> about 12 ns, fading out). First tries: 30 fF until READY (+3.7 ns; overlap 0 at slow_hot, 1.32 V, run p-sh132, but 4.2 ns at slow, 1.08 V, run p-s108, where VOUT is 1.0 V at the first pulses); 75 fF until READY (overlap 0, run p-s108b), whose step at READY moved VOUT by 25 mV for 4 us (2.544 V mean). With the fading delay: overlap 0 at slow, 1.08 V (run p-s108c), slow_hot, 1.32 V (run p-sh132c) and fast, 1.32 V (run p-f132b, 75 fF until READY), VOUT 2.526 and 2.503 V. |
| Line and loadstep started near the settled point: COMP kicked by 150 mV at the start (typical, first try of the near-settled decks). | The logic's outputs are 0 at the operating point (the dac bridges), so the OTA's first stage and the doubler's pump nodes started far from their working levels. | Initial conditions on the OTA's first stage (N1), the loop filter node and the pump nodes, from a startup snapshot at 9.80 us: the output is within 1 mV of its level 0.4 us after the start (runs l-typ, l-slow of the cost work). |
| xtrtol=7 (ngspice forces trtol to 1 when XSPICE bridges are present) cut the time points a cycle by 39% but stopped the line run with "timestep too small" at 1.23 us. | The looser truncation control lets the step grow through the switching edges. | Not used: it is also a tolerance change beyond the 15% the cost budget allows. |
| At fast, 1.2 V, 0.5 mA the line bench started near the settled point finds an irregular regime (cycle-mean input current 0.3-3.9 mA, 91-103 mVpp, eff 52.5%), where the run from enable pulses every cycle (50 mVpp, eff 46.2%) until its VIN steps, then enters the same irregular regime and keeps it for 3 us. | Two regimes hold at the same point: the loop's large-signal limit cycle at short pulses (the shortest pulse moves more charge than a cycle needs, as at 1.32 V). | Not mended; noted in benches/line.sp. No row reads ripple at 1.2 V; ripple at 1.32 V is pending. seg_select is the planned fix. |
| The loadstep bench started near the settled point stopped with "timestep too small" at 4.98 us (typical, run q-ls, with COMP held at ground before release and the fading start-up dead time); the line bench started the same way ran to the end (run q-ltyp). | Not isolated: the same collapse inside one step as the line run from enable had at 12.08 us (run diag2). | The loadstep bench runs from enable again, as before; the line bench keeps the near-settled start. |
| vout_mean 2.569 V at slow, 1.08 V, 0.1 mA (limit 2.55; CI run of commit d2281b9), 2.52-2.54 V at the other slow points; 2.463-2.535 V at every point before the start-up repairs (CI run of commit dd16eda). | VFB sits at 800.0 mV, but VFB/VOUT falls to 0.309 against the divider's 0.32: while COMP drifts down (0.27 -> 0.16 V over 4 us) the type-II network's Cf carries about 0.13 uA out of the VFB node, so VOUT stands high by that current times the divider's upper leg until COMP stops. COMP drifts because the start-up dead-time extension fades with 2 us: the same COMP gives a longer PH1 as it fades, and at 0.1 mA, 1.08 V the pulses are short enough for 9 ns to matter. | The fade is now 0.6 us (0.6 pF in place of 2 pF on the extension's gate), over while VOUT is still ramping. vout_mean 2.548 V at slow, 1.08 V, 0.1 mA (run v-s108a), 2.510 V at slow, 1.08 V, 0.5 mA (run v-s108b) and 2.484 V at slow_hot, 1.32 V, 0.5 mA (run v-sh132b); the phase overlap stays 0 at all three. 2.548 V leaves 2 mV of margin at that point. |
| The startup bench's post script failed on a run that ended at exactly 10 us: "window 8.5e-06..1e-05 lies outside the data" (run s-typ3). | The last time point was 9.999999999999999e-06, a rounding below the window's end. | The transient runs 20 ns past the window's end (startup 10.02 us, line 16.02 us). |
| The line run at slow, 1.2 V, 0.5 mA stopped at 1.03 us with 'timestep too small' (timestep 2.5e-22) in the CI run of commit ec319b0, the first with the line bench as a command; typical ran to the end (run ln-typ). | The same stop at 1.0275 us in a `signoff sim` run of the line bench at slow (run ls-slow) and in a copy that saved every node (run ls1, outside the project tree). The last accepted points are 0.17 ns apart, with no shrinking step before them: the ramp (0.21 V) has just crossed COMP (0.177 V, near the bottom of its range at slow with VIN at 1.2 V), the PWM comparator's RSTB is mid-edge (1.14 -> 0.59 V over two points) and every other node moves by less than 10 mV a point; no point after it converges at any step, with 100 or 500 Newton iterations (run lsv_itl). The device whose model fails to converge is not named. The plain deck that ran through in the CI run of commit d2281b9 had the same circuit but the cells in another order, which changes the matrix and its rounding. | The line deck runs at ngspice's default gmin, 1e-12, in place of 1e-10: the same copy then runs past 1.3 us (run lsv_g12), as it does with reltol 1e-4 (run lsv_r4, slower). A 1 ns cap on the step passed 1.03 us but stopped at 4.58 us (run ls2), so the cap stays at 0.2 ns. The other whole-converter decks keep 1e-10, with which their runs went through at every point in the CI run of commit ec319b0. |
| Whole-converter runs took about twice the CPU time of the earlier sessions on this machine: 35 CPU-minutes for a startup run at typical, 1.08 V, 0.5 mA (run st-base), against 15-20 before, and the CI run of commit ec319b0 did not end within CI's 120 minutes. | The cost is in device evaluation (87% of 542 s for the first 4 us, 2.85 Newton iterations a point, 3.8 ms an iteration; run ru with `rusage all`), at the switching edges: a 1 ns cap on the step (run B) removes 22% of the time points, mostly the cheap ones while HOLD, but only 7% of the CPU (32.5 against 35.0 CPU-minutes); 0.5 ns (run C) the same; itl4 20 against 100 nothing (runs itl20, klu100). | The loadstep bench starts near the settled point again (7.5 us in place of 14 us from enable; settle_us 0, droop 53 mV at typical, run ls-new) and the clock-loss bench too (4 us in place of 10; vout_vin_min -0.069 V and well_fwd 0.069 V at typical, as from enable, run cl-new). The switching core's edges and device count, the lever that the cost budget names, are not changed yet (signoff/pending, sim_cost). |
| KLU in place of Sparse 1.3 cut 7% of the CPU (8.0 against 8.6 CPU-minutes for the first 4 us at typical, 1.08 V, 0.5 mA; runs acct_klu, acct_sparse), but in the first CI try with it the startup run at slow, 1.08 V, 0.1 mA stopped at its operating point: 'singular matrix: check node xdut.saw_clk', then gmin and source stepping failed and the transient's operating point too. | Sparse 1.3 found the same operating point in every earlier CI run; KLU's pivoting treats the near-singular matrix of the start (EN low, the logic's outputs at 0) differently. The cause in the circuit is not isolated. | Sparse 1.3 kept in every deck; the CI run was stopped and started again without KLU. |
| With Cp 0.3 pF (loop_pm met on the model at every corner, ripple at 0.5 mA 41.6-49.4 mVpp against 83-91 before) the startup's well_fwd rose to 0.19-0.74 V (10 of 16 points above 0.3 V, from 9 of 16 at 0.17-0.53 V), and model_agree to 54-68% at typical, slow and slow_hot (CI run of commit 6b2c6d0). | well_fwd: S2c's junction at C2T in the first cycles after HOLD (0.68 V at 3.05 us at slow, 1.32 V, 0.5 mA, at most 0.17 V after 3.5 us); model_agree: the transistors' line step grew (20 -> 26 mV at typical) while the model's shrank (16 -> 10.5 mV). Neither is analysed yet. | Open (signoff/pending, well_fwd and model_agree). |
| The CI run of commit a58af9d did not end within CI's 120 minutes; a startup run took 35-53 minutes. A settled 1.5 us copy of the clock-loss deck at typical, 1.2 V, 0.5 mA takes 414 s alone with the same time points and iterations as with the circuits of commit d2281b9 (Cp 0.1 pF, 2 us start-up dead-time fade; 367-379 s beside two other runs), so the circuit changes since then do not explain it. | Looser tolerances were tried on that copy (CPU against 500 s beside five others): trap 391 s, reltol 2e-3 430 s, chgtol 1e-13 349 s (output -1.7 mV), xtrtol 3 291 s, trap with reltol 2e-3 270 s, trap with a 1 ns cap 315 s; trtol, vntol and 'newtrunc' change nothing (trtol is held at 1), KLU about 10%. Full startup runs at the known hard points (slow 1.08 V 0.1 mA, slow and fast 1.32 V 0.5 mA, typical 1.08 V 0.5 mA) stopped with 'timestep too small' with trap and a 1 ns cap or reltol 2e-3 (3 of 8), chgtol 1e-13 (both 1.32 V points; the other two were ended by hand before 10 us), chgtol with reltol 2e-3, xtrtol 3 and xtrtol 2 (fast, 1.32 V); but for trap (fast, 1.32 V at 0.35 and 1.7 us, before HOLD ends; typical, 1.08 V at 4.58 us) all at 1.32 V in the first cycles after HOLD (3.6-4.3 us), where S1b pulls C1B to ground before S1a's top plate follows and C1 still holds under 0.1 V. | With gmin 1e-12 (the line bench's) chgtol 1e-13 ran through 6 us at both 1.32 V points (xtrtol 3 stopped again at fast), with 28% fewer time points and the cycle-mean output 3-4 mV lower during soft-start. A CI try with that startup deck (fresh clone of commit 47b52a0) stopped two of its first eight startup runs with 'timestep too small' just after HOLD: slow, 1.32 V, 0.1 mA at 3.09 us and typical, 1.32 V, 0.5 mA at 3.53 us; it was ended there. Every deck keeps the tolerances that ran all 17 startup points in the CI runs of commits ec319b0 and 6b2c6d0. The first cycles' inrush into near-empty flying capacitors, also behind well_fwd, is the circuit's part and is open (signoff/pending, well_fwd, sim_cost). |

## 6. Drawn power core

`layout/power_core.py` (gdstk, the kit's PCells through KLayout), checked with `signoff run
signoff/power_core.toml --only drc,lvs` and `signoff extract`; the open-loop bench
`benches/power_core_rout.sp` at slow and slow_hot, 1.08 V (`signoff sim ... --out build/NAME`).

| failure | cause | fix |
|---|---|---|
| LVS refused the schematic: "the schematic holds ideal elements, which can't be drawn" (XC1P, XC2P, XW_C1T and 82 more). | The estimated wire loads and plate parasitics are the kit's `cparasitic`, an ideal capacitor to signoff's LVS. | LVS compares `build/spice/power_core.spice`, which make writes from `spice/power_core.spice` less its `cparasitic` lines; the whole-converter runs keep the estimates until the extracted core replaces them. |
| A 365 um square cap_cmim can't be drawn as one PCell. | The kit's cmim PCell stops at 8 pF. | C1 and C2 are 5 x 5 units of 73 um (`m=25` in the schematic, the same area; the model's perimeter term adds 0.15%). |
| First extraction: 91 nets against 84; every body (GND, VIN, VBOOT, VOUT) unconnected, and each bottom plate on a net of its own. | No Via1 between the tap strips and their body columns; the bottom plate's Metal4 strap ended 10 um below its Via4 array. | Via1 arrays on the taps; the strap reaches its vias. LVS matched (149 devices, 8 ports). |
| DRC: V2.b1, V3.b1, V4.b1 (2244, 1732, 4804 cuts). | Via arrays of more than 3 x 3 at the single-cut space of 0.22 um. | 0.29 um in every array. |
| DRC: M2.b at two switches; V1.c1 at one tap. | A 2 um drain column of a 4-finger half-switch came within 0.09 um of its source column; a body Via1 sat on the corner of a tap strip's Metal1. | The drain column starts 0.4 um right of the source column; tap strips start 0.6 um before the body column. |
| DRC after the two-row rewrite: M2.d, M3.d (140 landings), NW.e1 (3 ties), Offgrid on Metal2 and Metal3 (444). | PMOS-row landings of 0.3 x 0.4 um under 0.144 um2; NWell 0.4 um around an ntap in thick oxide (0.62 needed); landing heights computed off the 5 nm grid; a net whose two columns shared one x got a 0.3 um track. | Landings lengthened to 0.16 um2 on the grid, NWell 1.5 um around its zone, via arrays placed on the grid, no track under 1 um. |
| DRC MIM.gR: 266,450 um2 of MIM against the kit's recommended 174,800 um2 per chip. | 400 pF of flying capacitance at 1.5 fF/um2 needs 266,667 um2 on its own; the output capacitor (500 pF) and the doubler (2 x 30 pF) add about 373,000 um2 in the top. | Not mended: only less flying capacitance (a higher clock, or the output capacitor shared) brings it down, an architecture choice. Listed in signoff/pending. |
| The first drawn core (one row under a channel, every net on its own track) gave 1796 ohm at slow, 1.08 V against 913 ohm for its schematic without wire loads (run rout_slow, 4 us on cout), and VBOOT fell from 2.01 to 1.86 V. | Every gate and driver net crossed a 700 um row: 100-175 fF each against the 3-20 fF estimates, about 1 pF more switched on VBOOT; S1a and S1c see only VBOOT - VIN of gate drive, so each 10 mV of VBOOT is about 5% of their overdrive. | Two rows facing one channel (NMOS below, PMOS mirrored above), an inverter's halves in one column, nets sharing tracks: 31-78 fF. Each switch between its final drivers, the rows filled apart: 1171 ohm at slow and 1204 ohm at slow_hot (runs rout3_*, 100 pF bench). |
| The open-loop bench measured its own start-up: `.ic` on VOUT and VBOOT was lost. | The operating point failed (latches), and a failed operating point becomes a transient one from zero. | `uic` with VIN, VOUT, VBOOT and the flying capacitors near their working points, `method=gear`. |
| With 100 pF on VOUT the bench read 8% high (986 against 913 ohm on the schematic without loads, slow). | Charge sharing between C2 and a small output capacitor adds to the output resistance. | The bench loads the core with its next stage, the output capacitor block (500 pF). |
| The open-loop bench stopped at 0.13 ps with "timestep too small" at node vin, at typical and fast in one signoff run and at slow and slow_hot in the next (the supply ramped from zero in 5 ns in between). | With uic, VOUT and VBOOT started at their values but the nodes inside the kit's cap_cmim (behind its 55 mohm series resistor) of the output capacitor and the doubler's reservoir at zero: tens of amperes at t=0. | Initial values on those inner nodes too (`xcout.xc.1`, `xboot.xcr.1`); the supply keeps its 5 ns ramp. |

## 7. Calibration logic

Figures from the logic bench (`benches/logic/cal_ctrl_tb.sv`): cal_ctrl in Icarus around the
error amplifier's real-number model, `signoff sim signoff/orange-lift.toml logic`, run logic-try.

| failure | cause | fix |
|---|---|---|
| 84 of 337 calibrations end one code from the nearest (42 of the 200 normal draws): trimmed offsets up to 0.597 mV against the 0.39 mV of half an LSB; every other check of the sequence passes. | The model's comparator holds no reset between bits: COMP starts each bit at the rail of the last decision and leaks to mid-rail through its 70 dB gain, so an input within 0.21 mV of a threshold does not cross the inverter in the 8 clocks (400 ns) of a bit (DECIDE_S 300 ns for half an LSB from the threshold). Every wrong code lies within 0.207 mV of the midpoint it missed. | Open: a faster comparator in the model or the circuit, or a longer bit. With DECIDE_S = 50 ns (a diagnostic copy of the bench, not committed) the same 337 cases end on the nearest code. |

The offset bench on the schematic (typical, 30 seeds, run off-base) was read again with each seed's code stepped from two below to two above its final code in a scratch deck: 28 of 30 seeds end above the nearest code (24 by one code, 4 by two), with 0.36-1.30 mV left at the amplifier's gate. The bench's 100 kohm from COMP and Rf's current while CAL (3-4 uA into a first stage with a gain near 20) shift the decision level by about 1 mV; the converter has no such load on COMP. vos_cal (at most 0.514 mV) still meets its 3 mV limit. A repair (COMP shorted to the decision inverter's output for the first clock of each bit, Rf opened while CAL, the bench without a DC load on COMP) brought it to 8 of 30 (run off-zero) and the model bench to 0 of 337; it was run at typical only and is not in this design yet.

## 8. Real-number model

`model/orange_lift.sv` in Icarus, with its parameters from the block benches in `benches/model/`,
run by `orange_lift/model.py` as the model bench (`signoff sim signoff/orange-lift.toml model
--corner typical --out build/model-typ`).

| failure | cause | fix |
|---|---|---|
| The first settled run held VFB at 800 mV with VOUT at 2.735 V. | The feed-forward capacitor's current into VFB counted only the load's share of each step's change of VOUT, not the charge from PH2, so Cff carried a steady 0.3 uA. | Cff sees the whole change of VOUT in each step. |
| Tones injected in series with COMP gave a loop gain of 20-40 at 1 MHz against about 10 by hand. | The type-II network closes the amplifier's own loop through COMP and the inverting input, and a break at COMP opened that loop as well. | The tones go in between VOUT and the divider's top, which only the regulation loop crosses. |
| The sine fit read a 0.3 mV tone under 20 mV of clock ripple 7% high and 0.09 rad late (unit test). | A straight trend is not orthogonal to a sine over whole periods, so the ripple leaked through the trend term into the tone. | Hann-weighted least squares. The rejection at typical moved from 27.6 to 34.8 dB with it (26.3 dB once the ramp's slope follows VIN as the sawtooth bench measures it, 21.0 MV/s more per volt against 17.7 MV/s per volt at 1.2 V, with a 40 ns lag). |
| Six tones of 1-5 mV at once gave loop gains that differed between the halves of the window by up to 6 times, and a phase margin of 388 deg at 1.32 V, 0.5 mA. | The PWM's response is not linear for the sum of six tones, small tones drown in the cycle-to-cycle jitter, and PH1 pulses under about 3 ns move no charge (the core bench: 2.7 ns effective for 6 ns at the phase input). | Three tones a run at 5 mV, lines through the six points, a check that both halves agree near the crossover and that no cycle alternates with the next; a point that fails these prints no margin and the bench fails. |
| loop_pm misses on the model at every corner run: 30.4 deg at typical (1.32 V, 0.1 mA; 39.2 deg at 1.2 V, 0.5 mA; run model-typ3), 20.3 deg at slow (1.2 V, 0.5 mA; run model-slow), and at fast the input charge alternates from cycle to cycle at 1.2 and 1.32 V, 0.5 mA, so the bench prints no margin (run model-fast). | The network's gain above its zero stays near Cff / Cp = 0.31 / 0.10 pF, so the loop crosses over at 2.5-7 MHz, where the 8-9 ns from the comparator to the switches and the PWM's sampling at 20 MHz leave little phase. The schematic shows the same regime as pulse skipping and 95 mVpp at 1.32 V, 0.5 mA, and as the irregular regime of the line bench at fast. | Cp from 0.1 to 0.3 pF (XCP 14.2 um square; gain above the zero near 1). On the model at typical with the parameters of a model-bench run (scratch runs cp2, cp3 outside the project tree): Cp 0.2 pF gives 52.3-84.5 deg, 0.3 pF 66.3-86.0 deg over the six points, crossover 1.9-3.6 MHz, and the model's line step 10.4 mV against 16.3. A model-bench run at all four corners with 0.3 pF (run mdl-cp3, under heavy load, stopped by its 20-minute time-out after three of six points) gave 70-96 deg at 1.08 and 1.2 V, 0.1 mA everywhere, and rej_200k_db 22.6, 33.5, 29.4 and 18.2 dB at typical, slow, slow_hot and fast (11.1 at slow and none at fast before). The transistor rows with 0.3 pF are those of the CI run named in the README. |
| The model's line step at typical, 1.2 V, 0.5 mA gave 12.9 mV against 22.3 mV on the schematic (CI run of commit d2281b9), 42% apart. | The switch resistances were fixed at their values at the corner's supply; the model's deviation is steep in them (-100 ohm/V on R_PH1 alone gave 58 mV). | The core bench runs at the supply and 0.12 V above it, and both resistances are affine in VIN: 16.3 mV, 27% from the schematic's figure (a run outside signoff with the typical run's netlists, build/line-try). |
| The model bench's rej_200k_db fits its two tone periods from 4 us, while the model's VOUT is still settling from its preset (time constant about 2.2 us): 23.26 dB at typical against 25.10 dB from a fit that starts at 20 us (make model-sweeps, which starts every window at 20 us; Cp 0.1 pF). The bench's vout_v (2.4996 V against 2.5004 V settled) carries the same tail. | The windows of orange_lift/model.py start at SETTLE = 4 us. | Not changed in the model bench yet: rejection is a stretch row, and its window is to move later together with the loop-margin windows, which were not checked for the same tail. |
| model_agree at 54-68% at typical, slow and slow_hot (CI run of commit 6b2c6d0): the model's line step moved VOUT about half as far as the transistors', and in the opposite direction after the first cycle (cycle means, typical: the transistors' VOUT 10 mV up and COMP 8.5 mV down 0.5 us after the step up, the model's VOUT 8.6 mV down and COMP 7.4 mV up). | The core bench's reader took C2's PH1 charging from the fastest rise of Vc2 between 15 and 35 ns into the cycle; at the bench supply of typical, slow and slow_hot that was a 0.3 ns step at 30.5 ns, when PH2 turns on, not the charging at 22-27.5 ns (at 0.12 V above it, and at fast, the charging was faster and was found). C2's width came out 0.23 ns and its resistance 24 ohm, so the mean R_PH1 read 35 ohm (C1 alone: 46 ohm) and its change with VIN +17 ohm/V, where C1 and C2 both give about -70 ohm/V: at higher VIN the model moved less charge, the transistors more. | The search ends at 29 ns, before the bench's PH2 rises (unit test tests/test_model_core.py with such a step, which the old window fails). Replaying the model's line step on the CI run's own bench outputs: 20.9 mV against 26.4 at typical (21%), 20.5 against 31.2 at slow (34%), 26.0 against 30.4 at slow_hot (14%), fast unchanged at 14.3 against 19.9 (28%). With the lower loop gain the crossover at 1.08 V, 0.5 mA fell to 0.84-1.29 MHz, below the lowest injected tone (1.25 MHz), so a third set of tones (0.75, 1.75, 3.25 MHz) was added. loop_pm on the model bench (runs mfix-typ, mfix-slow, mfix-slow_hot, mfix-fast): 67.1 / 59.6 / 71.1 / 59.9 deg; the stretch row rejection fell to 13.8 / 12.4 / 12.0 / 18.2 dB (from 22.6 / 33.5 / 29.4 / 18.2), since the model's charge per cycle now rises with VIN as the transistors' does. |

## 9. Run cost at ngspice's analog truncation tolerance

ngspice sets trtol to 1 when an XSPICE device is in the deck (d_cosim and its bridges), against
its analog default of 7; that is the largest single term of a whole-converter run's cost.
Runs below are scratch copies of signoff's run folders of the startup and line benches (one
ngspice a run, outside the project tree) unless a `signoff sim` run is named.

| failure | cause | fix |
|---|---|---|
| With xtrtol 7 the startup runs stopped with 'timestep too small ... cause unrecorded' (a truncation-error collapse, not a Newton failure) at every fast point and at slow, 1.32 V, 0.5 mA: fast 1.32 V at 0.395 us (0.1 mA) and 1.496 us (0.5 mA), fast 1.08 V at 2.346 us (0.5 mA) and 3.877 us (0.1 mA), slow 1.32 V, 0.5 mA at 4.129 us (`signoff sim` runs xf and xs). | The stops during HOLD all come on a falling CLK edge with CLK at 0.69 V, where the doubler's input inverter (boot, XK0N/XK0P) switches its output clkb, a net with 1 fF of wire and two small gates: at fast its edge lasts a few picoseconds and no step meets the truncation error there. The logic's input bridge is not the cause: with its threshold moved from 0.5 to 0.3 VIN the run stops at the same 1.49556 us. Without the bench's 1 nH, with trap, with xtrtol 3 or with a 50 ps step cap the same points run past, each by changing the steps around that edge; a 2 pF pad capacitance on VIN and a 100 ohm shunt across the 1 nH do not (they move the stop to a later edge or leave it). | clkb and the doubler's NAND stack nodes (kna_x, knb_x) carry 5 fF of wire load, as the doubler's other short nets: all five points run past their stops (fast 1.32 V to 2.6 us, fast 1.08 V, 0.5 mA to 3 us, fast 1.08 V, 0.1 mA and slow 1.32 V, 0.5 mA to 4.6 us). The PWM comparator's digital nets (reset, clock, set pulse, latch and stack nodes) carry 5 fF as well, in place of 1-3 fF. With both, whole 10 us runs at fast, 1.08 V, 0.1 mA and slow, 1.32 V, 0.5 mA ran to their ends in 15-16 CPU-minutes (`signoff sim` runs m_f108, m_s132). |
| The line bench with the tie-cell view of the logic (no XSPICE device, so trtol 7) stopped at 1.176 us, 'timestep too small ... trouble with node vin_l' (typical, run tie1). | The step before it was 0.2 ns long through the PWM comparator's reset edge (RSTB 1.18 -> 0.69 V), the shortest-pulse race of section 5: Newton fails from there at every step down to 2.5e-22 s. vin_l is the first node in ngspice's order that failed its test, not the device. With gear and a 10 ns step cap, gear and gmin 1e-10, or trap, the same copy runs to 3 us; KLU stops at the same point. | The comparator's digital nets with 5 fF (above): the line run at typical runs to its end (`signoff sim` run m_line: line_dev 26.7 mV, eff 45.9%, 2.499 V, against 26.4 mV, 46.0%, 2.500 V with the XSPICE view at trtol 1 in the CI run of commit 6b2c6d0). With the doubler's loads alone it stopped at 7.83 us, again 'trouble with node vin_l' (run m2_line). |
| The first CI try of the startup bench as a command (fresh clone of commit 6e4c194) ran every point at 0.5 mA: the 0.1 and 0.5 mA runs of each corner printed the same figures to the last digit. It was stopped after its first eight runs. | As a deck bench, signoff drops a deck's own values of the parameters it sets; a command writes its deck itself, and the deck's `.param iload=5e-4` came after the header's `.param iload=...`, so it won. The line bench, whose row sits at 0.5 mA, was not moved by it. | `orange_lift/model.py` drops from a whole-converter deck's .param lines every name that signoff's header sets (unit test tests/test_transistor_deck.py); the deck of a 0.1 mA point now holds only the header's value. |
| With the tie-cell view and xtrtol 7, the signoff run of commit e2c5129 (fresh clone, every startup, line, loadstep and clock-loss point) stopped three runs: the startup runs at fast, 1.32 V (2.846 us at 0.1 mA, 4.275 us at 0.5 mA, 'cause unrecorded') and the line run at fast (0.725 us, 'trouble with node vin_l'); the other 14 startup points, three line corners, loadstep and clock-loss ran to their ends. | Not isolated: 2.846 us is a falling CLK edge during calibration, 4.275 us and 0.725 us lie 4.6 and 5.4 ns after a rising one, in the PWM pulse, as the stops mended above. | Not mended in the circuit. The startup and line benches are commands that rerun a stopped run at XSPICE's trtol of 1 (startup: xtrtol=1; line: the logic's d_cosim view), the setting that ran every point in the earlier CI runs, and print a note saying so (benches/startup_run.py, benches/line_run.py). A stop in the rerun fails the run. |

| The CI run of commit 555c18a ended SIGNOFF FAIL on the planted model fault ramp_resistor_double_length: on the patched copy the loop oscillates at half the clock at slow, 1.32 V, the model bench printed no margin there and exited 1, and signoff counts a run that stops as a crash, not a catch of loop_pm. | An oscillating loop is a measured outcome, not a failed run: the model bench now counts such points (loop_osc_points, row loop_osc, 0 on the unpatched model at every corner) and prints no loop_pm_deg when there are any; other fit failures still stop it. In the CI run of commit 242e033 the fault is caught by loop_pm. Registered a second time against loop_osc it is not caught: at fast the patched loop's gain scatters at 0.1 mA and the bench stops (listed in signoff/pending). |

## 10. The drawn core in the whole-converter runs

From here the whole-converter benches simulate Magic's netlist of the drawn core, merged by
`orange_lift/merge.py` (`make build`), in place of the schematic core with its estimated wire
loads. Runs are `signoff sim` runs of the startup bench at one corner, each in a clone of its own,
named by that clone's folder; every figure below is on the extracted core.

| failure | cause | fix |
|---|---|---|
| A PH1 switch and S2c's segment A conducted together just after HOLD: 3.95 ns at typical, 1.08 V, 0.5 mA, 2.48 ns at 1.32 V, 0.5 mA, 0.96 ns at 1.08 V, 0.1 mA (run x-startup-typ); the schematic showed none. | S2c's turn-off runs through the VOUT-domain shifter and pre-driver, and VOUT is near 1.0 V for the first cycles after HOLD. Drawn, l3an carries 48 fF (3 estimated), d3a 25 fF (10) and g2ca 31 fF (8): l3an crossed half VOUT 7.2 ns after PH2 fell, g2ca reached VOUT - 0.65 V at 14.4 ns, and the PH1 switches were on from 11.2 ns. | Try 1: NMOS pull-downs on d3a and d3b from the VIN domain (gate p2an, p2bn; XD3AH 4 um, XD3BH 12 um), which turn S2c off without waiting for the shifter: no overlap at the five typical and five fast points (runs st-typ, st-fast), but the no-load input rose to 0.810 mA at typical, 1.2 V (limit 0.8; 0.741 mA without them), as they fight the pre-drivers' pull-ups each cycle until l3an and l3bn rise. Try 2: those removed, the start-up dead time's extra capacitor 75 -> 150 fF: 1.24 ns left at typical, 1.08 V, 0.5 mA, in the third and fourth cycles after HOLD, where VOUT dips to 0.97 V and the extra delay has begun to fade; 0 at the other typical points and every slow point, no load 0.741 mA (runs s2-typ, s2-slow). Try 3: 216 fF: 0.64 ns left there, as the longer wait lets VOUT dip to 0.95 V, where the shifter is slower still, and well_fwd at typical, 1.32 V, 0.5 mA rose to 0.321 V (runs s3-typ, s3-fast). Fix: the pull-downs at half width (XD3AH 2 um, XD3BH 6 um) with the start-up capacitor back at 75 fF: overlap 0 at every typical, slow and fast point, no load 0.778 mA, well_fwd 0.292 V at typical, 1.32 V, 0.5 mA (runs s4-typ, s4-slow, s5-fast). |
| With that fix, at slow_hot, 1.08 V the PH1 switch S1b and S2b's segment A conducted together for 0.19-0.22 ns in every cycle after about 4.4 us (0.27 ns at 3.05 us; 0.5 mA, run s5-slow_hot), 0.23 ns at 0.1 mA. | S2b's turn-off (PH2 down, through its VBOOT shifter and driver, its gate up to VBOOT) took about 5.5 ns from PH2's fall, S1b's turn-on about 3.6 ns from PH1's rise, and PH1 rose 2.2 ns after PH2 fell: both gates rose together 5.5-6.2 ns after PH2 fell. The schematic with its estimated wire loads showed no overlap at slow_hot (CI run of commit 71ad9e9). | Try 1: PH1's wait after PH2 longer, the delay node's capacitor XC2 13.5 -> 19.4 fF, about 3 ns where it was 2.2 ns: the S1b-S2b overlap of each cycle went, but 0.23 and 0.27 ns stayed at 1.08 V, 0.1 and 0.5 mA, and typical kept 0 with no load at 0.779 mA (runs s6-slow_hot, s6-typ). What stayed is the other edge: S1b's segment A against S2c's segment B at the first PH1-to-PH2 edge after HOLD (3.05 us), where S1b's turn-off, through S1a's VBOOT shifter and a VIN-domain hv inverter, ended 0.18 ns after S2c turned on, with VOUT near 1 V so that S2c's VOUT-domain turn-on was quick; in the later cycles it ended 0.15 ns before (0.50 ns at typical). Fix: PH2's wait after PH1 lengthened the same way (XC1 13.5 -> 19.4 fF): phase_overlap 0 at every startup point at typical and slow_hot (runs s7-typ, s7-slow_hot) and at the 15 startup points that ran in the CI run of commit a7c6afe (the 16th found no operating point, below). |
| At typical, 1.32 V, 0.1 mA the startup run stopped at xtrtol 7 at 3.526 us, 'timestep too small ... cause unrecorded', between PH2's fall and PH1's rise, and reran at trtol 1 (run x-startup-typ); the schematic ran through. | Not isolated to one net: the stop lies between PH2's fall and PH1's rise, where the dead-time generator switches, and its logic nets carried 1-2 fF of wire load, the loads at which section 9 found the same kind of stop at the doubler's and the PWM comparator's nets. | The dead-time generator's logic nets (E, EB, A1, A2, D1, D2, PWMB, EP, A1P, A2P, A2Q, B1, B2) carry 5 fF, as the doubler's and the PWM comparator's: no startup point stops at trtol 7 at typical or fast, fast at 1.32 V included, where the schematic runs had stopped (runs st-typ, st-fast, s2-typ, st-typ, st-fast, s4-typ, s4-slow, s5-fast, s5-slow_hot; line runs s5-line, s5-linef). |
| The model bench's core reader found no C1, C2 or plate capacitances on the extracted core and stopped. | It read the capacitors by instance name (XC1, XC1P), which Magic's netlist renames (one cap_cmim a unit, parasitics as C lines). | The reader takes C1 as every capacitor between c1t and c1b (the MIM array and its fringe, 445 fF of it extracted) and C1P as every capacitor from c1b to any other net, and the same for C2 (unit tests on a small netlist, tests/test_model_passives.py). |
| From a checkout whose path has capitals, the logic's outputs stayed low without an error: HOLD ended at 22 ns, no calibration ran, and the run gave figures. | ngspice lowercases d_cosim's sim_args, so vvp looked for the logic's image at a path that does not exist, and d_cosim went on with its outputs low. | The decks copy the image into the run folder when its path has capitals, and a run whose log says 'unable to open input file' or 'mismatched' co-simulator ports fails (tests/test_transistor_deck.py). |
| An `.ic` on a node that the extracted netlist names differently would be dropped with a warning, and the settled decks would start from zero without failing. | ngspice only warns of an `.ic` on a non-existent node. | run_ngspice fails on 'non-existent node'; the probes of the stress, junction, overlap and settled-deck readers are checked against the simulated netlist's nets before they are read (orange_lift/nodes.py, orange_lift/bench.py, tests/test_probes.py). |
| A startup run on the drawn core cost 401 CPU-seconds for 5 us at typical, 1.08 V, 0.5 mA with ngspice's default sparse solver (33842 time points; scratch decks run alone, outside the project tree). | The merged core adds about 1,000 parasitic capacitors and their nets to the matrix, which the default solver factors more slowly than KLU does on this netlist. | The whole-converter decks (startup, line, loadstep, clock-loss) set `.options klu`: 339 CPU-seconds on the same deck, the same 33842 time points, VOUT within 0.43 mV. A 0.5 ns step cap as well gave 327 s but moved VOUT by 4 mV and the overlap figure, and was not taken. At slow, 1.08 V, 0.1 mA KLU warns of a singular matrix at xdut.xcore.l1a_x2 in the operating point; gmin stepping fails there as with the sparse solver and source stepping completes. |
| In the CI run of commit a7c6afe the startup run at slow, 1.08 V, 0.5 mA found no operating point: 'Transient op failed', then 'timestep too small; initial timepoint: trouble with node vin_l', after KLU's warnings of a singular matrix at xdut.xcore.l1a_x2 (gmin stepping) and xdut.xbias.nr3 (source stepping), with NaN at vin_l. The command could not read the stop's time and failed the run, so vout_mean, ripple, t_start, vmax, vin_dev, vin_over, well_fwd, drift and phase_overlap had no value there. | With EN low the operating point holds floating stack nodes (l1a_x2 between two off PMOS of S1a's shifter, held only by rshunt's 1e-10 S); KLU's factorisation of the near-singular matrix fails where Sparse 1.3 pivots through it: the same deck with Sparse 1.3 finds the point (scratch copy, run dbg-op). Tried on that copy: rshunt 1e9 (the point is found, but the shunts draw 63 uA more from VIN at t = 0, which would move iq_noload by as much), rshunt 3e9 (found, 28 uA more), a .nodeset of VIN's nodes (found here, but then fast, 1.32 V, 0.1 mA and slow, 1.32 V, 0.1 and 0.5 mA lost theirs), optran (fails). | The startup command runs a deck whose operating point KLU does not find once more with Sparse 1.3, the solver of every CI run before commit f170610, and prints a note saying so (orange_lift/model.py, run_with_fallback; unit tests in tests/test_transistor_deck.py). No figure changes where KLU finds the point. |
| In the same CI run the model bench stopped at slow_hot ('core bench: conduction runs past 215-229 ns'), so loop_pm, loop_osc, the line bench's model step (line_dev, line_rec, eff_all, line_ripple, model_agree) and both registrations of the planted model fault had no value at slow_hot, and the faults check failed: a row that fails without its fault can catch nothing. | The core bench's reader looks for PH1's charging of C1 and C2 up to 29 ns into the cycle; on the drawn core at slow_hot PH1's switches turn off later, and the charging still ran at a tenth of its peak rate at 29.3 ns. PH2's switches turn on from 31.3 ns at the earliest (fast) on the drawn core (core bench files of that CI run, all four corners). | The window ends at 30.5 ns (orange_lift/model.py, PH1_WINDOW_END). |
| In the CI run of commit a7c6afe the startup run at slow, 1.32 V, 0.5 mA stopped at trtol 7 at 9.077 us ('cause unrecorded') and the line run at slow at 2.727 us ('trouble with node vin_l'); both reran at trtol 1 (30 and 27 CPU-minutes with the stopped try), and the CI took 3339 s of wall time. | A rerun of the line deck saving every node from 2.70 us (run dbg-line) stops at the same 2.72737 us: 6.1 ns after PWM rose, 2 ns after PH1 rose, the PWM comparator's RSTB falls (1.13 -> 0.57 V in the last step) while S1's VBOOT-domain shifter swings (l1a 0.78 -> 1.14 V, d1b 2.45 -> 1.68 V, n1bb 1.38 -> 0.61 V); the last steps were 130-156 ps long, and Newton fails from there at every step. Both stops lie 27.3 ns into the clock period, in the shortest pulses of the 1.32 V points. | Try 1: a minimum on-time in the comparator (its reset blanked for 6.3-10.1 ns after CLK rises, the set taken only while RAMP is below COMP), so that PH1 outlasts its shifters' swing: ripple at 1.32 V, 0.5 mA rose to 155 mVpp at slow and 158 mVpp at fast (limit 75) and t_start at fast, 1.32 V, 0.1 mA to 9.37 us, as the loop skipped cycles between minimum pulses that carry more charge than a cycle needs (`signoff sim` runs vs, vf); taken out. Fix: the comparator's second-stage output O2, which swings rail to rail into RSTB's inverter, carries 5 fF as the digital nets do, in place of 2 fF: the dbg-line copy runs past 2.727 us to 3 us (as did O2, N1, N2 and P1 at 5 fF, and RSTB at 10 fF); with it the five startup runs at slow and the line run at slow ran to their ends at trtol 7 (`signoff sim` runs vs and vl), and no startup or line point reran at trtol 1 in the CI run of commit 790ef61. |
| In the CI run of commit 790ef61 the line run at slow_hot printed no line_rec_us: the output had not come back within 1% of its level 3 us after the 120 mV step up. | The line, loadstep and clock-loss decks start near the settled point with COMP and the type-II network's node nrf at 0.178 and 0.182 V, a snapshot of the schematic core at typical; on the drawn core COMP settles at 0.201 / 0.207 / 0.216 / 0.198 V (typical / slow / slow_hot / fast, the last 0.25 us of those line runs), so in every line run VOUT still rose by 3-10 mV/us as the integrator charged, and at slow_hot it climbed from 17 to 25 mV above the reference taken before the step. | COMP and nrf start at 0.205 and 0.209 V (benches/settled.spice): line_rec 0.17 us, line_dev 29.2 mV, model_agree 11.0% at slow_hot, and 0.12 us, 26.7 mV, 20.5% at typical (`signoff sim` runs vl and vt). |

## 11. Mode changes and the calibration's last code

Runs named by a folder are `signoff sim` runs in a clone of their own, or scratch decks outside
the project tree where the row says so; the whole-converter runs simulate the drawn core.

| failure | cause | fix |
|---|---|---|
| Entering HOLD from PH2 (clock-loss bench, typical, CLK stopped low): a PH1 and a PH2 switch conducted together for 1.94 ns (run he/cl_typ): S1b's segment A 0.54 ns before S2a was off, C2B's clamp (XS1dh) 1.9 ns before S2b was off. | S1b's HOLD pull-up and the clamp's gate took HOLD at once, while S2b opens through its VBOOT shifter and driver, 3.9 ns after HOLD. | S1b's pull-up and the clamp take HOLD with a delayed rise (a 0.5 um x 8 um PMOS into a 2 um x 2 um gate capacitor, 10-21 ns over the corners in a scratch deck of the cell) and a prompt fall. With S0 still closing at once, C2T stood 0.36 V over S2c's VOUT well (run he/cl_typ2): C2B floated at C1T's level while S0 pulled VOUT toward VIN. S0 takes the delayed HOLD too: overlap 0 ns, peak VIN current after the stop 1.09 mA against 26.1 mA in the running cycles, junction bias 0.11 V (run he/cl_typ3). |
| The power-on reset's comparator tripped 10 mV late on a 13 mV/us ramp (por bench, first version). | A 4 um x 2 um PMOS gate on the first stage's output slowed it. | 2 um x 1 um loads. |
| With the hysteresis taps switched before the filter, 300 ns VIN dips reset the logic at three corners (por bench). | The first dip's edge moved the taps to their reset values, and the comparators then held the reset through the filter. | Taps switched after the filter, and the filter's time constant 0.2 -> 0.5 us: 200 ns dips to 0.6 V leave PORN above 0.98 VIN at every corner. |
| A Schmitt trigger on the power-on reset's filter node let PORN reach 0.35 VIN near VIN = 0.25 V on a ramp, and its snap stopped 2-5 of 40 mismatch runs ('timestep too small' at the VIN node). | The Schmitt's feedback is not defined at so low a supply, and its regenerative edge is too fast for the step control. | One inverter, since the comparators' switched taps carry the hysteresis. |
| The offset bench (typical, 30 seeds) ended 28 of 30 calibrations above the nearest code (run off-base). | Each bit started from the rail of the last decision; while CAL, Rf (grounded at NRF) drew 0.7-1.2 uA from COMP, 0.21-0.33 mV on the decision; the bench's 100 kohm loop put 3 uA into COMP while CAL (0.95 mV); a single kit inverter could leave DECN inside the bridge's band, which the logic read as keep, and its 0.54-0.67 V trip put the decision 0.1 mV above the offset read at COMP 0.4 V through the amplifier's 67 dB. | COMP parked at the decision threshold for the first clock of each bit (cal_ctrl's preset, a transmission gate), Rf opened while CAL, the bench's loop through a 0.4 V shift opened while CAL: 9 of 30 (run off-a); three kit inverters: 7 of 30 (run off-b); three inverters skewed to trip at 0.34-0.41 V: 5 of 30, each one code off where the trim DAC's local step is not one LSB, vos_cal at most 0.515 mV (run off-final). Open as cal_nearest (signoff/pending). |
| The bias bench could not fail a reference that never starts: a scratch copy of the bias block without its start-up devices (XMS1-XMS4) passed with t_start_us 0.0006 at typical. | Each output was timed against its own final value, with no check of the value itself. | Each output's final current held to 0.7-1.3 uA in both cases, timed from fixed starts: the same copy prints no t_start_us and names the outputs below the band at typical and slow (scratch runs nostart_typical and nostart_slow). |
| well_fwd above 0.3 V at ten of the 16 startup points (0.40-0.66 V, CI run of commit 2c9e0ef), and 0.626 V at typical, 1.32 V, 0.5 mA once the calibration's repair was in (run v1, startup bench at typical). | At every such point the first PH1 pulse started as HOLD fell and lasted the full 22-24 ns into the empty flying capacitors: HOLD falls about 2 ns after a CLK rise, and the PWM comparator's latch had been set on that rise, with COMP (pulled only to 0.11-0.14 V during HOLD) just above the ramp's resting base. Whether it set was a race of millivolts, which the repair's small changes on COMP had turned at typical. | The ramp and the comparator take their clock through a latch that passes HOLD only while CLK is low (HOLDS, sg13g2_dllrq_1, and the ramp's gate), so the first cycle after HOLD starts on a whole CLK rise: first pulses 0.5-0.9 ns, well_fwd 0.29 V at typical, 1.32 V, 0.5 mA and 0.23 V at fast, 1.32 V, 0.5 mA (scratch copies of the startup deck, runs race/typ132 and race/fast132), and at most 0.30 V at 15 of the 16 points (run v5). |
| phase_overlap 1.1-1.8 ns at every startup point (run v5): C2B's HOLD clamp against S2b and S2c just after HOLD fell. | The clamp's gate came from the delayed HOLD through three stages (hdl, hldd, hldl), 5.6 ns after HOLD fell at slow_hot; S2b and S2c closed from 3.9 ns. | The clamp's gate is a NOR of the plain and the delayed HOLD (hdg), which falls 2.5 ns after HOLD at slow_hot: overlap 0 ns to 3.6 us at slow_hot, 1.08 V, 0.5 mA (scratch copy of the startup deck, run race/sh108b). |

## 12. The ends of the supply range and a late enable

Runs named by a folder are `signoff sim` runs of one bench at one corner and point, each in a
copy of the project of its own, on the extracted core.

| failure | cause | fix |
|---|---|---|
| A 120 mV step up from 1.08 V at 0.5 mA moved the output by 102.8 mV at slow and 89.3 mV at slow_hot, and it was not back within 1% 3 us later (runs base-s108, base-sh108; limit 60 mV and 3 us). The line bench had run at 1.2 V only. | At 1.08 V the stage charges near its longest pulse, where its charge per cycle moves most with VIN: about 3 / (3 VIN - VOUT), 4 per volt at 1.08 V. A ramp slope in proportion to VIN moves by 1 / VIN, 0.93 per volt there, and the ramp's base (its current through 16 kohm) rose with VIN as well, so most of the step reached the output, and the type-II network's slow tail (Rf 510 kohm, Cf 4 pF, a zero at 78 kHz) took more than 3 us to bring COMP to its new level. | The line bench runs at 1.08, 1.2 and 1.32 V from each supply's settled COMP (benches/settled_run.py), the step going down from 1.32 V. The sawtooth's current is (VIN - VREF) / R, from a resistor whose lower end an OTA holds at VREF, through a mirror degenerated by the same resistor, so the slope moves by 1 / (VIN - 0.8 V), 3.6 per volt at 1.08 V; its base comes from a fixed 4 uA into 25 kohm, and the ramp current goes to ground while CLK is low. Cf 4 -> 1 pF (zero at 0.31 MHz). At most 39.4 mV and 1.92 us at 1.08 V (slow), 21.6 mV and 0 us at 1.2 V, 20.1 mV and 0 us at 1.32 V over the corners (CI run of commit d7a0bbc). |
| With VIN ramped up and EN raised 4 us after it (startup_late bench, slow, 1.08 V, 0.5 mA) the output had no settled level within 8.4-9.9 us after EN: it still rose by 10.7 mV across that window, and its mean there was 2.447 V (runs late-head, late-head5). The startup bench, with VIN present at time zero and EN at 0.1 us, settled in 5.3 us at the same point. | While CAL, Cf was preset with NF on VREF and the Rf end NRF on ground, -0.8 V across it, where in regulation it holds COMP - VREF, near -0.55 V. After HOLD fell NRF had to rise to COMP through Rf, and that current flowed into VFB, which the loop holds at VREF, so VOUT stood low by it times the divider's upper leg until Cf had its charge. In the startup bench NF began at VFB's level, because CAL is low in the operating point at time zero, and the NMOS that ties NF to VREF (0.28 V of drive at 1.08 V) had not brought it to VREF when HOLD fell, so Cf began near its operating charge by chance. | NRF is preset to VPR, a tap of the clamp's divider at 0.171 VIN (0.18-0.23 V, near COMP's level in regulation), and NF to VREF through a transmission gate, so the preset no longer depends on how long EN has been low: t_start_late 5.12 us (run late2, and the CI run of commit d7a0bbc). |
| At 1.32 V, 0.5 mA the converter's efficiency is 39.4-40.5% over the corners (line bench, step going down, segment B on; limit 40%), against 44.6-45.9% at 1.2 V. The line bench had read it at 1.2 V only. | The 3x stage loses the difference between 3 VIN and the output in its partial charging (2.5 / 3.96 = 63% at most at 1.32 V), and the gate drive, level shifters, doubler and control draw a share that does not fall with it: at typical, 1.32 V the power core's drivers and shifters take 1.93 mA from VIN, the doubler 0.37 mA (0.16 mA of it into VBOOT's loads), the PWM comparator 37 uA, the error amplifier 32 uA, the sawtooth 17 uA and the dead time 13 uA (run pw, a scratch copy of the line deck with each block's supply measured apart). | Not mended. Tried: (1) the PWM comparator's mirror at half its current: a fraction of a point, left out; (2) the doubler's switches at half width: VBOOT fell to 1.92 V at slow, under the 2.0 V that the shifters need, left out; (3) a segment select in the top (spice/seg_select.spice: VIN's divider against VREF with switched-tap hysteresis, B off above 1.26 V, on below 1.23 V) with a 1 us filter and READY gating: 44.4-46.1% at 1.32 V, but the select toggled through the line steps (line_dev 65 mV and 93 mVpp at slow, 1.2 V; run G1); (4) the select with a 10 us filter, acting from time zero: 44.9-46.1% at 1.32 V at every corner (runs L132-typical, L132-slow, L132-slow_hot, L132-fast), but segment A alone in the first cycles after HOLD forward biased S2c's junction at C2T by 0.47 V at slow_hot, 1.32 V, 0.5 mA (run S132-slow_hot); (5) the same with B on until READY: 0.26 V there (run R-S132-slow_hot), but the change of segments at READY moved COMP from 0.15 to 0.11 V and kicked the output up by about 30 mV, so at slow, 1.32 V it still moved by 4.6 and 4.9 mV across the startup window at 0.5 and 0.1 mA (runs R-S132-slow, R-S132a-slow), and t_start had no settled value there. The select stays a block, out of the top, and eff_all at 1.32 V stays open (signoff/pending). |
| With the ramp whose slope follows VIN - VREF, the planted ramp-resistor fault stopped the model bench: at typical the patched loop's gain at 1.32 V, 0.1 mA scattered about its line by 0.16 decades, the bench exited 1, and signoff counts a run that stops as a crash, not a catch (runs F-typical, F-fast). | The bench stopped on any loop point whose margin it could not fit, while the patched loop's margin at 1.32 V, 0.5 mA was already 29 deg at typical. | A point whose loop gain scatters about its line is counted (loop_unfit_points, row loop_fit, 0 on the unpatched model at every corner) and loop_pm_deg is the lowest margin of the fitted points; any other fit failure still stops the bench. On this design the fault is caught by loop_pm at typical (37.2 deg) and by loop_osc at slow and fast (runs G-typical, G-slow, G-slow_hot, G-fast). |
| With the ramp whose slope follows VIN - VREF, the model's line step at 1.2 V came out 32.0% below the transistors' at typical (13.1 against 19.3 mV; limit 30%) and 43.0% at slow (12.3 against 21.6 mV); 4.1% at slow_hot (CI run of commit d7a0bbc). | The new ramp cancels most of the stage's line gain, so what is left depends on smaller terms. The model took PH1's conduction past its phase (t_ph1_extra_s) at the bench supply only, where the core bench finds it 0.14 ns longer 0.12 V above it at typical (1.16 ns/V; 0.98 ns/V at slow). | The model carries that change (T_PH1_EXTRA_PER_V, from the core bench's two supplies): line bench at 1.2 V, commit 219d195, 14.7 mV at typical (24.0%), 13.2 mV at slow (38.9%), 20.8 mV at slow_hot (4.6%) (runs V-line-typical, V-line-slow, V-line-slow_hot), but 12.0 against 19.6 mV at fast (38.7%, from 27.9%; run V-line-fast). Kept: the worst corner moved from 43.0 to 38.9% and the rejection on the model rose to 25.7-29.7 dB (from 22.0-26.8). Still 38.7% at slow and 38.9% at fast in the CI run of commit b43fea0; see section 14. |

## 13. Stops at KLU's default pivot threshold, and the line bench's integration

The profile runs are scratch copies of the line deck at typical, 1.2 V, 0.5 mA (settled start,
1 us, one ngspice, outside the project tree); other runs are `signoff sim` runs of one bench at
one corner and point in a clone of their own, on the extracted core, named by their folder.

| failure | cause | fix |
|---|---|---|
| The CI of the landing of commit 6ccb06a did not finish within its 7200 s; on this machine the CI run of commit d7a0bbc took 7664 s and 826.6 CPU-minutes, with two runs repeated at trtol 1. | 88% of a whole-converter run's CPU is the transistor model's evaluation (profile run with `rusage all`: 141.6 of 160.6 s in matrix load, 37334 Newton iterations over 1 us, 3.4 a time point), and a repeat at trtol 1 costs about three first runs. Device bypass (`bypass=1`) changes nothing with these models; swapping in the sawtooth or the error amplifier of commit 0b17a6b moves the iterations by under 0.3%. | Over the profile's 1 us: trapezoidal integration damped by xmu 0.4 takes 24220 iterations at the 0.2 ns cap (-35%) and 20857 with a 1 ns cap (-44%); Gear with a 1 ns cap 32823, reltol 2e-3 28259, chgtol 1e-13 25294. The line, loadstep and clock-loss decks use the damped trapezoidal integration at 0.2 ns (rows below). |
| With damped trapezoidal integration and a 1 ns cap, the line runs at fast, 1.2 V and slow_hot, 1.08 V stopped at 0.495 and 1.171 us ('timestep too small ... trouble with node vin_l'; runs X-l-fast12, X-l-sh108). | A scratch wrapper around the PSP model's evaluation (preloaded into ngspice, outside the project) flagged no invalid floating-point operation after the operating point until the stop. At the stop the first device to raise one, XM19 of the drawn core, was evaluated at node voltages of kilovolts (drain -1817 V, gate 857 V, source 1860 V): a Newton iterate straight from the KLU solve. From there every device returned NaN at every smaller step down to 1.25e-21 s, and vin_l, the first node in ngspice's order that a NaN reaches, is named. With 10 or 20 Newton iterations a point, or 1 pF on vin_l, the run stopped at the same 0.495 us; the Gear deck at 0.2 ns with 1 pF on vin_l stopped at the same 2.221 us as in the line run of commit 219d195 at fast (run V-line-fast). | KLU with a pivot threshold (pivrel) of 1e-2 in place of its default 1e-3: the same copy runs past the stop to its 0.6 us end, as with Sparse 1.3. Every whole-converter deck has pivrel 1e-2. |
| The 1 ns cap moved the figures: line_dev 52.5 mV and line_rec 2.47 us at slow, 1.08 V (run X-l-slow108) against 39.3 mV and 1.92 us with Gear at 0.2 ns (run Y-g-l-slow108); ripple 75.3 mVpp at fast, 1.32 V, 0.5 mA (run X-s-fast132, PH1 pulses of 1.7-3.0 ns from cycle to cycle) against 46.9 mVpp with Gear (run Y-g-s-fast132). | Not isolated: the 1 ns cap lets the step grow between switching edges, where the 0.2 ns cap held it. | The cap stays 0.2 ns. With damped trapezoidal integration at 0.2 ns the line run at slow, 1.08 V gives 39.3 mV, 1.87 us and 52.26% (run Y-t2-l-slow108) against 39.3 mV, 1.92 us and 52.24% with Gear. |
| With damped trapezoidal integration the startup runs stopped in the first cycles after HOLD: four of the first eight points of a CI try with the 1 ns cap (fresh clone of commit fb3d1ba, stopped there; 3.58-5.22 us), two of two rerun at 0.2 ns with KLU (4.17 and 4.32 us) and one of seven at 0.2 ns with Sparse 1.3 before the others were ended (typical, 1.32 V, 0.1 mA at 4.22 us). | The same kilovolt Newton iterate and NaN as above, with pivrel 1e-2 (typical, 1.08 V, 0.5 mA: XM93 of the drawn core at 115 kV), not moved by 10 Newton iterations a point. The first cycles after HOLD charge near-empty flying capacitors, where S2c's junction is forward biased (signoff/pending, well_fwd) and the model has no limit on a junction's voltage step. | The startup and startup_late decks keep Gear integration with pivrel 1e-2; a stop is repeated at trtol 1. The line, loadstep and clock-loss decks, which start near the settled point, take the damped trapezoidal integration, and a stop there is repeated with Gear (benches/line_run.py, benches/settled_run.py; unit tests in tests/test_transistor_deck.py). |
| A CI try of commit 666bc14 (line, loadstep and clock loss at damped trapezoidal integration, startup at Gear) took 1468 CPU-seconds for its first startup run (typical, 1.08 V, 0.1 mA); with 17 startup points at Gear its wall time would again pass 100 minutes. It was stopped there. | The startup runs are more than half of the converter's CPU, and most of each is the 7.1 us after HOLD. | Tried: the startup window 1.5 us earlier (6.9-8.4 us after EN, runs to 8.52 us): 1121-1595 CPU-seconds a startup run in the CI run of commit eb0f3b1, but at slow the output still fell by 5.1-6.7 mV across that window at three of four points (1.08 V, 0.1 mA; 1.32 V, 0.1 and 0.5 mA), so they printed no t_settle_us and t_start had no value there (at most 1.13 mV in the window 8.4-9.9 us at every startup point, CI run of commit d7a0bbc). The window is back at 8.4-9.9 us. The late-enable start, whose one 15 us run started last as its configuration's last row, is a configuration of its own that .ci/run starts beside the converter's (signoff/startup_late.toml). |
| The CI of the landing of commit 45532a3 did not finish within its 7200 s either (its spec check alone took 7139 s there). | The 29 whole-converter runs at their Newton iterations: with ngspice's default chgtol of 1e-14 a settled 1 us copy at typical took 36879 iterations and 165 CPU-seconds with Gear at the 0.2 ns cap, 24241 with the damped trapezoidal rule (profile runs G0, R0). Larger step caps with Gear stopped line runs ('timestep too small' at 0.64 and 3.62 us with 1 and 0.5 ns, slow, 1.08 V), and with the damped trapezoidal rule a 0.5 ns cap took a third fewer time points for the same CPU (runs L-t05-slow108, L-t05-fast132). | chgtol 1e-13 in every whole-converter deck: the same copy took 24877 iterations and 96 CPU-seconds with Gear (GC13), 19657 with the damped trapezoidal rule (TC13); a 1e-12 floor saved no more CPU (GC12). At the points that had stopped with it before KLU's pivot threshold was raised (section 5) every run went through: startup runs took 952-1012 CPU-seconds to 10 us (slow, 1.08 V, 0.5 mA; slow, 1.32 V, 0.1 mA; typical, 1.2 V, no load; typical and fast, 1.32 V, 0.5 mA: runs C-s-slow108, C-s-slow132a, C-s-typ0, C-s-typ132, C-s-fast132) and line runs 736-838 (slow, 1.08 and 1.2 V; typical, 1.2 V; fast, 1.32 V), with no repeat, where the line run at slow, 1.2 V had stopped with the trapezoidal rule and taken a Gear repeat. Against the runs before it, t_settle_us moved by at most 0.45 us (fast, 1.32 V, 0.5 mA: 4.42 against 3.97 us) and vmax_dev_v there 2.767 against 2.789 V, iin_ma at no load 0.786 against 0.782 mA, well_fwd_v at fast, 1.32 V 0.459 against 0.479 V, line_dev_mv at slow, 1.08 V 41.2 against 39.3 mV, eff_pct 39.21 against 39.34% at fast, 1.32 V and 44.68 against 44.77% at typical, 1.2 V, line_err_pct 15.1 against 9.1% at typical and 38.7 against 38.8% at slow. The CI run of commit b43fea0 on a fresh clone took 563.5 CPU-minutes and 4949 s (startup runs 14.8-19.5 CPU-minutes, line runs 12.0-26.5, one of each repeated); there the line step at fast, 1.2 V came out 19.7 mV, as with Gear (19.6 mV), against 16.4 mV with the trapezoidal rule at the default chgtol, so model_agree reads 38.9% at fast (26.8% before) and is listed as failing there as at slow. |

## 14. The model's line step and the bias's lag

The line runs here are `signoff sim` runs of the line bench at 1.2 V, 0.5 mA on the extracted
core, in clones of their own: runs lt, ls, lh and ss (typical, slow, slow_hot, fast) of commit
423e221 with the deck saving also PWM, PH1, PH2, RAMP and the flying capacitors' plates, then
the same runs to 3.2 us saving also the sawtooth's and the bias inputs' nodes. Model figures
come from the model bench's own functions on its block benches at the corner; the other block
runs are scratch copies of the model bench's decks.

| failure | cause | fix |
|---|---|---|
| The model's line step at 1.2 V, 0.5 mA stayed about 40% below the transistors' at slow and fast: 13.2 against 21.5 mV at slow (38.7%) and 12.0 against 19.7 mV at fast (38.9%), 14.7 against 17.3 mV at typical, 20.8 against 20.3 mV at slow_hot (CI run of commit b43fea0; the same at slow and fast in runs ls and ss). At slow the transistors' output rose 11 mV in the step's first cycle and fell 20.5 mV below its reference two cycles later; the model's rose 13 mV and fell 3.5 mV. | In the two cycles after the step up PH1's logic pulse fell from 4.31 ns to 2.37 and 2.04 ns (2.7-3.1 ns settled at 1.32 V) and C1's charge in PH1 to 39% and 30% of its level before (slow). The ramp's base, the level that each ramp starts from, stood 21-24 mV above its settled level two cycles after the step at every corner (slow: 92.9 mV before, 117.2 mV, 98.1 mV 0.75 us later) and so cut about 1 ns off each of those pulses. The bias block's PMOS gate trails a VIN step (ramp bench with the bias block at slow, run pgng: VIN - PG up 10.5 mV, its NMOS gate up 8 mV), so every output sinks more for some hundreds of nanoseconds, and the sawtooth's 4 uA base source, a mirror of that current from VIN, with it (its diode's VSG up 22 mV). The model's ramp bench fed the sawtooth and the comparator from ideal 1 uA sources: its base held still through the step, and stood 2-31 mV off the top's at 1.2 V. The terms listed before as the likely gap were smaller: the core bench with its boot block through the same step at a fixed 4.3 ns pulse put R_PH1 61% of the way to its new level in the first whole cycle at 1.32 V and 85% in the next (VBOOT's lag; slow, run core-step), and PWM comparator plus dead time moved PH1's logic edges by -0.55 and -0.63 ns (rise and fall), 0.08 ns of width. | The ramp bench takes both bias currents from the bias block, as the top does (benches/model/ramp.sp), and the model's base is RAMP_BASE_V + RAMP_BASE_PER_V (VIN - VDD_BENCH) + RAMP_BASE_DYN_PER_V (VIN - VIN lagged by BIAS_TAU_S), fitted by least squares to the base of each cycle of the bench's step run (orange_lift/model.py, base_response; unit test tests/test_model_ramp.py). At slow the bench gives 0.029 V/V, 0.232 V/V and 169 ns, within 0.8 mV rms of its cycles. The model's line step: 20.4 / 23.0 / 17.9 / 23.8 mV at typical / slow / slow_hot / fast against the transistors' 17.3 / 21.5 / 20.3 / 19.7 mV, 18 / 7 / 12 / 21% (model bench's functions on the block benches at each corner, run A); with the bias's three other outputs loaded by diodes as in the offset bench, where run A had tied them to VIN, 20.4 / 23.0 / 17.9 / 23.9 mV, model_agree 17.9 / 6.7 / 11.7 / 21.4% (CI run of commit 7ff5aa8). The stretch row rejection on the model fell to 23.9 / 22.7 / 25.3 / 23.1 dB (from 27.9 / 29.7 / 28.2 / 25.7; model bench runs M-typical, M-slow, M-slow_hot, M-fast), loop_pm 70.6 / 65.9 / 70.3 / 61.6 deg. The planted ramp-resistor fault is still caught: loop_pm 37.3 deg at typical, loop_osc 1 at fast (runs F-typical, F-fast). |
