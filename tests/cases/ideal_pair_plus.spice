* ideal_pair_plus.spice    stand-in furl_diffpair with an offset of +3 mV

* Exponential pair from ideal sources. The inp half needs 3 mV more gate
* drive than the inn half for the same current, so the pair balances at
* V(inp) - V(inn) = +3 mV.
.subckt furl_diffpair inp inn dp dn tail vss
Bp dp tail I = 1u * exp((v(inp) - v(tail) - 3m) / 50m)
Bn dn tail I = 1u * exp((v(inn) - v(tail)) / 50m)
.ends
