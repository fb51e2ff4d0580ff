* hv gates

* inverter
.subckt hv_inv A Y VDDA VSS
XMn1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMp1 Y A VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1  $ hv pmos about 2.5x weaker
.ends hv_inv

* two-input nand
.subckt hv_nand2 A B Y VDDA VSS
XMn1 Y A mid VSS sg13_hv_nmos w=2u l=0.45u ng=1      $ series pair, twice the inverter
XMn2 mid B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMp1 Y A VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1
XMp2 Y B VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1
.ends hv_nand2

* two-input nor
.subckt hv_nor2 A B Y VDDA VSS
XMn1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMn2 Y B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMp1 mid A VDDA VDDA sg13_hv_pmos w=5u l=0.45u ng=1  $ series pair, twice the inverter
XMp2 Y B mid VDDA sg13_hv_pmos w=5u l=0.45u ng=1
.ends hv_nor2

* master-slave flip-flop, rising edge
.subckt hv_dff D CK Q QB VDDA VSS

* local clocks
XMn1 ckb CK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMp1 ckb CK VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1
XMn2 cki ckb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMp2 cki ckb VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1

* master, open while CK is low
XMn3 D ckb m1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMp3 D cki m1 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMn4 m2 m1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMp4 m2 m1 VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1
XMn5 m3 m2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMp5 m3 m2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMn6 m3 cki m1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMp6 m3 ckb m1 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1

* slave, open while CK is high
XMn7 m2 cki s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMp7 m2 ckb s1 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMn8 Q s1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMp8 Q s1 VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1
XMn9 s3 Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMp9 s3 Q VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMn10 s3 ckb s1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMp10 s3 cki s1 VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1

* complement output
XMn11 QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMp11 QB Q VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1
.ends hv_dff
