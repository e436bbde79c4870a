# Design review status

Each finding of the reviews of the plan (`doc/design_review.rst`) is listed with the run or
test that shows how the design handles it, and its status. Runs are schematic simulations in
ngspice; "CI run" means the `signoff run` of `.ci/run` whose figures are in `docs/results.md`.

| id | finding | shown by | status |
|---|---|---|---|
| DR1 | PWM latch loses its set at CLK rise | startup bench: phi1_pulses in the 9-11 us window (40 of 40 at 1.2 V, no load, typical) | handled: the ramp runs only while CLK is high |
| DR2 | no maximum duty, latch-up at slow_hot | clamp deck of the error amplifier (COMP held at 0.51-0.61 V over the four corners); startup at slow_hot in the CI run | handled in the circuit; see the CI run for slow_hot |
| DR3 | HOLD does not pre-bias the output | startup bench: vout_hold_end_v (1.20 V at 1.2 V, typical) | handled: S0 pre-charges VOUT to VIN |
| DR4 | gate-drive rail cannot bootstrap | startup bench: vboot_min_v; power-core bench VBOOT 2.13 V at the end of HOLD, slow | handled: VBOOT doubler from EN |
| DR5 | S2a does not conduct with its well on the drive rail | startup at slow in the CI run | handled: S2a's well on VIN |
| DR6 | efficiency budget short | line bench eff_pct | open: segment B stays on until seg_select is built, see signoff/pending |
| DR7 | no output headroom at slow_hot, 1.08 V | power-core bench: 0.84 kohm at slow, 0.93 kohm at slow_hot; vout_mean at slow_hot in the CI run | partly: 0.93 kohm against a 0.9 kohm budget at slow_hot |
| DR8 | search leaves up to one LSB | superseded by SR2 | handled with SR2 |
| DR9 | calibration can start before the bias is up | bias bench t_start_us 0.14-0.43 us over the four corners; 16-clock wait in cal_ctrl | handled |
| DR10 | loop gain spread, no margin at fast | ota_ac pm_deg 61-77 deg over the four corners; loop_pm needs the model | open: the model is not built yet |
| DR11 | line step without margin | line bench line_dev_mv, line_rec_us | see the CI run |
| DR12 | simulation cost over the CI aim | run times in the README | open: a whole-converter run takes 8-15 CPU-minutes, not 4 |
| DR13 | ripple near its limit at fast | startup bench ripple_mvpp at fast in the CI run | see the CI run |
| SR1 | segment B's on and off levels overlap | not built yet | open: seg_select is not built; its rule is in signoff/pending |
| SR2 | search cannot reach the nearest code | offset bench over 30 seeds at typical: vos_cal at most 0.48 mV (0.6 LSB) | handled: the half-LSB leg is on only while CAL is low |
