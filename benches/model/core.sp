orange-lift model bench: switch resistances of the power core
* The core switches at a fixed duty, PH1 6 ns of 50 ns (near the loop's own pulses) with 1.5-2.5 ns
* of dead time on each side, both segments on, HOLD low, and drives the output capacitor and the
* bench's load. VBOOT comes from the boot block on the same clock. The run starts at the state of
* a settled converter (CLK low, PH2 on) as in the line bench and lasts six and a half cycles; the
* runner (orange_lift/model.py) reads the resistances and PH1's effective width and delay from
* the flying capacitors' voltages in the last two. It runs at the corner's supply and 0.12 V
* above it, the line bench's step, for the resistances' change with VIN.
.param supply=@SUPPLY@
VS     vs 0 {supply}
RS     vs vin 50m
Vph1   ph1_src 0 pulse(0 {supply} 20n 1n 1n 5n 50n)
Rph1   ph1_src ph1 200
Vph2   ph2_src 0 pulse({supply} 0 18n 1n 1n 10n 50n)
Rph2   ph2_src ph2 200
Vclk   clk_src 0 pulse(0 {supply} 20n 1n 1n 24n 50n)
Rclk   clk_src clk 200
Ven    en_src 0 {supply}
Ren    en_src en 200
Vhold  hold_src 0 0
Rhold  hold_src hold 200
Vsegb  segb_src 0 {supply}
Rsegb  segb_src segb 200

Xboot  vin 0 clk en vboot boot
Xcore  vin vout 0 ph1 ph2 hold vboot segb power_core
Xcout  vout 0 cout
Rload  vout 0 {2.5 / iload}

.options reltol=1e-3 abstol=1e-10 vntol=1e-5 gmin=1e-10 rshunt=1e10 itl4=100 method=gear
.ic v(vout)=2.505 v(xcore.c2t)=2.51
+   v(xcore.c1b)={supply} v(xcore.c1t)={supply + 0.62} v(xcore.c2b)={supply + 0.61}
+   v(vboot)={2*supply - 0.14} v(xboot.pa)={supply - 0.02} v(xboot.pb)={2*supply - 0.09}
.save v(vin) v(vout) v(xcore.c1t) v(xcore.c1b) v(xcore.c2t) v(xcore.c2b)
.control
set num_threads=1
tran 0.1n 330n
linearize
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(vin) v(vout) v(xcore.c1t) v(xcore.c1b) v(xcore.c2t) v(xcore.c2b)
echo "core_done = 1"
.endc
.end
