* mirror.sp    furl_mirror_cascode output current and output resistance

* vcas comes from a replica of one source unit at the input current plus a
* fixed 0.2 V, so the sources keep the same Vds at every corner.
Vsupply vdd  0 {vdd}
Iin     vdd  iin  7.7u
Vout    out  0    0.6
Xdut    iin  out  vcas 0 furl_mirror_cascode

Ireplica vdd replica 7.7u
XMR      replica replica 0 0 sg13_lv_nmos w=5u l=2u ng=1
Vshift   vcas replica 0.2

.control
dc vout 0.295 0.605 0.005
let iout = -i(vout)
meas dc iout_0p3 find iout at=0.3
meas dc iout_0p6 find iout at=0.6
meas dc iout_low find iout at=0.595
meas dc iout_high find iout at=0.605
let error_0p3_pct = 100 * (iout_0p3 / (2 * 7.7u) - 1)
let error_0p6_pct = 100 * (iout_0p6 / (2 * 7.7u) - 1)
let rout_mohm = 10m / (iout_high - iout_low) / 1meg
print error_0p3_pct error_0p6_pct rout_mohm
.endc
.end
