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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M4 l=1u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.171p as=0.306p pd=2.18u ps=2.48u}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDM}
C {lab_pin.sym} 20 -170 0 1 {name=l2 lab=sp}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDM}
T {twice the tail of con_inv_loop, for the long net p1} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.057p pd=1.28u ps=0.98u}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=sp}
C {lab_pin.sym} 20 -50 0 1 {name=l6 lab=Y}
C {lab_pin.sym} -20 -80 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VDDM}
T {small gate, light load on the mesh node} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.0285p pd=0.98u ps=0.68u}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 20 110 0 1 {name=l10 lab=sn}
C {lab_pin.sym} -20 80 0 0 {name=l11 lab=A}
C {lab_pin.sym} 20 80 0 1 {name=l12 lab=VSS}
T {small gate, light load on the mesh node} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.057p as=0.102p pd=0.98u ps=1.28u}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=VDDM}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {twice the tail of con_inv_loop, for the long net p1} 60 180 0 0 0.2 0.2 {}
