* benches/start40.spice with an ideal regulator whose drain is 1 uA and steps to 3 uA
* while the store is between 2.05 and 2.1 V, before EN's rise at 2.2 V: ireg_rise_ua is
* the largest, 3 uA (a mean over the window would read less).
.param ha=10u hb=-1u
.subckt aloteg_reg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 IB_CLP VSS REFSEL PGOOD VRS
bdrain VSTORE VSS i = (v(VSTORE) > 2.05 && v(VSTORE) < 2.1) ? 3u : 1u
ben en VSS v = v(VSTORE) > 2.2 ? v(VSTORE) : 0
bvo vo VSS v = v(en) > 1 ? 1.2 : 0
rvo vo VOUT 10k
rvrs VRS VSS 1meg
rpg PGOOD VSS 1meg
.ends aloteg_reg
.subckt aloteg_clamp VSTORE VSS IB VR
rleak VSTORE VSS 1e12
.ends aloteg_clamp
