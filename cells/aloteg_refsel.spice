* aloteg_refsel: the reference mode select. REFSEL open or at VSS: the host's VREF, the
* ladder on the trim code, the on-macro reference off. REFSEL at VSTORE: VREFI, the trim
* code on the reference, the ladder on its mid code, and EN held low until REFOK.
.subckt aloteg_refsel VSTORE REFSEL VREF VREFI REFOK EN T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4
+ VRS ENL VSR L0 L1 L2 L3 L4 LB0 LB1 LB2 LB3 LB4 VSS

* Every gate is static CMOS from the store: no DC current in either mode. Logic devices
* are minimum width at L 0.5 to 1, as in the trim select; they drive gates only.

* REFSEL: input inverter (srb) and the keeper MNK. MNK 0.42/20, gated by srb, holds an
* open pin at VSS (it only has to beat the pad's leakage) and is off while the pin is
* strapped to VSTORE, so the strap carries no current.
xmpi  srb REFSEL VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmni  srb REFSEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnk  REFSEL srb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* sr = REFSEL at the store's level
xmps  sr srb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmns  sr srb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* the reference's supply: MPH 2/0.5 from the store while sr is high (about 20 nA through
* it, a millivolt-class drop); off, it leaves the reference dead and its 20 nA unspent, and
* MNVD holds the dead reference's supply at VSS (left floating, the off switch's leakage
* lifted it to 0.7 V, with REFOK and the core's nodes adrift)
xmph  VSR srb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xmnvd VSR srb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* The select: two transmission gates into VRS, which drives gates only (the LDO's pair,
* the clamp's pair, power good's pair). NMOS 2/1 and PMOS 4/1: at a 3.2 V store, where
* the clamp acts, about 10 kohm on, so the clamp pair's 4 pF of gate puts its pole near
* 4 MHz; at a 1.8 V store a few hundred kohm into the LDO pair's 40 fF. L 1 keeps the
* off gate's leakage into VREFI, a node of some 50 Mohm, in the picoampere class.
* VREF side, on while sr is low
xmna  VREF srb VRS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1 as=1 pd=5 ps=5
xmpa  VREF sr VRS VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
* VREFI side, on while sr is high
xmnb  VREFI sr VRS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1 as=1 pd=5 ps=5
xmpb  VREFI srb VRS VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9

* ENL = EN and (REFOK or not sr): rfb = NAND(REFOK, sr), okm = NAND(sr, rfb), enlb =
* NAND(EN, okm). REFOK enters a NAND with sr, not an inverter: in the VREF pin's mode the
* reference is unpowered and REFOK floats near 0.7 V, and an inverter on it drew 170 nA of
* crowbar current from the store; in the NAND the NMOS under sr is off.
xmpr1 rfb REFOK VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpr2 rfb sr VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnr1 rfb REFOK nr1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnr2 nr1 sr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo1 okm sr VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo2 okm rfb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmno1 okm sr no1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmno2 no1 rfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpe1 enlb EN VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpe2 enlb okm VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmne1 enlb EN ne1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmne2 ne1 okm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* ENL's driver as EN's own in the bias (0.84/0.5 over 0.42/0.5)
xmpl  ENL enlb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmnl  ENL enlb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* The ladder's code: the trim code while sr is low, the mid code (L4 alone) while it is
* high. Bits 0 to 3: LB = NAND(T, srb), L its inverse; bit 4: LB4 = NOR(T4, sr). Output
* inverters as the trim select's (0.84/0.5 over 0.42/0.5) into the tap tree's switches.
* bit 0
xmpg0a LB0 T0 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpg0b LB0 srb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmng0a LB0 T0 ng0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmng0b ng0 srb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo0_ L0 LB0 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmno0_ L0 LB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* bit 1
xmpg1a LB1 T1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpg1b LB1 srb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmng1a LB1 T1 ng1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmng1b ng1 srb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo1_ L1 LB1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmno1_ L1 LB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* bit 2
xmpg2a LB2 T2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpg2b LB2 srb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmng2a LB2 T2 ng2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmng2b ng2 srb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo2_ L2 LB2 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmno2_ L2 LB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* bit 3
xmpg3a LB3 T3 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpg3b LB3 srb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmng3a LB3 T3 ng3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmng3b ng3 srb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo3_ L3 LB3 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmno3_ L3 LB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* bit 4: NOR(T4, sr)
xmp41 n41 T4 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmp42 LB4 sr n41 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmn41 LB4 T4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmn42 LB4 sr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpo4_ L4 LB4 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xmno4_ L4 LB4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* wire loads, about 0.1 fF/um: sr and srb run along the select and the code gates
cwsr  sr  VSS 8f
cwsrb srb VSS 8f
cwok  okm VSS 2f
.ends aloteg_refsel
