<!-- ---------------------------------------------------------------------------------------
     datasheet.md  orange-lift 3x step-up converter datasheet
     --------------------------------------------------------------------------------------- -->
# orange-lift: 2.5 V switched-capacitor step-up converter, IHP SG13G2

## 1. Description

orange-lift is a 3x series-parallel switched-capacitor step-up converter for IHP SG13G2. It
turns a 1.08-1.32 V digital supply into a regulated 2.5 V auxiliary rail for loads of
0.1-0.5 mA from -40 to 105 C. Two 200 pF flying capacitors are charged in parallel from VIN
for part of each 20 MHz clock period and stacked in series with VIN into the 500 pF output
capacitor for the rest. The output is regulated by the width of the charging phase (PWM
partial charging). The PWM ramp's slope follows VIN, in proportion to VIN - VREF, so a supply
step moves the duty cycle the right way before the loop reacts. After enable, a start-up
calibration in SystemVerilog trims the error amplifier's input offset with a 5-bit successive
approximation, and soft-start follows.

## 2. Block diagram

```
 CLK --> sawtooth --RAMP--> pwm_comparator --PWM--> dead_time --PH1,PH2--> power_core --VOUT--+-- cout
   (slope ~ VIN - VREF)       ^ COMP                   ^ HOLD              (switches, shifters,  +-- divider --VFB--+
 VREF -------------------> error_amp <-----------------|---------------    drivers, C1, C2)                       |
                          (OTA, trim DAC, CAL, type II) <----------------------------------- VFB ----------------+
                            ^ CAL, T[4:0]  | COMP                                 soft_start --> VFB
 EN --> cal_ctrl (SystemVerilog) <-- dec                HOLD = cal_ctrl's hold OR CAL OR LOSS --> dead_time, power_core, error_amp
 CLK --> clock_monitor --LOSS --> HOLD, cal_ctrl reset  SS_GO --> soft_start
 VIN, VREF --> por --PORN--> cal_ctrl reset
 CLK, EN --> boot --VBOOT--> power_core's shifters and drivers;   VIN --> cin
 bias --> IB_EA, IB_CMP, IB_SAW, IB_DT, IB_SS (gated by EN)
```

Each block is one subcircuit in `spice/`. `spice/orange_lift.spice` wires them into the top
cell, and the calibration logic is `rtl/cal_ctrl.sv`.

## 3. Pins

The top cell is `.subckt orange_lift VIN VOUT GND CLK EN VREF READY`.

| pin | direction | function |
|---|---|---|
| VIN | supply | 1.08-1.32 V input, also the supply of every control block |
| VOUT | output | regulated 2.5 V rail, 0.1-0.5 mA; follows VIN through S0 while disabled |
| GND | supply | ground |
| CLK | input | 20 MHz clock, 0/VIN, 50% duty; a stopped clock forces HOLD |
| EN | input | enable, 0/VIN; a rising edge starts calibration and soft-start |
| VREF | input | 0.8 V reference, high impedance (the benches drive it through 10 kohm) |
| READY | output | high 64 clocks after soft-start begins, 0/VIN |

## 4. Operating conditions

Each row of section 5 holds at the supplies and loads at which it is read; the sentence before
the table names them where a row is read at fixed supply.

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| VIN | 1.08 | 1.2 | 1.32 | V |
| load current | 0.1 | | 0.5 | mA |
| temperature | -40 | 27 | 105 | C |
| CLK frequency | | 20 | | MHz |
| CLK duty cycle | 45 | 50 | 55 | % |
| VREF | | 0.8 | | V |

The sign-off corners combine process and temperature as in the table below. A row read at
supplies of its own (section 5) runs at each of them at every corner; the corner's VIN holds
for the blocks' own benches, which name no supply.

| corner | MOS | resistors, capacitors | VIN of the block benches | temperature |
|---|---|---|---|---|
| typical | tt | typical | 1.2 V | 27 C |
| slow | ss | wcs | 1.08 V | -40 C |
| slow_hot | ss | wcs | 1.08 V | 105 C |
| fast | ff | bcs | 1.32 V | -40 C |

## 5. Electrical characteristics

Every row of the specification is listed below with its limit and the worst figure at each
corner. The rows from vin_dev down are the design's own. The source column says whether a
figure comes from the extracted core (ngspice: the power core as extracted from its layout,
its fingers and MIM units merged, every other block on transistors with estimated wire loads),
from the schematic (a block's own bench), the model (the real-number SystemVerilog model with
parameters from block benches at the same corner) or the logic's RTL and routed layout.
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

## 6. Start-up and calibration

After EN rises, cal_ctrl waits 16 clocks (0.8 us) for the bias and the error amplifier, then
decides one trim bit every 8 clocks from the MSB (2.0 us) with the amplifier as a comparator.
It then drops CAL, releases HOLD and starts soft-start together, and raises READY 64 clocks
later. While HOLD, S0 connects VOUT to VIN and both phases are open. While CAL, the type-II
network's capacitor is preset near the charge it holds in regulation (its amplifier side on
VREF, its resistor side on 0.171 VIN), so the start-up does not depend on how long EN has been
low: the startup_late bench raises EN 4 us after a supply ramp (row t_start_late).

| step | clocks | time at 20 MHz |
|---|---|---|
| EN synchroniser | 2 | 0.1 us |
| wait for bias and OTA | 16 | 0.8 us |
| trim search, 5 bits | 40 | 2.0 us |
| soft-start until READY | 64 | 3.2 us |

The logic restarts this sequence from its first step whenever one of its three resets acts.
Each clears the enable synchroniser at once, and the synchroniser releases the sequencer on
the clock. Unused state codes return to the wait with the outputs of a reset.

| reset | source | why |
|---|---|---|
| EN low | the EN pin | disable and re-enable |
| power-on | PORN of the power-on reset block, low until VIN is up | EN tied to VIN, or high before VIN |
| clock loss | LOSS of the clock monitor | after a lost clock VBOOT and the flying capacitors are in no known state |

A lost clock restarts the converter rather than resuming it, for any length of loss: the wait,
calibration (which recharges VBOOT) and soft-start are the one sequence shown safe from an
unknown state at every corner. The logic bench stops the clock for 100 ns and for 1.5 us at
four points of the sequence and checks the reset and a whole calibration after each return.
No transistor run restarts the clock yet (section 9).

HOLD in the top is the logic's hold, CAL or LOSS, so no state of the logic switches the core
with its loop open. Entering HOLD from PH2 is break-before-make: S1b, C2B's clamp and S0 close
on HOLD delayed by 10-21 ns, after every PH2 switch has opened, and open with HOLD's fall. The
ramp and the PWM comparator's latch see HOLD only while CLK is low, so the first cycle after
HOLD starts on a whole CLK rise.

The power-on reset compares VIN with VREF through a resistive divider, with hysteresis from
switched taps, a 0.5 us filter and a bias of its own from VIN. It also holds the reset while
VREF is below about half of VIN, so a missing reference does not release it. The table gives
the por bench's figures (schematic, `signoff sim` run of the por bench at each corner).

| quantity | typical | slow | slow_hot | fast | unit |
|---|---|---|---|---|---|
| release, VIN rising at 2 mV/us | 1.015 | 1.016 | 1.015 | 1.014 | V |
| reset, VIN falling | 0.902 | 0.902 | 0.902 | 0.903 | V |
| hysteresis | 112 | 114 | 113 | 111 | mV |
| lowest PORN / VIN through a 200 ns dip to 0.6 V | 0.99 | 0.98 | 0.99 | 0.99 | |
| reset after a lasting dip | 0.86 | 1.40 | 0.89 | 0.72 | us |
| VREF at the release, VIN at vdd | 0.66 | 0.61 | 0.60 | 0.72 | V |
| supply current at 1.32 V | 1.02 | 0.66 | 0.98 | 1.16 | uA |

During the trim search the amplifier's output COMP is parked at the decision threshold for
the first clock of each bit (a transmission gate to the first inverter of the decision chain),
so no decision starts from the rail of the last one, and the type-II network's resistor is
opened while CAL. The decision chain is three inverters skewed to trip near 0.38 V (0.34-0.41 V
over the corners). On the offset bench (schematic, typical, 30 seeds, run off-final of the
calibration's repair) 25 of 30 seeds end on the trim code nearest zero offset and the other
five one code away, where the trim DAC's mismatch makes the local step differ from one LSB
(0.23 mV in one seed against 0.78 mV); the trimmed offset is at most 0.52 mV.

## 7. Typical curves

The start-up below runs from EN at 0.1 us through calibration (CAL high to 3.0 us), soft-start
and regulation. It is made by `python3 -m orange_lift.plots startup` from the startup bench's
waveforms (extracted core, slow, 1.08 V, 0.5 mA; the CI run of commit b43fea0).

![Start-up at slow, 1.08 V, 0.5 mA](plots/startup_slow_1v08_0m5.png)

The line step below is VIN from 1.08 to 1.20 V in 100 ns at 2 us and back at 5 us, at 0.5 mA,
at slow, the supply and corner with the largest deviation. It is made by
`python3 -m orange_lift.plots line` from the line bench's transistor run (extracted core; the
CI run of commit b43fea0). After the step up the cycle mean rises by 41 mV over about
0.5 us and is back within 1% of its level before the step 2.0 us after it, as the type-II
network's integrator takes over; the step down mirrors it.

![Line step at slow, 1.08 V, 0.5 mA](plots/line_slow_1v08_0m5.png)

The routed calibration logic and the drawn power core are shown below (`make flow`,
`layout/power_core.py --png`).

![Routed calibration logic](plots/cal_ctrl_layout.png)

![Drawn power core](plots/power_core_layout.png)

The two plots below come from the real-number model at typical (`make model-sweeps`, run
`build/sweeps` of 2026-12-27 16:11 UTC, with the parameters of a model-bench run on the circuits,
benches and model of commit cad5335; tables and method in `doc/model_sweeps.md`). The model's
efficiency is its power stage's alone, without drivers, control or bias: 63.6% at 1.2 V, 0.5 mA
against 44.7% for the whole converter on transistors with the extracted core (line bench, CI
run of commit cad5335). The rejection is of a 10 mV VIN tone at 1.2 V, 0.5 mA: 49.9 dB at 10 kHz,
23.9 dB at 200 kHz, 9.2 dB at 5 MHz. The calibration residuals of the logic bench's 200 drawn
offsets (standard deviation 0.22 mV, largest 0.39 mV) are tabulated there.

![VOUT and stage efficiency over VIN and load, model](plots/model_regulation.png)

![Rejection of a VIN tone over frequency, model](plots/model_rejection.png)


## 8. Area

The power core (switches, level shifters, drivers, C1 and C2) is drawn; the calibration logic
is placed and routed by the kit's stock OpenROAD flow. The other blocks are not drawn, and
their area is estimated from their capacitors, which dominate.

| part | area (mm2) | source |
|---|---|---|
| power core | 0.384 | layout, 775.2 x 495.6 um (`layout/power_core.py`, `make build` of the CI run of commit b43fea0) |
| output capacitor, 500 pF cap_cmim | 0.333 | estimate, 577 x 577 um of MIM |
| VBOOT doubler, 2 x 30 pF and a 60 pF reservoir | 0.080 | estimate, MIM area alone |
| input decoupling, 1.1 nF of hv MOS capacitance | 0.26 | estimate, gate area alone; it can sit under the output capacitor's MIM |
| calibration logic | 0.014 | routed block, 119.4 x 119.4 um with its power ring (`make flow`) |
| error amplifier, ramp, comparator, dead time, divider, bias, soft-start, clock monitor | 0.03 | estimate |
| total | about 1.1 (0.84 with the input decoupling under the output capacitor) | |

MIM in the whole IP: 0.266 mm2 drawn in the power core (C1 and C2, 2 x 25 cap_cmim units of
73 um) and about 0.413 mm2 estimated for the output capacitor and the doubler, about 0.68 mm2
in all, against the kit's recommended total of 0.1748 mm2 of MIM per chip (rule MIM.gR). The
drawn core alone exceeds it; that is listed in `signoff/pending` (power_core:drc).

## 9. Open items

Every figure not yet met and every part not built yet is listed in `signoff/pending`, with its
reason, and printed by CI. In short (CI run of commit 7ff5aa8, extracted core): the efficiency
at typical, 1.2 V (44.7% against 50%) and at 1.32 V, 0.5 mA at typical, slow_hot and fast
(39.2-39.5% against 40%; 40.2% at slow), where the segment select that met 40% is built but not
in the top, since switching segment B off as the start-up ends kept the output at slow, 1.32 V
from settling; a power switch's junction (S2c at C2T) forward biased by up to 0.47 V in the
first cycles after HOLD at fast and 0.34 V at slow, 1.08 V (row well_fwd, 7 of 16 startup
points); the model's VIN rejection 0.8-3.4 dB short of the stretch goal at every corner;
the calibration one code from the nearest in 5 of 30
schematic seeds (row cal_nearest); no transistor run restarts the clock after a loss yet; at
slow_hot the error amplifier reaches 60 dB of gain only above the power-on reset's ceiling; the
MIM total exceeds the kit's recommended density; a CI run costs more than its CPU budget and
its wall-time ceiling.
