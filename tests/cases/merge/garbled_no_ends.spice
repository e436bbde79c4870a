* deliberately garbled copy of small.spice, for tests/test_merge.py
.subckt cell A B G VDD GND
X0 a g b GND sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.45u pre_layout=0
X1 b g a GND sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=0.45u pre_layout=0
X2 a g b GND sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X3 a VDD b GND sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.45u pre_layout=0
X4 a b cap_cmim l=73u w=73u
X5 a b cap_cmim l=73u w=73u
X6 a b cap_cmim l=73u w=73u
X7 b a cap_cmim l=73u w=73u
C0 a GND 2.5e-15
C1 a GND 1.5e-15
