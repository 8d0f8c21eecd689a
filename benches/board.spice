* aloteg board: everything outside the macro, written once for every bench.
* Global parameters that a bench (or signoff's `at`) sets: emf, vdd, vtest, iload, vref.
* Defaults here let a deck run by hand; a later .param wins.
.param emf=0.05 iload=0 vtest=1.8 vref=1.0

* ---------------------------------------------------------------- TEG, Cin, transformer
* TEG: EMF behind 8 ohm (13.7 mV/C skin-to-air element). "From rest": the EMF steps
* from 0 to {emf} with a 1 us edge at t = 0 into a discharged Cin; this edge is the
* oscillator's only kick (ngspice devices are silent in transient).
* Cin: 10 uF ceramic with 5 mOhm ESR and 0.5 nH ESL.
* Transformer 1:100: Lp 7.5 uH / 85 mOhm, Ls 75 mH / 300 Ohm, k 0.95.
* Phasing (Meissner loop): the primary runs VIN -> DRN with its dot at VIN, the
* secondary GATE -> VSS with its dot at GATE. A rising drain current pulls DRN
* down and, through M, pushes GATE up: positive feedback around the native NMOS.
* The secondary's cold end returns to VSS through its 300 Ohm, so GATE sits at
* 0 V in DC and the native device (vth about 0.05 V) conducts from rest.
.subckt board_teg GATE DRN VSS
Vemf   emfp VSS dc 0 pwl(0 0 1u {emf})
Rteg   emfp VIN 8
Ccin   VIN cin1 10u
Rcin   cin1 cin2 5m
Lcin   cin2 VSS 0.5n
Lp     VIN lp1 7.5u
Rp     lp1 DRN 85m
Ls     GATE ls1 75m
Rs     ls1 VSS 300
Kpls   Lp Ls 0.95
* board trace and pad capacitance on GATE (secondary lead) and DRN
Cgpad  GATE VSS 1p
Cdpad  DRN VSS 2p
.ends board_teg

* ---------------------------------------------------------------- store
* 22 nF X7R store with 20 mOhm ESR and 1 nH ESL.
.subckt board_store VSTORE VSS
Cst   VSTORE st1 22n
Rst   st1 st2 20m
Lst   st2 VSS 1n
.ends board_store

* The tester holding the store at a voltage: a supply behind 10 Ohm of lead and
* contact resistance, with its own 1 us edge, in parallel with the 22 nF store.
.subckt board_hold VSTORE VSS vset=2.0
Vhold hp VSS dc {vset} pwl(0 0 1u {vset})
Rhold hp VSTORE 10
Cst   VSTORE st1 22n
Rst   st1 VSS 20m
.ends board_hold

* ---------------------------------------------------------------- output
* 47 nF output capacitor, 30 mOhm ESR, 1 nH ESL: the LDO's dominant pole.
.subckt board_out VOUT VSS
Cout  VOUT o1 47n
Rout  o1 o2 30m
Lout  o2 VSS 1n
.ends board_out

* ---------------------------------------------------------------- reference
* VREF {vref} (1.0 V) from the host behind 10 kohm, with a 1 us rise from t = 0. At
* vref = 0 it stands for a host reference that runs from the rail and so is not up yet.
.subckt board_vref VREF VSS
Vref  vr VSS dc {vref} pwl(0 0 1u {vref})
Rref  vr VREF 10k
Cpad  VREF VSS 1p
.ends board_vref

* ---------------------------------------------------------------- tester
* VDDT {vtest} (1.8 V typical) behind 10 Ohm with 100 nF decoupling on the probe card;
* VTEST 1.2 V through 1 kohm; both rise in 10 us from t = 0.
.subckt board_tester VDDT VTEST VSS
Vddt  dt VSS dc {vtest} pwl(0 0 10u {vtest})
Rddt  dt VDDT 10
Cddt  VDDT VSS 100n
Vtst  tt VSS dc 1.2 pwl(0 0 10u 1.2)
Rtst  tt VTEST 1k
Ctst  VTEST VSS 10p
.ends board_tester

* Tester clock: 32.768 kHz square at {vtest}, 20 ns edges, behind 50 Ohm, into
* 2 pF of probe and pad.
.subckt board_clock CLK VSS
Vclk  ck VSS dc 0 pulse(0 {vtest} 15.26u 20n 20n 15.239u 30.518u)
Rclk  ck CLK 50
Cclk  CLK VSS 2p
.ends board_clock

* ---------------------------------------------------------------- load
* The rail's steady load: a sink of {iload}, in parallel with 5 pF of wiring. It acts like
* a MOS current sink, which draws its full current only above about 0.1 V and none at 0 V,
* so it never pulls VOUT below ground while the LDO is off. Iload only sets the level
* (1 V per A across Rlevel), so a bench can still alter @i.xload.iload[dc]; at 1.1 V and
* above the tanh is 1 to the last digit. (The load-step bench drives its own step with
* 1 us edges.)
.subckt board_load VOUT VSS
Iload VSS lev dc {iload}
Rlevel lev VSS 1
Bsink VOUT VSS I = v(lev)*tanh(v(VOUT)/50m)
Cwl   VOUT VSS 5p
.ends board_load

* ---------------------------------------------------------------- power good's load
* The host's input on PGOOD: 1 pF and 10 Mohm.
.subckt board_pgood PGOOD VSS
Rpg  PGOOD VSS 10meg
Cpg  PGOOD VSS 1p
.ends board_pgood

* ---------------------------------------------------------------- in use: tester absent, fuses unprogrammed
* The condition every bench uses when the part is in the patch. The tester's pins sit on
* their pads: VDDT and VTEST float (1 Mohm stands for the pad's leakage, VDDT is held low
* inside), the unpowered SAR's outputs float likewise and CMP drives only its pad. The
* host's fuse drivers hold FUSE0..4 low (unprogrammed, the mid code) through their 1 kohm
* output resistance.
.subckt board_use VDDT VTEST CMP SAR0 SAR1 SAR2 SAR3 SAR4 FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 VSS
Rvddt VDDT VSS 1meg
Cvddt VDDT VSS 2p
Rvtst VTEST VSS 1meg
Cvtst VTEST VSS 2p
Ccmp  CMP VSS 2p
Rs0 SAR0 VSS 1meg
Rs1 SAR1 VSS 1meg
Rs2 SAR2 VSS 1meg
Rs3 SAR3 VSS 1meg
Rs4 SAR4 VSS 1meg
Cs0 SAR0 VSS 1p
Cs1 SAR1 VSS 1p
Cs2 SAR2 VSS 1p
Cs3 SAR3 VSS 1p
Cs4 SAR4 VSS 1p
Rf0 FUSE0 VSS 1k
Rf1 FUSE1 VSS 1k
Rf2 FUSE2 VSS 1k
Rf3 FUSE3 VSS 1k
Rf4 FUSE4 VSS 1k
Cf0 FUSE0 VSS 1p
Cf1 FUSE1 VSS 1p
Cf2 FUSE2 VSS 1p
Cf3 FUSE3 VSS 1p
Cf4 FUSE4 VSS 1p
.ends board_use
