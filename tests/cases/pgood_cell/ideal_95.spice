* Known answer for benches/pgood_cell.spice: an ideal power good that follows VOUT while EN
* is high and FB is above 0.95 V (VREF 1.0 V), with no hysteresis, and an ideal bias. With
* FB = VOUT / 1.2 it rises and falls at VOUT = 1.14 V: rise_pct and fall_pct 95, low_max_v
* near 0 (the B source holds PGOOD against the 1 uA), current 0.
.subckt aloteg_pgood VSTORE VOUT FB VREF EN IB VSS PGOOD
bpg PGOOD VSS v = v(VOUT)*(v(FB) > 0.95 ? 1 : 0)*(v(EN) > 1 ? 1 : 0)
rib IB VSS 1meg
.ends aloteg_pgood
.subckt aloteg_bias VSTORE VSS IB_LDO IB_CMP IB_CLP EN
rpb pb VSS 1meg
rnb nb VSS 1meg
rrs rs VSS 1meg
rsu su VSS 1meg
.ends aloteg_bias
