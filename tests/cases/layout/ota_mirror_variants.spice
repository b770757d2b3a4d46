** furl_mirror_cascode variants of the OTAs, at the sizes of furl_ota and furl_ota_hold
.subckt furl_mirror_cascode__x2_tail d g vss
XMO d g vss vss sg13_lv_nmos w=28.8u l=2u ng=96 m=1
XMDS vss vss vss vss sg13_lv_nmos w=0.6u l=2u ng=2 m=1
.ends

.subckt furl_mirror_cascode__x2_booster_tail d g vdd
XMO d g vdd vdd sg13_lv_pmos w=1.2u l=2u ng=3 m=1
XMDS vdd vdd vdd vdd sg13_lv_pmos w=0.8u l=2u ng=2 m=1
.ends

.subckt furl_mirror_cascode__x2_booster_load iin iout vss
XMI iin iin vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMO iout iin vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMDS vss vss vss vss sg13_lv_nmos w=0.3u l=2u ng=2 m=1
.ends

.subckt furl_mirror_cascode__x2_fold da db ma mb g vcas vdd
XMI ma g vdd vdd sg13_lv_pmos w=42.72u l=1u ng=96 m=1
XMO mb g vdd vdd sg13_lv_pmos w=42.72u l=1u ng=96 m=1
XMCI da vcas ma vdd sg13_lv_pmos w=59.12u l=1u ng=16 m=1
XMCO db vcas mb vdd sg13_lv_pmos w=59.12u l=1u ng=16 m=1
XMDS vdd vdd vdd vdd sg13_lv_pmos w=0.89u l=1u ng=2 m=1
XMDC vdd vdd vdd vdd sg13_lv_pmos w=7.39u l=1u ng=2 m=1
.ends

.subckt furl_mirror_cascode__x2_sink da db ma mb g ca cb vss
XMI ma g vss vss sg13_lv_nmos w=28.8u l=4u ng=48 m=1
XMO mb g vss vss sg13_lv_nmos w=28.8u l=4u ng=48 m=1
XMCI da ca ma vss sg13_lv_nmos w=15.8u l=1u ng=2 m=1
XMCO db cb mb vss sg13_lv_nmos w=15.8u l=1u ng=2 m=1
XMDS vss vss vss vss sg13_lv_nmos w=1.2u l=4u ng=2 m=1
XMDC vss vss vss vss sg13_lv_nmos w=15.8u l=1u ng=2 m=1
.ends

.subckt furl_mirror_cascode__hold_sink da db ma mb g ca cb vss
XMI ma g vss vss sg13_lv_nmos w=5.4u l=4u ng=9 m=1
XMO mb g vss vss sg13_lv_nmos w=5.4u l=4u ng=9 m=1
XMCI da ca ma vss sg13_lv_nmos w=2.95u l=1u ng=1 m=1
XMCO db cb mb vss sg13_lv_nmos w=2.95u l=1u ng=1 m=1
XMDS vss vss vss vss sg13_lv_nmos w=1.2u l=4u ng=2 m=1
XMDC vss vss vss vss sg13_lv_nmos w=5.9u l=1u ng=2 m=1
.ends
