* ota_variants.spice    primitive instances of the OTAs, with the OTAs' own sizes

.subckt furl_diffpair__hold_input inp inn dp dn tail vss
XMA dp inp tail vss sg13_lv_nmos w=2.4u l=0.5u ng=4 m=1
XMB dn inn tail vss sg13_lv_nmos w=2.4u l=0.5u ng=4 m=1
XMD vss vss vss vss sg13_lv_nmos w=2.4u l=0.5u ng=4 m=1
.ends

.subckt furl_diffpair__x2_booster inp inn dp dn tail vdd
XMA dp inp tail vdd sg13_lv_pmos w=0.7u l=1u ng=2 m=1
XMB dn inn tail vdd sg13_lv_pmos w=0.7u l=1u ng=2 m=1
XMD vdd vdd vdd vdd sg13_lv_pmos w=1.4u l=1u ng=4 m=1
.ends

.subckt furl_switch__x2_reset a b en vdd vss
XMN a en b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP a enb b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPI enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

.subckt furl_switch__x2_pull a b en vss
XMN a en b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

.subckt furl_cap_array__x2_cmfb sa_top sa_bot sb_top sb_bot shift_top shift_bot vss
XCSA_1 sa_top sa_bot cap_cmim w=5.74u l=5.74u m=1
XCSA_2 sa_top sa_bot cap_cmim w=5.74u l=5.74u m=1
XCSB_1 sb_top sb_bot cap_cmim w=5.74u l=5.74u m=1
XCSB_2 sb_top sb_bot cap_cmim w=5.74u l=5.74u m=1
XCL_1 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_2 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_3 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_4 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_5 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_6 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_7 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_8 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_9 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_10 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_11 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_12 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_13 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_14 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_15 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_16 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_17 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_18 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_19 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_20 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_21 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_22 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_23 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_24 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_25 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_26 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCD1 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD2 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD3 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD4 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD5 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD6 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD7 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD8 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD9 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD10 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD11 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD12 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD13 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD14 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD15 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD16 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD17 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD18 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD19 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD20 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD21 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD22 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD23 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD24 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD25 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD26 vss vss cap_cmim w=5.74u l=5.74u m=1
.ends

.subckt furl_cap_array__hold_cmfb sa_top sa_bot sb_top sb_bot shift_top shift_bot vss
XCSA_1 sa_top sa_bot cap_cmim w=5.74u l=5.74u m=1
XCSA_2 sa_top sa_bot cap_cmim w=5.74u l=5.74u m=1
XCSB_1 sb_top sb_bot cap_cmim w=5.74u l=5.74u m=1
XCSB_2 sb_top sb_bot cap_cmim w=5.74u l=5.74u m=1
XCL_1 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_2 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_3 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCL_4 shift_top shift_bot cap_cmim w=5.74u l=5.74u m=1
XCD1 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD2 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD3 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD4 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD5 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD6 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD7 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD8 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD9 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD10 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD11 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD12 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD13 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD14 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD15 vss vss cap_cmim w=5.74u l=5.74u m=1
XCD16 vss vss cap_cmim w=5.74u l=5.74u m=1
.ends
