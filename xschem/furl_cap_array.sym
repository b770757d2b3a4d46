v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -80 -100 -100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=c1a_top dir=inout}
T {c1a_top} -75 -107.5 0 0 0.15 0.15 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=c1a_bot dir=inout}
T {c1a_bot} 75 -107.5 0 1 0.15 0.15 {}
L 4 -80 -80 -100 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=c2a_top dir=inout}
T {c2a_top} -75 -87.5 0 0 0.15 0.15 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=c2a_bot dir=inout}
T {c2a_bot} 75 -87.5 0 1 0.15 0.15 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=c3a_top dir=inout}
T {c3a_top} -75 -67.5 0 0 0.15 0.15 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=c3a_bot dir=inout}
T {c3a_bot} 75 -67.5 0 1 0.15 0.15 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=c4a_top dir=inout}
T {c4a_top} -75 -47.5 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=c4a_bot dir=inout}
T {c4a_bot} 75 -47.5 0 1 0.15 0.15 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=c1b_top dir=inout}
T {c1b_top} -75 -27.5 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=c1b_bot dir=inout}
T {c1b_bot} 75 -27.5 0 1 0.15 0.15 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=c2b_top dir=inout}
T {c2b_top} -75 -7.5 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=c2b_bot dir=inout}
T {c2b_bot} 75 -7.5 0 1 0.15 0.15 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=c3b_top dir=inout}
T {c3b_top} -75 12.5 0 0 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=c3b_bot dir=inout}
T {c3b_bot} 75 12.5 0 1 0.15 0.15 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=c4b_top dir=inout}
T {c4b_top} -75 32.5 0 0 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=c4b_bot dir=inout}
T {c4b_bot} 75 32.5 0 1 0.15 0.15 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sha_top dir=inout}
T {sha_top} -75 52.5 0 0 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=sha_bot dir=inout}
T {sha_bot} 75 52.5 0 1 0.15 0.15 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=shb_top dir=inout}
T {shb_top} -75 72.5 0 0 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=shb_bot dir=inout}
T {shb_bot} 75 72.5 0 1 0.15 0.15 {}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {vss} -10 100 0 0 0.15 0.15 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -135 0 0 0.25 0.25 {}
