v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furl_guard_ring    guard-ring test device} -120 -180 0 0 0.4 0.4 {}
N 20 -30 20 -80 {lab=d}
N -80 0 -20 0 {lab=g}
N 20 30 20 80 {lab=s}
N 20 0 100 0 {lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 20 -80 3 0 {name=p1 lab=d}
C {iopin.sym} -80 0 2 0 {name=p2 lab=g}
C {iopin.sym} 20 80 1 0 {name=p3 lab=s}
C {iopin.sym} 100 0 0 0 {name=p4 lab=sub}
