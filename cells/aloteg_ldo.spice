* aloteg_ldo: 1.2 V regulator, single-stage OTA, PMOS pass, 32-tap string and tap tree
.subckt aloteg_ldo VSTORE VOUT VREF IB EN T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VSS FB
* FB, the tap tree's output at the pair's gate, is a port for power good's trip, which
* follows the rail's settled value through it (gates only: 10/10 of load)

* OTA
* MNB takes the bias's 20 nA, weak inversion at W/L 5/4
xmnb IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
* MNT 8x MNB, 160 nA tail (four 10 um fingers beside the pair)
xmnt tail IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=1 ad=20 as=20 pd=81 ps=81
* input pair, weak inversion, gm about 1.5 uS; drawn as A B B A of 10 um fingers between dummies
xmni1 d1 FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=10 as=10 pd=41 ps=41
xmni2 g VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=10 as=10 pd=41 ps=41
* PMOS mirror, A B B A of 32 um fingers; L 0.7 keeps the OTA's gain near 50 so the gate pole
* stays above the 10 uA crossover. W 64: at W 4 its threshold mismatch set the OTA's offset,
* about 10 mV sigma at FB, which power good's trip (taken from FB) carries against the rail
xmpl1 d1 d1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.7 nf=1 ad=32 as=32 pd=69 ps=69
xmpl2 g d1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.7 nf=1 ad=32 as=32 pd=69 ps=69

* pass device and its hold
* MPP W/L 40/0.5 (four 10 um fingers), moderate inversion at 10 uA with about 60 fF on the gate
xmpp VOUT g ps VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=20 as=20 pd=81 ps=81
* MPE holds the pass gate at the store while EN is low; it beats the 160 nA tail by far
xmpe g EN VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* start-up current limit
* Two unit segments in parallel (20 kohm) degenerate the pass device. Without them EN's
* rise dumps the store into VOUT at milliamps, the store falls below 1.6 V before the
* detector reacts, the tap tree then passes no more than about 0.96 V to FB, and the OTA
* holds the pass on while VOUT overshoots. With them a burst draws about 40 uA from a
* 2.26 V store, slow enough for EN to follow; at 10 uA they cost 0.2 V of headroom.
xrdeg1 VSTORE ps VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrdeg2 VSTORE ps VSS sky130_fd_pr__res_high_po w=0.35 l=39.23

* tap string
* One serpentine of equal units (res_high_po 0.35 x 39.23 um, 40.0 kohm with its heads):
* Rtop 18 units, 31 trim units, Rbot 152 units. Tap n = 0 sits nearest VOUT, so VOUT
* rises with n; VOUT = VREF x 201 / (183 - n), so the mid tap (n = 16) gives 1.2036 V,
* the steps are 0.55% to 0.66% and the span is -8.7% to +9.9% of the mid code.
xrt0 VOUT rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt1 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt2 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt3 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt4 rt4 rt5 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt5 rt5 rt6 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt6 rt6 rt7 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt7 rt7 rt8 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt8 rt8 rt9 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt9 rt9 rt10 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt10 rt10 rt11 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt11 rt11 rt12 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt12 rt12 rt13 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt13 rt13 rt14 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt14 rt14 rt15 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt15 rt15 rt16 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt16 rt16 rt17 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrt17 rt17 tap0 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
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
xrb0 tap31 rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb1 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb2 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb3 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb4 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb5 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb6 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb7 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb8 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb9 rb9 rb10 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb10 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb11 rb11 rb12 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb12 rb12 rb13 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb13 rb13 rb14 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb14 rb14 rb15 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb15 rb15 rb16 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb16 rb16 rb17 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb17 rb17 rb18 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb18 rb18 rb19 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb19 rb19 rb20 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb20 rb20 rb21 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb21 rb21 rb22 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb22 rb22 rb23 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb23 rb23 rb24 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb24 rb24 rb25 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb25 rb25 rb26 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb26 rb26 rb27 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb27 rb27 rb28 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb28 rb28 rb29 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb29 rb29 rb30 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb30 rb30 rb31 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb31 rb31 rb32 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb32 rb32 rb33 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb33 rb33 rb34 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb34 rb34 rb35 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb35 rb35 rb36 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb36 rb36 rb37 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb37 rb37 rb38 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb38 rb38 rb39 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb39 rb39 rb40 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb40 rb40 rb41 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb41 rb41 rb42 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb42 rb42 rb43 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb43 rb43 rb44 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb44 rb44 rb45 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb45 rb45 rb46 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb46 rb46 rb47 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb47 rb47 rb48 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb48 rb48 rb49 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb49 rb49 rb50 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb50 rb50 rb51 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb51 rb51 rb52 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb52 rb52 rb53 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb53 rb53 rb54 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb54 rb54 rb55 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb55 rb55 rb56 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb56 rb56 rb57 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb57 rb57 rb58 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb58 rb58 rb59 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb59 rb59 rb60 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb60 rb60 rb61 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb61 rb61 rb62 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb62 rb62 rb63 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb63 rb63 rb64 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb64 rb64 rb65 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb65 rb65 rb66 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb66 rb66 rb67 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb67 rb67 rb68 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb68 rb68 rb69 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb69 rb69 rb70 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb70 rb70 rb71 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb71 rb71 rb72 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb72 rb72 rb73 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb73 rb73 rb74 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb74 rb74 rb75 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb75 rb75 rb76 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb76 rb76 rb77 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb77 rb77 rb78 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb78 rb78 rb79 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb79 rb79 rb80 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb80 rb80 rb81 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb81 rb81 rb82 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb82 rb82 rb83 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb83 rb83 rb84 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb84 rb84 rb85 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb85 rb85 rb86 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb86 rb86 rb87 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb87 rb87 rb88 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb88 rb88 rb89 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb89 rb89 rb90 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb90 rb90 rb91 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb91 rb91 rb92 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb92 rb92 rb93 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb93 rb93 rb94 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb94 rb94 rb95 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb95 rb95 rb96 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb96 rb96 rb97 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb97 rb97 rb98 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb98 rb98 rb99 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb99 rb99 rb100 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb100 rb100 rb101 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb101 rb101 rb102 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb102 rb102 rb103 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb103 rb103 rb104 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb104 rb104 rb105 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb105 rb105 rb106 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb106 rb106 rb107 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb107 rb107 rb108 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb108 rb108 rb109 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb109 rb109 rb110 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb110 rb110 rb111 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb111 rb111 rb112 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb112 rb112 rb113 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb113 rb113 rb114 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb114 rb114 rb115 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb115 rb115 rb116 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb116 rb116 rb117 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb117 rb117 rb118 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb118 rb118 rb119 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb119 rb119 rb120 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb120 rb120 rb121 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb121 rb121 rb122 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb122 rb122 rb123 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb123 rb123 rb124 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb124 rb124 rb125 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb125 rb125 rb126 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb126 rb126 rb127 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb127 rb127 rb128 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb128 rb128 rb129 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb129 rb129 rb130 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb130 rb130 rb131 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb131 rb131 rb132 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb132 rb132 rb133 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb133 rb133 rb134 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb134 rb134 rb135 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb135 rb135 rb136 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb136 rb136 rb137 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb137 rb137 rb138 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb138 rb138 rb139 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb139 rb139 rb140 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb140 rb140 rb141 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb141 rb141 rb142 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb142 rb142 rb143 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb143 rb143 rb144 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb144 rb144 rb145 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb145 rb145 rb146 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb146 rb146 rb147 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb147 rb147 rb148 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb148 rb148 rb149 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb149 rb149 rb150 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb150 rb150 rb151 VSS sky130_fd_pr__res_high_po w=0.35 l=39.23
xrb151 rb151 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=39.23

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
xs4_0 l4_0 TB4 FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xs4_1 l4_1 T4 FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9

.ends aloteg_ldo
