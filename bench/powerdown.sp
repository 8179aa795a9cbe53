sukcco powerdown: analog supply current after the front end is powered down from running

.include ../ip/sukcco_analog.sp

.param vdd=1.2
.param tpre=0.3u tpre_end=0.845u toff=2.5u

* the reference has its own supply, so vdda carries the circuit alone
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref iref 5u
cref iref 0 1p

* a running window first, so power-down starts from a charged rail
ven en_src 0 pwl(0 0 {tpre} 0 {tpre+1n} {vdd} {toff} {vdd} {toff+1n} 0)
ren en_src en 1k
vpre pre_src 0 pwl(0 0 {tpre} 0 {tpre+1n} {vdd} {tpre_end} {vdd} {tpre_end+1n} 0)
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

.tran 5n 7.5u

.meas tran vring_run_v avg v(xdut.vring) from=2u to={toff}
.meas tran ipd_avg avg i(vdda) from=5.5u to=7.5u
.meas tran ipd_ua param='-ipd_avg*1e6'
.meas tran vring_pd_v avg v(xdut.vring) from=5.5u to=7.5u
.meas tran iref_v avg v(iref) from=5.5u to=7.5u

.end
