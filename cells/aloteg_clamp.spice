* aloteg_clamp: store shunt clamp, PMOS stack sensed against the bias current
.subckt aloteg_clamp VSTORE VSS IB VREF

* bias input
* IB's NMOS diode and its 1:1 sink on the sense node. W/L 2/8 keeps 20 nA in weak
* inversion, and L 8 gives the sink the output resistance the comparison needs.
xmib IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=5 ps=5
xmsk SN IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=5 ps=5

* sense stack
* Three diode-connected PMOS, each in its own n-well tied to its source, so the knee
* carries no body effect: about 3.1 V at tt where the stack's current meets the sink's.
* W/L 40/1 keeps them in weak inversion at the 130 nA they carry at 250 uA of shunt, so
* the knee stays sharp.
xms1 S1 S1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=6 as=7 pd=43 ps=50
xms2 S2 S2 S1     S1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=6 as=7 pd=43 ps=50
xms3 SN SN S2     S2 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=6 as=7 pd=43 ps=50

* shunt mirror
* Only the stack's excess over the sink reaches the diode XMD, and the shunt copies it
* about 2000 times (250 uA at 3.4 V, where 500 times needed 3.64 V). XMD keeps SN at a
* low impedance, so the store stays the loop's only slow pole: the phase margin is 85 to
* 89 degrees from 1 to 250 uA at tt. A dead bias leaves the whole stack current in XMD,
* which only lowers the knee, so the stack is its own backstop.
xmd  SN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmsh VSTORE SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=1 nf=200 ad=290 as=300 pd=2060 ps=2160

* wire loads
cw_ib IB VSS 3f
cw_sn SN VSS 20f
cw_s1 S1 VSS 2f
cw_s2 S2 VSS 2f
.ends aloteg_clamp
