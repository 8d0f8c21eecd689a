* aloteg_ldo: 1.2 V regulator, single-stage OTA, PMOS pass, 32-tap string and tap tree
.subckt aloteg_ldo VSTORE VOUT VREF IB EN T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VSS

* OTA
* MNB takes the bias's 20 nA, weak inversion at W/L 5/4
xmnb IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
* MNT 8x MNB, 160 nA tail
xmnt tail IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=1 ad=20 as=20 pd=81 ps=81
* input pair, separate instances for the common-centroid layout; weak inversion, gm about 1.5 uS
xmni1 d1 fb tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=10 as=10 pd=41 ps=41
xmni2 g VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=10 as=10 pd=41 ps=41
* PMOS mirror; L 0.7 keeps the OTA's gain near 50 so the gate pole stays above the 10 uA crossover
xmpl1 d1 d1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.7 nf=1 ad=2 as=2 pd=9 ps=9
xmpl2 g d1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.7 nf=1 ad=2 as=2 pd=9 ps=9

* pass device and its hold
* MPP W/L 40/0.5, moderate inversion at 10 uA with about 60 fF on the gate
xmpp VOUT g VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=20 as=20 pd=81 ps=81
* MPE holds the pass gate at the store while EN is low; it beats the 160 nA tail by far
xmpe g EN VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* tap string
* Tap n = 0 sits nearest VOUT, so VOUT rises with n. Units of 40.0 kohm give
* steps of 0.5% to 0.71% and a span of -8.8% to +9.9% around the mid tap (n = 16).
* res_high_po 0.35 um wide: 995 ohm/um plus 964 ohm for the two heads of each piece.
xrtop VOUT tap0 VSS sky130_fd_pr__res_high_po w=0.35 l=695.85
xru0 tap0 tap1 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru1 tap1 tap2 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru2 tap2 tap3 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru3 tap3 tap4 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru4 tap4 tap5 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru5 tap5 tap6 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru6 tap6 tap7 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru7 tap7 tap8 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru8 tap8 tap9 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru9 tap9 tap10 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru10 tap10 tap11 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru11 tap11 tap12 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru12 tap12 tap13 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru13 tap13 tap14 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru14 tap14 tap15 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru15 tap15 tap16 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru16 tap16 tap17 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru17 tap17 tap18 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru18 tap18 tap19 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru19 tap19 tap20 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru20 tap20 tap21 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru21 tap21 tap22 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru22 tap22 tap23 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru23 tap23 tap24 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru24 tap24 tap25 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru25 tap25 tap26 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru26 tap26 tap27 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru27 tap27 tap28 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru28 tap28 tap29 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru29 tap29 tap30 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xru30 tap30 tap31 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrbot tap31 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6096.18

* tap tree
* Level i passes node 2k when n[i] = 0 and 2k+1 when n[i] = 1; the LSB level sits at the taps.
* W/L 4/0.5: a few hundred kohm each at ss_cold near the store's lowest EN-high value,
* which keeps the tree and string pole well above the crossover; they carry no DC current.
xs0_0 tap0 TB0 l1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_1 tap1 T0 l1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_2 tap2 TB0 l1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_3 tap3 T0 l1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_4 tap4 TB0 l1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_5 tap5 T0 l1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_6 tap6 TB0 l1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_7 tap7 T0 l1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_8 tap8 TB0 l1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_9 tap9 T0 l1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_10 tap10 TB0 l1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_11 tap11 T0 l1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_12 tap12 TB0 l1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_13 tap13 T0 l1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_14 tap14 TB0 l1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_15 tap15 T0 l1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_16 tap16 TB0 l1_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_17 tap17 T0 l1_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_18 tap18 TB0 l1_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_19 tap19 T0 l1_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_20 tap20 TB0 l1_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_21 tap21 T0 l1_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_22 tap22 TB0 l1_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_23 tap23 T0 l1_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_24 tap24 TB0 l1_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_25 tap25 T0 l1_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_26 tap26 TB0 l1_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_27 tap27 T0 l1_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_28 tap28 TB0 l1_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_29 tap29 T0 l1_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_30 tap30 TB0 l1_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs0_31 tap31 T0 l1_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_0 l1_0 TB1 l2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_1 l1_1 T1 l2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_2 l1_2 TB1 l2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_3 l1_3 T1 l2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_4 l1_4 TB1 l2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_5 l1_5 T1 l2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_6 l1_6 TB1 l2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_7 l1_7 T1 l2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_8 l1_8 TB1 l2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_9 l1_9 T1 l2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_10 l1_10 TB1 l2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_11 l1_11 T1 l2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_12 l1_12 TB1 l2_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_13 l1_13 T1 l2_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_14 l1_14 TB1 l2_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs1_15 l1_15 T1 l2_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs2_0 l2_0 TB2 l3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs2_1 l2_1 T2 l3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs2_2 l2_2 TB2 l3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs2_3 l2_3 T2 l3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs2_4 l2_4 TB2 l3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs2_5 l2_5 T2 l3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs2_6 l2_6 TB2 l3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs2_7 l2_7 T2 l3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs3_0 l3_0 TB3 l4_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs3_1 l3_1 T3 l4_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs3_2 l3_2 TB3 l4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs3_3 l3_3 T3 l4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs4_0 l4_0 TB4 fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs4_1 l4_1 T4 fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9

* wire loads, about 0.1 fF/um
cwg    g    VSS 30f
cwfb   fb   VSS 20f
cwd1   d1   VSS 5f
cwtail tail VSS 5f
cwtap0 tap0 VSS 3f
cwtap1 tap1 VSS 3f
cwtap2 tap2 VSS 3f
cwtap3 tap3 VSS 3f
cwtap4 tap4 VSS 3f
cwtap5 tap5 VSS 3f
cwtap6 tap6 VSS 3f
cwtap7 tap7 VSS 3f
cwtap8 tap8 VSS 3f
cwtap9 tap9 VSS 3f
cwtap10 tap10 VSS 3f
cwtap11 tap11 VSS 3f
cwtap12 tap12 VSS 3f
cwtap13 tap13 VSS 3f
cwtap14 tap14 VSS 3f
cwtap15 tap15 VSS 3f
cwtap16 tap16 VSS 3f
cwtap17 tap17 VSS 3f
cwtap18 tap18 VSS 3f
cwtap19 tap19 VSS 3f
cwtap20 tap20 VSS 3f
cwtap21 tap21 VSS 3f
cwtap22 tap22 VSS 3f
cwtap23 tap23 VSS 3f
cwtap24 tap24 VSS 3f
cwtap25 tap25 VSS 3f
cwtap26 tap26 VSS 3f
cwtap27 tap27 VSS 3f
cwtap28 tap28 VSS 3f
cwtap29 tap29 VSS 3f
cwtap30 tap30 VSS 3f
cwtap31 tap31 VSS 3f
cwl1_0 l1_0 VSS 2f
cwl1_1 l1_1 VSS 2f
cwl1_2 l1_2 VSS 2f
cwl1_3 l1_3 VSS 2f
cwl1_4 l1_4 VSS 2f
cwl1_5 l1_5 VSS 2f
cwl1_6 l1_6 VSS 2f
cwl1_7 l1_7 VSS 2f
cwl1_8 l1_8 VSS 2f
cwl1_9 l1_9 VSS 2f
cwl1_10 l1_10 VSS 2f
cwl1_11 l1_11 VSS 2f
cwl1_12 l1_12 VSS 2f
cwl1_13 l1_13 VSS 2f
cwl1_14 l1_14 VSS 2f
cwl1_15 l1_15 VSS 2f
cwl2_0 l2_0 VSS 4f
cwl2_1 l2_1 VSS 4f
cwl2_2 l2_2 VSS 4f
cwl2_3 l2_3 VSS 4f
cwl2_4 l2_4 VSS 4f
cwl2_5 l2_5 VSS 4f
cwl2_6 l2_6 VSS 4f
cwl2_7 l2_7 VSS 4f
cwl3_0 l3_0 VSS 6f
cwl3_1 l3_1 VSS 6f
cwl3_2 l3_2 VSS 6f
cwl3_3 l3_3 VSS 6f
cwl4_0 l4_0 VSS 8f
cwl4_1 l4_1 VSS 8f
.ends aloteg_ldo
