* aloteg_ldo: placeholder until its first cut lands (ports as architecture section 2)
.subckt aloteg_ldo VSTORE VOUT VREF IB EN T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VSS
.ends aloteg_ldo
