* tgate
.subckt tgate A B EN ENB VDDA VSS
XMn1 A EN B VSS sg13_hv_nmos w=2.5u l=0.45u ng=1   $ under 3 kOhm at ss_cold and ss_hot, no lower
XMp1 A ENB B VDDA sg13_hv_pmos w=5u l=0.45u ng=1   $ widened for the pmos-only range near 2 V
.ends tgate
