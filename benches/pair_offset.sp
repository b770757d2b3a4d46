* pair_offset.sp    furl_diffpair input offset at balanced drain currents

* Both drains sit at the OTA's folding node level, so the figure is the
* differential input at which the two drain currents are equal.
.param vcm=0.6 vfold=0.97 itail=15.5u

Vdp     dp    0    {vfold}
Vdn     dn    0    {vfold}
Vcm     cm    0    {vcm}
Vdiff   diff  0    0
Einp    inp   cm   diff 0  0.5
Einn    inn   cm   diff 0 -0.5
Itail   tail  0    {itail}
Xdut    inp inn dp dn tail 0 furl_diffpair

.control
dc vdiff -30m 30m 0.1m
let imbalance = i(vdp) - i(vdn)
meas dc offset find v(diff) when imbalance=0
let offset_mv = 1000 * offset
print offset_mv
.endc
.end
