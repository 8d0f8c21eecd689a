* aloteg_bias: beta-multiplier reference with a kick start-up, three bias outputs and EN
.subckt aloteg_bias VSTORE VSS IB_LDO IB_CMP IB_CLP EN

* core
* Every device that sets EN's threshold is large (W/L as before, L 20): the threshold holds
* n Ut ln 8 times RD/RB times 0.8, so the core's mismatch reaches it amplified about 12
* times, and at L 4 the ten fixed-seed samples spread EN's fall from 1.55 to 2.01 V.
* MN1 unit NMOS diode, weak inversion at 20 nA, 500 um2
xmn1  nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 nf=1 ad=12.5 as=12.5 pd=51 ps=51
* MN2 8x the unit: n Ut ln 8 across RB
xmn2  pb nb rs VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=20 nf=2 ad=50 as=100 pd=202 ps=404
* RB about 4.4 Mohm sets 20 nA a branch at tt
xrb   rs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4700
* PMOS mirror, Vsg near 0.9 V at 20 nA leaves headroom at a 1.8 V store
xmp3  pb pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 nf=1 ad=25 as=25 pd=101 ps=101
xmp4  nb pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=50 l=20 nf=1 ad=25 as=25 pd=101 ps=101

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
* about 50 mV over the corners. No NMOS threshold enters it.
* MPD 100/20, MPC 5/8 of it
xmpd  a a VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 nf=1 ad=50 as=50 pd=201 ps=201
xmpc  et a VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=62.5 l=20 nf=1 ad=31.25 as=31.25 pd=126 ps=126
* RD about 70 Mohm sets the fall near 1.89 V, 1.81 to 1.93 V over the crossings
xrd   a h VSS sky130_fd_pr__res_high_po w=0.35 l=75500
* RH about 19 Mohm, the hysteresis, shorted by MNH while EN is high
xrh   h b VSS sky130_fd_pr__res_high_po w=0.35 l=20000
xmnh  h EN b VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* MNS copy of MN1, limits the chain to the core current
xmns  b nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 nf=1 ad=12.5 as=12.5 pd=51 ps=51
* MNC half of MN1
xmnc  et nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=20 nf=1 ad=6.25 as=6.25 pd=26 ps=26
* CET 200 fF holds et low against the chain's displacement current on a harvest-speed
* ramp, and through the kick at a 1 V store, where the inverters are below their supply
* range at ss_cold (50 fF let EN pulse high there); a ramp of 10 us still trips it early.
* The drawn block adds about 100 fF of et's own wiring, which lowers EN's fall on a falling
* store; drawn at 100 fF, with the macro's rows on this schematic, EN's fall at ss_cold rose
* to 1.964 V (doc/notes/clamp-and-bias-layout.md), so CET keeps its 200 fF.
xcet  et VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* two inverters et -> eb -> st (st high above the threshold); long first PMOS limits the
* crossing current while et moves slowly
xmpi1 eb et VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmni1 eb et VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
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

.ends aloteg_bias
