** device line with a model but no nets
.subckt no_nets d g s sub
XM1 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
