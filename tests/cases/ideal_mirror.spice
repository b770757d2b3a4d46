* ideal_mirror.spice    ideal stand-in for the mirror, for the bench arithmetic
.subckt furl_mirror_cascode iin iout vcas vss
Rinput  iin  vss 50k
Ioutput iout vss {output}
Routput iout vss 2meg
.ends
