* aloteg_trimsel: fuse and SAR codes shifted to the store, SAR code selected while VDDT is up
.subckt aloteg_trimsel VSTORE VOUT VDDT FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 SAR0 SAR1 SAR2 SAR3 SAR4
+ T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VSS

* Every shifter is a cross-coupled pair whose complement input comes from an inverter in
* the input's own domain, so it draws nothing once switched. While that domain is below an
* NMOS threshold both inputs are off, so each pair carries a keeper: an NMOS on its low
* side (sel, fbN, sbN), gated by its high side (selb, faN, saN). The capacitor to the store
* and the stronger PMOS on the high side lift it with the rising store, the keeper then
* holds the low side at VSS, and the pair stands in its default state (the select on the
* fuses, the fuses' code 00000, the mid tap) with no node afloat and no path from the
* store, until its input domain comes up. An input that pulls the high side down turns
* its keeper off first, so the keeper never fights a switching input.

* VDDT pull-down: W/L 0.42/20 gated by the store, a few hundred nA from the tester and
* enough to hold a floating VDDT at 0
xmnpd VDDT VSTORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Shifters: NMOS 2/0.5 overpower the 0.42/8 PMOS with 1.2 V of gate drive at ss_cold;
* the low-code side's PMOS (0.42/4) is twice as strong and coupled to the store by 32 fF.
* Keepers 0.42/1: they only have to beat the off PMOS's leakage, and their gate adds about
* 1 fF to the high side.
* Select and output gates are minimum size: they drive gates only (16 switches at most).

* select: sel high while VDDT is up
* inverter from VOUT, so the pair's complement input works while VDDT is 0
xmpvi vn VDDT VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnvi vn VDDT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnva selb VDDT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnvb sel vn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmpva selb sel VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpvb sel selb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcva VSTORE selb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmnvk sel selb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* bit 0: fuse shifter, SAR shifter, AOI22 select, output inverter
xmpfi0 fn0 FUSE0 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnfi0 fn0 FUSE0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnfa0 fa0 FUSE0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnfb0 fb0 fn0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmpfa0 fa0 fb0 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpfb0 fb0 fa0 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcf0 VSTORE fa0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmnfk0 fb0 fa0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpsi0 sn0 SAR0 VDDT VDDT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnsi0 sn0 SAR0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnsa0 sa0 SAR0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnsb0 sb0 sn0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmpsa0 sa0 sb0 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpsb0 sb0 sa0 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcs0 VSTORE sa0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmnsk0 sb0 sa0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm1_0 TB0 sel m1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm2_0 m1_0 sb0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm3_0 TB0 selb m3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm4_0 m3_0 fb0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm1_0 m2_0 sel VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm2_0 m2_0 sb0 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm3_0 TB0 selb m2_0 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm4_0 TB0 fb0 m2_0 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo0 T0 TB0 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmno0 T0 TB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* bit 1: fuse shifter, SAR shifter, AOI22 select, output inverter
xmpfi1 fn1 FUSE1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnfi1 fn1 FUSE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnfa1 fa1 FUSE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnfb1 fb1 fn1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmpfa1 fa1 fb1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpfb1 fb1 fa1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcf1 VSTORE fa1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmnfk1 fb1 fa1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpsi1 sn1 SAR1 VDDT VDDT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnsi1 sn1 SAR1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnsa1 sa1 SAR1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnsb1 sb1 sn1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmpsa1 sa1 sb1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpsb1 sb1 sa1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcs1 VSTORE sa1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmnsk1 sb1 sa1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm1_1 TB1 sel m1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm2_1 m1_1 sb1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm3_1 TB1 selb m3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm4_1 m3_1 fb1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm1_1 m2_1 sel VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm2_1 m2_1 sb1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm3_1 TB1 selb m2_1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm4_1 TB1 fb1 m2_1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo1 T1 TB1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmno1 T1 TB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* bit 2: fuse shifter, SAR shifter, AOI22 select, output inverter
xmpfi2 fn2 FUSE2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnfi2 fn2 FUSE2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnfa2 fa2 FUSE2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnfb2 fb2 fn2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmpfa2 fa2 fb2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpfb2 fb2 fa2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcf2 VSTORE fa2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmnfk2 fb2 fa2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpsi2 sn2 SAR2 VDDT VDDT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnsi2 sn2 SAR2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnsa2 sa2 SAR2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnsb2 sb2 sn2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmpsa2 sa2 sb2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpsb2 sb2 sa2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcs2 VSTORE sa2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmnsk2 sb2 sa2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm1_2 TB2 sel m1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm2_2 m1_2 sb2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm3_2 TB2 selb m3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm4_2 m3_2 fb2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm1_2 m2_2 sel VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm2_2 m2_2 sb2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm3_2 TB2 selb m2_2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm4_2 TB2 fb2 m2_2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo2 T2 TB2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmno2 T2 TB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* bit 3: fuse shifter, SAR shifter, AOI22 select, output inverter
xmpfi3 fn3 FUSE3 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnfi3 fn3 FUSE3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnfa3 fa3 FUSE3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnfb3 fb3 fn3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmpfa3 fa3 fb3 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpfb3 fb3 fa3 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcf3 VSTORE fa3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmnfk3 fb3 fa3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpsi3 sn3 SAR3 VDDT VDDT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnsi3 sn3 SAR3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnsa3 sa3 SAR3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnsb3 sb3 sn3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmpsa3 sa3 sb3 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpsb3 sb3 sa3 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcs3 VSTORE sa3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmnsk3 sb3 sa3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm1_3 TB3 sel m1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm2_3 m1_3 sb3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm3_3 TB3 selb m3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm4_3 m3_3 fb3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm1_3 m2_3 sel VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm2_3 m2_3 sb3 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm3_3 TB3 selb m2_3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm4_3 TB3 fb3 m2_3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo3 T3 TB3 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmno3 T3 TB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* bit 4: fuse shifter, SAR shifter, AOI22 select, output inverter (MSB: T4 is the pin's complement, so pins 00000 give n = 16)
xmpfi4 fn4 FUSE4 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnfi4 fn4 FUSE4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnfa4 fa4 FUSE4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnfb4 fb4 fn4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmpfa4 fa4 fb4 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpfb4 fb4 fa4 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcf4 VSTORE fa4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmnfk4 fb4 fa4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpsi4 sn4 SAR4 VDDT VDDT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnsi4 sn4 SAR4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnsa4 sa4 SAR4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnsb4 sb4 sn4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmpsa4 sa4 sb4 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpsb4 sb4 sa4 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcs4 VSTORE sa4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmnsk4 sb4 sa4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm1_4 T4 sel m1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm2_4 m1_4 sb4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm3_4 T4 selb m3_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnm4_4 m3_4 fb4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm1_4 m2_4 sel VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm2_4 m2_4 sb4 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm3_4 T4 selb m2_4 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpm4_4 T4 fb4 m2_4 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo4 TB4 T4 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmno4 TB4 T4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* wire loads, about 0.1 fF/um
cwvn   vn   VSS 2f
cwsel  sel  VSS 8f
cwselb selb VSS 8f
cwfn0 fn0 VSS 2f
cwfa0 fa0 VSS 2f
cwfb0 fb0 VSS 3f
cwsn0 sn0 VSS 2f
cwsa0 sa0 VSS 2f
cwsb0 sb0 VSS 3f
cwm1_0 m1_0 VSS 0.5f
cwm2_0 m2_0 VSS 0.5f
cwm3_0 m3_0 VSS 0.5f
cwfn1 fn1 VSS 2f
cwfa1 fa1 VSS 2f
cwfb1 fb1 VSS 3f
cwsn1 sn1 VSS 2f
cwsa1 sa1 VSS 2f
cwsb1 sb1 VSS 3f
cwm1_1 m1_1 VSS 0.5f
cwm2_1 m2_1 VSS 0.5f
cwm3_1 m3_1 VSS 0.5f
cwfn2 fn2 VSS 2f
cwfa2 fa2 VSS 2f
cwfb2 fb2 VSS 3f
cwsn2 sn2 VSS 2f
cwsa2 sa2 VSS 2f
cwsb2 sb2 VSS 3f
cwm1_2 m1_2 VSS 0.5f
cwm2_2 m2_2 VSS 0.5f
cwm3_2 m3_2 VSS 0.5f
cwfn3 fn3 VSS 2f
cwfa3 fa3 VSS 2f
cwfb3 fb3 VSS 3f
cwsn3 sn3 VSS 2f
cwsa3 sa3 VSS 2f
cwsb3 sb3 VSS 3f
cwm1_3 m1_3 VSS 0.5f
cwm2_3 m2_3 VSS 0.5f
cwm3_3 m3_3 VSS 0.5f
cwfn4 fn4 VSS 2f
cwfa4 fa4 VSS 2f
cwfb4 fb4 VSS 3f
cwsn4 sn4 VSS 2f
cwsa4 sa4 VSS 2f
cwsb4 sb4 VSS 3f
cwm1_4 m1_4 VSS 0.5f
cwm2_4 m2_4 VSS 0.5f
cwm3_4 m3_4 VSS 0.5f
.ends aloteg_trimsel
