# Model sweeps

`make model-sweeps` runs the real-number model (`model/orange_lift.sv` in Icarus) over VIN,
load and the frequency of a VIN tone, and reads the calibration's residual offsets from the
logic bench. Every figure below comes from the model, at the typical corner, with the
parameters of one model bench run; none comes from a transistor simulation. The run below
(2026-12-27) has the ramp whose slope follows VIN - VREF, Cf of 1 pF, and the ramp bench on the
bias block, whose lag after a VIN step the model carries in the ramp's base.

## What the target runs

1. `signoff sim signoff/orange-lift.toml model --corner typical`: the model bench
   (`orange_lift/model.py`) runs its block benches on the schematics at typical (tt, 1.2 V,
   27 C) and prints the model's 31 parameters as `name = value` lines into
   `build/signoff/orange-lift.sim.model/spec/model/typical_iload_0.0005_vdd_1.2/command.log`.
   That command exits 1 while the rows it prints are unmet (rejection, loop_pm); the target
   goes on, and the next step judges the log itself.
2. `python3 -m orange_lift.sweeps`: reads the parameters named in `model.COMPILE` from that log
   and stops on a missing, doubled or non-numeric one, on an `error:` line, or on a log older
   than the model's sources, decks or netlists. It compiles the model once into
   `build/sweeps/` and first repeats the model bench's own 200 kHz run with the bench's own
   functions: rej_200k_db, vout_v and eff_stage_pct must come out as the bench printed them
   (23.855 against 23.85 dB, 2.5004 against 2.5004 V, 63.643 against 63.64%), which shows that the
   parameters carried over. Then it runs the sweeps below, writes `build/sweeps/model_sweeps.md`
   (generated) and the two plots, and exits non-zero on any failed run or fit.
3. Copies `model_regulation.png` and `model_rejection.png` to `doc/plots/` (under 100 kB each,
   checked).

## Source of the figures

- Parameters: model bench run
  `build/signoff/orange-lift.sim.model/spec/model/typical_iload_0.0005_vdd_1.2`, 2026-12-27
  16:11 UTC, on the circuits, benches and model of commit cad5335 (schematics, typical, the
  drawn core as extracted). Among them: r_ph1 47.2 ohm, r_ph1_per_v -73 ohm/V, t_cmp 2.08 ns,
  c_p 0.30 pF, r_f 512 kohm, c_f 1.00 pF, a0_db 67.0, the ramp's base 113.4 mV, 0.022 V/V
  settled and 0.223 V/V above VIN lagged by 161 ns. The ramp bench of that commit tied the bias
  block's three unused outputs to VIN; since commit 7ff5aa8 they go into diodes, as in the offset
  bench, which moved the model bench's rejection at typical from 23.85 to 23.78 dB (CI run of
  commit 7ff5aa8). The sweeps were not rerun after that.
- Sweeps: run `build/sweeps`, 2026-12-27 16:11 UTC, 285 s wall on one core beside other runs,
  plus the model bench run of step 1 (6 min 48 s for the whole target).
- The version before it (2026-12-25, the circuits of commit 242e033: the ramp's slope and base
  in proportion to VIN, Cf 4 pF, ideal bias sources in the ramp bench) gave VOUT within 0.1 mV
  of the figures below, a stage efficiency 1.9-5.5 points lower, and rejection 31.4 dB at
  10 kHz, 14.9 dB at 200 kHz and 11.5 dB at 5 MHz.

## Settling

The model starts from a preset (VOUT 2.5 V, COMP 0.25 V), and VOUT leaves it with a time
constant of about 2.2 us: at `model.SETTLE` (4 us) it was still 2.4 mV from its final value at
1.2 V, 0.5 mA and 4.2 mV at 1.08 V, 0.1 mA (read on the earlier parameters, not again on these);
from 20 us it is within 10 uV (the drift column below). A 10 us average from
4 us therefore carries 0.5-1.4 mV of the preset, which is several times the whole load
regulation, and a sine fit from 4 us sees the settling beside the tone. Every window here
starts at 20 us (`sweeps.SETTLE`); the drift column (VOUT's mean over the window's second half
less its first) shows the points settled. The model bench's own rejection fits from 4 us: at
200 kHz it gives 23.85 dB where the settled fit gives 23.86 dB (the cross in the rejection plot).

## Line and load

VOUT's mean and the stage efficiency over 200 clocks (10 us) from 20 us. The stage efficiency
is the model bench's eff_stage_pct: the power into the bench's load resistor (2.5 V / load)
over VIN times the charge that the power stage draws from VIN. The model's power stage has no
gate drive, level shifters, control or bias currents, so this is not the converter's
efficiency (the schematic's line run gives 45.9% at typical, 1.2 V, 0.5 mA, run ln-typ).

| VIN (V) | load (mA) | VOUT mean (V) | stage efficiency (%) | VOUT drift (mV) |
|---|---|---|---|---|
| 1.08 | 0.1 | 2.5005 | 54.6 | +0.00 |
| 1.08 | 0.3 | 2.5004 | 67.5 | +0.00 |
| 1.08 | 0.5 | 2.5004 | 71.0 | +0.00 |
| 1.14 | 0.1 | 2.5005 | 51.4 | +0.00 |
| 1.14 | 0.3 | 2.5004 | 63.8 | +0.00 |
| 1.14 | 0.5 | 2.5004 | 67.1 | +0.00 |
| 1.20 | 0.1 | 2.5006 | 48.6 | +0.00 |
| 1.20 | 0.3 | 2.5005 | 60.5 | +0.00 |
| 1.20 | 0.5 | 2.5004 | 63.6 | +0.00 |
| 1.26 | 0.1 | 2.5006 | 46.1 | +0.00 |
| 1.26 | 0.3 | 2.5005 | 57.4 | +0.00 |
| 1.26 | 0.5 | 2.5004 | 60.5 | +0.00 |
| 1.32 | 0.1 | 2.5006 | 43.8 | +0.00 |
| 1.32 | 0.3 | 2.5006 | 54.7 | +0.00 |
| 1.32 | 0.5 | 2.5005 | 57.7 | -0.00 |

On the model the loop holds VOUT within 0.2 mV over the whole range (2.5004-2.5006 V). The
divider's ratio gives 2.5000 V; the rest is the amplifier's finite gain (67 dB) with COMP well
below mid-supply (the trim is ideal here, the offset cancelled). The stage efficiency falls with
VIN, as a fixed 3x ratio must (at most 2.5 / (3 VIN): 77% at 1.08 V, 63% at 1.32 V), and falls
at light load, where the bottom plates' charge, drawn every cycle whatever the load, weighs
more against the load power. Every point's drift is below 0.01 mV.

![VOUT and stage efficiency over VIN and load, from the model](plots/model_regulation.png)

## Rejection over frequency

A 10 mV tone on VIN at 1.2 V, 0.5 mA; amplitude of the tone at VIN and at VOUT by the sine fit
of `measure.sine_fit` (Hann-weighted least squares with offset and trend, as the model bench's
rejection) over whole tone periods: at least two and at least 10 us. The fit is also made over
each half of the window; a run whose halves differ by more than 3 dB fails. They agree within
0.01 dB at every point here: the model is noiseless and settled.

| tone (kHz) | rejection (dB) | output tone (uV) | window (us) |
|---|---|---|---|
| 10 | 49.89 | 32.0 | 200 |
| 20 | 43.86 | 64.1 | 100 |
| 50 | 35.89 | 160.4 | 40 |
| 100 | 29.85 | 321.9 | 20 |
| 200 | 23.86 | 641.6 | 10 |
| 500 | 17.32 | 1360.7 | 10 |
| 1000 | 14.52 | 1879.7 | 10 |
| 2000 | 12.06 | 2495.5 | 10 |
| 5000 | 9.23 | 3456.3 | 10 |

From 10 to 200 kHz the rejection falls by 20 dB a decade, with the loop gain of the integrator.
Above the type-II network's zero near 311 kHz (Rf Cf = 512 kohm x 1.0 pF) it falls more slowly,
and toward the loop's crossover (1.28-3.02 MHz in the model bench run) it reaches 9.2 dB at
5 MHz. The stretch row's limit is 26 dB at 200 kHz, which the model misses by 2.1 dB at typical.

![Rejection of a VIN tone over frequency, from the model](plots/model_rejection.png)

## Calibration residuals

The logic bench (`benches/logic/cal_ctrl_tb.sv`, cal_ctrl around the error amplifier's model)
prints only the largest residual of its 200 normal draws (sigma 2 mV, fixed seed). The sweeps
compile the bench unchanged beside a probe module (`build/sweeps/cal_residual_probe.sv`,
generated) that reads, at each normal case's end, the drawn offset, the final code, the nearest
code, the bench's own acceptance (`code_accepted`) and the residual by the bench's own
`trimmed`: the drawn offset plus the code's trim as the loop sees it (with the half-LSB leg).
The run's figures are the bench's own: failures 0, cases 346, x_outputs 0; the probe's largest
residual equals the bench's printed largest, and its count of unaccepted codes equals the
bench's FAIL lines for normal draws (0); both are checked.

| residual (mV) | draws | not the nearest code |
|---|---|---|
| -0.45 .. -0.35 | 4 | 0 |
| -0.35 .. -0.25 | 31 | 0 |
| -0.25 .. -0.15 | 26 | 0 |
| -0.15 .. -0.05 | 29 | 0 |
| -0.05 .. +0.05 | 26 | 0 |
| +0.05 .. +0.15 | 22 | 0 |
| +0.15 .. +0.25 | 29 | 0 |
| +0.25 .. +0.35 | 23 | 0 |
| +0.35 .. +0.45 | 10 | 0 |

Mean -0.002 mV, standard deviation 0.222 mV, largest 0.389 mV (LSB 0.78 mV, half an LSB
0.39 mV). Every draw ends on the nearest code, inside half an LSB. The offsets come from the
bench's normal draws (2.02 mV rms), not from the offset bench's transistor mismatch, and the
error amplifier is the model's, with its default trim step.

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
