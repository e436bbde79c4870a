* ----------------------------------------------------------------
* cout.spice  500 pF output capacitor with plate parasitics
* ----------------------------------------------------------------
.subckt cout VOUT GND
* output capacitor, bottom plate on GND
XC VOUT GND cap_cmim w=577u l=577u  $ 500 pF at 1.5 fF/um2
* plate parasitics: bottom plate on GND, so only the top plate loads VOUT
XCT VOUT GND cparasitic c=0.5p  $ top plate and VOUT routing
.ends cout
