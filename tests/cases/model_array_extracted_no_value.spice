* Extracted form with a wiring capacitor that has no value
.subckt sar_cdac top up0 dn0 vrefp vrefn vcm vdd vss
X0 top b0 cap_cmim l=2u w=2u
X1 top vcm cap_cmim l=2u w=2u
Cw0 b0 top
.ends sar_cdac
