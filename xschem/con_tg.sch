v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=EN_B}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDDM}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=B}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=EN_B}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDM}
T {minimum, its junctions load n4} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=B}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {minimum, its junctions load n4} 60 80 0 0 0.2 0.2 {}
