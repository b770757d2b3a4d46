v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 20 {}
L 4 60 20 -60 20 {}
L 4 -60 20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 20 0 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iin dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=iout dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {iin} -55 -7.5 0 0 0.2 0.2 {}
T {iout} 55 -7.5 0 1 0.2 0.2 {}
T {vss} 5 2.5 0 0 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -35 0 0 0.25 0.25 {}
