* aloteg_bias: placeholder until its first cut lands (ports as architecture section 2)
.subckt aloteg_bias VSTORE VSS IB_LDO IB_CMP IB_CLP EN
.ends aloteg_bias
