* ideal_pair_minus.spice    stand-in furl_diffpair with an offset of -3 mV

* The same exponential pair with the 3 mV on the inn half, so the pair
* balances at V(inp) - V(inn) = -3 mV.
.subckt furl_diffpair inp inn dp dn tail vss
Bp dp tail I = 1u * exp((v(inp) - v(tail)) / 50m)
Bn dn tail I = 1u * exp((v(inn) - v(tail) - 3m) / 50m)
.ends
