* aloteg_osc: placeholder until its first cut lands (ports as architecture section 2)
.subckt aloteg_osc GATE DRN VSS
.ends aloteg_osc
