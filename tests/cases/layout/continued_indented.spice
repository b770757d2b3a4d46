** parameters on an indented continuation line, as ngspice accepts
.subckt continued d g s sub
XM1 d g s sub sg13_lv_nmos w=2u l=0.13u
    + ng=2 m=1
.ends
