* aloteg_trimcmp: trim comparator on the tester's supply, OUT high when INP > INN
.subckt aloteg_trimcmp VDDT INP INN OUT IB VSS

* bias
* The diode's feed passes a switch gated by VDDT, so with the tester gone IB_CMP stops
* drawing its 20 nA from the store and the tail and sink gates fall to VSS.
xmn_en   IB   VDDT ibd  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1 as=1 pd=5 ps=5         $ 20 nA at a small Vds even with VDDT 1.6 V at ss_cold
xmn_ib   ibd  ibd  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=2 as=2 pd=9 ps=9         $ weak inversion at 20 nA, long for matched copies
xmn_tail tail ibd  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=2 as=2 pd=9 ps=9         $ 1:1, 20 nA tail
xmn_sink o1   ibd  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=2 as=2 pd=9 ps=9         $ 1:1, 20 nA second-stage sink

* input pair
xmn_inp  da   INP  tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=20 as=20 pd=84 ps=84  $ 640 um2 each, about 0.5 mV sigma of offset
xmn_inn  db   INN  tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=20 as=20 pd=84 ps=84  $ same as xmn_inp

* mirror load
* Each side is a stack of four 16/20 devices (the kit's PMOS bins stop at L 20 um). W/L 1/5
* keeps Vsg low enough for VDDT 1.6 V, and the area holds the load's share of the offset down.
xmp_ld1  da   da   ld1  VDDT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 nf=1 ad=8 as=8 pd=33 ps=33  $ load stack, 1280 um2 a side
xmp_ld2  ld1  da   ld2  VDDT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 nf=1 ad=8 as=8 pd=33 ps=33  $ load stack
xmp_ld3  ld2  da   ld3  VDDT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 nf=1 ad=8 as=8 pd=33 ps=33  $ load stack
xmp_ld4  ld3  da   VDDT VDDT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 nf=1 ad=8 as=8 pd=33 ps=33  $ load stack
xmp_mr1  db   da   mr1  VDDT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 nf=1 ad=8 as=8 pd=33 ps=33  $ mirror stack, as the load
xmp_mr2  mr1  da   mr2  VDDT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 nf=1 ad=8 as=8 pd=33 ps=33  $ mirror stack
xmp_mr3  mr2  da   mr3  VDDT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 nf=1 ad=8 as=8 pd=33 ps=33  $ mirror stack
xmp_mr4  mr3  da   VDDT VDDT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 nf=1 ad=8 as=8 pd=33 ps=33  $ mirror stack

* second stage
xmp_cs1  o1   db   VDDT VDDT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 nf=1 ad=2 as=2 pd=9 ps=9     $ two 4/20, twice the stack's W/L at the same Vsg, 20 nA at balance
xmp_cs2  o1   db   VDDT VDDT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 nf=1 ad=2 as=2 pd=9 ps=9     $ second half

* output inverter
xmn_out  OUT  o1   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3  $ minimum, edge of a few ns into the SAR
xmp_out  OUT  o1   VDDT VDDT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5    $ twice the NMOS for mobility

.ends aloteg_trimcmp
