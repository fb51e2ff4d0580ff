* tgate
.subckt tgate A B EN ENB VDDA VSS
XMn1 A EN B VSS sg13_hv_nmos w=2.5u l=0.45u ng=1   $ under 3 kOhm at ss_cold and ss_hot, no lower
XMp1 A ENB B VDDA sg13_hv_pmos w=5u l=0.45u ng=1   $ widened for the pmos-only range near 2 V
.ends tgate

* half-width gate for C3D's halves
.subckt tgate_half A B EN ENB VDDA VSS
XMn1 A EN B VSS sg13_hv_nmos w=1.25u l=0.45u ng=1
XMp1 A ENB B VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1
.ends tgate_half

* C3D precharge gate at 0.35 of full width, sized so a no-wrap step lies midway between the wraps
.subckt tgate_precharge A B EN ENB VDDA VSS
XMn1 A EN B VSS sg13_hv_nmos w=0.875u l=0.45u ng=1
XMp1 A ENB B VDDA sg13_hv_pmos w=1.75u l=0.45u ng=1
.ends tgate_precharge
