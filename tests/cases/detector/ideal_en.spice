* Known answer for benches/detector.spice: an ideal detector in place of the bias. EN
* follows the store while the store is above 2.25 V on the first rise and until it falls
* through 1.85 V on the fall (the store falls 0.28 V/ms from 3.3 V at t2 = 12 ms), so the
* bench must print en_rise_v 2.25 V and en_fall_v 1.85 V.
Ben EN VSS V = v(VSTORE) * (time > 6.8182m) * (time < 17.1786m)
cen EN VSS 30f
