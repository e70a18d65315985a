v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Mesh supply header} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDDM}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
T {drive the gate} -100 -250 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 1 {name=l1 lab=en}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=gate}
T {en high turns the header on, inv_4 in 0.5 ns at ss_cold where inv_1 took 1.4 ns} -40 40 0 0 0.2 0.2 {}
T {switch and discharge VDDM} 300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP1 l=0.13u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=76p as=79p pd=415.2u ps=435.8u}
C {lab_pin.sym} 420 -70 0 0 {name=l3 lab=VDDM}
C {lab_pin.sym} 420 -130 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 380 -100 0 1 {name=l5 lab=gate}
C {lab_pin.sym} 420 -100 0 0 {name=l6 lab=VDD}
T {40 fingers, under 10 mV drop at 2 mA at ff_cold and 1.2 mA at tt} 450 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 420 120 0 0 {name=l7 lab=VDDM}
C {lab_pin.sym} 420 180 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 380 150 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 420 150 0 0 {name=l10 lab=VSS}
T {discharges VDDM and the mesh while en is low} 450 130 0 0 0.2 0.2 {}
T {decouple VDDM} 700 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=VDDM}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=VSS}
T {0.94 pF, holds VDDM over one mesh period} 830 -20 0 0 0.2 0.2 {}
