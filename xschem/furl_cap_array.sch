v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furl_cap_array    cap_cmim unit array, ten capacitors of two half units} -340 -260 0 0 0.4 0.4 {}
T {Each capacitor is two 125 fF half units in parallel, drawn point-symmetric about the array centre.} -340 -220 0 0 0.3 0.3 {}
T {CD1 to CD22 are the ring of dummy units, both plates on vss.} -340 -190 0 0 0.3 0.3 {}
N -300 -30 -300 -60 {lab=c1a_top}
N -300 30 -300 60 {lab=c1a_bot}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=C1A_1
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -300 -60 0 0 {name=p_CC1A_1_t sig_type=std_logic lab=c1a_top}
C {lab_pin.sym} -300 60 0 0 {name=p_CC1A_1_b sig_type=std_logic lab=c1a_bot}
N -240 -30 -240 -60 {lab=c1a_top}
N -240 30 -240 60 {lab=c1a_bot}
C {sg13g2_pr/cap_cmim.sym} -240 0 0 0 {name=C1A_2
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -240 -60 0 0 {name=p_CC1A_2_t sig_type=std_logic lab=c1a_top}
C {lab_pin.sym} -240 60 0 0 {name=p_CC1A_2_b sig_type=std_logic lab=c1a_bot}
N -140 -30 -140 -60 {lab=c2a_top}
N -140 30 -140 60 {lab=c2a_bot}
C {sg13g2_pr/cap_cmim.sym} -140 0 0 0 {name=C2A_1
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -140 -60 0 0 {name=p_CC2A_1_t sig_type=std_logic lab=c2a_top}
C {lab_pin.sym} -140 60 0 0 {name=p_CC2A_1_b sig_type=std_logic lab=c2a_bot}
N -80 -30 -80 -60 {lab=c2a_top}
N -80 30 -80 60 {lab=c2a_bot}
C {sg13g2_pr/cap_cmim.sym} -80 0 0 0 {name=C2A_2
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -80 -60 0 0 {name=p_CC2A_2_t sig_type=std_logic lab=c2a_top}
C {lab_pin.sym} -80 60 0 0 {name=p_CC2A_2_b sig_type=std_logic lab=c2a_bot}
N 20 -30 20 -60 {lab=c3a_top}
N 20 30 20 60 {lab=c3a_bot}
C {sg13g2_pr/cap_cmim.sym} 20 0 0 0 {name=C3A_1
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 0 {name=p_CC3A_1_t sig_type=std_logic lab=c3a_top}
C {lab_pin.sym} 20 60 0 0 {name=p_CC3A_1_b sig_type=std_logic lab=c3a_bot}
N 80 -30 80 -60 {lab=c3a_top}
N 80 30 80 60 {lab=c3a_bot}
C {sg13g2_pr/cap_cmim.sym} 80 0 0 0 {name=C3A_2
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 -60 0 0 {name=p_CC3A_2_t sig_type=std_logic lab=c3a_top}
C {lab_pin.sym} 80 60 0 0 {name=p_CC3A_2_b sig_type=std_logic lab=c3a_bot}
N 180 -30 180 -60 {lab=c4a_top}
N 180 30 180 60 {lab=c4a_bot}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=C4A_1
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 180 -60 0 0 {name=p_CC4A_1_t sig_type=std_logic lab=c4a_top}
C {lab_pin.sym} 180 60 0 0 {name=p_CC4A_1_b sig_type=std_logic lab=c4a_bot}
N 240 -30 240 -60 {lab=c4a_top}
N 240 30 240 60 {lab=c4a_bot}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C4A_2
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 -60 0 0 {name=p_CC4A_2_t sig_type=std_logic lab=c4a_top}
C {lab_pin.sym} 240 60 0 0 {name=p_CC4A_2_b sig_type=std_logic lab=c4a_bot}
N 340 -30 340 -60 {lab=c1b_top}
N 340 30 340 60 {lab=c1b_bot}
C {sg13g2_pr/cap_cmim.sym} 340 0 0 0 {name=C1B_1
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 -60 0 0 {name=p_CC1B_1_t sig_type=std_logic lab=c1b_top}
C {lab_pin.sym} 340 60 0 0 {name=p_CC1B_1_b sig_type=std_logic lab=c1b_bot}
N 400 -30 400 -60 {lab=c1b_top}
N 400 30 400 60 {lab=c1b_bot}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1B_2
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -60 0 0 {name=p_CC1B_2_t sig_type=std_logic lab=c1b_top}
C {lab_pin.sym} 400 60 0 0 {name=p_CC1B_2_b sig_type=std_logic lab=c1b_bot}
N 500 -30 500 -60 {lab=c2b_top}
N 500 30 500 60 {lab=c2b_bot}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2B_1
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 -60 0 0 {name=p_CC2B_1_t sig_type=std_logic lab=c2b_top}
C {lab_pin.sym} 500 60 0 0 {name=p_CC2B_1_b sig_type=std_logic lab=c2b_bot}
N 560 -30 560 -60 {lab=c2b_top}
N 560 30 560 60 {lab=c2b_bot}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C2B_2
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 560 -60 0 0 {name=p_CC2B_2_t sig_type=std_logic lab=c2b_top}
C {lab_pin.sym} 560 60 0 0 {name=p_CC2B_2_b sig_type=std_logic lab=c2b_bot}
N -300 230 -300 200 {lab=c3b_top}
N -300 290 -300 320 {lab=c3b_bot}
C {sg13g2_pr/cap_cmim.sym} -300 260 0 0 {name=C3B_1
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -300 200 0 0 {name=p_CC3B_1_t sig_type=std_logic lab=c3b_top}
C {lab_pin.sym} -300 320 0 0 {name=p_CC3B_1_b sig_type=std_logic lab=c3b_bot}
N -240 230 -240 200 {lab=c3b_top}
N -240 290 -240 320 {lab=c3b_bot}
C {sg13g2_pr/cap_cmim.sym} -240 260 0 0 {name=C3B_2
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -240 200 0 0 {name=p_CC3B_2_t sig_type=std_logic lab=c3b_top}
C {lab_pin.sym} -240 320 0 0 {name=p_CC3B_2_b sig_type=std_logic lab=c3b_bot}
N -140 230 -140 200 {lab=c4b_top}
N -140 290 -140 320 {lab=c4b_bot}
C {sg13g2_pr/cap_cmim.sym} -140 260 0 0 {name=C4B_1
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -140 200 0 0 {name=p_CC4B_1_t sig_type=std_logic lab=c4b_top}
C {lab_pin.sym} -140 320 0 0 {name=p_CC4B_1_b sig_type=std_logic lab=c4b_bot}
N -80 230 -80 200 {lab=c4b_top}
N -80 290 -80 320 {lab=c4b_bot}
C {sg13g2_pr/cap_cmim.sym} -80 260 0 0 {name=C4B_2
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -80 200 0 0 {name=p_CC4B_2_t sig_type=std_logic lab=c4b_top}
C {lab_pin.sym} -80 320 0 0 {name=p_CC4B_2_b sig_type=std_logic lab=c4b_bot}
N 20 230 20 200 {lab=sha_top}
N 20 290 20 320 {lab=sha_bot}
C {sg13g2_pr/cap_cmim.sym} 20 260 0 0 {name=CSHA_1
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 200 0 0 {name=p_CSHA_1_t sig_type=std_logic lab=sha_top}
C {lab_pin.sym} 20 320 0 0 {name=p_CSHA_1_b sig_type=std_logic lab=sha_bot}
N 80 230 80 200 {lab=sha_top}
N 80 290 80 320 {lab=sha_bot}
C {sg13g2_pr/cap_cmim.sym} 80 260 0 0 {name=CSHA_2
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 200 0 0 {name=p_CSHA_2_t sig_type=std_logic lab=sha_top}
C {lab_pin.sym} 80 320 0 0 {name=p_CSHA_2_b sig_type=std_logic lab=sha_bot}
N 180 230 180 200 {lab=shb_top}
N 180 290 180 320 {lab=shb_bot}
C {sg13g2_pr/cap_cmim.sym} 180 260 0 0 {name=CSHB_1
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 180 200 0 0 {name=p_CSHB_1_t sig_type=std_logic lab=shb_top}
C {lab_pin.sym} 180 320 0 0 {name=p_CSHB_1_b sig_type=std_logic lab=shb_bot}
N 240 230 240 200 {lab=shb_top}
N 240 290 240 320 {lab=shb_bot}
C {sg13g2_pr/cap_cmim.sym} 240 260 0 0 {name=CSHB_2
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 200 0 0 {name=p_CSHB_2_t sig_type=std_logic lab=shb_top}
C {lab_pin.sym} 240 320 0 0 {name=p_CSHB_2_b sig_type=std_logic lab=shb_bot}
N -300 570 -300 540 {lab=vss}
N -300 630 -300 660 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 600 0 0 {name=CD1
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -300 540 0 0 {name=p_CD1_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 660 0 0 {name=p_CD1_b sig_type=std_logic lab=vss}
N -220 570 -220 540 {lab=vss}
N -220 630 -220 660 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -220 600 0 0 {name=CD2
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -220 540 0 0 {name=p_CD2_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 660 0 0 {name=p_CD2_b sig_type=std_logic lab=vss}
N -140 570 -140 540 {lab=vss}
N -140 630 -140 660 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -140 600 0 0 {name=CD3
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -140 540 0 0 {name=p_CD3_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 660 0 0 {name=p_CD3_b sig_type=std_logic lab=vss}
N -60 570 -60 540 {lab=vss}
N -60 630 -60 660 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -60 600 0 0 {name=CD4
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -60 540 0 0 {name=p_CD4_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 660 0 0 {name=p_CD4_b sig_type=std_logic lab=vss}
N 20 570 20 540 {lab=vss}
N 20 630 20 660 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 600 0 0 {name=CD5
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 540 0 0 {name=p_CD5_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=p_CD5_b sig_type=std_logic lab=vss}
N 100 570 100 540 {lab=vss}
N 100 630 100 660 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CD6
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 540 0 0 {name=p_CD6_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 660 0 0 {name=p_CD6_b sig_type=std_logic lab=vss}
N 180 570 180 540 {lab=vss}
N 180 630 180 660 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 600 0 0 {name=CD7
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 180 540 0 0 {name=p_CD7_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 660 0 0 {name=p_CD7_b sig_type=std_logic lab=vss}
N 260 570 260 540 {lab=vss}
N 260 630 260 660 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 600 0 0 {name=CD8
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 540 0 0 {name=p_CD8_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 660 0 0 {name=p_CD8_b sig_type=std_logic lab=vss}
N 340 570 340 540 {lab=vss}
N 340 630 340 660 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 600 0 0 {name=CD9
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 540 0 0 {name=p_CD9_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 660 0 0 {name=p_CD9_b sig_type=std_logic lab=vss}
N 420 570 420 540 {lab=vss}
N 420 630 420 660 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=CD10
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 540 0 0 {name=p_CD10_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 660 0 0 {name=p_CD10_b sig_type=std_logic lab=vss}
N 500 570 500 540 {lab=vss}
N 500 630 500 660 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CD11
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 540 0 0 {name=p_CD11_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 660 0 0 {name=p_CD11_b sig_type=std_logic lab=vss}
N -300 770 -300 740 {lab=vss}
N -300 830 -300 860 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 800 0 0 {name=CD12
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -300 740 0 0 {name=p_CD12_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 860 0 0 {name=p_CD12_b sig_type=std_logic lab=vss}
N -220 770 -220 740 {lab=vss}
N -220 830 -220 860 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -220 800 0 0 {name=CD13
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -220 740 0 0 {name=p_CD13_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 860 0 0 {name=p_CD13_b sig_type=std_logic lab=vss}
N -140 770 -140 740 {lab=vss}
N -140 830 -140 860 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -140 800 0 0 {name=CD14
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -140 740 0 0 {name=p_CD14_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 860 0 0 {name=p_CD14_b sig_type=std_logic lab=vss}
N -60 770 -60 740 {lab=vss}
N -60 830 -60 860 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -60 800 0 0 {name=CD15
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -60 740 0 0 {name=p_CD15_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 860 0 0 {name=p_CD15_b sig_type=std_logic lab=vss}
N 20 770 20 740 {lab=vss}
N 20 830 20 860 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 800 0 0 {name=CD16
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 740 0 0 {name=p_CD16_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 860 0 0 {name=p_CD16_b sig_type=std_logic lab=vss}
N 100 770 100 740 {lab=vss}
N 100 830 100 860 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 800 0 0 {name=CD17
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 740 0 0 {name=p_CD17_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 860 0 0 {name=p_CD17_b sig_type=std_logic lab=vss}
N 180 770 180 740 {lab=vss}
N 180 830 180 860 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 800 0 0 {name=CD18
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 180 740 0 0 {name=p_CD18_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 860 0 0 {name=p_CD18_b sig_type=std_logic lab=vss}
N 260 770 260 740 {lab=vss}
N 260 830 260 860 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=CD19
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 740 0 0 {name=p_CD19_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 860 0 0 {name=p_CD19_b sig_type=std_logic lab=vss}
N 340 770 340 740 {lab=vss}
N 340 830 340 860 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 800 0 0 {name=CD20
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 740 0 0 {name=p_CD20_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 860 0 0 {name=p_CD20_b sig_type=std_logic lab=vss}
N 420 770 420 740 {lab=vss}
N 420 830 420 860 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=CD21
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 740 0 0 {name=p_CD21_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 860 0 0 {name=p_CD21_b sig_type=std_logic lab=vss}
N 500 770 500 740 {lab=vss}
N 500 830 500 860 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=CD22
model=cap_cmim
w=9.075e-6
l=9.075e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 740 0 0 {name=p_CD22_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 860 0 0 {name=p_CD22_b sig_type=std_logic lab=vss}
C {iopin.sym} -600 -120 0 1 {name=p1 lab=c1a_top}
C {iopin.sym} -600 -90 0 1 {name=p2 lab=c1a_bot}
C {iopin.sym} -600 -60 0 1 {name=p3 lab=c2a_top}
C {iopin.sym} -600 -30 0 1 {name=p4 lab=c2a_bot}
C {iopin.sym} -600 0 0 1 {name=p5 lab=c3a_top}
C {iopin.sym} -600 30 0 1 {name=p6 lab=c3a_bot}
C {iopin.sym} -600 60 0 1 {name=p7 lab=c4a_top}
C {iopin.sym} -600 90 0 1 {name=p8 lab=c4a_bot}
C {iopin.sym} -600 120 0 1 {name=p9 lab=c1b_top}
C {iopin.sym} -600 150 0 1 {name=p10 lab=c1b_bot}
C {iopin.sym} -600 180 0 1 {name=p11 lab=c2b_top}
C {iopin.sym} -600 210 0 1 {name=p12 lab=c2b_bot}
C {iopin.sym} -600 240 0 1 {name=p13 lab=c3b_top}
C {iopin.sym} -600 270 0 1 {name=p14 lab=c3b_bot}
C {iopin.sym} -600 300 0 1 {name=p15 lab=c4b_top}
C {iopin.sym} -600 330 0 1 {name=p16 lab=c4b_bot}
C {iopin.sym} -600 360 0 1 {name=p17 lab=sha_top}
C {iopin.sym} -600 390 0 1 {name=p18 lab=sha_bot}
C {iopin.sym} -600 420 0 1 {name=p19 lab=shb_top}
C {iopin.sym} -600 450 0 1 {name=p20 lab=shb_bot}
C {iopin.sym} -600 480 0 1 {name=p21 lab=vss}
