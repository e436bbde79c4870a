orange-lift line: efficiency and a 120 mV VIN step and back, whole converter on transistors
* Runs at 1.08, 1.2 and 1.32 V: the step goes up from 1.08 and 1.2 V and down from 1.32 V.
* Starts near the settled point at 0.5 mA instead of from enable: calibration and soft-start,
* which the startup bench covers, are over before the VIN step, and the logic only holds its
* outputs there (hold 0, cal 0, trim code, ss_go 1, ready 1).
* - cal_ctrl's outputs: benches/cal_logic_settled.spice holds them at those levels from kit tie
*   cells through the same kit buffers as in every bench (trim code 16: the models here carry
*   no mismatch). No XSPICE device is left, so ngspice keeps its analog truncation tolerance
*   (trtol 7; with a bridge it sets 1): about a third of the time points.
* - EN is high from t = 0: the enable source's PWL is replaced before the run.
* - At fast this start settles in an irregular regime (cycle-mean input current 0.3-3.9 mA from
*   cycle to cycle, 91-103 mVpp, about 2.34 mW in) that a run from enable enters only after its
*   VIN steps and keeps for the 3 us after VIN is back at 1.2 V; before the steps that run draws
*   2.25 mA every cycle (50 mVpp, 2.70 mW): eff_pct 52.5% here against 46.2% (run l-fast and the
*   CI run of commit dd16eda). Both regimes persisted at the same point in these runs.
* - Initial conditions near the settled state at t = 0 (CLK low, PH2 on): VOUT, the flying
*   capacitors' plates as stacked in PH2, VBOOT, COMP, the soft-start ramp node at its end,
*   the clock monitor's timer; the operating point solves the rest with them held. COMP starts
*   at its settled level for the corner and supply (benches/settled_run.py).
* - 0.5 us of settling (the cycle-mean output is within 1 mV of its level after 0.4 us at typical
*   and slow, runs l-typ and l-slow), the efficiency window 0.5-2.0 us (the reference for the step
*   is its last 1 us), the step at 2.0 us and back at 5.0 us, each followed by 3 us: the limit
*   on line_rec.
* Tolerances: reltol 1e-3, chgtol 1e-13 (as in the startup bench), abstol 1e-10, vntol 1e-5,
* gmin 1e-12, ngspice's trtol 7; trapezoidal integration damped by xmu 0.4, time steps set by the
* truncation error and 0.2 ns.
* gmin is the default 1e-12 here, not the startup bench's 1e-10: with 1e-10 the run at slow
* stopped at 1.03 us ('timestep too small', the PWM comparator's RSTB mid-edge), with 1e-12 it
* ran on (doc/failures.md).
* KLU solves the matrix with a pivot threshold (pivrel) of 1e-2: at its default of 1e-3 it took
* pivots that put kilovolts into a Newton iterate, the transistor model returned NaN and the run
* stopped with 'timestep too small' (doc/failures.md, section 13). A run that stops all the same
* is repeated with Gear integration (benches/line_run.py).
.param iload=5e-4 t_up=2u t_down=5u clk_pulses=0
* 120 mV up and back, or down and back where up would leave the supply range (1.32 V)
.param line_step={vdd + 0.12 > 1.3201 ? -0.12 : 0.12}
.include $ROOT/benches/sources.spice
.include $ROOT/spice/orange_lift.spice
.include $ROOT/benches/cal_logic_settled.spice
.include sg13g2_stdcell.spice
.options reltol=1e-3 chgtol=1e-13 abstol=1e-10 vntol=1e-5 gmin=1e-12 rshunt=1e10 itl4=100 method=trap xmu=0.4 klu pivrel=1e-2
.include $ROOT/benches/settled.spice
.save v(vin) v(vout) v(vin_src) i(vvin) v(clk_src) i(vclk) v(vref_src) i(vref) i(vload)
.save v(xdut.comp) v(xdut.vboot) v(xdut.ss_go) v(xdut.hold)
.control
set num_threads=1
alter @ven[pwl] = [ 0 $&vdd_en 100n $&vdd_en 101n $&vdd_en ]
tran 0.2n 8.02u
set filetype=binary
write line.raw
.endc
.end
