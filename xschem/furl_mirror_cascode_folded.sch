v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furl_mirror_cascode_folded    NMOS cascode sinks folded over rows} -340 -200 0 0 0.4 0.4 {}
T {6 source units per branch in two rows of three about a centre dummy, 2 cascode units per branch} -340 -160 0 0 0.3 0.3 {}
N 20 170 20 140 {lab=da}
N 20 230 20 260 {lab=ma}
N -20 200 -60 200 {lab=ca}
N 20 200 60 200 {lab=vss}
N 320 170 320 140 {lab=db}
N 320 230 320 260 {lab=mb}
N 280 200 240 200 {lab=cb}
N 320 200 360 200 {lab=vss}
N 620 170 620 140 {lab=vss}
N 620 230 620 260 {lab=vss}
N 580 200 540 200 {lab=vss}
N 620 200 660 200 {lab=vss}
N 20 -30 20 -60 {lab=ma}
N 20 30 20 60 {lab=vss}
N -20 0 -60 0 {lab=g}
N 20 0 60 0 {lab=vss}
N 320 -30 320 -60 {lab=mb}
N 320 30 320 60 {lab=vss}
N 280 0 240 0 {lab=g}
N 320 0 360 0 {lab=vss}
N 620 -30 620 -60 {lab=vss}
N 620 30 620 60 {lab=vss}
N 580 0 540 0 {lab=vss}
N 620 0 660 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MCI
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MCO
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MDC
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI
l=2u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MO
l=2u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MDS
l=2u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 140 0 1 {name=l1 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 260 0 1 {name=l2 sig_type=std_logic lab=ma}
C {lab_pin.sym} -60 200 0 0 {name=l3 sig_type=std_logic lab=ca}
C {lab_pin.sym} 60 200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 140 0 1 {name=l5 sig_type=std_logic lab=db}
C {lab_pin.sym} 320 260 0 1 {name=l6 sig_type=std_logic lab=mb}
C {lab_pin.sym} 240 200 0 0 {name=l7 sig_type=std_logic lab=cb}
C {lab_pin.sym} 360 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 140 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l13 sig_type=std_logic lab=ma}
C {lab_pin.sym} 20 60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l15 sig_type=std_logic lab=g}
C {lab_pin.sym} 60 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -60 0 1 {name=l17 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 60 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l19 sig_type=std_logic lab=g}
C {lab_pin.sym} 360 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=da}
C {iopin.sym} -300 -90 0 1 {name=p2 lab=db}
C {iopin.sym} -300 -60 0 1 {name=p3 lab=ma}
C {iopin.sym} -300 -30 0 1 {name=p4 lab=mb}
C {ipin.sym} -300 0 0 0 {name=p5 lab=g}
C {ipin.sym} -300 30 0 0 {name=p6 lab=ca}
C {ipin.sym} -300 60 0 0 {name=p7 lab=cb}
C {iopin.sym} -300 90 0 1 {name=p8 lab=vss}
