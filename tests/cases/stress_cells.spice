* stress_cells.spice  cells of the small top
.subckt power_core VIN VOUT GND FLY
XM1 VIN GATE FLY GND sg13_hv_nmos w=1u l=0.45u  $ inline comment; with a semicolon
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinner FLY VOUT GATE GND level
.ends power_core
.subckt level A B G GND
XC1 A B cap_cmim w=10u l=10u
XP1 G A B B sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends level
.subckt cout VOUT GND
XC1 VOUT GND cap_cmim w=10u l=10u ; other comment form
.ends cout
.subckt divider VOUT VFB GND
XR1 VOUT VFB GND rhigh w=1u l=10u
XR2 VFB GND GND rhigh w=1u l=5u
.ends divider
