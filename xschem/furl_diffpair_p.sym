v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=dp dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=dn dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=tail dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vdd dir=inout}
T {inp} -55 -27.5 0 0 0.2 0.2 {}
T {inn} -55 12.5 0 0 0.2 0.2 {}
T {dp} 55 -27.5 0 1 0.2 0.2 {}
T {dn} 55 12.5 0 1 0.2 0.2 {}
T {tail} -25 22.5 0 0 0.2 0.2 {}
T {vdd} 15 22.5 0 0 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -55 0 0 0.25 0.25 {}
