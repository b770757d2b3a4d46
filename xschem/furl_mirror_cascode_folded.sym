v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 0 80 0 100 {}
B 5 77.5 -62.5 82.5 -57.5 {name=da dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=db dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=ma dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=mb dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=g dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ca dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=cb dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {da} 55 -67.5 0 1 0.2 0.2 {}
T {db} 55 -27.5 0 1 0.2 0.2 {}
T {ma} 55 12.5 0 1 0.2 0.2 {}
T {mb} 55 52.5 0 1 0.2 0.2 {}
T {g} -55 -67.5 0 0 0.2 0.2 {}
T {ca} -55 -27.5 0 0 0.2 0.2 {}
T {cb} -55 12.5 0 0 0.2 0.2 {}
T {vss} 5 62.5 0 0 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -95 0 0 0.25 0.25 {}
