v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Prescaler clock input copy} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSS}
T {Static ties alone left t6 1.7 deg late in its fundamental, because the real stages switch after the clock crosses. One precharge stage and the clock inverter therefore toggle here as in the prescaler.} -400 -460 0 0 0.2 0.2 {}
T {copy ring0, evaluating} -100 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP2_0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.476p as=0.476p pd=3.48u ps=3.48u}
C {lab_pin.sym} 20 -120 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 -150 0 1 {name=l3 lab=clk}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
T {same as MP2, channel held off, best match of t6} 50 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN4_0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.544p as=0.544p pd=3.88u ps=3.88u}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -20 300 0 1 {name=l7 lab=clk}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=VSS}
T {same as MN4, channel held off, best match of t6} 50 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MP3_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {lab_pin.sym} 320 -120 0 0 {name=l9 lab=b}
C {lab_pin.sym} 320 -180 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 280 -150 0 1 {name=l11 lab=clk}
C {lab_pin.sym} 320 -150 0 0 {name=l12 lab=VDD}
T {same as MP3 of tspc_ff} 350 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2_0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.544p as=0.304p pd=3.88u ps=3.58u}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=y}
C {lab_pin.sym} 280 0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VSS}
T {same as MN2, held on} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN3_0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.304p as=0.544p pd=3.58u ps=3.88u}
C {lab_pin.sym} 320 120 0 0 {name=l17 lab=y}
C {lab_pin.sym} 320 180 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 280 150 0 1 {name=l19 lab=clk}
C {lab_pin.sym} 320 150 0 0 {name=l20 lab=VSS}
T {same as MN3 of tspc_ff} 350 130 0 0 0.2 0.2 {}
T {copy ring1} 600 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MP2_1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.476p as=0.476p pd=3.48u ps=3.48u}
C {lab_pin.sym} 720 -120 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 720 -180 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 680 -150 0 1 {name=l23 lab=clk}
C {lab_pin.sym} 720 -150 0 0 {name=l24 lab=VDD}
T {same as MP2, channel held off, best match of t6} 750 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP3_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {lab_pin.sym} 720 30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 720 -30 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 680 0 0 1 {name=l27 lab=clk}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=VDD}
T {same as MP3 of tspc_ff} 750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MN3_1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.544p as=0.544p pd=3.88u ps=3.88u}
C {lab_pin.sym} 720 120 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 720 180 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 680 150 0 1 {name=l31 lab=clk}
C {lab_pin.sym} 720 150 0 0 {name=l32 lab=VSS}
T {same as MN3 of tspc_ff} 750 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MN4_1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.544p as=0.544p pd=3.88u ps=3.88u}
C {lab_pin.sym} 720 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 720 330 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 680 300 0 1 {name=l35 lab=clk}
C {lab_pin.sym} 720 300 0 0 {name=l36 lab=VSS}
T {same as MN4, channel held off, best match of t6} 750 280 0 0 0.2 0.2 {}
T {copy the clock inverter} 1000 -250 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1060 0 0 1 {name=l37 lab=clk}
C {lab_pin.sym} 1140 0 0 0 {name=l38 lab=clk_n}
T {output left open, its Miller charge is what matters} 1060 40 0 0 0.2 0.2 {}
