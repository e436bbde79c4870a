* ----------------------------------------------------------------
* divider.spice  feedback divider with feed-forward capacitor
* ----------------------------------------------------------------
.subckt divider VOUT VFB GND

* Upper leg, 17 units of 40 kohm
* Equal rhigh units in both legs hold the ratio at 8/25 = 0.32 over corners and temperature.
* 1 x 29 um is about 29 squares plus heads: 40 kohm, 2.5 uA at 2.5 V in 1 Mohm. Four times the
* area of 0.5 x 14.5 um halves the mismatch: 3-sigma error on VOUT 23 mV instead of 47 mV
* (divider_match bench, 30 seeds, typical, schematic: runs dm and dm2)
XRT1   VOUT  nt1   GND rhigh w=1u l=29u
XRT2   nt1   nt2   GND rhigh w=1u l=29u
XRT3   nt2   nt3   GND rhigh w=1u l=29u
XRT4   nt3   nt4   GND rhigh w=1u l=29u
XRT5   nt4   nt5   GND rhigh w=1u l=29u
XRT6   nt5   nt6   GND rhigh w=1u l=29u
XRT7   nt6   nt7   GND rhigh w=1u l=29u
XRT8   nt7   nt8   GND rhigh w=1u l=29u
XRT9   nt8   nt9   GND rhigh w=1u l=29u
XRT10  nt9   nt10  GND rhigh w=1u l=29u
XRT11  nt10  nt11  GND rhigh w=1u l=29u
XRT12  nt11  nt12  GND rhigh w=1u l=29u
XRT13  nt12  nt13  GND rhigh w=1u l=29u
XRT14  nt13  nt14  GND rhigh w=1u l=29u
XRT15  nt14  nt15  GND rhigh w=1u l=29u
XRT16  nt15  nt16  GND rhigh w=1u l=29u
XRT17  nt16  VFB   GND rhigh w=1u l=29u

* Lower leg, 8 units of 40 kohm
XRB1   VFB   nb1   GND rhigh w=1u l=29u
XRB2   nb1   nb2   GND rhigh w=1u l=29u
XRB3   nb2   nb3   GND rhigh w=1u l=29u
XRB4   nb3   nb4   GND rhigh w=1u l=29u
XRB5   nb4   nb5   GND rhigh w=1u l=29u
XRB6   nb5   nb6   GND rhigh w=1u l=29u
XRB7   nb6   nb7   GND rhigh w=1u l=29u
XRB8   nb7   GND   GND rhigh w=1u l=29u

* Feed-forward capacitor
* 0.31 pF across 680 kohm: zero near 0.75 MHz, phase lead at crossover; sized up from 0.25 pF with
* the larger units' substrate capacitance so that the divider's response near 1-3 MHz stays
* within 0.3 dB and 3 degrees of the first cut's (AC of the divider alone, typical)
XCFF     VOUT  VFB   cap_cmim w=14.5u l=14.5u

* Wire loads
XWFB     VFB   GND   cparasitic c=5f
XWOUT    VOUT  GND   cparasitic c=10f

.ends divider
