* ------------------------------------------------------------------------------------------
* mos_lv.sp  gm/ID sweeps of sg13_lv NMOS and PMOS
* ------------------------------------------------------------------------------------------
* corner.spice is written into the run folder by orange_lift/tables.py: the kit's corner
* libraries, .temp and vdd. Each device is 10 um wide in two fingers; VDS is 0.6 V.
.include corner.spice
.param length=1u

* NMOS, source and body at ground
VDN  dn 0 0.6
VGN  gn 0 0
XMN  dn gn 0 0 sg13_lv_nmos w=10u l={length} ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* PMOS, voltages below ground
VDP  dp 0 -0.6
VGP  gp 0 0
XMP  dp gp 0 0 sg13_lv_pmos w=10u l={length} ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach length 0.13u 0.18u 0.25u 0.35u 0.5u 0.7u 1u 1.5u 2u 3u 4u
  alterparam length = $length
  reset
  save @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[cgg] @n.xmn.nsg13_lv_nmos[vth]
  dc VGN 0 1.5 0.01
  wrdata lv_nmos_{$length}.dat @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[cgg] @n.xmn.nsg13_lv_nmos[vth]
  reset
  save @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[cgg] @n.xmp.nsg13_lv_pmos[vth]
  dc VGP 0 -1.5 -0.01
  wrdata lv_pmos_{$length}.dat @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[cgg] @n.xmp.nsg13_lv_pmos[vth]
end
.endc
.end
