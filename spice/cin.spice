* ----------------------------------------------------------------
* cin.spice  input decoupling, damped hv MOS capacitance
* ----------------------------------------------------------------
.subckt cin VIN GND

* 40 units (m=40) of 650u/10u thick-oxide NMOS, gate on VIN: one instance, one model evaluation
* Each unit is about 27 pF with about 35 ohm of model series resistance; in parallel they give
* 1.1 nF with 0.9 ohm, which damps the supply's 1 nH (Z0 = 0.95 ohm) without a resistor.
XM1  GND VIN GND GND sg13_hv_nmos w=650u l=10u ng=65 m=40 as=110.5p ad=110.5p ps=1344.7u pd=1344.7u  $ 40 units of 27 pF, 35 ohm each

* wire load
XW VIN GND cparasitic c=50f
.ends cin
