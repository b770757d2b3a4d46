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
L 4 0 -60 0 -40 {}
L 4 -80 0 -60 0 {}
L 4 0 40 0 60 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=d dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=g dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=s dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=sub dir=inout}
T {d} 5 -37.5 0 0 0.2 0.2 {}
T {g} -55 -7.5 0 0 0.2 0.2 {}
T {s} 5 22.5 0 0 0.2 0.2 {}
T {sub} 55 -7.5 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -55 0 0 0.25 0.25 {}
