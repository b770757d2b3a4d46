* ideal_switch.spice    fixed resistor in place of the switch, for the bench arithmetic
.subckt furl_switch a b en vdd vss
Rpass a b 2k
.ends
