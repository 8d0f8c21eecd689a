* aloteg_osc: native Meissner switch and GATE amplitude limiter
.subckt aloteg_osc GATE DRN VSS

* switch
* W 3 mm in 300 fingers of 10 um at L 0.9 (the nvt model's wide bin). Its on-resistance
* is the macro's largest loss at 50 mV (about 34 uW of the 142 uW drawn at tt), so it gets
* the plan's largest width: with the same doubler 1 mm gave 7.7 uA at ff_hot and 3 mm
* 12.8 uA. Its gate is most of the tank's capacitance and sets f near 105 kHz.
xmsw DRN GATE VSS VSS sky130_fd_pr__nfet_05v0_nvt w=3000 l=0.9 nf=300
+ ad=435 as=437.9 pd=3087 ps=3107.6

* drain snubber
* The primary's leakage inductance (about 0.7 uH) rings with DRN's 5.6 pF near 80 MHz
* after every turn-off, and with only Rp to damp it the ring lasts the whole off phase.
* 10 pF in series with 360 ohm (the ring's impedance) kills it within a few periods. It
* costs about 5 nW at 105 kHz, and the transient no longer has to follow the ring.
xcsn DRN sn sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrsn sn VSS VSS sky130_fd_pr__res_high_po w=1 l=1.1

* limiter, positive half
* Four diode-connected PMOS from GATE to VSS, W 300 um. The upper two sit in the shared
* n-well NWL, because GATE swings about 4.5 V below VSS and a well on GATE or on lp1 (which
* follows GATE down to -0.6 V at ff_hot) would forward-bias its junction to substrate.
* The lower two each sit in a well on their own source, which never falls below -0.2 V:
* with all four in NWL their body effect let GATE reach +5.16 V at ss_cold, and now the
* positive peak at 150 mV is +4.45 V (ss_cold) and +3.64 V (ff_hot).
xlp1 lp1 lp1 GATE NWL sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6
xlp2 lp2 lp2 lp1  NWL sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6
xlp3 lp3 lp3 lp2  lp2 sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6
xlp4 VSS VSS lp3  lp3 sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6

* limiter, negative half
* Three devices from VSS to GATE, all in NWL. Their sources sit far below NWL, so body
* effect adds about a volt to each threshold. W 800 um holds GATE at -4.54 V (ss_cold) and
* -3.74 V (ff_hot) at 150 mV, and still takes only about 1 uW of the 137 uW drawn at
* 50 mV, ff_hot, where GATE reaches -2.5 V.
xln1 ln1  ln1  VSS NWL sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=116 as=121.8 pd=811.6 ps=852.2
xln2 ln2  ln2  ln1 NWL sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=116 as=121.8 pd=811.6 ps=852.2
xln3 GATE GATE ln2 NWL sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=116 as=121.8 pd=811.6 ps=852.2

* NWL floats. Its floor is set by the p+ junctions on GATE, which charge it to the
* positive peak less a diode drop, and it also follows GATE through those junctions'
* capacitance (about 2.7 V of swing at 150 mV). Nothing but leakage pulls it down, so it
* creeps up for milliseconds after a change of amplitude (GATE's negative peak by about
* 5 mV per doubling of time at ss_cold). Its load is the n-well to substrate junction,
* which the kit does not model as a device, plus the strap.
cnwl NWL VSS 1p

* wire loads
cw_gate GATE VSS 30f
cw_drn  DRN  VSS 50f
cw_sn   sn   VSS 5f
cw_lp1  lp1  VSS 3f
cw_lp2  lp2  VSS 3f
cw_lp3  lp3  VSS 3f
cw_ln1  ln1  VSS 3f
cw_ln2  ln2  VSS 3f
.ends aloteg_osc
