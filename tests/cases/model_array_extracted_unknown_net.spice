* Extracted form with a unit on a net that is no bottom plate
.subckt sar_cdac top up0 dn0 vrefp vrefn vcm vdd vss
X0 top b0 cap_cmim l=2u w=2u
X1 top net_12_4 cap_cmim l=2u w=2u
X2 vss vss cap_cmim l=2u w=2u
Cw0 b0 top 4.4651e-16
.ends sar_cdac
