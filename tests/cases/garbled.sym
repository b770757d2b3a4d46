v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=d dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=s dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
