* mirror.sp    furl_mirror_cascode output current and output resistance

* vcas comes from a replica of one source unit at the input current plus a
* fixed 0.2 V, so the sources keep the same Vds at every corner.
Vsupply vdd  0 {vdd}
Iin     vdd  iin  7.7u
Vout    out  0    dc 0.6 ac 1
Xdut    iin  out  vcas 0 furl_mirror_cascode

Ireplica vdd replica 7.7u
XMR      replica replica 0 0 sg13_lv_nmos w=5u l=2u ng=1
Vshift   vcas replica 0.2

.control
dc vout 0.3 0.6 0.3
let iout = -i(vout)
let error_0p3_pct = 100 * (iout[0] / (2 * 7.7u) - 1)
let error_0p6_pct = 100 * (iout[1] / (2 * 7.7u) - 1)
print error_0p3_pct error_0p6_pct

* small-signal output resistance at 0.6 V, 1 Hz
ac lin 1 1 1
let rout_mohm = real(-1 / i(vout)) / 1meg
print rout_mohm
.endc
.end
