.subckt sukcco_ring vring vss ph1 ph2 ph3 ph4 ph5

* every device is 0.5 um long or more: below that the drive moves 4 to 7 times over the corners
* against 1.3 to 2.4 times for the long weak stages, which would tilt the edge spacing with the corner

* stage 1, drives ph1 (sensor backplate)
xp1 ph1 ph5 vring vring sg13_lv_pmos w=12.6u l=0.5u ng=2   ; with xn2, slews the capsule on a ph1 rise
xn1 ph1 ph5 vss vss sg13_lv_nmos w=3u l=0.5u ng=2          ; with xp2 on a ph1 fall, stage 1 gate kept small for stage 5

* stage 2, drives ph2 (membrane and substrate)
xp2 ph2 ph1 vring vring sg13_lv_pmos w=34u l=0.5u ng=4     ; strong, so ph2 tracks ph1 and the capsule swings 2 vring
xn2 ph2 ph1 vss vss sg13_lv_nmos w=12u l=0.5u ng=4         ; sets the ph1 rise to ph3 rise pair with xp3

* stages 3 and 4, identical
xp3 ph3 ph2 vring vring sg13_lv_pmos w=3.9u l=1.5u         ; 5.9 um2 for matching, p/n 9 for equal edge pairs
xn3 ph3 ph2 vss vss sg13_lv_nmos w=0.42u l=1.5u            ; 0.63 um2 for matching, the weak side of each edge pair
xp4 ph4 ph3 vring vring sg13_lv_pmos w=3.9u l=1.5u
xn4 ph4 ph3 vss vss sg13_lv_nmos w=0.42u l=1.5u

* stage 5, drives the stage 1 gates
xp5 ph5 ph4 vring vring sg13_lv_pmos w=4.4u l=1.5u         ; lengthens the ph3 rise to ph5 rise pair
xn5 ph5 ph4 vss vss sg13_lv_nmos w=0.5u l=1.5u             ; weak, lengthens the ph4 rise to ph1 rise pair

.ends sukcco_ring
