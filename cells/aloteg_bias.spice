* aloteg_bias: beta-multiplier reference with a kick start-up, three bias outputs and EN
.subckt aloteg_bias VSTORE VSS IB_LDO IB_CMP IB_CLP EN

* core
* Every device that sets EN's threshold is large, at L 20 and in stacks where one device
* can't hold the area: the threshold holds n Ut ln 8 times RD/RB times 0.8, so the core's
* mismatch reaches it amplified about 12 times. Single devices of 500 to 1000 um2 spread
* EN's fall by 34 mV (one sigma); these stacks bring it to about 14 mV.
* MN1 NMOS diode, weak inversion at 20 nA: two 50/20 in series, W/L 1.25 on 2000 um2
xmn1a nb nb x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 nf=2 ad=12.5 as=25 pd=52 ps=104
xmn1b x1 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 nf=2 ad=12.5 as=25 pd=52 ps=104
* MN2 8x MN1 in the same two-high stack: n Ut ln 8 across RB
xmn2a pb nb x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=400 l=20 nf=16 ad=100 as=112.5 pd=432 ps=459
xmn2b x2 nb rs VSS sky130_fd_pr__nfet_g5v0d10v5 w=400 l=20 nf=16 ad=100 as=112.5 pd=432 ps=459
* RB about 4.4 Mohm sets 20 nA a branch at tt
xrb   rs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4700
* PMOS mirror, Vsg near 0.9 V at 20 nA leaves headroom at a 1.8 V store
* MP3 and MP4 each two 100/20 in series, W/L 2.5 on 4000 um2: their match sets the
* core current that EN's threshold carries
xmp3a pb pb p3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=2 ad=25 as=50 pd=102 ps=204
xmp3b p3 pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=2 ad=25 as=50 pd=102 ps=204
xmp4a nb pb p4 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=2 ad=25 as=50 pd=102 ps=204
xmp4b p4 pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=2 ad=25 as=50 pd=102 ps=204

* outputs, 1:1 copies of MP3 (20 nA each)
xmp5  IB_LDO pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 nf=1 ad=25 as=25 pd=101 ps=101
xmp6  IB_CMP pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 nf=1 ad=25 as=25 pd=101 ps=101
xmp7  IB_CLP pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 nf=1 ad=25 as=25 pd=101 ps=101

* start-up
* The kick draws no standing current: CSU lifts su on every store rise, MK then pulls pb
* low until MNSU, a copy of the running core, discharges su. A dip pulls su below VSS
* (clamped by MNSU's drain junction), so the next rise kicks again.
* CSU 200 fF, large against su's own 10 fF, so su follows even a 10 ms ramp
xcsu  VSTORE su sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* MK only has to beat 20 nA
xmk   pb su VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* MNSU 1/5 of MN1, about 4 nA once the core runs
xmnsu su nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 nf=1 ad=2.5 as=2.5 pd=11 ps=11

* store detector
* MPD's diode and RD (plus RH while EN is low) run from the store into MNS, a copy of the
* core. MPC mirrors the chain at 5/8 against MNC at half the core, so et goes high once
* the chain carries 0.8 of the core current: at Vsg(MPD) + 0.8 I RD. That PTAT I R
* offsets the PMOS's fall with temperature and its corner, which leaves EN's fall within
* about 60 mV over the corners. No NMOS threshold enters it.
* MPD 50/20, MPC 5/8 of it. The smaller W/L (100/20 before) puts less of the PMOS's
* temperature slope into the fall and narrows the corners' spread by about 8 mV.
xmpd  a a VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 nf=1 ad=25 as=25 pd=101 ps=101
xmpc  et a VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=31.25 l=20 nf=1 ad=15.6 as=15.6 pd=64 ps=64
* RD about 70 Mohm sets the fall near 1.87 V
xrd   a h VSS sky130_fd_pr__res_high_po w=0.35 l=75800
* RH about 19 Mohm, the hysteresis, shorted by MNH while EN is high
xrh   h b VSS sky130_fd_pr__res_high_po w=0.35 l=20000
xmnh  h EN b VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* MNS copy of MN1, limits the chain to the core current
xmnsa b nb xs VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 nf=2 ad=12.5 as=25 pd=52 ps=104
xmnsb xs nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 nf=2 ad=12.5 as=25 pd=52 ps=104
* MNC half of MN1: four 50/20 in series, 4000 um2, since its match to MN1 sets most of
* the fall's spread
xmnca et nb c1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 nf=2 ad=12.5 as=25 pd=52 ps=104
xmncb c1 nb c2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 nf=2 ad=12.5 as=25 pd=52 ps=104
xmncc c2 nb c3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 nf=2 ad=12.5 as=25 pd=52 ps=104
xmncd c3 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=20 nf=2 ad=12.5 as=25 pd=52 ps=104
* CET 400 fF holds et low against the chain's displacement current on a harvest-speed
* ramp, and through the kick at a 1 V store, where the inverters are below their supply
* range (200 fF let EN pulse high at 1.07 V once MNC became a stack); a ramp of 10 us
* still trips it early. Its delay also lowers the fall by about 20 mV on a 10 ms ramp.
xcet  et VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* two inverters et -> eb -> st (st high above the threshold); long first PMOS limits the
* crossing current while et moves slowly, and the long first NMOS lifts its threshold
* away from et's level at a 1 V store
xmpi1 eb et VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmni1 eb et VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpi2 st eb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmni2 st eb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* bias-good
* MPBG is a weak copy (about 0.4 nA) into CBG, so bg rises about 0.4 ms after the core
* has started, and a kick that briefly pulls pb low cannot raise it. MNLK, an off NMOS,
* leaks bg away only while the core is dead.
xmpbg bg pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnlk bg VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcbg  bg VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* EN = st AND bg, minimum devices driving gates only
xmpn1 enb st VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpn2 enb bg VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnn1 enb st n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnn2 n1 bg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo  EN enb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmno  EN enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* wire loads, about 0.1 fF/um
cwpb  pb  VSS 10f
cwnb  nb  VSS 10f
cwrs  rs  VSS 3f
cwsu  su  VSS 3f
cwh   h   VSS 5f
cwa   a   VSS 3f
cwb   b   VSS 3f
cweb  eb  VSS 2f
cwet  et  VSS 3f
cwst  st  VSS 2f
cwbg  bg  VSS 2f
cwn1  n1  VSS 1f
cwenb enb VSS 3f
.ends aloteg_bias
