v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {opin.sym} -300 -160 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.4u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.918p as=0.918p pd=6.08u ps=6.08u}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {L 0.4; against the 1.8 um NMOS the taps run at about 55% duty} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.4u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.612p as=0.612p pd=4.28u ps=4.28u}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {L 0.4 and W 1.8, since its threshold spread sets the rising-edge error} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.816p as=0.816p pd=5.48u ps=5.48u}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l10 lab=Y}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
T {1.5x, a faster edge into the DFF and TSPC copy, less delay to mismatch} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 320 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
T {1.5x, a faster edge into the DFF and TSPC copy, less delay to mismatch} 360 80 0 0 0.2 0.2 {}
