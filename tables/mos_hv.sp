* ------------------------------------------------------------------------------------------
* mos_hv.sp  gm/ID sweeps of sg13_hv NMOS and PMOS
* ------------------------------------------------------------------------------------------
* corner.spice is written into the run folder by orange_lift/tables.py: the kit's corner
* libraries, .temp and vdd. Each device is 10 um wide in two fingers; VDS is 1.1 V.
.include corner.spice
.param length=1u

* NMOS, source and body at ground
VDN  dn 0 1.1
VGN  gn 0 0
XMN  dn gn 0 0 sg13_hv_nmos w=10u l={length} ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* PMOS, voltages below ground
VDP  dp 0 -1.1
VGP  gp 0 0
XMP  dp gp 0 0 sg13_hv_pmos w=10u l={length} ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NMOS from its shortest length, 0.45 um
foreach length 0.45u 0.5u 0.6u 0.8u 1u 1.5u 2u 3u 4u
  alterparam length = $length
  reset
  save @n.xmn.nsg13_hv_nmos[ids] @n.xmn.nsg13_hv_nmos[gm] @n.xmn.nsg13_hv_nmos[gds] @n.xmn.nsg13_hv_nmos[cgg] @n.xmn.nsg13_hv_nmos[vth]
  dc VGN 0 3.3 0.01
  wrdata hv_nmos_{$length}.dat @n.xmn.nsg13_hv_nmos[ids] @n.xmn.nsg13_hv_nmos[gm] @n.xmn.nsg13_hv_nmos[gds] @n.xmn.nsg13_hv_nmos[cgg] @n.xmn.nsg13_hv_nmos[vth]
end

* PMOS from its shortest length, 0.4 um
foreach length 0.4u 0.45u 0.5u 0.6u 0.8u 1u 1.5u 2u 3u 4u
  alterparam length = $length
  reset
  save @n.xmp.nsg13_hv_pmos[ids] @n.xmp.nsg13_hv_pmos[gm] @n.xmp.nsg13_hv_pmos[gds] @n.xmp.nsg13_hv_pmos[cgg] @n.xmp.nsg13_hv_pmos[vth]
  dc VGP 0 -3.3 -0.01
  wrdata hv_pmos_{$length}.dat @n.xmp.nsg13_hv_pmos[ids] @n.xmp.nsg13_hv_pmos[gm] @n.xmp.nsg13_hv_pmos[gds] @n.xmp.nsg13_hv_pmos[cgg] @n.xmp.nsg13_hv_pmos[vth]
end
.endc
.end
