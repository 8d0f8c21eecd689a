* Known answer for benches/start40.spice: an ideal regulator that draws 1 uA from its store,
* raises EN (at the store's level) once the store passes 2.2 V, and then charges VOUT from
* an ideal 1.2 V through 10 kohm into the board's 47 nF and 5 pF; a clamp that draws
* nothing. With the harvest at 10 uA - 1 uA/V x VSTORE into the 22 nF store (and 60 fF
* of wire) the store follows 9 V (1 - exp(-t / 22.0 ms)): it passes 2.0 V at 5.5289 ms and
* 2.2 V at 6.1667 ms, and VOUT passes 1.14 V RC ln 20 = 1.4082 ms later, at 7.5748 ms.
* The regulator's current while the store rises is its 1 uA.
.param ha=10u hb=-1u
.subckt aloteg_reg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 IB_CLP VSS REFSEL PGOOD VRS
idrain VSTORE VSS dc 1u
ben en VSS v = v(VSTORE) > 2.2 ? v(VSTORE) : 0
bvo vo VSS v = v(en) > 1 ? 1.2 : 0
rvo vo VOUT 10k
rvrs VRS VSS 1meg
rpg PGOOD VSS 1meg
.ends aloteg_reg
.subckt aloteg_clamp VSTORE VSS IB VR
rleak VSTORE VSS 1e12
.ends aloteg_clamp
