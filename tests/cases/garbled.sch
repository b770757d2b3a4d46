v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -80 {lab=d}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=1u
C {iopin.sym 20 -80 3 0 {name=p1 lab=d
N 20 30 20 80 {lab=s
