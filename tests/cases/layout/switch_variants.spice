* switch_variants.spice    switch devices for the generator's bad and limit cases

.subckt switch_single a b en vdd vss
XMN   a en b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP   a en b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP2  a en b vdd sg13_lv_pmos w=2u   l=0.13u ng=2 m=1
XMNA  a en b a   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNG  a en b en  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNX  a en b x   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPB  a en b b   sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends

.subckt switch_gate a b en vdd vss
XMN   a en b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP   a enb b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPI  enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNI  enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNIX enb en x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPIB enb en vdd vss sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPV  a enb b vss sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPIV enb en vss vss sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
