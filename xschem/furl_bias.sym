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
L 4 80 0 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
L 4 80 160 100 160 {}
L 4 80 180 100 180 {}
L 4 80 200 100 200 {}
L 4 80 220 100 220 {}
L 4 80 240 100 240 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=wake dir=in}
B 5 97.5 17.5 102.5 22.5 {name=nbt_x2 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=pbf_x2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=pbc_x2 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=nbs_x2 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=nbt_hold dir=out}
B 5 97.5 117.5 102.5 122.5 {name=pbf_hold dir=out}
B 5 97.5 137.5 102.5 142.5 {name=pbc_hold dir=out}
B 5 97.5 157.5 102.5 162.5 {name=nbs_hold dir=out}
B 5 97.5 177.5 102.5 182.5 {name=pbb dir=out}
B 5 97.5 197.5 102.5 202.5 {name=vbr dir=out}
B 5 97.5 217.5 102.5 222.5 {name=vdd dir=inout}
B 5 97.5 237.5 102.5 242.5 {name=vss dir=inout}
T {pd} -75 12.5 0 0 0.2 0.2 {}
T {wake} -75 32.5 0 0 0.2 0.2 {}
T {nbt_x2} 85 12.5 0 1 0.2 0.2 {}
T {pbf_x2} 85 32.5 0 1 0.2 0.2 {}
T {pbc_x2} 85 52.5 0 1 0.2 0.2 {}
T {nbs_x2} 85 72.5 0 1 0.2 0.2 {}
T {nbt_hold} 85 92.5 0 1 0.2 0.2 {}
T {pbf_hold} 85 112.5 0 1 0.2 0.2 {}
T {pbc_hold} 85 132.5 0 1 0.2 0.2 {}
T {nbs_hold} 85 152.5 0 1 0.2 0.2 {}
T {pbb} 85 172.5 0 1 0.2 0.2 {}
T {vbr} 85 192.5 0 1 0.2 0.2 {}
T {vdd} 85 212.5 0 1 0.2 0.2 {}
T {vss} 85 232.5 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -25 0 0 0.25 0.25 {}
