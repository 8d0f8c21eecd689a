* Garbled case for benches/pgood_cell.spice: PGOOD never rises, so the bench must print no
* trip.
.subckt aloteg_pgood VSTORE VOUT FB VREF EN IB VSS PGOOD
rpg PGOOD VSS 1k
rib IB VSS 1meg
.ends aloteg_pgood
.subckt aloteg_bias VSTORE VSS IB_LDO IB_CMP IB_CLP EN
rpb pb VSS 1meg
rnb nb VSS 1meg
rrs rs VSS 1meg
rsu su VSS 1meg
.ends aloteg_bias
