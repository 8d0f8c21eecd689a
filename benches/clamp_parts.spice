* The clamp benches' helpers: each clamp's own bias block (its other outputs into the LDO's
* and the comparator's input diodes, as in the macro) and, for the self-referenced decks, the
* on-macro reference with its select, REFSEL strapped to the store. Included by
* benches/clamp.spice, clamp_selfref.spice and clamp_ramp_selfref.spice.
.subckt clamp_bias VSTORE VSS IB_CLP
xbias VSTORE VSS ibl ibc IB_CLP en aloteg_bias
xdl   ibl ibl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
xdc   ibc ibc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=2.5 as=2.5 pd=11 ps=11
cw_ibl ibl VSS 20f
cw_ibc ibc VSS 20f
cw_ib  IB_CLP VSS 20f
cw_en  en VSS 30f
.ends clamp_bias
* the reference and its select on a store ST, REFSEL strapped to ST; VRS into the clamp
.subckt clamp_ref ST VSS VRS T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4
xref  vsr VSS vrefi refok T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 aloteg_ref
xsel  ST ST vpin vrefi refok ST T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4
+ VRS enl vsr l0 l1 l2 l3 l4 lb0 lb1 lb2 lb3 lb4 VSS aloteg_refsel
* the VREF pin open
rpin  vpin VSS 1meg
cpin  vpin VSS 1p
cw_vrs VRS VSS 30f
.ends clamp_ref
