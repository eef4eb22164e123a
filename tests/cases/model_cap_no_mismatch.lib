* Capacitor library whose cap_cmim has no area mismatch term
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
C1 PLUS MINUS cmim_core l=l w=w
.ends cap_cmim
