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
Figures from CI run of commit 7ff5aa8 (.ci/run on a fresh clone, 8 cores, 313.9 CPU-minutes, 2732 s). Each cell is the worst value over the row's VIN and load points at
that corner (for mismatch rows, over the seeds, or their sigma or mean +- 3 sigma where the
row asks for it). An asterisk marks a value outside the limit, n/m at N the number of runs
that printed no value (the run stopped, or the bench does not print the figure yet), and a
dash a corner where the row was not run.

| row | limit | unit | typical | slow | slow_hot | fast | source |
|---|---|---|---|---|---|---|---|
| vout_mean | >= 2.45 and <= 2.55 | V | 2.508 | 2.511 | 2.508 | 2.506 | extracted core |
| ripple | <= 75 | mV | 39.31 | 37 | 32.38 | 49.34 | extracted core |
| line_dev | <= 60 | mV | 22.83 | 41.21 | 33.21 | 20.12 | extracted core |
| line_rec | <= 3 | us | 0 | 1.97 | 1.22 | 0 | extracted core |
| t_start | <= 8 | us | 4.619 | 5.119 | 5.219 | 4.419 | extracted core |
| vmax | <= 3.3 | V | 2.783 | 2.883 | 2.82 | 2.767 | extracted core |
| vos_cal | <= 3 | mV | 0.5125 | - | - | - | schematic |
| eff_typ | >= 50 | % | 44.68 * | - | - | - | extracted core |
| eff_all | >= 40 | % | 39.53 * | 40.17 | 39.42 * | 39.21 * | extracted core |
| iq_noload | <= 0.8 | mA | 0.7862 | - | - | - | extracted core |
| model_agree | <= 30 | % | 17.95 | 6.697 | 11.65 | 21.42 | model against extracted core |
| vos_raw, sigma over 30 seeds (stretch) | printed | mV | 2.049 | - | - | - | schematic |
| load_step (stretch) | <= 5 | us | 0 | - | - | - | extracted core |
| rejection (stretch) | >= 26 | dB | 23.78 * | 22.62 * | 25.17 * | 23.01 * | model |
| vout_typ | >= 2.45 and <= 2.55 | V | 2.505 | - | - | - | extracted core |
| ota_pm | >= 60 | deg | 65.72 | 75.76 | 70.53 | 60.58 | schematic |
| loop_pm | >= 45 | deg | 70.57 | 65.87 | 70.33 | 61.56 | model |
| bias_start | <= 0.6 | us | 0.2623 | 0.1405 | 0.449 | 0.3313 | schematic |
| logic_fail | <= 0 |  | 0 | - | - | - | RTL in Icarus |
| logic_cases | >= 200 |  | 346 | - | - | - | RTL in Icarus |
| logic_x | <= 0 |  | 0 | - | - | - | RTL in Icarus |
| flow_setup | >= 0 | ns | 22.86 | - | - | - | routed logic (OpenROAD) |
| flow_hold | >= 0 | ns | 0.0961 | - | - | - | routed logic (OpenROAD) |
| flow_violations | <= 0 |  | 0 | - | - | - | routed logic (OpenROAD) |
| vin_dev | <= 50 | mV | 27.53 | 28.34 | 20.4 | 38.04 | extracted core |
| vin_over | <= 0.1 | V | 0.04682 | 0.04634 | 0.03124 | 0.05801 | extracted core |
| well_fwd | <= 0.3 | V | 0.2068 | 0.3385 * | 0.2667 | 0.4694 * | extracted core |
| drift | <= 10 | mV | 0.14 | 1.155 | 0.1183 | 0.9077 | extracted core |
| line_ripple | <= 75 | mV | 41.11 | 38.6 | 34.73 | 51.64 | extracted core |
| loop_osc | <= 0 |  | 0 | 0 | 0 | 0 | model |
| loop_fit | <= 0 |  | 0 | 0 | 0 | 0 | model |
| phase_overlap | <= 0 | ns | 0 | 0 | 0 | 0 | extracted core |
| clockloss_headroom | >= -0.3 | V | -0.0694 | - | - | - | extracted core |
| clockloss_well | <= 0.3 | V | 0.1124 | - | - | - | extracted core |
| hold_overlap | <= 0 | ns | 0 | - | - | - | extracted core |
| hold_iin | <= 10 | mA | 1.135 | - | - | - | extracted core |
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
| t_start_late | <= 8 | us | - | 5.119 | - | - | extracted core |
<!-- results end -->

The rows from vin_dev down are the project's own (`signoff/orange-lift.toml`); the rest are the
specification's locked rows. The sources are the extracted core (ngspice: the power core as
extracted from its layout and merged, every other block on transistors with estimated wire
loads; every whole-converter row), the schematic (the blocks' own benches: offset, amplifier,
bias, divider), the model, the logic's RTL in Icarus and the routed logic (OpenROAD).

Each whole-converter run uses one core, and signoff runs eight at a time on this machine's 8
cores. CPU time of each run in the CI run of commit 7ff5aa8, as the commands print it (user and
system time of the command and the ngspice, iverilog and vvp runs it waited for). The
whole-converter decks take ngspice's charge tolerance chgtol at 1e-13, ten times its default,
and KLU's pivot threshold at 1e-2 (`doc/failures.md`, section 13). The whole-converter decks
are those of commit b43fea0, and every figure of the table but the model's rows came out as in
its CI run. The same runs' CPU time moves with the machine: 563.5 CPU-minutes and 4949 s for
the whole run in that of commit b43fea0 (another machine), 369.2 and 3254 s in that of commit
cad5335 and 313.9 and 2732 s in that of commit 7ff5aa8 (both on this one).

| bench | runs | CPU minutes each | CPU minutes in all |
|---|---|---|---|
| startup (10.02 us from enable; Gear, xtrtol 7) | 17 | 7.5-9.8; fast, 1.08 V, 0.1 mA 10.0 (KLU found no operating point; repeated with Sparse 1.3) | 153.2 |
| startup_late (15.02 us, EN 4 us after a supply ramp; its own configuration, beside the first) | 1 | 11.4 | 11.4 |
| line (8 us from near the settled point, tie-cell view of the logic, damped trapezoidal integration; at 1.2 V then the model's blocks and step) | 12 | 6.2-7.5; fast, 1.08 V 14.2 (stopped, repeated with Gear) | 88.3 |
| loadstep (7.5 us from near the settled point) | 1 | 5.9 | 5.9 |
| clockloss (4 us from near the settled point) | 1 | 2.5 | 2.5 |
| model (block benches, then the model in Icarus) | 4 | 1.8-1.9 | 7.5 |
| offset, divider_match (30 seeds each), ota_ac, bias, por (four corners each), logic | 73 | not timed one by one (deck benches print no CPU time) | |
| flow (OpenROAD) | 1 | not timed one by one | |
| faults (4 planted in copies; the model fault twice at four corners) | 4 | 238 s of wall time in all | |
| the drawn core's configuration (DRC, LVS, extraction, open-loop runs, its fault), beside the first at nice 10 | 1 | 1909 s of wall time in all | |

In all the whole `.ci/run` took 313.9 CPU-minutes (bash's `times` over its children, printed
at its end) and 2732 s of wall time, alone on the machine; the converter's configuration took
2723 s of it (its spec check 2484 s, the last startup run, at no load, starting only in its
minute 30). That is over the budget of 240 CPU-minutes and, by 32 s, the ceiling of 45 minutes
of wall time (`signoff/pending`, sim_cost).

The line bench's step at 1.2 V, 0.5 mA depends on the integration by about 3 mV at typical and
fast: 16.1 and 16.4 mV with the damped trapezoidal rule at the default chgtol (CI run of commit
eb0f3b1), 19.3 and 19.6 mV with Gear (runs V-line-typical and V-line-fast of commit 219d195),
17.3 and 19.7 mV with the damped trapezoidal rule at chgtol 1e-13 (CI run of commit b43fea0).
The model's same step, whose ramp base follows the bias block's lag after a VIN step
(`doc/failures.md`, section 14), came out 20.4 / 23.0 / 17.9 / 23.9 mV at typical / slow /
slow_hot / fast against the transistors' 17.3 / 21.5 / 20.3 / 19.7 mV (CI run of commit 7ff5aa8;
row model_agree above).

## 3. Using it

Set-up, from a clone with the kit in `$PDK_ROOT`:

```
python3 -m pip install -r requirements.txt
make build test
```

`make build` compiles the logic for Icarus, draws the power core (`layout/power_core.py`),
extracts it (`signoff extract signoff/power_core.toml power_core`, Magic's netlist with one
device a finger and one cap_cmim a unit) and merges that netlist into
`build/merged/power_core.spice` (`orange_lift/merge.py`: parallel fingers of equal terminals,
model and length joined, the MIM units of each capacitor as one array, every parasitic
capacitor kept), the view of the core that every whole-converter bench simulates.

The test command is `make test` (the pytest suite of the measurement code). `make sim
CORNER=typical` runs the whole converter's startup bench at one corner, `make mc SEEDS=30`
the offset bench over 30 mismatch seeds, and `make signoff` the whole sign-off.

Sign-off needs the tool `signoff` (installed on the project's machines, `signoff help`). It
judges every row of the specification from the project's benches; its last line is the
verdict, and only SIGNOFF PASS means signed off. Rows still open are listed, each with its
reason, in `signoff/pending`. `.ci/run` builds, runs the tests and runs `signoff run` on
every configuration in `signoff/`: the converter's (`orange-lift.toml`), the drawn core's
(`power_core.toml`) and the start-up after a late enable (`startup_late.toml`, row
t_start_late). The last is a configuration of its own because signoff runs a configuration's
rows in order, the specification's first, so its one 15 us run, the longest, would start
after the converter's other whole-converter runs and end last; beside them it starts at once.

`make tables` sweeps sg13_lv and sg13_hv devices in ngspice at the four corners (gm/ID,
intrinsic gain, fT, on-resistance, a fan-out-of-4 inverter delay) into `build/tables/`, and
`make size` computes from them the sizes of the error amplifier, the PWM comparator and the
power switches into `spice/sizes.spice` and the cells' copies. `make layout` draws the power
core (`layout/power_core.py`, gdstk with the kit's PCells) into `build/gds/power_core.gds` and
runs `signoff run signoff/power_core.toml` (DRC, LVS, capacitance extraction, the core's
open-loop output resistance, the planted layout fault).

`make flow` runs `rtl/cal_ctrl.sv` through the kit's stock OpenROAD-flow-scripts (ihp-sg13g2,
sg13g2_stdcell) into `build/flow/` by `flow/run.py`, times the routed block at the slow and fast
Liberty corners with a 5% derate and draws `doc/plots/cal_ctrl_layout.png` (`doc/flow.md`).
`make logic` runs cal_ctrl's self-checking Icarus bench around the error amplifier's model
(`benches/logic/`). `make model` compiles the real-number model (`model/orange_lift.sv`) with
default values. The `model` bench (`orange_lift/model.py`) runs the block benches in
`benches/model/` at the corner (switch resistances, capacitances, ramp slope and base and how
they follow a VIN step, with the sawtooth and comparator on the bias block as in the top,
comparator delay, OTA gain and bandwidth), then the model: a 200 kHz tone on VIN for the
rejection and tones injected between VOUT and the divider for the loop's phase margin. The `line` bench
(`benches/line_run.py`) runs the transistor line step and then the model's same step, and
prints line_err_pct. `make model-sweeps` runs the model bench at typical and then the model over
VIN, load and a VIN tone's frequency, and reads the calibration residuals from the logic bench
(`orange_lift/sweeps.py`, `doc/model_sweeps.md`).

## 4. The drawn power core

The power stage as the specification names it (switches, level shifters, drivers, C1 and C2)
is drawn by `layout/power_core.py`: 775.2 x 495.6 um = 0.384 mm2, of which the two 5 x 5
arrays of 73 um cap_cmim units take about 0.284 mm2. Switch segments are common-centroid
(B1 A B2) between their final drivers; every port is labelled on Metal3. LVS matches and
the kit's DRC deck is clean but for the recommended MIM density rule MIM.gR (400 pF of
flying capacitance needs 0.267 mm2 of MIM against 0.175 mm2 recommended per chip; listed in
`signoff/pending`). The extracted core's open-loop output resistance at 1.08 V, 45% PH1 is
925.8 / 1105.1 / 1147.5 / 824.5 ohm at typical / slow / slow_hot / fast (limit 1200; extracted
layout; the power core's configuration in the CI run of commit 7ff5aa8, as in those of b43fea0
and d7a0bbc).

Every whole-converter bench (startup, line, loadstep, clock loss) and the model's core bench
simulate the drawn core. `make build` extracts it with `signoff extract` (Magic: 388 MOS, one a
finger, 50 cap_cmim units and their parasitic capacitors) and `orange_lift/merge.py` joins the
parallel fingers of equal terminals, model and length (w, ng and the junction areas add; drain
and source in either order) and the units of each capacitor: 158 MOS and 2 capacitor arrays,
every parasitic capacitor kept. That netlist is power_core's `extracted` view in
`signoff/orange-lift.toml`; signoff's LVS matches it against the schematic, and the schematic's
estimated wire loads leave the runs (`build/spice/power_core.spice` is the schematic without
them). The other blocks keep their schematics with estimated wire loads.

One point side by side, startup bench, typical, both runs at the same time on this machine
(commit a7c6afe; runs s8-typ, the extracted core, and s8-sch-typ, a scratch configuration that
names only power_core's schematic with its estimated wire loads):

| figure at typical, 1.08 V, 0.5 mA | extracted core | schematic core |
|---|---|---|
| VOUT mean (V) | 2.4967 | 2.4997 |
| ripple (mVpp) | 44.05 | 42.68 |
| t_start (us) | 4.97 | 4.87 |
| peak device voltage (V) | 2.673 | 2.733 |
| largest forward junction bias (V) | 0.138 | 0.233 |
| drift across the window (mV) | 3.44 | 2.69 |
| VIN current (mA) | 2.270 | 2.233 |
| CPU seconds of the run | 655 | 664 |

Over the five typical points the two differ by 1.5-3.0 mV in VOUT, by at most 1.5 mVpp in
ripple and by 0.1-0.2 us in t_start; the no-load current at 1.2 V is 0.7796 mA extracted
against 0.7802 mA on the schematic. The schematic core's run at 1.32 V, 0.1 mA stopped at
xtrtol 7 (3.526 us) and reran at trtol 1 (1246 CPU-seconds); the extracted core's ran through
(674). With its fingers and units merged and the decks solved by KLU (doc/failures.md, section
10) the drawn core's runs cost about what the schematic's do.

![Drawn power core](doc/plots/power_core_layout.png)

The picture is made by `layout/power_core.py --png`.

## 5. Open items

Every unmet row and every part not built yet is in `signoff/pending` with its reason, and CI
prints that list. In short (figures from the CI run of commit 7ff5aa8, extracted core):
- Efficiency: 44.7% at typical, 1.2 V, 0.5 mA against 50% (eff_typ). At 1.32 V, 0.5 mA it is
  39.5% at typical, 39.4% at slow_hot and 39.2% at fast against 40%, and 40.2% at slow
  (eff_all); at 1.2 V 44.6-45.9% at every corner. A segment select that turns segment B off
  above 1.26 V met 40% at 1.32 V at every corner (44.9-46.1%), but switching B off as the
  start-up ends kept the output at slow, 1.32 V from settling within the startup window, so it
  is built as a block and not in the top.
- S2c's junction at C2T is forward biased in the first cycles after HOLD by up to 0.47 V at
  fast (1.08 and 1.32 V) and 0.34 V at slow, 1.08 V, 0.5 mA (row well_fwd; 7 of 16 startup
  points above 0.3 V, two of them at slow by under 4 mV).
- The stretch row rejection on the model misses 26 dB at every corner (results table), now
  that the model carries the bias's lag after a VIN step in the ramp's base (27.9 / 29.7 /
  28.2 / 25.7 dB at typical / slow / slow_hot / fast without it).
- The calibration ends on the nearest code in 25 of 30 schematic seeds and one code away in
  five, where the trim DAC's mismatch makes a local step differ from one LSB (row cal_nearest);
  the logic bench ends all 346 cases on the nearest code.
- The clock's return is built in the logic (a lost clock resets it) but no transistor run
  restarts the clock yet (clock_return). At slow_hot the error amplifier reaches 60 dB of gain
  only above the power-on reset's 1.03 V ceiling (por_gain).
- CI costs 313.9 CPU-minutes against 240 and 2732 s of wall time against 45 minutes (CI run
  of commit 7ff5aa8; sim_cost). The drawn core misses the kit's recommended MIM density.
- `signoff run --release` has not been run.

The design review (every finding, its fix, the run or test that shows it and its status) is
`doc/design_review.rst`; design failures met on the way, with cause and fix, are in
`doc/failures.md`.
