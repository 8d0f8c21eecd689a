model regulator: bias start, EN, store drain, clamp, start-up pass current, dropout, the reference's start and power good on a stepped store
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/board.spice
.include $ROOT/cells/aloteg_reg.spice
.param vout_low=0.6


* store: one tester supply behind 10 ohm into the 22 nF store, stepped up through the bias
* start and EN's rise to the clamp, then down through EN's fall and the dropout
Vsup sp 0 dc 0 pwl(0 0 50u 0.8 0.75m 1.5 1.25m 1.5 1.75m 2.0 2.25m 2.0 5.75m 2.7
+ 6.05m 3.0 6.45m 3.0 6.65m 3.2 7.05m 3.2 7.15m 3.3 7.55m 3.3 7.65m 3.4 8.05m 3.4
+ 9.05m 2.4 9.45m 2.4 9.85m 2.2 10.25m 2.2 10.65m 2.0 11.05m 2.0 17.05m 1.4)
Rsup sp vst 10
xstore vst 0 board_store
xvref VREF 0 board_vref

* A: the regulator in use, no load, its clamp on its own ammeter
vama vst sta 0
vamc vst stc 0
xuse VDDT VTEST CMP SAR0 SAR1 SAR2 SAR3 SAR4 FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 0 board_use
xreg sta VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp 0 REFSEL PGOOD vrs aloteg_reg
xclp stc 0 ib_clp vrs aloteg_clamp
xout VOUT 0 board_out
cw_sta sta 0 60f

* power good's load, on A's PGOOD
xpgl PGOOD 0 board_pgood

* S: the same regulator with REFSEL strapped to its store and the VREF pin open, for the
* on-macro reference's start and REFOK
vams vst sts 0
xuses VDDTs VTESTs CMPs SS0 SS1 SS2 SS3 SS4 FS0 FS1 FS2 FS3 FS4 0 board_use
xregs sts VOUTs vpins VTESTs VDDTs CMPs SS0 SS1 SS2 SS3 SS4
+ FS0 FS1 FS2 FS3 FS4 ib_clps 0 sts PGOODs vrss aloteg_reg
xclps sts 0 ib_clps vrss aloteg_clamp
rpins vpins 0 1meg
xouts VOUTs 0 board_out
cw_sts sts 0 60f

* B: the same regulator with VOUT held low, for the pass current while the rail charges
vamb vst stb 0
xuseb VDDTb VTESTb CMPb SB0 SB1 SB2 SB3 SB4 FB0 FB1 FB2 FB3 FB4 0 board_use
xregb stb voutb VREF VTESTb VDDTb CMPb SB0 SB1 SB2 SB3 SB4
+ FB0 FB1 FB2 FB3 FB4 ib_clpb 0 REFSELb PGOODb vrsb aloteg_reg
xclpb stb 0 ib_clpb vrsb aloteg_clamp
Vob vob 0 dc {vout_low} pwl(0 0 50u {vout_low})
Rob vob voutb 1k
xoutb voutb 0 board_out
cw_stb stb 0 60f

* C: bias and LDO core with EN held high from the store and the mid code, 10 uA load,
* for the dropout; the bias's unused outputs feed diodes as the clamp and comparator would
vamd vst std 0
xbiasc std 0 ibldoc ibcmpc ibclpc enc aloteg_bias
xdcc ibcmpc ibcmpc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xdlc ibclpc ibclpc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xldoc std voutc VREF ibldoc enh tc0 tc1 tc2 tc3 tc4 tbc0 tbc1 tbc2 tbc3 tbc4 0 fbc aloteg_ldo
Renh std enh 1k
Rtc4 std tc4 1k
Rbc0 std tbc0 1k
Rbc1 std tbc1 1k
Rbc2 std tbc2 1k
Rbc3 std tbc3 1k
Rtc0 tc0 0 1k
Rtc1 tc1 0 1k
Rtc2 tc2 0 1k
Rtc3 tc3 0 1k
Rbc4 tbc4 0 1k
Cenh enh 0 30f
Cenc enc 0 30f
Ctc0 tc0 0 15f
Ctc1 tc1 0 15f
Ctc2 tc2 0 15f
Ctc3 tc3 0 15f
Ctc4 tc4 0 15f
Cbc0 tbc0 0 15f
Cbc1 tbc1 0 15f
Cbc2 tbc2 0 15f
Cbc3 tbc3 0 15f
Cbc4 tbc4 0 15f
Cibl ibldoc 0 20f
Cibc ibcmpc 0 20f
Cibp ibclpc 0 20f
xoutc voutc 0 board_out
Iloadc voutc 0 dc 10u pwl(0 0 50u 10u)
Cwlc voutc 0 5p

.save v(vst) i(vama) i(vamc) i(vamb) i(vamd) i(Vob) v(VOUT) v(voutc) v(xreg.en) v(xreg.xbias.rs)
.save v(PGOOD) v(xregs.refok) v(xregs.xref.rs)
.tran 2u 17.05m 0 10u uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata regulator.dat v(vst) i(vama) i(vamc) i(vamb) i(vamd) i(Vob) v(VOUT) v(voutc) v(xreg.en) v(xreg.xbias.rs)
+ v(PGOOD) v(xregs.refok) v(xregs.xref.rs)
.endc
.end
