* stress_top.spice  small top for the stress tests
.subckt orange_lift VIN VOUT GND CLK EN VREF READY
Xcore VIN VOUT GND FLY power_core
Xcout VOUT GND cout
Xdiv VOUT VFB GND divider
Xamp VFB VREF GND amp_not_judged
aclk [clk] [dclk] bridge
.ends orange_lift
