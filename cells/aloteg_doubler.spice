* aloteg_doubler: C1, D2 and D1 from the tank into the store
.subckt aloteg_doubler IN OUT VSS

* pump capacitor
* C1 60 pF of MIM in three 100 x 100 um plates. At 50 mV, ff_hot, 40 pF gives 13.0 uA and
* lets GATE reach -3.3 V, where the limiter starts to conduct; 80 pF gives no more than
* 60 pF (13.7 against 13.6 uA), because its share of the tank lowers the swing as much
* as it adds.
xc1a IN X sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1b IN X sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1c IN X sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* D2, VSS to X
* The gate is held at G2, a replica's Vgs, so the channel carries X's negative peak at
* about -0.4 V, before the X junction to substrate opens. W 100 um at L 0.5: twice the
* width moved the store current by under 1%.
xd2 VSS G2 X VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
* D2's replica, 5 times its width, so D2 leaks about a fifth of the chain's current (20 to
* 55 nA) while X is high. At 20 times, X fell to -0.43 V at ff_hot and D2's X junction
* carried 0.95% of the store current; at 5 times it carries 0.2%. A leak of a few uA
* would damp the tank through C1 and stop the build-up.
xd3 G2 G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=0.5 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1

* D1, X to OUT
* A PMOS whose gate sits at G1, a replica's Vsg below OUT, so it conducts from about
* 0.45 V of X above OUT instead of a full threshold (0.98 V diode-connected). That gave
* 14.5 uA against 12.9 uA at 50 mV, tt. W 200 um at L 0.5. Its n-well NW is held at the
* higher of X and OUT by XB1 and XB2, so neither p+ junction forward-biases into the
* well; that current would be the emitter current of the vertical PNP to substrate.
xd1 OUT G1 X NW sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
* D1's replica, 10 times its width, in its own n-well on OUT
xd4 G1 G1 OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=0.5 nf=200 ad=290 as=292.9 pd=2058 ps=2078.6
* well switch, near-minimum devices: they only carry the well's junction and charging
* currents
xb1 NW OUT X   NW sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
xb2 NW X   OUT NW sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6

* replica chain
* One 10 Mohm res_high_po (0.35 x 10750 um) carries both replicas in series from OUT to
* VSS. With D1's and D2's leaks the doubler draws 120 nA from a 2.0 V store and 270 nA
* at 3.3 V (tt; 170 and 350 nA at ff_hot). At a low store the chain carries almost
* nothing, and D1 and D2 then act as diode-connected devices, which is all the cold
* start needs.
xr3 G1 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=10750

* wire loads
* X: metal 3 strap from the C1 plates to D1 and D2 (400 um); NW: the well plus its strap;
* G1, G2 and the resistor's ends 50 um.
cw_x   X   VSS 40f
cw_nw  NW  VSS 20f
cw_g1  G1  VSS 5f
cw_g2  G2  VSS 5f
cw_in  IN  VSS 10f
cw_out OUT VSS 10f
.ends aloteg_doubler
