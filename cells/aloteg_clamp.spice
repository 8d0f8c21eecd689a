* aloteg_clamp: store shunt clamp, a third of the store against VREF through a translinear cube
.subckt aloteg_clamp VSTORE VSS IB VREF

* bias from IB
* NMOS unit w=2 l=8 (one finger), 5 nA at the 20 nA IB; every ratio below is whole units
xmib  IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=4 ad=4 as=4 pd=16 ps=16
* tail 10 nA (2 units)
xmt   tl IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=2 ad=2 as=2 pd=8 ps=8
* excess sink on SN, 15 nA (3 units): the shunt stays off until the cube beats it. More
* sink narrows the cube's span from 1 to 250 uA but raises the loop gain at the knee: at
* 30 nA the drawn clamp had 43.6 deg of margin at 1 uA (tt), at 15 nA 57.4 deg.
xmx   SN IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 nf=3 ad=3 as=3 pd=12 ps=12
* cube reference, 5 nA (1 unit) into PR
xmr   pr IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=4 ps=4

* store divider
* Three identical PMOS diodes, each in its own well, carry one current and so put tap at
* exactly a third of the store at any current. 1.68/20, four times the first area for
* matching, still draws only a few nA at 2.0 V.
xd3   d2 d2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=20 nf=1 ad=0.84 as=0.84 pd=3.4 ps=3.4
xd2   tap tap d2 d2 sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=20 nf=1 ad=0.84 as=0.84 pd=3.4 ps=3.4
xd1   VSS VSS tap tap sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=20 nf=1 ad=0.84 as=0.84 pd=3.4 ps=3.4

* input pair against VREF
* MSW cuts the tail while VREF is 0. The cube can still conduct then, through its
* followers, so with VREF at 0 a free store settles at 3.0 to 4.1 V over the corners.
xmsw  tp VREF tl VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=5 as=5 pd=21 ps=21
* M2 is 57 units of M1, which sets the knee near 3.27 V on the store at every corner (44
* units did with the 30 nA sink). Units of 3/12 (nine times the first 1/4): the pair's
* offset reaches the store three times over, so its area sets most of the knee's spread.
xm1   n3 tap tp VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=12 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xm2   r2 VREF tp VSS sky130_fd_pr__nfet_g5v0d10v5 w=171 l=12 nf=57 ad=85.5 as=85.5 pd=399 ps=399
* M2's drain two diodes down, so it starves before M1's three and M1 can never take the
* tail at a low store, and a VREF edge does not couple into the store through M2
xr1   r1 r1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=4 ad=2 as=2 pd=8 ps=8
xr2   r2 r2 r1 r1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=4 ad=2 as=2 pd=8 ps=8

* translinear cube
* PMOS unit w=3 l=6 (nine times the first 1/2), each in its own well. Q1 to Q3 carry M1's
* current I1, Q4 and Q5 the reference Ir, so Q6 carries 22 I1^3 / Ir^2 (22 units of 1/2).
* The cube undoes the divider's third, and I1 is exponential in tap, so Q6 is exponential
* in the whole store. Q6 stays small because its gate is m2's load: drawn in 3/6 units it
* put m2's pole under the loop's crossover (33 deg of margin at 250 uA).
xq1   n1 n1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=6 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xq2   n2 n2 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=6 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xq3   n3 n3 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=6 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xq4   e4 n3 m1 m1 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=6 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xq5   e5 m1 m2 m2 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=6 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xq6   SN m2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 nf=22 ad=11 as=11 pd=66 ps=66
* Ir 2 nA: PMOS unit w=3 l=12, PR 10 units against four units each for J1 and J2. The
* larger Ir keeps m1 and m2 fast enough for 50 deg at 1 uA at ss_cold.
xpr   pr pr VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=30 l=12 nf=10 ad=15 as=15 pd=70 ps=70
xj1   m1 pr VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 nf=4 ad=3 as=6 pd=14 ps=28
xj2   m2 pr VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 nf=4 ad=3 as=6 pd=14 ps=28
* Q4 and Q5 sink through IB copies. Without IB they stop pulling m1 and m2 down, which
* would otherwise leave Q6 on with a dead bias.
xe4   e4 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=4 ps=4
xe5   e5 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=4 ps=4
* 18 fF each to the store, so m1 and m2 follow a store ramp before the bias starts
xcm1  m1 VSTORE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcm2  m2 VSTORE sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* shunt
* MSH is W/L 700 against MD's 3: a few hundred nA into MD is 250 uA. The shunt's gate
* stays small, so SN's pole is far above the store loop's crossover even at 1 uA. MD at
* 0.5/0.5 spread the 250 uA point by 28 mV over mismatch; at L 1 it mirrors with more
* gain than at L 0.5, and W 3 brings the loop gain at the knee back down.
xmd   SN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 nf=1 ad=1.5 as=1.5 pd=7 ps=7
* While the bias is dead the excess sink is off, and a few tens of pA into SN (the store's
* ramp through SN's drawn wiring to the store, about 50 fF) came out of MSH 233 times over:
* 36 nA on the ramp from rest at ff_hot on the drawn clamp. XE4 has no IB then, so Q4 lifts
* E4 toward M1 and KS puts KD, ten times MD's width, beside MD: MSH copies an eleventh as much.
* With the bias up, XE4 holds E4 within about 20 mV of VSS and KS is off. With a dead bias
* the backstop still reaches MSH, at an eleventh of the gain.
xks   kd e4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xkd   SN SN kd VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 nf=3 ad=15 as=15 pd=66 ps=66
xmsh  VSTORE SN ss VSS sky130_fd_pr__nfet_g5v0d10v5 w=350 l=0.5 nf=35 ad=175 as=175 pd=420 ps=420
* RS about 150 ohm (its contacts included) lowers the loop gain at 250 uA (75 deg of margin or more there) and
* costs about 40 mV of clamp voltage at 250 uA; at 1 uA it does nothing
xrs   ss VSS VSS sky130_fd_pr__res_high_po w=11.46 l=4

* backstop
* Four PMOS diodes into SN, for a store with no VREF. They must beat the 30 nA excess
* sink before the shunt conducts.
xb1   b1 b1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xb2   b2 b2 b1 b1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xb3   b3 b3 b2 b2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xb4   SN SN b3 b3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3

.ends aloteg_clamp
