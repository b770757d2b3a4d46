** furl_diffpair with spare devices for the generator's own test cases
.subckt furl_diffpair inp inn dp dn tail vss
XMA   dp  inp tail vss sg13_lv_nmos w=20u   l=0.5u  ng=4 m=1
XMB   dn  inn tail vss sg13_lv_nmos w=20u   l=0.5u  ng=4 m=1
XMD   vss vss vss  vss sg13_lv_nmos w=20u   l=0.5u  ng=4 m=1
XMA2  dp  inp tail vss sg13_lv_nmos w=10u   l=0.5u  ng=2 m=1
XMB2  dn  inn tail vss sg13_lv_nmos w=10u   l=0.5u  ng=2 m=1
XMA3  dp  inp tail vss sg13_lv_nmos w=15u   l=0.5u  ng=3 m=1
XMB3  dn  inn tail vss sg13_lv_nmos w=15u   l=0.5u  ng=3 m=1
XMA4  dp  inp tail vss sg13_lv_nmos w=16u   l=0.5u  ng=4 m=1
XMB4  dn  inn tail vss sg13_lv_nmos w=16u   l=0.5u  ng=4 m=1
XMA8  dp  inp tail vss sg13_lv_nmos w=40u   l=0.5u  ng=8 m=1
XMB8  dn  inn tail vss sg13_lv_nmos w=40u   l=0.5u  ng=8 m=1
XMAN  dp  inp tail vss sg13_lv_nmos w=0.56u l=0.5u  ng=4 m=1
XMAS  dp  inp tail vss sg13_lv_nmos w=20u   l=0.12u ng=4 m=1
XMBT  dn  inn vss  vss sg13_lv_nmos w=20u   l=0.5u  ng=4 m=1
XMAP  dp  inp tail vss sg13_lv_pmos w=20u   l=0.5u  ng=4 m=1
XMD2  vss vss vss  vss sg13_lv_nmos w=10u   l=0.5u  ng=2 m=1
XMD4  vss vss vss  vss sg13_lv_nmos w=16u   l=0.5u  ng=4 m=1
XMDG  vss inp vss  vss sg13_lv_nmos w=20u   l=0.5u  ng=4 m=1
.ends

.subckt furl_diffpair_p inp inn dp dn tail vdd
XMA   dp  inp tail vdd sg13_lv_pmos w=0.7u  l=1u   ng=2 m=1
XMB   dn  inn tail vdd sg13_lv_pmos w=0.7u  l=1u   ng=2 m=1
XMD   vdd vdd vdd  vdd sg13_lv_pmos w=1.4u  l=1u   ng=4 m=1
XMA4  dp  inp tail vdd sg13_lv_pmos w=20u   l=0.5u ng=4 m=1
XMB4  dn  inn tail vdd sg13_lv_pmos w=20u   l=0.5u ng=4 m=1
XMD4  vdd vdd vdd  vdd sg13_lv_pmos w=20u   l=0.5u ng=4 m=1
XMAN  dp  inp tail vdd sg13_lv_nmos w=0.7u  l=1u   ng=2 m=1
XMDN  vdd vdd vdd  vdd sg13_lv_nmos w=1.4u  l=1u   ng=4 m=1
XMDS  vss vss vss  vss sg13_lv_pmos w=1.4u  l=1u   ng=4 m=1
.ends
