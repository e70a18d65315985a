v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Prescaler supply switch} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
T {invert en} -100 -250 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 1 {name=l1 lab=en}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=en_b}
T {switch and discharge VDDP} 300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP1 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=10.88p as=13.6p pd=66.72u ps=83.4u}
C {lab_pin.sym} 420 -70 0 0 {name=l3 lab=VDDP}
C {lab_pin.sym} 420 -130 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 380 -100 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 420 -100 0 0 {name=l6 lab=VDD}
T {0.44 mA mean at 1.34 GHz, prescaler and 11 copies, within 9 mV; 20 um dropped 28 to 50 mV at 1.3 GHz} 450 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 420 120 0 0 {name=l7 lab=VDDP}
C {lab_pin.sym} 420 180 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 380 150 0 1 {name=l9 lab=en_b}
C {lab_pin.sym} 420 150 0 0 {name=l10 lab=VSS}
T {pulls every TSPC node to VSS while en is low} 450 130 0 0 0.2 0.2 {}
T {decouple VDDP} 700 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=VDDP}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=VSS}
T {0.15 pF against the prescaler's clock-edge charge} 830 -20 0 0 0.2 0.2 {}
