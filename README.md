# orange-lift

orange-lift is a 3x switched-capacitor step-up converter for IHP SG13G2. It turns the
1.08-1.32 V digital supply into a regulated 2.5 V auxiliary rail for loads of 0.1-0.5 mA
from -40 to 105 C. Two 200 pF flying capacitors are charged in parallel from VIN for part of
each 20 MHz clock period (PWM partial charging) and stacked in series with VIN into the 500 pF
output capacitor for the rest. The PWM ramp's slope follows VIN, so the duty cycle already
moves the right way when the supply steps, before the loop reacts. A start-up calibration,
written in SystemVerilog, trims the error amplifier's offset with a 5-bit successive
approximation before soft-start.

This release is a first cut on transistors, simulated from schematics. The power core is not
drawn yet, and the real-number model, the logic's own bench and its OpenROAD flow are still to
come (section 4).

## 1. Block diagram

```
 CLK --> sawtooth --RAMP--> pwm_comparator --PWM--> dead_time --PH1,PH2--> power_core --VOUT--+-- cout
        (slope ~ VIN)         ^ COMP                   ^ HOLD              (S0, S1a-d, S2a-c,  +-- divider --VFB--+
 VREF -------------------> error_amp <-----------------|---------------    C1, C2, VBOOT)                        |
                          (OTA, trim DAC, CAL, type II) <----------------------------------- VFB ----------------+
                            ^ CAL, T[4:0]  | COMP                                 soft_start --> VFB
 EN --> cal_ctrl (RTL, Icarus via d_cosim) <-- dec            HOLD --> dead_time, power_core; SS_GO --> soft_start
 bias --> IB_EA, IB_CMP, IB_SAW, IB_DT, IB_SS (gated by EN)
```

Each block is one subcircuit in `spice/`, and `spice/orange_lift.spice` wires them into
`.subckt orange_lift VIN VOUT GND CLK EN VREF READY`. The calibration logic is
`rtl/cal_ctrl.sv`; in the benches it runs in Icarus through ngspice's d_cosim, and each of its
outputs reaches the analog blocks through a kit buffer (sg13g2_buf_1) on VIN.

| block | file | function |
|---|---|---|
| power_core | spice/power_core.spice | series-parallel stage, hv switches in two segments, level shifters, tapered drivers, VBOOT doubler, S0 pre-charge |
| cout | spice/cout.spice | 500 pF cap_cmim |
| error_amp | spice/error_amp.spice | two-stage Miller OTA, NMOS input, 5-bit trim DAC, CAL switches, clamp, type-II network |
| soft_start | spice/soft_start.spice | 4 uA into VFB, ramped to zero after SS_GO |
| sawtooth | spice/sawtooth.spice | ramp current proportional to VIN (rppd and mirror), runs while CLK is high |
| pwm_comparator | spice/pwm_comparator.spice | two-stage comparator, reset-dominant latch |
| dead_time | spice/dead_time.spice | cross-coupled NOR with current-starved delays, HOLD override |
| divider | spice/divider.spice | rhigh, ratio 8/25, feed-forward capacitor |
| bias | spice/bias.spice | self-biased constant-gm reference with start-up, five 1 uA outputs |

## 2. Results

<!-- results begin -->
<!-- results end -->

## 3. Using it

Set-up, from a clone with the kit in `$PDK_ROOT`:

```
python3 -m pip install -r requirements.txt
make build test
```

The test command is `make test` (the pytest suite of the measurement code). `make sim
CORNER=typical` runs the whole converter's startup bench at one corner, `make mc SEEDS=30`
the offset bench over 30 mismatch seeds, and `make signoff` the whole sign-off.

Sign-off needs the tool `signoff` (installed on the project's machines, `signoff help`). It
judges every row of the specification from the project's benches; its last line is the
verdict, and only SIGNOFF PASS means signed off. Rows still open are listed, each with its
reason, in `signoff/pending`. `.ci/run` builds, runs the tests and runs `signoff run` on
every configuration in `signoff/`.

The specification also names `make tables`, `make size`, `make layout`, `make model-sweeps`
and `make flow`. None of them is built yet.

## 4. Open items

Every unmet row and every part not built yet is in `signoff/pending` with its reason. The
design review of the plan and its status are in `doc/design_review.rst` and
`docs/review.md`; design failures met on the way are in `docs/failures.md`.
