orange-lift model bench: capacitors and resistors of the loop and the stage
* The runner copies the devices in from the cells' netlist (the lines named between @ signs), so the kit's
* corner and temperature models give the values: capacitance from the current at 1 MHz,
* resistance from the operating point. The core's capacitors are taken by net, so on the drawn
* core C1 holds the MIM units with the plate-to-plate capacitance beside them, and C1P every
* extracted capacitance from C1B to other nets. The divider is its own cell between 2.5 V and 0.8 V.
V1     n1 0 dc 0 ac 1
@C1@
V2     n2 0 dc 0 ac 1
@C2@
V3     n3 0 dc 0 ac 1
@C1P@
V4     n4 0 dc 0 ac 1
@C2P@
V5     n5 0 dc 0 ac 1
Xcout  n5 0 cout
V6     n6 0 dc 0 ac 1
@CF@
V7     n7 0 dc 0 ac 1
@CP@
V8     n8 0 dc 1
@RF@
Vout   nout 0 dc 2.5 ac 1
Vfb    nfb 0 dc 0.8
Xdiv   nout nfb 0 divider
.control
set num_threads=1
op
let r_f = 1 / abs(i(v8))
let r_top = 1.7 / abs(i(vout))
let r_bottom = 0.8 / (1.7 / r_top - i(vfb))
echo "r_f = $&r_f"
echo "r_top = $&r_top"
echo "r_bottom = $&r_bottom"
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c1 = abs(imag(i(v1))) / w
let c2 = abs(imag(i(v2))) / w
let c1_plate = abs(imag(i(v3))) / w
let c2_plate = abs(imag(i(v4))) / w
let cout = abs(imag(i(v5))) / w
let c_f = abs(imag(i(v6))) / w
let c_p = abs(imag(i(v7))) / w
let c_ff = abs(imag(i(vfb))) / w
echo "c1 = $&c1"
echo "c2 = $&c2"
echo "c1_plate = $&c1_plate"
echo "c2_plate = $&c2_plate"
echo "cout = $&cout"
echo "c_f = $&c_f"
echo "c_p = $&c_p"
echo "c_ff = $&c_ff"
.endc
.end
