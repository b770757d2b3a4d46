v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furl_cap_array_cmfb    cap_cmim unit array, three capacitors of the common-mode loop} -340 -260 0 0 0.4 0.4 {}
T {Sense capacitors sa and sb of two units, level-shift capacitor of six, each point-symmetric about the array centre.} -340 -220 0 0 0.3 0.3 {}
T {CD1 to CD18 are the ring of dummy units, both plates on vss.} -340 -190 0 0 0.3 0.3 {}
N -300 -30 -300 -60 {lab=sa_top}
N -300 30 -300 60 {lab=sa_bot}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=CSA_1
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -300 -60 0 0 {name=p_CCSA_1_t sig_type=std_logic lab=sa_top}
C {lab_pin.sym} -300 60 0 0 {name=p_CCSA_1_b sig_type=std_logic lab=sa_bot}
N -240 -30 -240 -60 {lab=sa_top}
N -240 30 -240 60 {lab=sa_bot}
C {sg13g2_pr/cap_cmim.sym} -240 0 0 0 {name=CSA_2
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -240 -60 0 0 {name=p_CCSA_2_t sig_type=std_logic lab=sa_top}
C {lab_pin.sym} -240 60 0 0 {name=p_CCSA_2_b sig_type=std_logic lab=sa_bot}
N -140 -30 -140 -60 {lab=sb_top}
N -140 30 -140 60 {lab=sb_bot}
C {sg13g2_pr/cap_cmim.sym} -140 0 0 0 {name=CSB_1
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -140 -60 0 0 {name=p_CCSB_1_t sig_type=std_logic lab=sb_top}
C {lab_pin.sym} -140 60 0 0 {name=p_CCSB_1_b sig_type=std_logic lab=sb_bot}
N -80 -30 -80 -60 {lab=sb_top}
N -80 30 -80 60 {lab=sb_bot}
C {sg13g2_pr/cap_cmim.sym} -80 0 0 0 {name=CSB_2
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -80 -60 0 0 {name=p_CCSB_2_t sig_type=std_logic lab=sb_top}
C {lab_pin.sym} -80 60 0 0 {name=p_CCSB_2_b sig_type=std_logic lab=sb_bot}
N 20 -30 20 -60 {lab=shift_top}
N 20 30 20 60 {lab=shift_bot}
C {sg13g2_pr/cap_cmim.sym} 20 0 0 0 {name=CL_1
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 0 {name=p_CCL_1_t sig_type=std_logic lab=shift_top}
C {lab_pin.sym} 20 60 0 0 {name=p_CCL_1_b sig_type=std_logic lab=shift_bot}
N 80 -30 80 -60 {lab=shift_top}
N 80 30 80 60 {lab=shift_bot}
C {sg13g2_pr/cap_cmim.sym} 80 0 0 0 {name=CL_2
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 -60 0 0 {name=p_CCL_2_t sig_type=std_logic lab=shift_top}
C {lab_pin.sym} 80 60 0 0 {name=p_CCL_2_b sig_type=std_logic lab=shift_bot}
N 140 -30 140 -60 {lab=shift_top}
N 140 30 140 60 {lab=shift_bot}
C {sg13g2_pr/cap_cmim.sym} 140 0 0 0 {name=CL_3
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 140 -60 0 0 {name=p_CCL_3_t sig_type=std_logic lab=shift_top}
C {lab_pin.sym} 140 60 0 0 {name=p_CCL_3_b sig_type=std_logic lab=shift_bot}
N 200 -30 200 -60 {lab=shift_top}
N 200 30 200 60 {lab=shift_bot}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CL_4
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -60 0 0 {name=p_CCL_4_t sig_type=std_logic lab=shift_top}
C {lab_pin.sym} 200 60 0 0 {name=p_CCL_4_b sig_type=std_logic lab=shift_bot}
N 260 -30 260 -60 {lab=shift_top}
N 260 30 260 60 {lab=shift_bot}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CL_5
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 -60 0 0 {name=p_CCL_5_t sig_type=std_logic lab=shift_top}
C {lab_pin.sym} 260 60 0 0 {name=p_CCL_5_b sig_type=std_logic lab=shift_bot}
N 320 -30 320 -60 {lab=shift_top}
N 320 30 320 60 {lab=shift_bot}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CL_6
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 -60 0 0 {name=p_CCL_6_t sig_type=std_logic lab=shift_top}
C {lab_pin.sym} 320 60 0 0 {name=p_CCL_6_b sig_type=std_logic lab=shift_bot}
N -300 230 -300 200 {lab=vss}
N -300 290 -300 320 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 260 0 0 {name=CD1
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -300 200 0 0 {name=p_CCD1_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 320 0 0 {name=p_CCD1_b sig_type=std_logic lab=vss}
N -220 230 -220 200 {lab=vss}
N -220 290 -220 320 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -220 260 0 0 {name=CD2
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -220 200 0 0 {name=p_CCD2_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 320 0 0 {name=p_CCD2_b sig_type=std_logic lab=vss}
N -140 230 -140 200 {lab=vss}
N -140 290 -140 320 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -140 260 0 0 {name=CD3
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -140 200 0 0 {name=p_CCD3_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 320 0 0 {name=p_CCD3_b sig_type=std_logic lab=vss}
N -60 230 -60 200 {lab=vss}
N -60 290 -60 320 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -60 260 0 0 {name=CD4
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -60 200 0 0 {name=p_CCD4_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 320 0 0 {name=p_CCD4_b sig_type=std_logic lab=vss}
N 20 230 20 200 {lab=vss}
N 20 290 20 320 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 260 0 0 {name=CD5
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 200 0 0 {name=p_CCD5_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=p_CCD5_b sig_type=std_logic lab=vss}
N 100 230 100 200 {lab=vss}
N 100 290 100 320 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 260 0 0 {name=CD6
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 200 0 0 {name=p_CCD6_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 320 0 0 {name=p_CCD6_b sig_type=std_logic lab=vss}
N 180 230 180 200 {lab=vss}
N 180 290 180 320 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 260 0 0 {name=CD7
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 180 200 0 0 {name=p_CCD7_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 320 0 0 {name=p_CCD7_b sig_type=std_logic lab=vss}
N 260 230 260 200 {lab=vss}
N 260 290 260 320 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 260 0 0 {name=CD8
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 200 0 0 {name=p_CCD8_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 320 0 0 {name=p_CCD8_b sig_type=std_logic lab=vss}
N 340 230 340 200 {lab=vss}
N 340 290 340 320 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 260 0 0 {name=CD9
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 200 0 0 {name=p_CCD9_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 320 0 0 {name=p_CCD9_b sig_type=std_logic lab=vss}
N -300 430 -300 400 {lab=vss}
N -300 490 -300 520 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 460 0 0 {name=CD10
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -300 400 0 0 {name=p_CCD10_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 520 0 0 {name=p_CCD10_b sig_type=std_logic lab=vss}
N -220 430 -220 400 {lab=vss}
N -220 490 -220 520 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -220 460 0 0 {name=CD11
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -220 400 0 0 {name=p_CCD11_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 520 0 0 {name=p_CCD11_b sig_type=std_logic lab=vss}
N -140 430 -140 400 {lab=vss}
N -140 490 -140 520 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -140 460 0 0 {name=CD12
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -140 400 0 0 {name=p_CCD12_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 520 0 0 {name=p_CCD12_b sig_type=std_logic lab=vss}
N -60 430 -60 400 {lab=vss}
N -60 490 -60 520 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -60 460 0 0 {name=CD13
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -60 400 0 0 {name=p_CCD13_t sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 520 0 0 {name=p_CCD13_b sig_type=std_logic lab=vss}
N 20 430 20 400 {lab=vss}
N 20 490 20 520 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 460 0 0 {name=CD14
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 400 0 0 {name=p_CCD14_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=p_CCD14_b sig_type=std_logic lab=vss}
N 100 430 100 400 {lab=vss}
N 100 490 100 520 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 460 0 0 {name=CD15
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 400 0 0 {name=p_CCD15_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 520 0 0 {name=p_CCD15_b sig_type=std_logic lab=vss}
N 180 430 180 400 {lab=vss}
N 180 490 180 520 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 460 0 0 {name=CD16
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 180 400 0 0 {name=p_CCD16_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 520 0 0 {name=p_CCD16_b sig_type=std_logic lab=vss}
N 260 430 260 400 {lab=vss}
N 260 490 260 520 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 460 0 0 {name=CD17
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 260 400 0 0 {name=p_CCD17_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 520 0 0 {name=p_CCD17_b sig_type=std_logic lab=vss}
N 340 430 340 400 {lab=vss}
N 340 490 340 520 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 460 0 0 {name=CD18
model=cap_cmim
w=5.74e-6
l=5.74e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 400 0 0 {name=p_CCD18_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=p_CCD18_b sig_type=std_logic lab=vss}
C {iopin.sym} -600 -120 0 1 {name=p1 lab=sa_top}
C {iopin.sym} -600 -90 0 1 {name=p2 lab=sa_bot}
C {iopin.sym} -600 -60 0 1 {name=p3 lab=sb_top}
C {iopin.sym} -600 -30 0 1 {name=p4 lab=sb_bot}
C {iopin.sym} -600 0 0 1 {name=p5 lab=shift_top}
C {iopin.sym} -600 30 0 1 {name=p6 lab=shift_bot}
C {iopin.sym} -600 60 0 1 {name=p7 lab=vss}
