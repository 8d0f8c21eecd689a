* Known answer for benches/pgood_cell.spice: as ideal_95.spice with the trip at FB 0.97 V:
* rise_pct and fall_pct 97.
.subckt aloteg_pgood VSTORE VOUT FB VREF EN IB VSS PGOOD
bpg PGOOD VSS v = v(VOUT)*(v(FB) > 0.97 ? 1 : 0)*(v(EN) > 1 ? 1 : 0)
rib IB VSS 1meg
.ends aloteg_pgood
.subckt aloteg_bias VSTORE VSS IB_LDO IB_CMP IB_CLP EN
rpb pb VSS 1meg
rnb nb VSS 1meg
rrs rs VSS 1meg
rsu su VSS 1meg
.ends aloteg_bias
