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
L 4 80 0 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
B 5 97.5 17.5 102.5 22.5 {name=outp dir=out}
B 5 97.5 37.5 102.5 42.5 {name=outn dir=out}
B 5 97.5 57.5 102.5 62.5 {name=vcm dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=nbt dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=pbf dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=pbc dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=pbb dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=vbr dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=nbs dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=rst dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=pd dir=in}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
T {inp} -75 12.5 0 0 0.2 0.2 {}
T {inn} -75 32.5 0 0 0.2 0.2 {}
T {outp} 85 12.5 0 1 0.2 0.2 {}
T {outn} 85 32.5 0 1 0.2 0.2 {}
T {vcm} 85 52.5 0 1 0.2 0.2 {}
T {nbt} -75 52.5 0 0 0.2 0.2 {}
T {pbf} -75 72.5 0 0 0.2 0.2 {}
T {pbc} -75 92.5 0 0 0.2 0.2 {}
T {pbb} -75 112.5 0 0 0.2 0.2 {}
T {vbr} -75 132.5 0 0 0.2 0.2 {}
T {nbs} -75 152.5 0 0 0.2 0.2 {}
T {rst} -75 172.5 0 0 0.2 0.2 {}
T {pd} -75 192.5 0 0 0.2 0.2 {}
T {vdd} 85 72.5 0 1 0.2 0.2 {}
T {vss} 85 92.5 0 1 0.2 0.2 {}
T {@symname} 0 105 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -25 0 0 0.25 0.25 {}
