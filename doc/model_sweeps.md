# Model sweeps

`make model-sweeps` runs the real-number model (`model/orange_lift.sv` in Icarus) over VIN,
load and the frequency of a VIN tone, and reads the calibration's residual offsets from the
logic bench. Every figure below comes from the model, at the typical corner, with the
parameters of one model bench run; none comes from a transistor simulation. The run below
(2026-12-25) predates the ramp whose slope follows VIN - VREF, its fixed base and Cf of 1 pF,
and the sweeps were not rerun since: its figures are those of the former ramp and network.

## What the target runs

1. `signoff sim signoff/orange-lift.toml model --corner typical`: the model bench
   (`orange_lift/model.py`) runs its block benches on the schematics at typical (tt, 1.2 V,
   27 C) and prints the model's 27 parameters as `name = value` lines into
   `build/signoff/orange-lift.sim.model/spec/model/typical_iload_0.0005_vdd_1.2/command.log`.
   That command exits 1 while the rows it prints are unmet (rejection, loop_pm); the target
   goes on, and the next step judges the log itself.
2. `python3 -m orange_lift.sweeps`: reads the parameters named in `model.COMPILE` from that log
   and stops on a missing, doubled or non-numeric one, on an `error:` line, or on a log older
   than the model's sources, decks or netlists. It compiles the model once into
   `build/sweeps/` and first repeats the model bench's own 200 kHz run with the bench's own
   functions: rej_200k_db, vout_v and eff_stage_pct must come out as the bench printed them
   (13.778 against 13.78 dB, 2.5017 against 2.5017 V, 61.718 against 61.72%), which shows that the
   parameters carried over. Then it runs the sweeps below, writes `build/sweeps/model_sweeps.md`
   (generated) and the two plots, and exits non-zero on any failed run or fit.
3. Copies `model_regulation.png` and `model_rejection.png` to `doc/plots/` (under 100 kB each,
   checked).

## Source of the figures

- Parameters: model bench run
  `build/signoff/orange-lift.sim.model/spec/model/typical_iload_0.0005_vdd_1.2`, 2026-12-25
  01:40 UTC (the circuits of commit 242e033, with the 5 fF wire loads on the PWM comparator's
  and the doubler's nets; schematics, typical), with the core bench's reader of commit
  24eec57, which takes PH1's charging of each flying capacitor from before the bench's PH2
  rises (doc/failures.md, section 8). Among them: r_ph1 45.3 ohm, r_ph1_per_v -69 ohm/V,
  t_cmp 1.96 ns, c_p 0.30 pF, r_f 512 kohm, c_f 4.0 pF, a0_db 67.0.
- Sweeps: run `build/sweeps`, 2026-12-25 01:41 UTC, 355 s wall on one core beside a CI run,
  plus the model bench run of step 1.
- The version before it (2026-12-24 08:36 UTC, the circuits of commit 6b2c6d0, without those
  wire loads) gave the same VOUT and stage efficiency to the digits below and rejection
  0.01-0.03 dB higher.
- The earlier version of these sweeps (2026-12-24 03:39 UTC) ran on the reader before that
  repair (r_ph1 35.0 ohm, rising with VIN): VOUT within 0.1 mV and the stage efficiency within
  0.1 point of the figures below, but rejection 41.6 dB at 10 kHz, 24.3 dB at 200 kHz and
  11.2 dB at 5 MHz.

## Settling

The model starts from a preset (VOUT 2.5 V, COMP 0.25 V), and VOUT leaves it with a time
constant of about 2.2 us: at `model.SETTLE` (4 us) it was still 2.4 mV from its final value at
1.2 V, 0.5 mA and 4.2 mV at 1.08 V, 0.1 mA (read on the earlier parameters, not again on these);
from 20 us it is within 10 uV (the drift column below). A 10 us average from
4 us therefore carries 0.5-1.4 mV of the preset, which is several times the whole load
regulation, and a sine fit from 4 us sees the settling beside the tone. Every window here
starts at 20 us (`sweeps.SETTLE`); the drift column (VOUT's mean over the window's second half
less its first) shows the points settled. The model bench's own rejection fits from 4 us: at
200 kHz it gives 13.78 dB where the settled fit gives 14.90 dB (the cross in the rejection plot).

## Line and load

VOUT's mean and the stage efficiency over 200 clocks (10 us) from 20 us. The stage efficiency
is the model bench's eff_stage_pct: the power into the bench's load resistor (2.5 V / load)
over VIN times the charge that the power stage draws from VIN. The model's power stage has no
gate drive, level shifters, control or bias currents, so this is not the converter's
efficiency (the schematic's line run gives 45.9% at typical, 1.2 V, 0.5 mA, run ln-typ).

| VIN (V) | load (mA) | VOUT mean (V) | stage efficiency (%) | VOUT drift (mV) |
|---|---|---|---|---|
| 1.08 | 0.1 | 2.5005 | 49.1 | -0.00 |
| 1.08 | 0.3 | 2.5004 | 64.4 | -0.00 |
| 1.08 | 0.5 | 2.5003 | 68.8 | +0.00 |
| 1.14 | 0.1 | 2.5005 | 46.3 | -0.00 |
| 1.14 | 0.3 | 2.5005 | 60.8 | -0.00 |
| 1.14 | 0.5 | 2.5003 | 65.0 | -0.00 |
| 1.20 | 0.1 | 2.5006 | 43.7 | -0.00 |
| 1.20 | 0.3 | 2.5005 | 57.6 | -0.00 |
| 1.20 | 0.5 | 2.5005 | 61.6 | -0.00 |
| 1.26 | 0.1 | 2.5006 | 41.4 | -0.00 |
| 1.26 | 0.3 | 2.5005 | 54.7 | -0.00 |
| 1.26 | 0.5 | 2.5005 | 58.6 | -0.00 |
| 1.32 | 0.1 | 2.5006 | 39.3 | -0.00 |
| 1.32 | 0.3 | 2.5006 | 52.0 | -0.00 |
| 1.32 | 0.5 | 2.5005 | 55.8 | -0.00 |

On the model the loop holds VOUT within 0.3 mV over the whole range (2.5003-2.5006 V). The
divider's ratio gives 2.5000 V; the rest is the amplifier's finite gain (67 dB): COMP sits near
0.25 V, some 0.35 V below mid-supply, which takes about 0.15 mV at the amplifier's input, near
0.5 mV at VOUT (the trim is ideal here, the offset cancelled). The stage efficiency falls with
VIN, as a fixed 3x ratio must (at most 2.5 / (3 VIN): 77% at 1.08 V, 63% at 1.32 V), and falls
at light load, where the bottom plates' charge, drawn every cycle whatever the load, weighs
more against the load power. With Cp at 0.1 pF the PWM's pulse pattern at 1.26-1.32 V did not repeat from cycle to cycle
(VOUT drifts of 0.04-0.12 mV over the window); with 0.3 pF every point's drift is below 0.01 mV.

![VOUT and stage efficiency over VIN and load, from the model](plots/model_regulation.png)

## Rejection over frequency

A 10 mV tone on VIN at 1.2 V, 0.5 mA; amplitude of the tone at VIN and at VOUT by the sine fit
of `measure.sine_fit` (Hann-weighted least squares with offset and trend, as the model bench's
rejection) over whole tone periods: at least two and at least 10 us. The fit is also made over
each half of the window; a run whose halves differ by more than 3 dB fails. They agree within
0.01 dB at every point here: the model is noiseless and settled.

| tone (kHz) | rejection (dB) | output tone (uV) | window (us) |
|---|---|---|---|
| 10 | 31.42 | 268.7 | 200 |
| 20 | 25.64 | 522.2 | 100 |
| 50 | 19.08 | 1111.1 | 40 |
| 100 | 16.06 | 1574.3 | 20 |
| 200 | 14.90 | 1799.6 | 10 |
| 500 | 14.96 | 1787.4 | 10 |
| 1000 | 15.01 | 1775.3 | 10 |
| 2000 | 13.56 | 2099.4 | 10 |
| 5000 | 11.52 | 2654.7 | 10 |

From 10 to 100 kHz the rejection falls by about 15 dB, with the loop gain. From 100 kHz to
1 MHz it stays near 15-16 dB: the type-II network's zero is near 78 kHz (Rf Cf = 512 kohm x
4.0 pF), and above it the amplifier's gain stays near Cff / Cp (about 1), so the loop gain
changes little. Toward the loop's crossover (1.05-3.67 MHz in the model bench run) it falls, to
11.5 dB at 5 MHz. The stretch row's limit is 26 dB at 200 kHz, which the model misses by 11 dB.

![Rejection of a VIN tone over frequency, from the model](plots/model_rejection.png)

## Calibration residuals

The logic bench (`benches/logic/cal_ctrl_tb.sv`, cal_ctrl around the error amplifier's model)
prints only the largest residual of its 200 normal draws (sigma 2 mV, fixed seed). The sweeps
compile the bench unchanged beside a probe module (`build/sweeps/cal_residual_probe.sv`,
generated) that reads, at each normal case's end, the drawn offset, the final code, the nearest
code, the bench's own acceptance (`code_accepted`) and the residual by the bench's own
`trimmed`: the drawn offset plus the code's trim as the loop sees it (with the half-LSB leg).
The run's figures are the bench's own: failures 84, cases 337, x_outputs 0; the probe's largest
residual equals the bench's printed 0.597 mV, and its count of unaccepted codes equals the
bench's FAIL lines for normal draws (42); both are checked.

| residual (mV) | draws | not the nearest code |
|---|---|---|
| -0.65 .. -0.55 | 10 | 10 |
| -0.55 .. -0.45 | 4 | 4 |
| -0.45 .. -0.35 | 9 | 8 |
| -0.35 .. -0.25 | 17 | 0 |
| -0.25 .. -0.15 | 17 | 0 |
| -0.15 .. -0.05 | 29 | 0 |
| -0.05 .. +0.05 | 26 | 0 |
| +0.05 .. +0.15 | 22 | 0 |
| +0.15 .. +0.25 | 18 | 0 |
| +0.25 .. +0.35 | 17 | 0 |
| +0.35 .. +0.45 | 10 | 5 |
| +0.45 .. +0.55 | 14 | 14 |
| +0.55 .. +0.65 | 7 | 7 |

Mean +0.014 mV, standard deviation 0.301 mV, largest 0.597 mV (LSB 0.78 mV, half an LSB
0.39 mV). 152 draws end on the nearest code, inside half an LSB; 48 end one code away, 6 of
them within the bench's 20 uV tie band of a midpoint and 42 outside it, the bench's failures:
the amplifier used as a comparator starts each bit at the rail of the last decision, and an
input within about 0.2 mV of a threshold does not cross the decision inverter within a bit's 8
clocks (doc/failures.md, section 7). Those 48 draws sit at 0.39-0.60 mV, the 152 others
within 0.385 mV. The offsets come from
the bench's normal draws, not from the offset bench's transistor mismatch, and the error
amplifier is the model's, with its default trim step.

## Not swept

- Other corners (slow, slow_hot, fast), temperature and mismatch: one set of parameters, from
  the typical model bench run. The sweeps read no other corner's log.
- Loads outside 0.1-0.5 mA (no load, overload) and VIN outside 1.08-1.32 V.
- Rejection at other supplies and loads, at other tone amplitudes, below 10 kHz (two periods
  of 1 kHz cost about 20 minutes of model run) and above 5 MHz (toward half the 20 MHz clock,
  where the PWM's sampling folds the tone onto its alias).
- The loop's phase margin (the model bench's loop_pm_deg), output ripple, line and load steps,
  start-up and clock loss: the model bench, the line bench and the whole-converter benches
  give those.
- The converter's efficiency with its drivers, control and bias, which the model does not hold.
- The calibration on transistors: the offset bench (`make mc`) gives that; the residuals here
  are the logic bench's on the error amplifier's model.
