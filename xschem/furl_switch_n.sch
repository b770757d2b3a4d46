v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furl_switch_n    single NMOS pass device} -340 -200 0 0 0.4 0.4 {}
N 20 -30 20 -60 {lab=a}
N 20 30 20 60 {lab=b}
N -60 0 -20 0 {lab=en}
N 20 0 60 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=a}
C {iopin.sym} -300 -90 0 1 {name=p2 lab=b}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -30 0 1 {name=p4 lab=vss}
