# orange-lift

orange-lift is a 3x switched-capacitor step-up converter for IHP SG13G2. It turns the
1.08-1.32 V digital supply into a regulated 2.5 V auxiliary rail for loads of 0.1-0.5 mA
from -40 to 105 C. Two 200 pF flying capacitors are charged in parallel from VIN for part of
each 20 MHz clock period (PWM partial charging) and stacked in series with VIN into the 500 pF
output capacitor for the rest. The PWM ramp's slope follows VIN, in proportion to VIN - VREF,
so the duty cycle already moves the right way when the supply steps, before the loop reacts.
A start-up calibration, written in SystemVerilog, trims the error amplifier's offset with a
5-bit successive approximation before soft-start.

This release is the first cut on transistors with the repairs of its review, the drawn power
core, the real-number model, the calibration logic's own bench and its OpenROAD flow. The
whole-converter rows are simulated with the drawn power core as extracted from its layout
(`make build`: Magic's netlist through `signoff extract`, its fingers and MIM units merged) and
every other block on its schematic; the model gives the loop's phase margin, the VIN rejection
and its agreement with the transistors on the line step. `doc/datasheet.md` is the datasheet.
Unmet figures are listed in section 5.

## 1. Block diagram

```
 CLK --> sawtooth --RAMP--> pwm_comparator --PWM--> dead_time --PH1,PH2--> power_core --VOUT--+-- cout
   (slope ~ VIN - VREF)       ^ COMP                   ^ HOLD              (S0, S1a-d, S2a-c,  +-- divider --VFB--+
 VREF -------------------> error_amp <-----------------|---------------    C1, C2)                               |
                          (OTA, trim DAC, CAL, type II) <----------------------------------- VFB ----------------+
                            ^ CAL, T[4:0]  | COMP                                 soft_start --> VFB
 EN --> cal_ctrl (RTL, Icarus via d_cosim) <-- dec      HOLD = cal_ctrl's hold OR CAL OR LOSS --> dead_time, power_core, error_amp
 CLK --> clock_monitor --LOSS --> HOLD, cal_ctrl reset  SS_GO --> soft_start
 VIN, VREF --> por --PORN--> cal_ctrl reset
 CLK, EN --> boot --VBOOT--> power_core's shifters and drivers;   VIN --> cin
 bias --> IB_EA, IB_CMP, IB_SAW, IB_DT, IB_SS (gated by EN)
```

Each block is one subcircuit in `spice/`, and `spice/orange_lift.spice` wires them into
`.subckt orange_lift VIN VOUT GND CLK EN VREF READY`. The calibration logic is
`rtl/cal_ctrl.sv`; in the benches it runs in Icarus through ngspice's d_cosim, and each of its
outputs reaches the analog blocks through a kit buffer (sg13g2_buf_1) on VIN. EN low, the
power-on reset and a lost clock each reset it. `spice/cal_logic.spice` also holds the decision
chain from COMP to the logic's dec (three skewed inverters) and the switch that parks COMP at
its threshold for the first clock of each trim bit.

| block | file | function |
|---|---|---|
| power_core | spice/power_core.spice | series-parallel stage: hv switches S1a, S1c, S1d, S2b, S2c and lv S1b, S2a in two segments (A 35%), level shifters, tapered drivers, S0 pre-charge, two 200 pF flying capacitors |
| boot | spice/boot.spice | VBOOT doubler (about 2 VIN) and its 60 pF reservoir for the shifters and drivers |
| cin | spice/cin.spice | input decoupling: 1.1 nF of hv MOS capacitance with about 0.9 ohm in series |
| cout | spice/cout.spice | 500 pF cap_cmim |
| error_amp | spice/error_amp.spice | two-stage Miller OTA, NMOS input, 5-bit trim DAC, CAL switches, clamp, type-II network (Cf 1 pF) preset near its operating charge while CAL; COMP held at ground while HOLD and not CAL (port HOLD after CAL) |
| soft_start | spice/soft_start.spice | 2 uA into VFB, ramped to zero after SS_GO |
| sawtooth | spice/sawtooth.spice | ramp current (VIN - VREF) / R (rppd held at VREF by an OTA, degenerated mirror) on a fixed base, runs while CLK is high; SEGB input scales it with the active width |
| pwm_comparator | spice/pwm_comparator.spice | two-stage comparator, reset-dominant latch |
| dead_time | spice/dead_time.spice | cross-coupled NOR with current-starved delays; HOLD opens both phases; a PH2-to-PH1 delay about 9 ns longer just after HOLD, fading out over about 0.6 us |
| divider | spice/divider.spice | rhigh, ratio 8/25, feed-forward capacitor |
| bias | spice/bias.spice | self-biased constant-gm reference with start-up, five 1 uA outputs |
| clock_monitor | spice/clock_monitor.spice | two RC timers reset by CLK high and CLK low; a stopped clock forces HOLD and resets the logic |
| por | spice/por.spice | power-on reset: VIN against VREF with switched-tap hysteresis (release 1.015 V, reset 0.90 V), a reference-present check and a 0.5 us filter, biased from VIN |

`spice/seg_select.spice` (segment B off once READY while VIN lies above 1.26 V, on again below
1.23 V, through a 10 us filter) is built as a block but not in the top: SEGB is tied high, since
in the top it kept the start-up at slow, 1.32 V from settling (`doc/failures.md`, section 12).
`spice/sizes.spice` holds the sizes that `make size`
computes; each sized cell carries its own copy of them between marker lines.

## 2. Results

t_start is the time from EN until the cycle-mean output stays within 2% of its settled value.
Rows read at fixed supply: eff_typ at 1.2 V and eff_all at 1.2 and 1.32 V, 0.5 mA; the
line-step rows line_dev and line_rec at 1.08, 1.2 and 1.32 V, 0.5 mA (the 120 mV step goes up
from 1.08 and 1.2 V and down from 1.32 V), line_ripple, vout_typ and the clock-loss rows at
1.2 V, 0.5 mA, load_step at 1.2 V; of the model rows, model_agree and rejection at 1.2 V,
0.5 mA, and loop_pm and loop_osc over 1.08, 1.2 and 1.32 V at 0.1 and 0.5 mA each; iq_noload
at 1.2 V with no load; t_start_late at slow, 1.08 V, 0.5 mA. The startup rows (vout_mean,
t_start, vmax, ripple, vin_dev, vin_over, well_fwd, drift, phase_overlap) are read at 1.08 and
1.32 V, at 0.1 and 0.5 mA (ripple at 0.5 mA).

<!-- results begin -->
<!-- table generated by orange_lift/results.py from the run folders of a signoff run -->
Figures from CI run of commit 0b17a6b (.ci/run on a fresh clone, 8 cores, 357.7 CPU-minutes, 3126 s); whole-converter rows on the extracted core. Each cell is the worst value over the row's VIN and load points at
that corner (for mismatch rows, over the seeds, or their sigma or mean +- 3 sigma where the
row asks for it). An asterisk marks a value outside the limit, n/m at N the number of runs
that printed no value (the run stopped, or the bench does not print the figure yet), and a
dash a corner where the row was not run.

| row | limit | unit | typical | slow | slow_hot | fast | source |
|---|---|---|---|---|---|---|---|
| vout_mean | >= 2.45 and <= 2.55 | V | 2.51 | 2.538 | 2.481 | 2.508 | extracted core |
| ripple | <= 75 | mV | 47.07 | 48.5 | 45.69 | 51.14 | extracted core |
| line_dev | <= 60 | mV | 25.37 | 33.05 | 28.78 | 17.26 | extracted core |
| line_rec | <= 3 | us | 0.12 | 0.12 | 0.12 | 0 | extracted core |
| t_start | <= 8 | us | 5.87 | 6.37 | 6.52 | 4.82 | extracted core |
| vmax | <= 3.3 | V | 2.802 | 2.898 | 2.782 | 2.79 | extracted core |
| vos_cal | <= 3 | mV | 0.5145 | - | - | - | schematic |
| eff_typ | >= 50 | % | 44.8 * | - | - | - | extracted core |
| eff_all | >= 40 | % | 44.8 | 45.76 | 44.28 | 44.82 | extracted core |
| iq_noload | <= 0.8 | mA | 0.7815 | - | - | - | extracted core |
| model_agree | <= 30 | % | 15.77 | 35.95 * | 9.187 | 17.91 | model against extracted core |
| vos_raw (stretch) | printed | mV | 2.049 | - | - | - | schematic |
| load_step (stretch) | <= 5 | us | 0 | - | - | - | extracted core |
| rejection (stretch) | >= 26 | dB | 14.13 * | 12.5 * | 12.43 * | 19.4 * | model |
| vout_typ | >= 2.45 and <= 2.55 | V | 2.507 | - | - | - | extracted core |
| ota_pm | >= 60 | deg | 65.73 | 75.76 | 70.54 | 60.59 | schematic |
| loop_pm | >= 45 | deg | 68.51 | 60.34 | 70.96 | 61.45 | model |
| bias_start | <= 0.6 | us | 0.2643 | 0.1545 | 0.449 | 0.3313 | schematic |
| logic_fail | <= 0 |  | 0 | - | - | - | RTL in Icarus |
| logic_cases | >= 200 |  | 346 | - | - | - | RTL in Icarus |
| logic_x | <= 0 |  | 0 | - | - | - | RTL in Icarus |
| flow_setup | >= 0 | ns | 22.86 | - | - | - | routed logic (OpenROAD) |
| flow_hold | >= 0 | ns | 0.0961 | - | - | - | routed logic (OpenROAD) |
| flow_violations | <= 0 |  | 0 | - | - | - | routed logic (OpenROAD) |
| vin_dev | <= 50 | mV | 27.89 | 28.75 | 20.88 | 38.1 | extracted core |
| vin_over | <= 0.1 | V | 0.05135 | 0.04876 | 0.03158 | 0.05842 | extracted core |
| well_fwd | <= 0.3 | V | 0.2911 | 0.3378 * | 0.2819 | 0.4154 * | extracted core |
| drift | <= 10 | mV | 6.267 | 11.32 * | 10.61 * | 2.495 | extracted core |
| line_ripple | <= 75 | mV | 40.05 | 35.85 | 34.08 | 52.25 | extracted core |
| loop_osc | <= 0 |  | 0 | 0 | 0 | 0 | model |
| phase_overlap | <= 0 | ns | 0 | 0 | 0 | 0 | extracted core |
| clockloss_headroom | >= -0.3 | V | -0.06937 | - | - | - | extracted core |
| clockloss_well | <= 0.3 | V | 0.1105 | - | - | - | extracted core |
| hold_overlap | <= 0 | ns | 0 | - | - | - | extracted core |
| hold_iin | <= 10 | mA | 1.132 | - | - | - | extracted core |
| bias_low | >= 0.7 | uA | 1.091 | 0.7343 | 1.18 | 1.01 | schematic |
| bias_high | <= 1.3 | uA | 1.126 | 0.7703 | 1.247 | 1.029 | schematic |
| cal_nearest | <= 0 |  | 1 * | - | - | - | schematic |
| por_rise | >= 0.99 and <= 1.03 | V | 1.015 | 1.016 | 1.015 | 1.014 | schematic |
| por_fall | <= 0.95 | V | 0.9024 | 0.9016 | 0.9017 | 0.903 | schematic |
| por_hyst | >= 80 | mV | 112.1 | 114.1 | 112.9 | 111.2 | schematic |
| por_glitch | >= 0.9 |  | 0.9896 | 0.9784 | 0.985 | 0.9879 | schematic |
| por_long_dip | <= 3000 | ns | 856.5 | 1400 | 889.2 | 723.5 | schematic |
| por_pre | <= 0.1 | V | 0.03292 | 0.04409 | 0.03579 | 0.03231 | schematic |
| por_noref | <= 100 | mV | 8.397e-05 | 8.385e-05 | 0.0003393 | 7.053e-05 | schematic |
| por_vref | >= 0.5 | V | 0.6596 | 0.6051 | 0.5976 | 0.7204 | schematic |
| por_idd | <= 2 | uA | 1.015 | 0.6571 | 0.9816 | 1.164 | schematic |
| por_iref | <= 1000 | pA | 10.11 | 5.22 | 4.811 | 16.91 | schematic |
| divider_match | <= 25 | mV | 23.01 | - | - | - | schematic |
<!-- results end -->

The rows from vin_dev down are the project's own (`signoff/orange-lift.toml`); the rest are the
specification's locked rows. The sources are the extracted core (ngspice: the power core as
extracted from its layout and merged, every other block on transistors with estimated wire
loads; every whole-converter row), the schematic (the blocks' own benches: offset, amplifier,
bias, divider), the model, the logic's RTL in Icarus and the routed logic (OpenROAD).

Each whole-converter run uses one core, and signoff runs eight at a time on this machine's 8
cores. CPU time of each run in the CI run of commit 0b17a6b, as the commands print it (user and
system time of the command and the ngspice, iverilog and vvp runs it waited for):

| bench | runs | CPU minutes each | CPU minutes in all |
|---|---|---|---|
| startup (10 us from enable; xtrtol 7) | 17 | 11.7-15.0; slow_hot, 1.32 V, 0.1 mA 14.6 (KLU found no operating point; rerun with Sparse 1.3) | 231.5 |
| line (8 us from near the settled point, tie-cell view of the logic, then the model's blocks and step) | 4 | 13.0-14.8 | 55.6 |
| loadstep (7.5 us from near the settled point) | 1 | 11.3 | 11.3 |
| clockloss (4 us from near the settled point) | 1 | 4.0 | 4.0 |
| model (block benches, then the model in Icarus) | 4 | 1.8-2.1 | 7.7 |
| offset, divider_match (30 seeds each), ota_ac, bias, por (four corners each), logic | 73 | under 1 (wall) | |
| flow (OpenROAD) | 1 | 1 (wall) | |
| faults (4 planted in copies; the model fault twice at four corners) | 4 | 240 s of wall time in all | |
| the drawn core's configuration (DRC, LVS, extraction, open-loop runs, its fault), beside the first at nice 10 | 1 | 2140 s of wall time in all | |

In all the whole `.ci/run` took 357.7 CPU-minutes (bash's `times` over its children, printed
at its end) and 3126 s of wall time, with nothing else on the cores; `signoff run` of
orange-lift took 3117 s of it. That is over the budget of 240 CPU-minutes and over the ceiling
of 45 minutes of wall time (`signoff/pending`, sim_cost). The 23 whole-converter runs need
three waves of eight runs on 8 cores, and the power-on reset, the decision chain and the
delayed HOLD added devices to each (a startup run 790-897 CPU-seconds at typical and slow,
against 775-973 in the CI run of commit 2c9e0ef, 2787 s of wall time in that of commit
3224374). The same decks ran at different speeds on this machine during the day: the CI run
of commit 790ef61 took 840 CPU-seconds for the 74,763 time points of the startup run at
typical, 1.08 V, 0.5 mA, where that of commit a7c6afe took 644 for 74,759. The levers left are
segment B off where A suffices, a start-up that settles sooner and fewer whole-converter runs.

## 5. Open items

Every unmet row and every part not built yet is in `signoff/pending` with its reason, and CI
prints that list. In short (figures from the CI run of commit 0b17a6b, extracted core):
- Efficiency at typical (44.8% against 50%) waits for segment selection, which is built as a
  block but not in the top. Ripple meets its limit at every corner, in the startup window
  (39.6-51.1 mVpp at 0.5 mA) and in the line run before and after its steps (34.1-52.2 mVpp,
  row line_ripple).
- S2c's junction at C2T is forward biased by up to 0.42 V in the first cycles after HOLD at
  fast and slow, 1.08 V (row well_fwd; 3 of 16 points above 0.3 V, from 10 before the first
  cycle after HOLD began on a whole clock rise).
- The output still moves by up to 11.3 mV across the startup window at slow and slow_hot,
  1.32 V (row drift, limit 10 mV); no mend has been tried yet.
- The model's loop phase margin meets 45 degrees at every corner (60.3-71.0), and no loop
  point oscillates at half the clock (row loop_osc). The model's line step is 9.2-17.9% off the
  transistors' at typical, slow_hot and fast and 35.9% at slow (model_agree). The planted
  model fault is caught against loop_pm; against loop_osc the patched model bench stops at
  two corners (a listed miss). The VIN rejection on the model is 12.4-19.4 dB against the
  stretch 26.
- The calibration ends on the nearest code in 25 of 30 schematic seeds and one code away in
  five, where the trim DAC's mismatch makes a local step differ from one LSB (row cal_nearest);
  the logic bench ends all 346 cases on the nearest code.
- The clock's return is built in the logic (a lost clock resets it) but no transistor run
  restarts the clock yet (clock_return). At slow_hot the error amplifier reaches 60 dB of gain
  only above the power-on reset's 1.03 V ceiling (por_gain).
- CI costs 357.7 CPU-minutes against 240 and 3126 s of wall time against 45 minutes
  (sim_cost). The drawn core misses the kit's recommended MIM density.
- `signoff run --release` has not been run.

The design review (every finding, its fix, the run or test that shows it and its status) is
`doc/design_review.rst`; design failures met on the way, with cause and fix, are in
`doc/failures.md`.
