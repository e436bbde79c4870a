* ----------------------------------------------------------------
* power_core.spice  3x series-parallel stage, shifters, drivers
* ----------------------------------------------------------------
.subckt power_core VIN VOUT GND PH1 PH2 HOLD VBOOT SEGB

* flying capacitors: bottom plates on C1B, C2B (least loss)
XC1 C1T C1B cap_cmim w=365u l=365u  $ 200 pF at 1.5 fF/um2
XC2 C2T C2B cap_cmim w=365u l=365u  $ 200 pF
XC1P C1B GND cparasitic c=1.8p  $ bottom plate 0.9% of C1
XC2P C2B GND cparasitic c=1.8p  $ bottom plate 0.9% of C2
XW_C1T C1T GND cparasitic c=20f  $ top plate and wiring
XW_C2T C2T GND cparasitic c=20f

* input gating, VIN domain
XG1ANA p1an PH1 g1a_x GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ A path: dummy gate matches B delay
XG1ANB g1a_x VIN GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1APA p1an PH1 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1APB p1an VIN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1AN p1a p1an GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1AP p1a p1an VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG1BNA p1bn PH1 g1b_x GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ B path: PH1 and SEGB
XG1BNB g1b_x SEGB GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1BPA p1bn PH1 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1BPB p1bn SEGB VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1BN p1b p1bn GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1BP p1b p1bn VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG2ANA p2an PH2 g2a_x GND sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ feeds two shifters
XG2ANB g2a_x VIN GND GND sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XG2APA p2an PH2 VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XG2APB p2an VIN VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XI2AN p2a p2an GND GND sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XI2AP p2a p2an VIN VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XG2BNA p2bn PH2 g2b_x GND sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XG2BNB g2b_x SEGB GND GND sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XG2BPA p2bn PH2 VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XG2BPB p2bn SEGB VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XI2BN p2b p2bn GND GND sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XI2BP p2b p2bn VIN VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XIH1N hldn HOLD GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIH1P hldn HOLD VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIH2N hld hldn GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIH2P hld hldn VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW_p1an p1an GND cparasitic c=2f
XW_p1a p1a GND cparasitic c=2f
XW_p1bn p1bn GND cparasitic c=2f
XW_p1b p1b GND cparasitic c=2f
XW_p2an p2an GND cparasitic c=2f
XW_p2a p2a GND cparasitic c=2f
XW_p2bn p2bn GND cparasitic c=2f
XW_p2b p2b GND cparasitic c=2f

* level shifters to VBOOT
XL1AN1 l1an p1a GND GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 6 um pull-down beats 2 um pair at 1.08 V, ss
XL1AN2 l1a p1an GND GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XL1AS1 l1an p1a l1a_x1 VBOOT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ weakened while its pull-down is on
XL1AS2 l1a p1an l1a_x2 VBOOT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL1AX1 l1a_x1 l1a VBOOT VBOOT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cross pair
XL1AX2 l1a_x2 l1an VBOOT VBOOT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL1AW1 l1an GND cparasitic c=3f
XL1AW2 l1a GND cparasitic c=3f
XL1BN1 l1bn p1b GND GND sg13_hv_nmos w=14u l=0.45u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u  $ B shifter, 2x the load
XL1BN2 l1b p1bn GND GND sg13_hv_nmos w=14u l=0.45u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XL1BS1 l1bn p1b l1b_x1 VBOOT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ weakened while its pull-down is on
XL1BS2 l1b p1bn l1b_x2 VBOOT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL1BX1 l1b_x1 l1b VBOOT VBOOT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ cross pair
XL1BX2 l1b_x2 l1bn VBOOT VBOOT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL1BW1 l1bn GND cparasitic c=3f
XL1BW2 l1b GND cparasitic c=3f
XL2AN1 l2an p2a GND GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XL2AN2 l2a p2an GND GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XL2AS1 l2an p2a l2a_x1 VBOOT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ weakened while its pull-down is on
XL2AS2 l2a p2an l2a_x2 VBOOT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2AX1 l2a_x1 l2a VBOOT VBOOT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cross pair
XL2AX2 l2a_x2 l2an VBOOT VBOOT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2AW1 l2an GND cparasitic c=3f
XL2AW2 l2a GND cparasitic c=3f
XL2BN1 l2bn p2b GND GND sg13_hv_nmos w=14u l=0.45u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XL2BN2 l2b p2bn GND GND sg13_hv_nmos w=14u l=0.45u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XL2BS1 l2bn p2b l2b_x1 VBOOT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ weakened while its pull-down is on
XL2BS2 l2b p2bn l2b_x2 VBOOT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2BX1 l2b_x1 l2b VBOOT VBOOT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ cross pair
XL2BX2 l2b_x2 l2bn VBOOT VBOOT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2BW1 l2bn GND cparasitic c=3f
XL2BW2 l2b GND cparasitic c=3f
* level shifters to VOUT
XL3AN1 l3an p2a GND GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ S2c A; matches the VBOOT shifters
XL3AN2 l3a p2an GND GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XL3AS1 l3an p2a l3a_x1 VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ weakened while its pull-down is on
XL3AS2 l3a p2an l3a_x2 VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3AX1 l3a_x1 l3a VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cross pair
XL3AX2 l3a_x2 l3an VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3AW1 l3an GND cparasitic c=3f
XL3AW2 l3a GND cparasitic c=3f
XL3BN1 l3bn p2b GND GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XL3BN2 l3b p2bn GND GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XL3BS1 l3bn p2b l3b_x1 VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ weakened while its pull-down is on
XL3BS2 l3b p2bn l3b_x2 VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3BX1 l3b_x1 l3b VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cross pair
XL3BX2 l3b_x2 l3bn VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3BW1 l3bn GND cparasitic c=3f
XL3BW2 l3b GND cparasitic c=3f
XL4N1 l4n hld GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ S0, static
XL4N2 l4 hldn GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL4S1 l4n hld l4_x1 VOUT sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ weakened while its pull-down is on
XL4S2 l4 hldn l4_x2 VOUT sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL4X1 l4_x1 l4 VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cross pair
XL4X2 l4_x2 l4n VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL4W1 l4n GND cparasitic c=3f
XL4W2 l4 GND cparasitic c=3f

* matching load on the unused shifter outputs
XD_l1an l1an GND cparasitic c=15f
XD_l1bn l1bn GND cparasitic c=30f
XD_l2a l2a GND cparasitic c=15f
XD_l2b l2b GND cparasitic c=30f
XD_l3a l3a GND cparasitic c=8f
XD_l3b l3b GND cparasitic c=10f
XD_l4 l4 GND cparasitic c=3f

* pre-drivers on VBOOT and VOUT
XD1AN d1a l1a GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ low while PH1; drives 39 um of finals
XD1AP d1a l1a VBOOT VBOOT sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XD1BN d1b l1b GND GND sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ drives 75 um of finals
XD1BP d1b l1b VBOOT VBOOT sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XD2AN d2a l2an GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ high while PH2
XD2AP d2a l2an VBOOT VBOOT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD2BN d2b l2bn GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD2BP d2b l2bn VBOOT VBOOT sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XD3AN d3a l3an GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3AP d3a l3an VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3BN d3b l3bn GND GND sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XD3BP d3b l3bn VOUT VOUT sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XD4N d4 l4n GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD4P d4 l4n VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW_d1a d1a GND cparasitic c=10f
XW_d1b d1b GND cparasitic c=10f
XW_d2a d2a GND cparasitic c=10f
XW_d2b d2b GND cparasitic c=10f
XW_d3a d3a GND cparasitic c=10f
XW_d3b d3b GND cparasitic c=10f

* VIN-domain drive of the lv switches S1b, S2a
* An hv inverter on VIN takes the 0/VBOOT shifter output, so these gates switch from the
* same edges as the VBOOT finals, one stage later like them.
XH1BAN n1ba l1a GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ low while PH1
XH1BAP n1ba l1a VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ Vsg only VIN: 4x wide
XH1BBN n1bb l1b GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XH1BBP n1bb l1b VIN VIN sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XH2AAN n2aa l2an GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ high while PH2
XH2AAP n2aa l2an VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XH2ABN n2ab l2bn GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XH2ABP n2ab l2bn VIN VIN sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XW_n1ba n1ba GND cparasitic c=3f
XW_n1bb n1bb GND cparasitic c=3f
XW_n2aa n2aa GND cparasitic c=3f
XW_n2ab n2ab GND cparasitic c=3f

* PH1 switches, segment A (35% of each switch)
XF1aaN g1aa d1a GND GND sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ gate 0/VBOOT; W/20, W/10: ~0.5 ns edges
XF1aaP g1aa d1a VBOOT VBOOT sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XF1caN g1ca d1a GND GND sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XF1caP g1ca d1a VBOOT VBOOT sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XF1daN g1da d1a GND GND sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XF1daP g1da d1a VBOOT VBOOT sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XF1baN g1ba n1ba GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gate 0/VIN
XF1baP g1ba n1ba VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XW_g1aa g1aa GND cparasitic c=10f
XW_g1ca g1ca GND cparasitic c=10f
XW_g1da g1da GND cparasitic c=6f
XW_g1ba g1ba GND cparasitic c=3f
XS1aa VIN g1aa C1T GND sg13_hv_nmos w=104u l=0.45u ng=13 as=19.04p ad=19.04p ps=116.8u pd=116.8u  $ S1a: 25 ohm A+B at ss 105 C, Vgs ~VBOOT-Vc
XS1ca VIN g1ca C2T GND sg13_hv_nmos w=104u l=0.45u ng=13 as=19.04p ad=19.04p ps=116.8u pd=116.8u  $ S1c: as S1a
XS1da C2B g1da GND GND sg13_hv_nmos w=56u l=0.45u ng=7 as=10.88p ad=10.88p ps=66.72u pd=66.72u  $ S1d: 21 ohm A+B, full VBOOT drive
XS1ba C1B g1ba GND GND sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  $ S1b: lv, 900 ohm*um at 1.08 V, 105 C: 19 ohm A+B

* PH2 switches, segment A
XF2baN g2ba d2a GND GND sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ gate VBOOT/0
XF2baP g2ba d2a VBOOT VBOOT sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XF2caN g2ca d3a GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ gate VOUT/0
XF2caP g2ca d3a VOUT VOUT sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XF2aaN g2aa n2aa GND GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ gate VIN/0
XF2aaP g2aa n2aa VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XW_g2ba g2ba GND cparasitic c=10f
XW_g2ca g2ca GND cparasitic c=8f
XW_g2aa g2aa GND cparasitic c=5f
XS2aa C1B g2aa VIN VIN sg13_lv_pmos w=40u l=0.13u ng=10 as=8.16p ad=6.8p ps=52.08u pd=43.4u  $ S2a: lv, well on VIN, 3 kohm*um: 25 ohm A+B
XS2ba C2B g2ba C1T VBOOT sg13_hv_pmos w=104u l=0.4u ng=13 as=19.04p ad=19.04p ps=116.8u pd=116.8u  $ S2b: 40 ohm A+B, well on VBOOT
XS2ca VOUT g2ca C2T VOUT sg13_hv_pmos w=88u l=0.4u ng=11 as=16.32p ad=16.32p ps=100.1u pd=100.1u  $ S2c: 32 ohm A+B, well on VOUT

* PH1 switches, segment B (65%)
XF1abN g1ab d1b GND GND sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XF1abP g1ab d1b VBOOT VBOOT sg13_hv_pmos w=20u l=0.4u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XF1cbN g1cb d1b GND GND sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XF1cbP g1cb d1b VBOOT VBOOT sg13_hv_pmos w=20u l=0.4u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XF1dbN g1db d1b GND GND sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XF1dbP g1db d1b VBOOT VBOOT sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XF1bbN g1bb n1bb GND GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XF1bbP g1bb n1bb VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XW_g1ab g1ab GND cparasitic c=20f
XW_g1cb g1cb GND cparasitic c=20f
XW_g1db g1db GND cparasitic c=10f
XW_g1bb g1bb GND cparasitic c=5f
XS1ab VIN g1ab C1T GND sg13_hv_nmos w=192u l=0.45u ng=24 as=35.36p ad=32.64p ps=216.8u pd=200.2u
XS1cb VIN g1cb C2T GND sg13_hv_nmos w=192u l=0.45u ng=24 as=35.36p ad=32.64p ps=216.8u pd=200.2u
XS1db C2B g1db GND GND sg13_hv_nmos w=96u l=0.45u ng=12 as=19.04p ad=16.32p ps=116.8u pd=100.1u
XS1bb C1B g1bb GND GND sg13_lv_nmos w=32u l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u

* PH2 switches, segment B
XF2bbN g2bb d2b GND GND sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XF2bbP g2bb d2b VBOOT VBOOT sg13_hv_pmos w=20u l=0.4u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XF2cbN g2cb d3b GND GND sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XF2cbP g2cb d3b VOUT VOUT sg13_hv_pmos w=16u l=0.4u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XF2abN g2ab n2ab GND GND sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XF2abP g2ab n2ab VIN VIN sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XW_g2bb g2bb GND cparasitic c=20f
XW_g2cb g2cb GND cparasitic c=16f
XW_g2ab g2ab GND cparasitic c=10f
XS2ab C1B g2ab VIN VIN sg13_lv_pmos w=80u l=0.13u ng=20 as=14.96p ad=13.6p ps=95.48u pd=86.8u
XS2bb C2B g2bb C1T VBOOT sg13_hv_pmos w=200u l=0.4u ng=25 as=35.36p ad=35.36p ps=216.8u pd=216.8u
XS2cb VOUT g2cb C2T VOUT sg13_hv_pmos w=168u l=0.4u ng=21 as=29.92p ad=29.92p ps=183.5u pd=183.5u

* output pre-charge while HOLD
XF0N g0 d4 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ static, slow edge is fine
XF0P g0 d4 VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* S0 gate pull-down from the VIN domain: the VOUT-domain driver has no drive while VOUT is
* still low (0.5 V at slow before pre-charge), so HOLD pulls the gate down directly
XF0H g0 hld GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS0 VOUT g0 VIN VOUT sg13_hv_pmos w=48u l=0.4u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u  $ S0: ~300 ohm, VOUT ~ VIN - 70 mV at 0.23 mA

XW_VB VBOOT GND cparasitic c=30f  $ VBOOT rail inside the core
XW_VO VOUT GND cparasitic c=30f  $ VOUT wiring inside the core

* wire loads of the short internal nets
* Every net carries some capacitance; a net with none stalls the transient at a fast edge.
XCS1 g1a_x GND cparasitic c=1f
XCS2 g1b_x GND cparasitic c=1f
XCS3 g2a_x GND cparasitic c=1f
XCS4 g2b_x GND cparasitic c=1f
XCS5 hldn GND cparasitic c=1f
XCS6 hld GND cparasitic c=1f
XCS7 l1a_x1 GND cparasitic c=1f
XCS8 l1a_x2 GND cparasitic c=1f
XCS9 l1b_x1 GND cparasitic c=1f
XCS10 l1b_x2 GND cparasitic c=1f
XCS11 l2a_x1 GND cparasitic c=1f
XCS12 l2a_x2 GND cparasitic c=1f
XCS13 l2b_x1 GND cparasitic c=1f
XCS14 l2b_x2 GND cparasitic c=1f
XCS15 l3a_x1 GND cparasitic c=1f
XCS16 l3a_x2 GND cparasitic c=1f
XCS17 l3b_x1 GND cparasitic c=1f
XCS18 l3b_x2 GND cparasitic c=1f
XCS19 l4_x1 GND cparasitic c=1f
XCS20 l4_x2 GND cparasitic c=1f
XCS21 d4 GND cparasitic c=1f
XCS22 g0 GND cparasitic c=1f
.ends power_core
