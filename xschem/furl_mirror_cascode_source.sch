v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furl_mirror_cascode_source    PMOS current source, one branch} -340 -200 0 0 0.4 0.4 {}
T {g comes from the bias generator} -340 -160 0 0 0.3 0.3 {}
N 20 30 20 60 {lab=d}
N 20 -30 20 -60 {lab=vdd}
N -20 0 -60 0 {lab=g}
N 20 0 60 0 {lab=vdd}
N 320 30 320 60 {lab=vdd}
N 320 -30 320 -60 {lab=vdd}
N 280 0 240 0 {lab=vdd}
N 320 0 360 0 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MO
l=1u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MDS
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 60 0 1 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=g}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 60 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=d}
C {ipin.sym} -300 -90 0 0 {name=p2 lab=g}
C {iopin.sym} -300 -60 0 1 {name=p3 lab=vdd}
