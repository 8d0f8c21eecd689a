* benches/start40.spice with an ideal regulator whose EN never rises (its threshold above
* the 9 V that the store approaches): v_en_rise_v and t_rail_ms are failed, the store passes
* 2.0 V at 5.5289 ms as in ideal_regulator.spice, and ireg_rise_ua is taken to the end of
* the 25 ms run: 1 uA.
.param ha=10u hb=-1u
.subckt aloteg_reg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 IB_CLP VSS REFSEL PGOOD VRS
idrain VSTORE VSS dc 1u
ben en VSS v = v(VSTORE) > 12 ? v(VSTORE) : 0
bvo vo VSS v = v(en) > 1 ? 1.2 : 0
rvo vo VOUT 10k
rvrs VRS VSS 1meg
rpg PGOOD VSS 1meg
.ends aloteg_reg
.subckt aloteg_clamp VSTORE VSS IB VR
rleak VSTORE VSS 1e12
.ends aloteg_clamp
