* aloteg_osc: native Meissner switch and GATE amplitude limiter
.subckt aloteg_osc GATE DRN VSS

* switch
* W 1 mm in 100 fingers of 10 um at L 0.9 (the nvt model's wide bin). At 40 mV this
* builds up within the board's Cin charge-up and drives the doubler with margin; a
* larger device only adds gate capacitance to the tank.
xmsw DRN GATE VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1000 l=0.9 nf=100
+ ad=145 as=148 pd=1029 ps=1058

* limiter, positive half
* Four diode-connected PMOS from GATE to VSS. W 400 um holds GATE at +4.7 V at tt while
* they burn the tank's surplus at 150 mV (80 um let it reach 5.3 V). Every limiter n-well sits on NWL,
* never on a stack node: GATE swings about 5 V below VSS, and a well tied to a stack node
* would clamp GATE near -0.6 V through the well to substrate junction.
xlp1 lp1 lp1 GATE NWL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=64 pd=412 ps=450
xlp2 lp2 lp2 lp1  NWL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=64 pd=412 ps=450
xlp3 lp3 lp3 lp2  NWL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=64 pd=412 ps=450
xlp4 VSS VSS lp3  NWL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=64 pd=412 ps=450

* limiter, negative half
* Three devices from VSS to GATE. Their sources sit far below NWL, so body effect adds
* about a volt to each threshold: three of W 400 um hold GATE at -4.4 V at tt.
xln1 ln1  ln1  VSS NWL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=64 pd=412 ps=450
xln2 ln2  ln2  ln1 NWL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=64 pd=412 ps=450
xln3 GATE GATE ln2 NWL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=64 pd=412 ps=450

* NWL floats: the stack's p+ junctions charge it to about the positive peak less a diode
* drop, and it holds there. Its load is the shared n-well to substrate junction (about
* 5000 um2), which the kit does not model as a device, plus the strap.
cnwl NWL VSS 1p

* wire loads
cw_gate GATE VSS 30f
cw_drn  DRN  VSS 50f
cw_lp1  lp1  VSS 3f
cw_lp2  lp2  VSS 3f
cw_lp3  lp3  VSS 3f
cw_ln1  ln1  VSS 3f
cw_ln2  ln2  VSS 3f
.ends aloteg_osc
