.subckt sukcco_ring vring vss ph1 ph2 ph3 ph4 ph5

* stage 2 is 0.25 um long to keep its gate load on ph1 small, which raises k. its drive moves more over the
* corners than that of the long weak stages, so the edge pairs are balanced between slow and fast.

* stage 1, drives ph1 (sensor backplate)
xp1 ph1 ph5 vring vring sg13_lv_pmos w=18.9u l=0.5u ng=2   ; with xn2, slews the capsule on a ph1 rise, full swing at fast
xn1 ph1 ph5 vss vss sg13_lv_nmos w=5.9u l=0.5u ng=2          ; with xp2 on a ph1 fall, stage 1 gate kept small for stage 5

* stage 2, drives ph2 (membrane and substrate)
xp2 ph2 ph1 vring vring sg13_lv_pmos w=17u l=0.25u ng=4     ; strong, so ph2 tracks ph1 and the capsule swings 2 vring
xn2 ph2 ph1 vss vss sg13_lv_nmos w=6u l=0.25u ng=4          ; sets the ph1 rise to ph3 rise pair with xp3

* stages 3 to 5, weak: long nmos for matching, pmos at 0.75 um to keep the phase loads small
xp3 ph3 ph2 vring vring sg13_lv_pmos w=6.2u l=0.75u         ; strong, the short side of the ph1 rise to ph3 rise pair
xn3 ph3 ph2 vss vss sg13_lv_nmos w=0.42u l=2.7u             ; 1.1 um2, lengthens the ph2 rise to ph4 rise pair
xp4 ph4 ph3 vring vring sg13_lv_pmos w=1.95u l=0.75u        ; 1.5 um2, weak side of the ph2 rise to ph4 rise pair
xn4 ph4 ph3 vss vss sg13_lv_nmos w=0.42u l=2u               ; 0.84 um2, with xp5 sets the ph3 rise to ph5 rise pair
xp5 ph5 ph4 vring vring sg13_lv_pmos w=1.72u l=0.75u        ; 1.3 um2, lengthens the ph3 rise to ph5 rise pair
xn5 ph5 ph4 vss vss sg13_lv_nmos w=0.59u l=1.5u             ; 0.89 um2, with xp1 sets the ph4 rise to ph1 rise pair

.ends sukcco_ring
