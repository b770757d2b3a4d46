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
L 4 80 0 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
B 5 97.5 17.5 102.5 22.5 {name=shift_top dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=shift_bot dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {shift_top} 85 12.5 0 1 0.2 0.2 {}
T {shift_bot} 85 32.5 0 1 0.2 0.2 {}
T {vss} 85 52.5 0 1 0.2 0.2 {}
T {@symname} 0 35 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -25 0 0 0.25 0.25 {}
