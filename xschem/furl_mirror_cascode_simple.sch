v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furl_mirror_cascode_simple    NMOS simple mirror, 1:2} -340 -200 0 0 0.4 0.4 {}
T {no cascode row, diode-connected input} -340 -160 0 0 0.3 0.3 {}
N 20 -30 20 -60 {lab=iin}
N 20 30 20 60 {lab=vss}
N -20 0 -60 0 {lab=iin}
N 20 0 60 0 {lab=vss}
N 320 -30 320 -60 {lab=iout}
N 320 30 320 60 {lab=vss}
N 280 0 240 0 {lab=iin}
N 320 0 360 0 {lab=vss}
N 620 -30 620 -60 {lab=vss}
N 620 30 620 60 {lab=vss}
N 580 0 540 0 {lab=vss}
N 620 0 660 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MO
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MDS
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=iin}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=iin}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -60 0 1 {name=l5 sig_type=std_logic lab=iout}
C {lab_pin.sym} 320 60 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=iin}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=iin}
C {iopin.sym} -300 -90 0 1 {name=p2 lab=iout}
C {iopin.sym} -300 -60 0 1 {name=p3 lab=vss}
