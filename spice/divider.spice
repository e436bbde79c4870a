* ----------------------------------------------------------------
* divider.spice  feedback divider with feed-forward capacitor
* ----------------------------------------------------------------
.subckt divider VOUT VFB GND

* Upper leg, 17 units of 40 kohm
* Equal rhigh units in both legs hold the ratio at 8/25 = 0.32 over corners and temperature.
* 0.5 x 14.5 um is about 29 squares plus heads: 40 kohm, 2.5 uA at 2.5 V in 1 Mohm
XRT1   VOUT  nt1   GND rhigh w=0.5u l=14.5u
XRT2   nt1   nt2   GND rhigh w=0.5u l=14.5u
XRT3   nt2   nt3   GND rhigh w=0.5u l=14.5u
XRT4   nt3   nt4   GND rhigh w=0.5u l=14.5u
XRT5   nt4   nt5   GND rhigh w=0.5u l=14.5u
XRT6   nt5   nt6   GND rhigh w=0.5u l=14.5u
XRT7   nt6   nt7   GND rhigh w=0.5u l=14.5u
XRT8   nt7   nt8   GND rhigh w=0.5u l=14.5u
XRT9   nt8   nt9   GND rhigh w=0.5u l=14.5u
XRT10  nt9   nt10  GND rhigh w=0.5u l=14.5u
XRT11  nt10  nt11  GND rhigh w=0.5u l=14.5u
XRT12  nt11  nt12  GND rhigh w=0.5u l=14.5u
XRT13  nt12  nt13  GND rhigh w=0.5u l=14.5u
XRT14  nt13  nt14  GND rhigh w=0.5u l=14.5u
XRT15  nt14  nt15  GND rhigh w=0.5u l=14.5u
XRT16  nt15  nt16  GND rhigh w=0.5u l=14.5u
XRT17  nt16  VFB   GND rhigh w=0.5u l=14.5u

* Lower leg, 8 units of 40 kohm
XRB1   VFB   nb1   GND rhigh w=0.5u l=14.5u
XRB2   nb1   nb2   GND rhigh w=0.5u l=14.5u
XRB3   nb2   nb3   GND rhigh w=0.5u l=14.5u
XRB4   nb3   nb4   GND rhigh w=0.5u l=14.5u
XRB5   nb4   nb5   GND rhigh w=0.5u l=14.5u
XRB6   nb5   nb6   GND rhigh w=0.5u l=14.5u
XRB7   nb6   nb7   GND rhigh w=0.5u l=14.5u
XRB8   nb7   GND   GND rhigh w=0.5u l=14.5u

* Feed-forward capacitor
* 0.25 pF across 680 kohm: zero near 0.9 MHz, pole near 2.9 MHz, phase lead at crossover
XCFF     VOUT  VFB   cap_cmim w=13u l=13u

* Wire loads
XWFB     VFB   GND   cparasitic c=5f
XWOUT    VOUT  GND   cparasitic c=10f

.ends divider
