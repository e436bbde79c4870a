orange-lift model bench: thresholds of the segment select
* VIN rises from 1.2 to 1.35 V and falls back at 0.2 mV/us, slow against the select's 10 us
* filter (2 mV of lag); the thresholds are VIN where SEGB falls (B off) and rises again.
VS     vin 0 pwl(0 1.2 20u 1.2 770u 1.35 790u 1.35 1540u 1.2)
Vref   vref_src 0 0.8
Rref   vref_src vref 10k
Xseg   vin vref vin 0 segb seg_select
Cseg   segb 0 20f
.save v(vin) v(segb)
.control
set num_threads=1
tran 50n 1540u
meas tran t_off when v(segb)=0.6 fall=1
meas tran t_on when v(segb)=0.6 rise=1
meas tran v_off find v(vin) at=t_off
meas tran v_on find v(vin) at=t_on
echo "seg_vin_off_v = $&v_off"
echo "seg_vin_on_v = $&v_on"
.endc
.end
