v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {opin.sym} -300 -160 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDDM}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.15u w=1.06u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.3604p as=0.3604p pd=2.8u ps=2.8u}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDDM}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=Y}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDM}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M4 l=0.15u w=1.06u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.3604p as=0.3604p pd=2.8u ps=2.8u}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=VDDM}
C {lab_pin.sym} 220 -70 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 180 -100 0 0 {name=l7 lab=A}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=VDDM}
T {L 0.15 and an NMOS-heavy P/N of 1.6 so the mesh moves with temperature like kit logic} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.15u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2278p as=0.2278p pd=2.02u ps=2.02u}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=A}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M3 l=0.15u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2278p as=0.2278p pd=2.02u ps=2.02u}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 220 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=A}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}
T {two separate halves each, so their own length draws average} 60 160 0 0 0.2 0.2 {}
