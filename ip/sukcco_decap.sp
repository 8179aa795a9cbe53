.subckt sukcco_decap vring vss

* ring rail reservoir, about 36 pF, rail dip of 10 to 12 mV at a capsule edge
xc1 vring vss cap_cmim w=75u l=80u
xc2 vring vss cap_cmim w=75u l=80u
xc3 vring vss cap_cmim w=75u l=80u
xc4 vring vss cap_cmim w=75u l=80u

.ends sukcco_decap
