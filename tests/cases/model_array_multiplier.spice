* Array with a multiplier on a unit, which the model must refuse
.subckt sar_cdac top b0 vcm vss
xc0_0 top b0 cap_cmim w=2.0u l=2.0u m=2
xc_dummy top vcm cap_cmim w=2.0u l=2.0u
.ends
