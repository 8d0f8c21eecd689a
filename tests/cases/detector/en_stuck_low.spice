* Garbled input for benches/detector.spice: EN never rises, so the bench must print
* neither en_rise_v nor en_fall_v (the sign-off then fails the row for want of a value).
Ren EN VSS 1k
