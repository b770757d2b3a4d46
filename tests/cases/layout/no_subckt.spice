** device lines without a subcircuit
XM1 d g s sub sg13_lv_nmos w=1u l=0.13u ng=1 m=1
