sukcco powerdown: analog supply current with en low

.include ../ip/sukcco_analog.sp

.param vdd=1.2

* the reference has its own supply, so vdda carries the circuit alone
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref iref 5u
cref iref 0 1p

* en and pre held low by the logic
ven en_src 0 0
ren en_src en 1k
vpre pre_src 0 0
rpre pre_src pre 1k

xdut vdda 0 iref en pre sns_bp sns_mb clk1 clk2 clk3 clk4 clk5 sukcco_analog

cl1 clk1 0 10f
cl2 clk2 0 10f
cl3 clk3 0 10f
cl4 clk4 0 10f
cl5 clk5 0 10f

* capsule
rs sns_bp nbp 2k
cmem nbp nmem 0.8p
cp1 sns_bp 0 150f
rbond_mb sns_mb nmem 1
rbond_sub sns_mb nsub 1
cp2 nmem nsub 2p

.tran 5n 5u

.meas tran ipd_avg avg i(vdda) from=3u to=5u
.meas tran ipd_ua param='-ipd_avg*1e6'
.meas tran vring_pd_v avg v(xdut.vring) from=3u to=5u
.meas tran iref_v avg v(iref) from=3u to=5u

.end
