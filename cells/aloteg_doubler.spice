* aloteg_doubler: C1, D2 and D1 from the tank into the store
.subckt aloteg_doubler IN OUT VSS

* pump capacitor
* C1 60 pF of MIM in three 100 x 100 um plates. It is large against X's own 0.3 pF, and
* its 0.25 C1 share of the tank keeps f near 170 kHz.
xc1a IN X sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1b IN X sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1c IN X sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* D2, VSS to X
* The gate is held at G2, a replica's Vgs, so the channel carries X's negative peak at
* about -0.4 V, before the X junction to substrate opens. W 100 um at L 0.5 for about
* 100 uA there.
xd2 VSS G2 X VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=15 as=16 pd=103 ps=113
* G2 replica, 20 times D2's W, so D2 leaks about 7 nA while X is high. A larger leak
* damps the tank through C1 and stops the build-up.
xd3 G2 G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=200 ad=290 as=300 pd=2060 ps=2160
* 10 Mohm of res_high_po (0.35 x 10750 um): 145 nA into the replica at a 2.0 V store.
xr3 OUT G2 VSS sky130_fd_pr__res_high_po w=0.35 l=10750

* D1, X to OUT
* A diode-connected PMOS, W 200 um at L 0.5. Its n-well NW is held at the higher of X and
* OUT by XB1 and XB2, so neither p+ junction forward-biases into the well; that current
* would be the emitter current of the vertical PNP to substrate.
xd1 OUT OUT X NW sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=32 pd=206 ps=226
* well switch, minimum-ish devices: they only carry the well's junction and charging currents
xb1 NW OUT X   NW sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xb2 NW X   OUT NW sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5

* wire loads
* X: metal 3 strap from the C1 plates to D1 and D2 (400 um); NW: the well plus its strap;
* G2 and the resistor's end 50 um.
cw_x  X   VSS 40f
cw_nw NW  VSS 20f
cw_g2 G2  VSS 5f
cw_in IN  VSS 10f
cw_out OUT VSS 10f
.ends aloteg_doubler
