* mirror_p.sp    furl_mirror_cascode_p output current and output resistance

* The output is held 0.3 V and 0.6 V below vdd, the PMOS image of the NMOS
* bench, and vcas sits 0.2 V below the gate of a replica source unit.
Vsupply  vdd  0    {vdd}
Iin      iin  0    7.7u
Vout     vdd  out  dc 0.6 ac 1
Xdut     iin  out  vcas vdd furl_mirror_cascode_p

Ireplica replica 0 7.7u
XMR      replica replica vdd vdd sg13_lv_pmos w=5u l=2u ng=1
Vshift   replica vcas 0.2

.control
dc vout 0.3 0.6 0.3
let iout = -i(vout)
let error_0p3_pct = 100 * (iout[0] / (2 * 7.7u) - 1)
let error_0p6_pct = 100 * (iout[1] / (2 * 7.7u) - 1)
print error_0p3_pct error_0p6_pct

* small-signal output resistance 0.6 V below vdd, 1 Hz
ac lin 1 1 1
let rout_mohm = real(-1 / i(vout)) / 1meg
print rout_mohm
.endc
.end
