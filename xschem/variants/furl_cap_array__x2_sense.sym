v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
B 5 97.5 17.5 102.5 22.5 {name=sa_top dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=sa_bot dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=sb_top dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=sb_bot dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
T {sa_top} 85 12.5 0 1 0.2 0.2 {}
T {sa_bot} 85 32.5 0 1 0.2 0.2 {}
T {sb_top} 85 52.5 0 1 0.2 0.2 {}
T {sb_bot} 85 72.5 0 1 0.2 0.2 {}
T {vss} 85 92.5 0 1 0.2 0.2 {}
T {@symname} 0 55 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -25 0 0 0.25 0.25 {}
