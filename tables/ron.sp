* ------------------------------------------------------------------------------------------
* ron.sp  switch on-resistance of the four devices at shortest length
* ------------------------------------------------------------------------------------------
* corner.spice comes from orange_lift/tables.py. Each switch is 10 um wide in two fingers
* and carries 20 mV from drain to source; the gate sweeps against the source while the body
* sits vsb below it (NMOS) or above it (PMOS), as the switches' bodies do in the power core.
.include corner.spice
.param vsb=0

* NMOS, lv and hv
VDLN dln 0 0.02
VDHN dhn 0 0.02
VGN  gn 0 0
VBN  bn 0 {-vsb}
XLN  dln gn 0 bn sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XHN  dhn gn 0 bn sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* PMOS, lv and hv
VDLP dlp 0 -0.02
VDHP dhp 0 -0.02
VGP  gp 0 0
VBP  bp 0 {vsb}
XLP  dlp gp 0 bp sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XHP  dhp gp 0 bp sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach vsb 0 0.2 0.4 0.6 0.8 1.0 1.2
  alterparam vsb = $vsb
  reset
  save i(VDLN) i(VDHN) i(VDLP) i(VDHP)
  dc VGN 0 3.3 0.02
  wrdata ron_nmos_{$vsb}.dat i(VDLN) i(VDHN)
  dc VGP 0 -3.3 -0.02
  wrdata ron_pmos_{$vsb}.dat i(VDLP) i(VDHP)
end
.endc
.end
