** continuation line ahead of any statement
+ w=1u l=0.13u
.subckt early d g s sub
XM1 d g s sub sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
