* aloteg_pgood: power good, PGOOD in the VOUT domain, high while EN is high and the LDO's
* feedback FB stands above a fixed fraction of the reference VREF; a drop of EN shorter than
* about 0.1 ms leaves it high
.subckt aloteg_pgood VSTORE VOUT FB VREF EN NB VSS PGOOD

* bias: NB is the gate of the LDO's bias diode (MNB, 5/4 at 20 nA); MT, half of it at the
* same length, mirrors 10 nA into the tail and takes nothing from the bias block
xmt   tl NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4 nf=1 ad=1.25 as=1.25 pd=6 ps=6

* pair, FB against VREF, 10/10 each in weak inversion. The trip is set by the load mirror's
* ratio k: node o falls once FB's side carries k times VREF's, at FB = VREF + n Ut ln k. k
* below 1 puts the trip below VREF; FB follows the rail's settled value through the ladder,
* so the trip does too. Its n Ut ln k moves about 12% over 0 to 70 C, 0.5% of the rail.
xm1   o FB tl VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1 ad=5 as=5 pd=21 ps=21
xm2   d2 VREF tl VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1 ad=5 as=5 pd=21 ps=21
* load: MPD, ten units of 2/10, the diode on VREF's side; MPM, four units, into o: k = 0.4,
* the rise near 95.5% of the rail (n Ut about 50 mV here: k = 2/7 put it at 93.7%). While
* PGOOD is high, MPH's three units join the diode through MPS (k = 4/13, the fall near
* 93.4% at tt; four units put it at 92.8%, too near the 92% floor).
xmpd  d2 d2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 nf=10 ad=10 as=10 pd=60 ps=60
xmpm  o d2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=10 nf=4 ad=4 as=4 pd=24 ps=24
xmph  hs d2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=6 l=10 nf=3 ad=3 as=3 pd=18 ps=18
* MPS 2/1, a switch: its on-resistance is nothing beside the units' at nA
xmps  d2 pgb hs VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=1 as=1 pd=5 ps=5

* o to logic at the store: long first inverter, since o moves slowly near the trip
xmpi1 g1 o VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmni1 g1 o VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* EN, held through its short drops: near EN's fall the store's ripple toggles EN every
* 10 us or so while the LDO refills the rail in bursts (the cold start at 50 mV, tt), and
* PGOOD followed each drop. ed follows EN up at once (MPU) and falls only after EN has
* stayed low some 0.1 to 0.3 ms: MND, a 0.42/20 copy of the LDO's bias diode (about
* 0.3 nA), discharges CED (5 x 5, about 50 fF) from the store to the NAND's threshold. With
* 200 fF the hold reached 1 ms at ss_cold in a brown-out.
xmpe  enb EN VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmne  enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpu  ed enb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnd  ed NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xced  ed VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* pgb = NAND(g1, ed): low while the rail is good and EN is high
xmpn1 pgb g1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpn2 pgb ed VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnn1 pgb g1 n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnn2 n1 ed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* output in the VOUT domain: MPO pulls PGOOD to VOUT while pgb is low; MNO, gated at the
* store's level, pulls it to VSS otherwise, and works with VOUT at 0. MNO 2/1 sinks 1 uA
* within 0.1 V from a 1.75 V gate; MPO 2/0.5 holds PGOOD within 20 mV of VOUT with the
* host's 10 Mohm and the bench's 1 uA on it.
xmpo  PGOOD pgb VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmno  PGOOD pgb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1 as=1 pd=5 ps=5

.ends aloteg_pgood
