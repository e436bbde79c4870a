* stress_bad_device.spice  a cell with an ideal element
.subckt power_core VIN VOUT GND FLY
R1 VIN VOUT 1k
.ends power_core
.subckt cout VOUT GND
XC1 VOUT GND cap_cmim w=10u l=10u
.ends cout
.subckt divider VOUT VFB GND
XR1 VOUT VFB GND rhigh w=1u l=10u
.ends divider
