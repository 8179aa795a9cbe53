.subckt sukcco_ring vring vss ph1 ph2 ph3 ph4 ph5

* stage 1, drives ph1 (sensor backplate)
xp1 ph1 ph5 vring vring sg13_lv_pmos w=2.5u l=0.13u   ; minimum l for little charge, 2:1 for equal edges
xn1 ph1 ph5 vss vss sg13_lv_nmos w=1.25u l=0.13u   ; w from sense runs, vring 0.665 V at tt and 0.741 V at ss

* stage 2, drives ph2 (membrane and substrate)
xp2 ph2 ph1 vring vring sg13_lv_pmos w=2.5u l=0.13u
xn2 ph2 ph1 vss vss sg13_lv_nmos w=1.25u l=0.13u

* stages 3 to 5
xp3 ph3 ph2 vring vring sg13_lv_pmos w=2.5u l=0.13u
xn3 ph3 ph2 vss vss sg13_lv_nmos w=1.25u l=0.13u
xp4 ph4 ph3 vring vring sg13_lv_pmos w=2.5u l=0.13u
xn4 ph4 ph3 vss vss sg13_lv_nmos w=1.25u l=0.13u
xp5 ph5 ph4 vring vring sg13_lv_pmos w=2.5u l=0.13u
xn5 ph5 ph4 vss vss sg13_lv_nmos w=1.25u l=0.13u

.ends sukcco_ring
