* Extracted form holding only shorted dummies, so no unit to place
.subckt sar_cdac top up0 dn0 vrefp vrefn vcm vdd vss
X0 vss vss cap_cmim l=2u w=2u
X1 vss vss cap_cmim l=2u w=2u
Cw0 top vss 6.8e-14
.ends sar_cdac
