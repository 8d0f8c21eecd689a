* aloteg_ref: 1.0 V reference from the store for the self-referenced mode: three native NMOS
* diodes (CTAT) under a PTAT I R drop, trimmed on the PTAT share, with a reference-good output
.subckt aloteg_ref VSTORE VSS VREFI REFOK T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4

* core: a beta multiplier in weak inversion, I = n Ut ln 8 / R, about 4 nA a branch at
* tt. Every mirror device has a wide top device on the same gate above it, which holds its
* drain still as the store moves: with plain devices VREFI moved 72 mV per volt of store,
* with these 1.6 mV over 1.75 to 3.3 V (0.16%).
* MN1 unit NMOS, 10/10 under 40/2, weak inversion at 4 nA
xmn1  n1 nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1 ad=5 as=5 pd=21 ps=21
xmn1c nb nb n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=1 ad=20 as=20 pd=81 ps=81
* MN2 eight units: n Ut ln 8 (about 77 mV) across R
xmn2  n2 nb rs VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=10 nf=8 ad=40 as=40 pd=168 ps=168
xmn2c pb nb n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=2 nf=8 ad=160 as=160 pd=656 ps=656
* R about 15 Mohm of the kit's 2 kohm/sq poly; VREFI's PTAT share is a ratio to it
xr    rs VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2100
* PMOS mirror in strong inversion: each device a stack of eight 1/20 units (W/L 1/160,
* about 0.2 V over threshold at 4.5 nA). Weak-inversion mirrors of 5/20 carried 1.2 mV of
* threshold mismatch into a 5% current error, which VREFI's PTAT share took nine times.
* MP3, the diode
xmp3_0 mp31 pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp3_1 mp32 pb mp31 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp3_2 mp33 pb mp32 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp3_3 mp34 pb mp33 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp3_4 mp35 pb mp34 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp3_5 mp36 pb mp35 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp3_6 mp37 pb mp36 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp3_7 p3 pb mp37 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* MP4 into MN1
xmp4_0 mp41 pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp4_1 mp42 pb mp41 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp4_2 mp43 pb mp42 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp4_3 mp44 pb mp43 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp4_4 mp45 pb mp44 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp4_5 mp46 pb mp45 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp4_6 mp47 pb mp46 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmp4_7 p4 pb mp47 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* wide tops (80/4, 240/4 at the output) hold the stacks' drains still as the store moves
xmp3c pb pb p3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=40 as=40 pd=168 ps=168
xmp4c nb pb p4 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=40 as=40 pd=168 ps=168

* output: three copies of the core current (about 12 nA) through R2 and the trim string
* into three native NMOS diodes. VREFI = Vgs(MDA) + Vgs(MDB) + Vgs(MDC) + 3 I (R2 + string).
* A plain NMOS diode's Vgs falls about 2 mV/K and meets its PTAT share's rise near 1.2 V;
* the natives (0.19, 0.15 and 0.01 V) fall less, which puts the flat point at 1.0 V,
* bowed 3 mV over 0 to 70 C at tt.
* MP5, three times the width
xmp5_0 mp51 pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xmp5_1 mp52 pb mp51 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xmp5_2 mp53 pb mp52 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xmp5_3 mp54 pb mp53 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xmp5_4 mp55 pb mp54 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xmp5_5 mp56 pb mp55 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xmp5_6 mp57 pb mp56 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xmp5_7 p5 pb mp57 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xmp5c VREFI pb p5 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=240 l=4 nf=12 ad=120 as=120 pd=504 ps=504
* R2 about 49 Mohm of the same poly as R: with the string at its middle the PTAT share is
* near 0.65 V, and R2 / R sets it whatever the poly's corner
xr2   VREFI g5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8160
* trim string: binary segments of about 370 kohm a unit (VREFI's step per unit, as run, is
* in the datasheet's tester trim procedure), each
* shorted by an NMOS switch whose gate is at the store, far above the string's 0.3 V
* (T high inserts the segment; the middle code, T4 alone, inserts half the string)
xrt4  g5 g4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=860
xst4  g5 TB4 g4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xrt3  g4 g3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=430
xst3  g4 TB3 g3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xrt2  g3 g2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=215
xst2  g3 TB2 g2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xrt1  g2 g1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=107.5
xst1  g2 TB1 g1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xrt0  g1 md VSS sky130_fd_pr__res_xhigh_po w=0.35 l=53.75
xst0  g1 TB0 md VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
* MDA and MDB native 1/20 (0.19 and 0.15 V, MDB's source above VSS), MDC native 40/4
* (0.01 V): three together, since two left the flat point near 0.9 V
xmda  md md ma VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmdb  ma ma mb VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmdc  mb mb VSS VSS sky130_fd_pr__nfet_05v0_nvt w=40 l=4 nf=1 ad=20 as=20 pd=81 ps=81
* VREFI drives gates only; CR 200 fF holds it against the select's switching
xcr   VREFI VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up, as in the bias: CSU lifts su on every store rise, MK pulls pb low until MNSU,
* a copy of the running core, discharges su
xcsu  VSTORE su sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmk   pb su VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnsu su nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 nf=1 ad=1 as=1 pd=5 ps=5

* reference-good: a timer that runs once the kick has ended, meant to outlast VREFI's
* settling: VREFI, with the clamp's and power good's gates on it (some 2 to 4 pF) behind R2,
* settles over about 1 ms, and the LDO follows it. MPC, a stack of sixteen 0.42/20 units on
* pb (about 1 nA), feeds the diode MNTD (1/10); MNTT, its copy, pulls the same from MPT, and
* MPRG mirrors it into CRG (50 x 50, about 5 pF). Its drain sits on a diode, so it draws no
* gate charge out of pb as rg rises (with MPC's drain on rg itself, the stack leaving
* saturation near the store dipped VREFI 4 mV for a millisecond). REFOK rises at tt 1.6 ms
* after a 50 us ramp to 3.3 V and 1.8 ms after a 2 ms one, with VREFI settled; with a
* single 0.42/20 PMOS on pb the kick's recovery raised it within 50 us, and with a faithful
* copy of MP3 into a 1 pF timer at 0.17 ms, both while VREFI was still near the store.
xmpc_0 tc1 pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_1 tc2 pb tc1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_2 tc3 pb tc2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_3 tc4 pb tc3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_4 tc5 pb tc4 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_5 tc6 pb tc5 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_6 tc7 pb tc6 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_7 tc8 pb tc7 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_8 tc9 pb tc8 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_9 tc10 pb tc9 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_10 tc11 pb tc10 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_11 tc12 pb tc11 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_12 tc13 pb tc12 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_13 tc14 pb tc13 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_14 tc15 pb tc14 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpc_15 td pb tc15 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmntd td td VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmntt pt td VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xmpt  pt pt VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmprg rg pt VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* MNRK holds rg low while the kick runs; MNLK, an off NMOS, leaks rg away only while the
* core is dead. Two inverters square it into REFOK.
xmnrk rg su VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnlk rg VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcrg  rg VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmpi1 rgb rg VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmni1 rgb rg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpi2 REFOK rgb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmni2 REFOK rgb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

.ends aloteg_ref
