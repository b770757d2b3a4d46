v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furl_switch    CMOS switch with local inverter} -340 -200 0 0 0.4 0.4 {}
N 20 -30 20 -60 {lab=a}
N 20 30 20 60 {lab=b}
N -60 0 -20 0 {lab=en}
N 20 0 60 0 {lab=vss}
N 20 170 20 140 {lab=b}
N 20 230 20 260 {lab=a}
N -60 200 -20 200 {lab=enb}
N 20 200 60 200 {lab=vdd}
N 320 -30 320 -60 {lab=vdd}
N 320 0 360 0 {lab=vdd}
N 320 30 320 170 {lab=enb}
N 320 100 380 100 {lab=enb}
N 320 230 320 260 {lab=vss}
N 320 200 360 200 {lab=vss}
N 280 0 240 0 {lab=en}
N 240 0 240 200 {lab=en}
N 240 200 280 200 {lab=en}
N 200 100 240 100 {lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 260 0 1 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} -60 200 0 0 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} 60 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 100 0 1 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 260 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 100 0 0 {name=l14 sig_type=std_logic lab=en}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=a}
C {iopin.sym} -300 -90 0 1 {name=p2 lab=b}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -30 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 0 0 1 {name=p5 lab=vss}
