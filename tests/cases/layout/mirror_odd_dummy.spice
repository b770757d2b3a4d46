.subckt furl_mirror_cascode iin iout vcas vss
*.PININFO iin:B iout:B vcas:I vss:B
XMCI iin vcas xi vss sg13_lv_nmos w=5u l=2u ng=1 m=1
XMCO iout vcas xo vss sg13_lv_nmos w=10u l=2u ng=2 m=1
XMDC vss vss vss vss sg13_lv_nmos w=10u l=2u ng=2 m=1
XMI xi iin vss vss sg13_lv_nmos w=5u l=2u ng=1 m=1
XMO xo iin vss vss sg13_lv_nmos w=10u l=2u ng=2 m=1
XMDS vss vss vss vss sg13_lv_nmos w=15u l=2u ng=3 m=1
.ends
