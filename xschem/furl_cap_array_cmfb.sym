v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sa_top dir=inout}
T {sa_top} -75 -47.5 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=sa_bot dir=inout}
T {sa_bot} 75 -47.5 0 1 0.15 0.15 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sb_top dir=inout}
T {sb_top} -75 -27.5 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=sb_bot dir=inout}
T {sb_bot} 75 -27.5 0 1 0.15 0.15 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=shift_top dir=inout}
T {shift_top} -75 -7.5 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=shift_bot dir=inout}
T {shift_bot} 75 -7.5 0 1 0.15 0.15 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} -10 40 0 0 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -75 0 0 0.25 0.25 {}
