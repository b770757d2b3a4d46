v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furl_diffpair_p    PMOS pair, common centroid} -340 -200 0 0 0.4 0.4 {}
T {MD holds the four row-end dummies} -340 -160 0 0 0.3 0.3 {}
N 20 -30 20 -60 {lab=tail}
N -20 0 -60 0 {lab=inp}
N 20 30 20 60 {lab=dp}
N 20 0 60 0 {lab=vdd}
N 320 -30 320 -60 {lab=tail}
N 280 0 240 0 {lab=inn}
N 320 30 320 60 {lab=dn}
N 320 0 360 0 {lab=vdd}
N 620 -30 620 -60 {lab=vdd}
N 580 0 540 0 {lab=vdd}
N 620 30 620 60 {lab=vdd}
N 620 0 660 0 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA
l=1u
w=0.7u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB
l=1u
w=0.7u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MD
l=1u
w=1.4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=dp}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 60 0 1 {name=l7 sig_type=std_logic lab=dn}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 60 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -90 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -60 0 1 {name=p3 lab=dp}
C {iopin.sym} -300 -30 0 1 {name=p4 lab=dn}
C {iopin.sym} -300 0 0 1 {name=p5 lab=tail}
C {iopin.sym} -300 30 0 1 {name=p6 lab=vdd}
