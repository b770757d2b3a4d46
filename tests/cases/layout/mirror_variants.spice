** furl_mirror_cascode variants for the generator's own test cases
.subckt furl_mirror_cascode__ratio_source da db ma mb g vcas vss
XMI ma g vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
XMO mb g vss vss sg13_lv_nmos w=6u l=1u ng=6 m=1
XMCI da vcas ma vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMCO db vcas mb vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMDS vss vss vss vss sg13_lv_nmos w=2u l=1u ng=2 m=1
XMDC vss vss vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
.ends

.subckt furl_mirror_cascode__ratio_cascode da db ma mb g vcas vss
XMI ma g vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
XMO mb g vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
XMCI da vcas ma vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMCO db vcas mb vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XMDS vss vss vss vss sg13_lv_nmos w=2u l=1u ng=2 m=1
XMDC vss vss vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
.ends

.subckt furl_mirror_cascode__odd_cascode_dummy da db ma mb g vcas vss
XMI ma g vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
XMO mb g vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
XMCI da vcas ma vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMCO db vcas mb vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMDS vss vss vss vss sg13_lv_nmos w=2u l=1u ng=2 m=1
XMDC vss vss vss vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
.ends

.subckt furl_mirror_cascode__four_dummies da db ma mb g vcas vss
XMI ma g vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
XMO mb g vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
XMCI da vcas ma vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMCO db vcas mb vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMDS vss vss vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
XMDC vss vss vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
.ends

.subckt furl_mirror_cascode__diode_rows iin iout vcas vss
XMI xi iin vss vss sg13_lv_nmos w=2u l=1u ng=2 m=1
XMO xo iin vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
XMCI iin vcas xi vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1
XMCO iout vcas xo vss sg13_lv_nmos w=6u l=0.5u ng=2 m=1
XMDS vss vss vss vss sg13_lv_nmos w=2u l=1u ng=2 m=1
XMDC vss vss vss vss sg13_lv_nmos w=6u l=0.5u ng=2 m=1
.ends

.subckt furl_mirror_cascode__stack_buses iin iout xi xo vcas vss
XMI xi iin vss vss sg13_lv_nmos w=2u l=1u ng=2 m=1
XMO xo iin vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
XMCI iin vcas xi vss sg13_lv_nmos w=6u l=0.5u ng=2 m=1
XMCO iout vcas xo vss sg13_lv_nmos w=12u l=0.5u ng=4 m=1
XMDS vss vss vss vss sg13_lv_nmos w=2u l=1u ng=2 m=1
XMDC vss vss vss vss sg13_lv_nmos w=6u l=0.5u ng=2 m=1
.ends

.subckt furl_mirror_cascode__stack_straps iin iout xi xo vcas vss
XMI xi iin vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMO xo iin vss vss sg13_lv_nmos w=2u l=1u ng=2 m=1
XMCI iin vcas xi vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1
XMCO iout vcas xo vss sg13_lv_nmos w=6u l=0.5u ng=2 m=1
XMDS vss vss vss vss sg13_lv_nmos w=2u l=1u ng=2 m=1
XMDC vss vss vss vss sg13_lv_nmos w=6u l=0.5u ng=2 m=1
.ends

.subckt furl_mirror_cascode__one_branch d m g vcas vdd
XMO m g vdd vdd sg13_lv_pmos w=6u l=1u ng=6 m=1
XMCO d vcas m vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XMDS vdd vdd vdd vdd sg13_lv_pmos w=2u l=1u ng=2 m=1
XMDC vdd vdd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
.ends

.subckt furl_mirror_cascode__diode_open iin iout vss
XMI x iin vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMO iout iin vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMDS vss vss vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
.ends

.subckt furl_mirror_cascode__dummy_on_gate d g vss
XMO d g vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
XMDS vss g vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
.ends

.subckt furl_mirror_cascode__extra_port d g spare vss
XMO d g vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
XMDS vss vss vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
.ends
