* benches/start40.spice with an ideal regulator whose drain is 1 uA and 5 uA once the
* store is above 2.19 V, within 20 mV of EN's rise at 2.2 V: the window ends at 2.18 V, so
* ireg_rise_ua is 1 uA (a window to EN's rise would read 5 uA).
.param ha=10u hb=-1u
.subckt aloteg_reg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 IB_CLP VSS REFSEL PGOOD VRS
bdrain VSTORE VSS i = v(VSTORE) > 2.19 ? 5u : 1u
ben en VSS v = v(VSTORE) > 2.2 ? v(VSTORE) : 0
bvo vo VSS v = v(en) > 1 ? 1.2 : 0
rvo vo VOUT 10k
rvrs VRS VSS 1meg
rpg PGOOD VSS 1meg
.ends aloteg_reg
.subckt aloteg_clamp VSTORE VSS IB VR
rleak VSTORE VSS 1e12
.ends aloteg_clamp
