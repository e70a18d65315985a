v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TSPC flip-flop, rising edge} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=d}
C {opin.sym} -400 -220 0 0 {name=p3 lab=q}
C {opin.sym} -400 -180 0 0 {name=p4 lab=qn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
T {latch the input} -100 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.266p as=0.476p pd=3.18u ps=3.48u}
C {lab_pin.sym} 20 -120 0 0 {name=l1 lab=x}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -150 0 1 {name=l3 lab=d}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
T {series pair, recharges a within the low phase at 3 GHz and ss} 50 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.476p as=0.266p pd=3.48u ps=3.18u}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=x}
C {lab_pin.sym} -20 0 0 1 {name=l7 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
T {clocked, same as MP1} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.238p as=0.238p pd=2.08u ps=2.08u}
C {lab_pin.sym} 20 120 0 0 {name=l9 lab=a}
C {lab_pin.sym} 20 180 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 150 0 1 {name=l11 lab=d}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=VSS}
T {single device, half the series pair} 50 130 0 0 0.2 0.2 {}
T {precharge and evaluate} 300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {lab_pin.sym} 420 -120 0 0 {name=l13 lab=b}
C {lab_pin.sym} 420 -180 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 380 -150 0 1 {name=l15 lab=clk}
C {lab_pin.sym} 420 -150 0 0 {name=l16 lab=VDD}
T {precharge only, keeps the clock load low} 450 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.544p as=0.304p pd=3.88u ps=3.58u}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=y}
C {lab_pin.sym} 380 0 0 1 {name=l19 lab=a}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VSS}
T {series pair, evaluation sets clock to output} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.304p as=0.544p pd=3.58u ps=3.88u}
C {lab_pin.sym} 420 120 0 0 {name=l21 lab=y}
C {lab_pin.sym} 420 180 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 380 150 0 1 {name=l23 lab=clk}
C {lab_pin.sym} 420 150 0 0 {name=l24 lab=VSS}
T {clocked foot, same as MN2} 450 130 0 0 0.2 0.2 {}
T {latch the output} 700 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MP4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.544p as=0.544p pd=3.88u ps=3.88u}
C {lab_pin.sym} 820 -120 0 0 {name=l25 lab=qn}
C {lab_pin.sym} 820 -180 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 780 -150 0 1 {name=l27 lab=b}
C {lab_pin.sym} 820 -150 0 0 {name=l28 lab=VDD}
T {drives qn and up to three gates high after b falls} 850 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.544p as=0.304p pd=3.88u ps=3.58u}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=qn}
C {lab_pin.sym} 820 30 0 0 {name=l30 lab=z}
C {lab_pin.sym} 780 0 0 1 {name=l31 lab=clk}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=VSS}
T {series pair, discharges qn within the high phase at ss} 850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MN5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.304p as=0.544p pd=3.58u ps=3.88u}
C {lab_pin.sym} 820 120 0 0 {name=l33 lab=z}
C {lab_pin.sym} 820 180 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 780 150 0 1 {name=l35 lab=b}
C {lab_pin.sym} 820 150 0 0 {name=l36 lab=VSS}
T {same as MN4} 850 130 0 0 0.2 0.2 {}
T {buffer the output} 1100 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPQ l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {lab_pin.sym} 1220 -70 0 0 {name=l37 lab=q}
C {lab_pin.sym} 1220 -130 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1180 -100 0 1 {name=l39 lab=qn}
C {lab_pin.sym} 1220 -100 0 0 {name=l40 lab=VDD}
T {drives two TSPC inputs, or a kit DFF D and wire} 1250 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNQ l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.272p as=0.272p pd=2.28u ps=2.28u}
C {lab_pin.sym} 1220 70 0 0 {name=l41 lab=q}
C {lab_pin.sym} 1220 130 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1180 100 0 1 {name=l43 lab=qn}
C {lab_pin.sym} 1220 100 0 0 {name=l44 lab=VSS}
T {drives two TSPC inputs, or a kit DFF D and wire} 1250 80 0 0 0.2 0.2 {}
