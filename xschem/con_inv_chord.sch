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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.22u w=2.11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.7174p as=0.7174p pd=4.9u ps=4.9u}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDDM}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=Y}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDM}
T {half the ring strength, so the ratio is 2, narrowed with the ring} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.22u w=0.58u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.1972p as=0.1972p pd=1.84u ps=1.84u}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {half the ring strength, so the ratio is 2, narrowed with the ring} 60 80 0 0 0.2 0.2 {}
