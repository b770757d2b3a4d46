* switch_ron.sp    furl_switch on-resistance at three signal levels

* Each switch carries 1 mV across it around its own level, so the figure is
* the small-signal resistance of the pair at that level.
.param level_low=0.4 level_mid=0.6 level_high=0.8 delta=1m

Vsupply vdd  0 {vdd}
Venable en   0 {vdd}

Valow   alow  0 {level_low+delta/2}
Vblow   blow  0 {level_low-delta/2}
Xlow    alow blow en vdd 0 furl_switch

Vamid   amid  0 {level_mid+delta/2}
Vbmid   bmid  0 {level_mid-delta/2}
Xmid    amid bmid en vdd 0 furl_switch

Vahigh  ahigh 0 {level_high+delta/2}
Vbhigh  bhigh 0 {level_high-delta/2}
Xhigh   ahigh bhigh en vdd 0 furl_switch

.control
op
let ron_0p4 = 1m / i(vblow)
let ron_0p6 = 1m / i(vbmid)
let ron_0p8 = 1m / i(vbhigh)
print ron_0p4 ron_0p6 ron_0p8
.endc
.end
