* aloteg_clamp: placeholder until its first cut lands (ports as architecture section 2)
.subckt aloteg_clamp VSTORE VSS IB
.ends aloteg_clamp
