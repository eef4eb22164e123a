* Two groups and a dummy, units of unequal size, continuation lines
.subckt sar_cdac top b1 b0
+ vcm vss
xc1_0 top b1 cap_cmim w=2.0u l=2.0u
xc1_1 top b1 cap_cmim
+ w=3u l=2u
xc0_0 top b0 cap_cmim w=2.0u l=2.0u
xwire top vss cparasitic c=40f
xc_dummy top vcm cap_cmim w=2.0u l=2.0u
.ends
.subckt other top b0
xc9 top b0 cap_cmim w=9u l=9u
.ends
