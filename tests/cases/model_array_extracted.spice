* Extracted form: two groups, a vcm dummy, a ring of shorted dummies and
* wiring capacitors, top-plate couplings written in either node order
.subckt sar_cdac top up1 up0 dn1 dn0 vrefp vrefn vcm vdd vss
X0 b1 net_3_1 vrefn vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 top b1 cap_cmim l=2u w=2u
X2 vss vss cap_cmim l=2u w=2u
X3 top b0 cap_cmim l=2u w=2u
X4 top b1 cap_cmim l=2u
+ w=3u
X5 vss vss cap_cmim l=2u w=2u
X6 top vcm cap_cmim l=2u w=2u
X7 net_3_1 up1 vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X8 vdd vdd cap_cmim l=2u w=2u
Cw0 b0 b1 1.05691e-14
Cw1 b1 top 2e-15
Cw2 top b1 0.5f
Cw3 b0 top 1.25e-15
Cw4 top vss 4e-14
Cw5 top vcm 3e-16
Cw6 net_3_1 top 1e-16
Cw7 b0 vss 7e-15
.ends sar_cdac
