* Array with a unit on a bottom plate that is no group
.subckt sar_cdac top b0 vcm vss
xc0_0 top b0 cap_cmim w=2.0u l=2.0u
xc0_1 top bx cap_cmim w=2.0u l=2.0u
.ends
