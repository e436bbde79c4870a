# Design review status

Each finding of the reviews of the plan (`doc/design_review.rst`) is listed with the run or
test that shows how the design handles it, and its status. Runs are schematic simulations in
ngspice; "CI run" means the `signoff run` of `.ci/run` on a fresh clone whose figures are in the
README's results table.

| id | finding | shown by | status |
|---|---|---|---|
| DR1 | PWM latch loses its set at CLK rise | startup bench, CI run: 40 PH1 pulses in the 40 cycles of the 9-11 us window at typical, 1.08 and 1.32 V, 0.5 mA, and at 1.2 V with no load | handled: the ramp runs only while CLK is high |
| DR2 | no maximum duty, latch-up at slow_hot | clamp deck of the error amplifier (COMP held at 0.51-0.61 V over the four corners, scratch run); startup at slow_hot, 1.08 V, 0.5 mA in the CI run: 2.463 V | handled |
| DR3 | HOLD does not pre-bias the output | startup bench, CI run: VOUT at the end of HOLD 0.98-1.31 V over the corners (1.20 V at 1.2 V, typical, no load) | handled: S0 pre-charges VOUT; its gate is pulled down from HOLD in the VIN domain |
| DR4 | gate-drive rail cannot bootstrap | startup bench, CI run: vboot_min_v 1.92-2.41 V over the corners | handled: VBOOT doubler from EN |
| DR5 | S2a does not conduct with its well on the drive rail | startup at slow in the CI run: 2.467-2.528 V | handled: S2a's well on VIN |
| DR6 | efficiency budget short | line bench, CI run: 43.9% at typical, 43.2-44.5% over the corners | open: eff_typ missed while segment B stays on, see signoff/pending |
| DR7 | no output headroom at slow_hot, 1.08 V | power-core bench: 0.84 kohm at slow, 0.93 kohm at slow_hot; CI run: 2.463 V at slow_hot, 1.08 V, 0.5 mA | handled for the row, with 13 mV to spare; the output resistance is 0.93 kohm against a 0.9 kohm budget |
| DR8 | search leaves up to one LSB | superseded by SR2 | handled with SR2 |
| DR9 | calibration can start before the bias is up | bias bench, CI run: t_start_us 0.14-0.43 us over the corners; 16-clock wait in cal_ctrl | handled |
| DR10 | loop gain spread, no margin at fast | ota_ac, CI run: pm_deg 61.2-76.7 deg over the corners; loop_pm needs the model | open: the model is not built yet |
| DR11 | line step without margin | line bench, CI run: line_dev 18-29 mV, line_rec 0-2.0 us over the corners | handled |
| DR12 | simulation cost over the CI aim | CI run: 14-22 CPU-minutes a startup run, 68 minutes for the whole signoff run on 8 cores | open, see signoff/pending |
| DR13 | ripple near its limit at fast | startup bench, CI run: 113 mVpp at fast, 1.32 V, 0.5 mA | open: the loop skips PH1 pulses there, see signoff/pending |
| SR1 | segment B's on and off levels overlap | not built yet | open: seg_select is not built; its rule is in signoff/pending |
| SR2 | search cannot reach the nearest code | offset bench, CI run, 30 seeds at typical: vos_cal at most 0.48 mV (0.6 LSB of 0.79 mV) | handled: the half-LSB leg is on only while CAL is low |
