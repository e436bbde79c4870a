ota_ac: error amplifier in unity-gain feedback with its load, loop gain
* CAL = 0, trim code 16; loop broken for AC by a series injection at VFB
* a DC shift of 0.4 V keeps COMP near 0.4 V, inside the clamp
.include ../spice/error_amp.spice

VS VS 0 {vdd}
RS VS VIN 0.05
* reference 0.8 V through 10 kohm
VR VR0 0 0.8
RR VR0 VREF 10k
* bias line: the bias block sinks 1 uA
IB IB 0 1u
* logic levels through kit buffers: CAL = 0, code 16; HOLD low (regulating)
VLO LO 0 0
VHI HI 0 {vdd}
XBC CAL LO VIN 0 sg13g2_buf_1
XB4 T4 HI VIN 0 sg13g2_buf_1
XB3 T3 LO VIN 0 sg13g2_buf_1
XB2 T2 LO VIN 0 sg13g2_buf_1
XB1 T1 LO VIN 0 sg13g2_buf_1
XB0 T0 LO VIN 0 sg13g2_buf_1

XA VREF VFB COMP CAL LO T4 T3 T2 T1 T0 IB VIN 0 error_amp

* load: comparator gate, the decision chain's first inverter and the preset switch held off
* (spice/cal_logic.spice), wire
CG COMP 0 30f
XD1N DECN COMP 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1P DECN COMP VIN VIN sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTPN COMP 0 DECN 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTPP COMP VIN DECN VIN sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CDN DECN 0 2f
CW COMP 0 20f

* feedback: DC shift, then the injection
VSH CMS COMP 0.4
VSH2 VFB0 CMS 0
VINJ VFB VFB0 0 AC 1

.save v(COMP) v(VFB) v(VFB0)
.ac dec 20 10 1G

.control
set num_threads=1
run
let tl = -v(VFB0)/v(VFB)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac a0_db find tdb at=10
meas ac fc when tdb=0
meas ac phc find tph when tdb=0
let gbw_mhz = fc/1e6
let pm_deg = 180 + phc
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
op
let vcomp = v(COMP)
echo "vcomp_v = $&vcomp"
.endc
.end
