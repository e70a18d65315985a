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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.22u w=4.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.435p as=1.435p pd=9.12u ps=9.12u}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDDM}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=Y}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDM}
T {P/N 3.7 for equal edges at L 0.22, 4% narrower for 0.98 GHz at tt} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.22u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.391p as=0.391p pd=2.98u ps=2.98u}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {L 0.22 for matching, 4% narrower for 0.98 GHz at tt} 60 80 0 0 0.2 0.2 {}
