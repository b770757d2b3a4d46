* cap_array_extracted.spice    a small array in the extracted netlist's form
* Written for the ratio study's tests. One half unit of c1a has 2 % more area
* and one of c4b 2 % less, and every capacitor has plate and node wiring.
.subckt furl_cap_array c1a_top c1a_bot c2a_top c2a_bot c3a_top c3a_bot c4a_top c4a_bot c1b_top c1b_bot c2b_top c2b_bot c3b_top c3b_bot c4b_top c4b_bot sh1a_top sh1a_bot sh2a_top sh2a_bot sh1b_top sh1b_bot sh2b_top sh2b_bot vss
X0 c1a_top c1a_bot cap_cmim l=9.075u w=9.2554u
X1 c1a_top c1a_bot cap_cmim l=9.075u w=9.075u
X2 c2a_top c2a_bot cap_cmim l=9.075u w=9.075u
X3 c2a_top c2a_bot cap_cmim l=9.075u w=9.075u
X4 c3a_top c3a_bot cap_cmim l=9.075u w=9.075u
X5 c3a_top c3a_bot cap_cmim l=9.075u w=9.075u
X6 c4a_top c4a_bot cap_cmim l=9.075u w=9.075u
X7 c4a_top c4a_bot cap_cmim l=9.075u w=9.075u
X8 c1b_top c1b_bot cap_cmim l=9.075u w=9.075u
X9 c1b_top c1b_bot cap_cmim l=9.075u w=9.075u
X10 c2b_top c2b_bot cap_cmim l=9.075u w=9.075u
X11 c2b_top c2b_bot cap_cmim l=9.075u w=9.075u
X12 c3b_top c3b_bot cap_cmim l=9.075u w=9.075u
X13 c3b_top c3b_bot cap_cmim l=9.075u w=9.075u
X14 c4b_top c4b_bot cap_cmim l=9.075u w=9.075u
X15 c4b_top c4b_bot cap_cmim l=9.075u w=8.8935u
X16 sh1a_top sh1a_bot cap_cmim l=9.075u w=9.075u
X17 sh1a_top sh1a_bot cap_cmim l=9.075u w=9.075u
X18 sh2a_top sh2a_bot cap_cmim l=9.075u w=9.075u
X19 sh2a_top sh2a_bot cap_cmim l=9.075u w=9.075u
X20 sh1b_top sh1b_bot cap_cmim l=9.075u w=9.075u
X21 sh1b_top sh1b_bot cap_cmim l=9.075u w=9.075u
X22 sh2b_top sh2b_bot cap_cmim l=9.075u w=9.075u
X23 sh2b_top sh2b_bot cap_cmim l=9.075u w=9.075u
X24 vss vss cap_cmim l=9.075u w=9.075u
X25 vss vss cap_cmim l=9.075u w=9.075u
X26 vss vss cap_cmim l=9.075u w=9.075u
X27 vss vss cap_cmim l=9.075u w=9.075u
Cw0 c1a_bot c1a_top 2.0e-15
Cw1 c1a_top vss 1.2e-14
Cw2 c1a_bot vss 1.3e-14
Cw3 c2a_bot c2a_top 2.0e-15
Cw4 c2a_top vss 1.2e-14
Cw5 c2a_bot vss 1.3e-14
Cw6 c3a_bot c3a_top 2.0e-15
Cw7 c3a_top vss 1.2e-14
Cw8 c3a_bot vss 1.3e-14
Cw9 c4a_bot c4a_top 2.0e-15
Cw10 c4a_top vss 1.2e-14
Cw11 c4a_bot vss 1.3e-14
Cw12 c1b_bot c1b_top 2.0e-15
Cw13 c1b_top vss 1.2e-14
Cw14 c1b_bot vss 1.3e-14
Cw15 c2b_bot c2b_top 2.0e-15
Cw16 c2b_top vss 1.2e-14
Cw17 c2b_bot vss 1.3e-14
Cw18 c3b_bot c3b_top 2.0e-15
Cw19 c3b_top vss 1.2e-14
Cw20 c3b_bot vss 1.3e-14
Cw21 c4b_bot c4b_top 2.0e-15
Cw22 c4b_top vss 1.2e-14
Cw23 c4b_bot vss 1.3e-14
Cw24 sh1a_bot sh1a_top 2.0e-15
Cw25 sh1a_top vss 1.2e-14
Cw26 sh1a_bot vss 1.3e-14
Cw27 sh2a_bot sh2a_top 2.0e-15
Cw28 sh2a_top vss 1.2e-14
Cw29 sh2a_bot vss 1.3e-14
Cw30 sh1b_bot sh1b_top 2.0e-15
Cw31 sh1b_top vss 1.2e-14
Cw32 sh1b_bot vss 1.3e-14
Cw33 sh2b_bot sh2b_top 2.0e-15
Cw34 sh2b_top vss 1.2e-14
Cw35 sh2b_bot vss 1.3e-14
Cw36 c1a_bot c4a_top 5.0e-16
Cw37 c1a_top c2a_top 1.8e-14
Cw38 c1a_top c1b_bot 3.0e-16
.ends
