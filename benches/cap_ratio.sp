* cap_ratio.sp    furl_cap_array values by charge, and the x2 stage ratios

* The top plates of each summing node sit on one 0 V source, as the OTA's
* virtual ground holds them. Every bottom plate steps by dv in a slot of its
* own, and the charge that the node's source takes in that slot, divided by dv,
* is the capacitor seen from the summing node.
.param dv=0.4 slot=20n rise=1n

* summing nodes
Vxa     xa   0 0
Vxb     xb   0 0
Vsa     sa   0 0
Vsb     sb   0 0

* bottom plates, one slot each
Vbc1a   c1a_bot 0 pwl(0 0 {0*slot+5n} 0 {0*slot+5n+rise} {dv})
Vbc2a   c2a_bot 0 pwl(0 0 {1*slot+5n} 0 {1*slot+5n+rise} {dv})
Vbc3a   c3a_bot 0 pwl(0 0 {2*slot+5n} 0 {2*slot+5n+rise} {dv})
Vbc4a   c4a_bot 0 pwl(0 0 {3*slot+5n} 0 {3*slot+5n+rise} {dv})
Vbsha   sha_bot 0 pwl(0 0 {4*slot+5n} 0 {4*slot+5n+rise} {dv})
Vbc1b   c1b_bot 0 pwl(0 0 {5*slot+5n} 0 {5*slot+5n+rise} {dv})
Vbc2b   c2b_bot 0 pwl(0 0 {6*slot+5n} 0 {6*slot+5n+rise} {dv})
Vbc3b   c3b_bot 0 pwl(0 0 {7*slot+5n} 0 {7*slot+5n+rise} {dv})
Vbc4b   c4b_bot 0 pwl(0 0 {8*slot+5n} 0 {8*slot+5n+rise} {dv})
Vbshb   shb_bot 0 pwl(0 0 {9*slot+5n} 0 {9*slot+5n+rise} {dv})

Xdut xa c1a_bot xa c2a_bot xa c3a_bot xa c4a_bot xb c1b_bot xb c2b_bot xb c3b_bot xb c4b_bot
+ sa sha_bot sb shb_bot 0 furl_cap_array

.control
tran 0.05n 200n
let dv = v(c1a_bot)[length(v(c1a_bot)) - 1]
meas tran q_c1a integ i(vxa) from=0n to=20n
meas tran q_c2a integ i(vxa) from=20n to=40n
meas tran q_c3a integ i(vxa) from=40n to=60n
meas tran q_c4a integ i(vxa) from=60n to=80n
meas tran q_sha integ i(vsa) from=80n to=100n
meas tran q_c1b integ i(vxb) from=100n to=120n
meas tran q_c2b integ i(vxb) from=120n to=140n
meas tran q_c3b integ i(vxb) from=140n to=160n
meas tran q_c4b integ i(vxb) from=160n to=180n
meas tran q_shb integ i(vsb) from=180n to=200n
let c1a_ff = 1e15 * q_c1a / dv
let c2a_ff = 1e15 * q_c2a / dv
let c3a_ff = 1e15 * q_c3a / dv
let c4a_ff = 1e15 * q_c4a / dv
let sha_ff = 1e15 * q_sha / dv
let c1b_ff = 1e15 * q_c1b / dv
let c2b_ff = 1e15 * q_c2b / dv
let c3b_ff = 1e15 * q_c3b / dv
let c4b_ff = 1e15 * q_c4b / dv
let shb_ff = 1e15 * q_shb / dv

* gain (ideal 2) and reference (ideal 1) ratios on each rotation and side
let worst_error_pct = 0
let error = 100 * ((c1a_ff + c2a_ff) / c4a_ff / 2 - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let error = 100 * ((c2a_ff + c4a_ff) / c1a_ff / 2 - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let error = 100 * ((c4a_ff + c1a_ff) / c2a_ff / 2 - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let error = 100 * (c3a_ff / c4a_ff - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let error = 100 * (c3a_ff / c1a_ff - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let error = 100 * (c3a_ff / c2a_ff - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let error = 100 * ((c1b_ff + c2b_ff) / c4b_ff / 2 - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let error = 100 * ((c2b_ff + c4b_ff) / c1b_ff / 2 - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let error = 100 * ((c4b_ff + c1b_ff) / c2b_ff / 2 - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let error = 100 * (c3b_ff / c4b_ff - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let error = 100 * (c3b_ff / c1b_ff - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let error = 100 * (c3b_ff / c2b_ff - 1)
if abs(error) > abs(worst_error_pct)
  let worst_error_pct = error
end
let gain_a_pct = 100 * ((c1a_ff + c2a_ff) / c4a_ff / 2 - 1)
let gain_b_pct = 100 * ((c1b_ff + c2b_ff) / c4b_ff / 2 - 1)
print c1a_ff c2a_ff c3a_ff c4a_ff sha_ff
print c1b_ff c2b_ff c3b_ff c4b_ff shb_ff
print gain_a_pct gain_b_pct worst_error_pct
.endc
.end
