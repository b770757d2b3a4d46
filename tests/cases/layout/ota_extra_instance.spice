* furl_ota_hold with an extra reset gate XRX, for the layout generator's refusal
.subckt furl_ota_hold inp inn outp outn vcm nbt pbf pbc pbb vbr nbs rst pd vdd vss
*.PININFO inp:I inn:I outp:O outn:O vcm:B nbt:I pbf:I pbc:I pbb:I vbr:I nbs:I rst:I pd:I vdd:B vss:B
XPAIR inp inn fa fb tail vss furl_diffpair__hold_input
XTAIL tail nbt vss furl_mirror_cascode__hold_tail
XFOLD outn outp fa fb pbf pbc vdd furl_mirror_cascode__hold_fold
XSINK outn outp sa sb cm ga gb vss furl_mirror_cascode__hold_sink
XBTA bsa pbb vdd furl_mirror_cascode__hold_booster_tail
XBPA vbr sa bda ga bsa vdd furl_diffpair__hold_booster
XBLA bda ga vss furl_mirror_cascode__hold_booster_load
XBTB bsb pbb vdd furl_mirror_cascode__hold_booster_tail
XBPB vbr sb bdb gb bsb vdd furl_diffpair__hold_booster
XBLB bdb gb vss furl_mirror_cascode__hold_booster_load
XSENSE cms outp cms outn vss furl_cap_array__hold_sense
XSHIFT cms cm vss furl_cap_array__hold_shift
XRS cms vcm rst vdd vss furl_switch__hold_reset
XRG cm nbs rst vdd vss furl_switch__hold_reset
XRX cm nbs rst vdd vss furl_switch__hold_reset
XQP outp vss pd vss furl_switch__hold_pull
XQN outn vss pd vss furl_switch__hold_pull
XQC cm vss pd vss furl_switch__hold_pull
XQA ga vss pd vss furl_switch__hold_pull
XQB gb vss pd vss furl_switch__hold_pull
.ends

.subckt furl_diffpair__hold_input inp inn dp dn tail vss
XMA dp inp tail vss sg13_lv_nmos w=2.4u l=0.5u ng=4 m=1
XMB dn inn tail vss sg13_lv_nmos w=2.4u l=0.5u ng=4 m=1
XMD vss vss vss vss sg13_lv_nmos w=2.4u l=0.5u ng=4 m=1
.ends


.subckt furl_mirror_cascode__hold_tail d g vss
XMO d g vss vss sg13_lv_nmos w=5.4u l=2u ng=18 m=1
XMDS vss vss vss vss sg13_lv_nmos w=1.2u l=2u ng=4 m=1
.ends


.subckt furl_mirror_cascode__hold_fold da db ma mb g vcas vdd
XMI ma g vdd vdd sg13_lv_pmos w=8.01u l=1u ng=18 m=1
XMO mb g vdd vdd sg13_lv_pmos w=8.01u l=1u ng=18 m=1
XMCI da vcas ma vdd sg13_lv_pmos w=11.115u l=1u ng=9 m=1
XMCO db vcas mb vdd sg13_lv_pmos w=11.115u l=1u ng=9 m=1
XMDS vdd vdd vdd vdd sg13_lv_pmos w=2.67u l=1u ng=6 m=1
XMDC vdd vdd vdd vdd sg13_lv_pmos w=3.705u l=1u ng=3 m=1
.ends


.subckt furl_mirror_cascode__hold_sink da db ma mb g ca cb vss
XMI ma g vss vss sg13_lv_nmos w=5.4u l=4u ng=9 m=1
XMO mb g vss vss sg13_lv_nmos w=5.4u l=4u ng=9 m=1
XMCI da ca ma vss sg13_lv_nmos w=2.95u l=1u ng=1 m=1
XMCO db cb mb vss sg13_lv_nmos w=2.95u l=1u ng=1 m=1
XMDS vss vss vss vss sg13_lv_nmos w=5.4u l=4u ng=9 m=1
XMDC vss vss vss vss sg13_lv_nmos w=5.9u l=1u ng=2 m=1
.ends


.subckt furl_mirror_cascode__hold_booster_tail d g vdd
XMO d g vdd vdd sg13_lv_pmos w=1.2u l=2u ng=3 m=1
XMDS vdd vdd vdd vdd sg13_lv_pmos w=0.8u l=2u ng=2 m=1
.ends


.subckt furl_diffpair__hold_booster inp inn dp dn tail vdd
XMA dp inp tail vdd sg13_lv_pmos w=0.7u l=1u ng=2 m=1
XMB dn inn tail vdd sg13_lv_pmos w=0.7u l=1u ng=2 m=1
XMD vdd vdd vdd vdd sg13_lv_pmos w=1.4u l=1u ng=4 m=1
.ends


.subckt furl_mirror_cascode__hold_booster_load iin iout vss
XMI iin iin vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMO iout iin vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMDS vss vss vss vss sg13_lv_nmos w=0.3u l=2u ng=2 m=1
.ends


.subckt furl_cap_array__hold_sense sa_top sa_bot sb_top sb_bot vss
XCSA_1 sa_top sa_bot cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCSA_2 sa_top sa_bot cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCSB_1 sb_top sb_bot cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCSB_2 sb_top sb_bot cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD1 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD2 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD3 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD4 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD5 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD6 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD7 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD8 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD9 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD10 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD11 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD12 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
.ends


.subckt furl_cap_array__hold_shift shift_top shift_bot vss
XCL_1 shift_top shift_bot cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCL_2 shift_top shift_bot cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCL_3 shift_top shift_bot cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCL_4 shift_top shift_bot cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD1 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD2 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD3 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD4 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD5 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD6 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD7 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD8 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD9 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD10 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD11 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
XCD12 vss vss cap_cmim w=5.725e-6 l=5.725e-6 m=1
.ends


.subckt furl_switch__hold_reset a b en vdd vss
XMN a en b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP a enb b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPI enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends


.subckt furl_switch__hold_pull a b en vss
XMN a en b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

