.subckt sukcco_decap vring vss

* ring rail reservoir, about 9 pF
xc1 vring vss cap_cmim w=55u l=55u
xc2 vring vss cap_cmim w=55u l=55u

.ends sukcco_decap
