* ----------------------------------------------------------------
* clock_monitor.spice  flags a clock stuck high or low
* ----------------------------------------------------------------
.subckt clock_monitor CLK VIN GND LOSS

* clock and its complement
XMI1 CLKB CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 CLKB CLK GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* two RC timers, one reset while CLK high, one while CLK low
* 1 Mohm into 0.2 pF reaches VIN/2 in about 140 ns: three missed periods. In a 25 ns half
* period the timer rises only to 12% of VIN before it is reset again.
XRA VIN TA GND rhigh w=0.5u l=370u                                                       $ 1 Mohm
XCA TA GND cap_cmim w=11.5u l=11.5u                                                      $ 0.2 pF
XMA TA CLK GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ reset while CLK high
XRB VIN TB GND rhigh w=0.5u l=370u
XCB TB GND cap_cmim w=11.5u l=11.5u
XMB TB CLKB GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ reset while CLK low

* LOSS = TA or TB
XIA NA TA VIN VIN sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ long: little crowbar while TA crosses
XIAN NA TA GND GND sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIB NB TB VIN VIN sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIBN NB TB GND GND sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP1 LOSS NA VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNP2 LOSS NB VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNN1 LOSS NA NX GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNN2 NX NB GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
XW1 CLKB GND cparasitic c=2f
XW2 TA GND cparasitic c=2f
XW3 TB GND cparasitic c=2f
XW4 NA GND cparasitic c=1f
XW5 NB GND cparasitic c=1f
XW6 NX GND cparasitic c=1f
XW7 LOSS GND cparasitic c=3f
.ends clock_monitor
