sukcco sense: rest frequency and sensitivity from static capsule steps

.include ../ip/sukcco_analog.sp

.param vdd=1.2 iref_scale=1
.param cm=0.8p step=9f
.param tpre=0.3u tpre_end=0.845u
* the rail settles with a time constant of about 0.1 us, so 0.7 us holds leave 0.1% of a step
.param tw=0.3u thold=0.7u
.param t0=1.6u t1={t0+tw} t2={t1+thold} t3={t2+tw} t4={t3+thold} t5={t4+tw} t6={t5+thold} t7={t6+tw}
.csparam t0={t0}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t5={t5}
.csparam t6={t6}
.csparam t7={t7}
.csparam cstep={step}

* supplies and reference
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref iref {5u*iref_scale}
cref iref 0 1p

* enable, and the pre-charge pulse that the logic gives two frame edges later
ven en_src 0 pwl(0 0 {tpre} 0 {tpre+1n} {vdd})
ren en_src en 1k
vpre pre_src 0 pwl(0 0 {tpre} 0 {tpre+1n} {vdd} {tpre_end} {vdd} {tpre_end+1n} 0)
rpre pre_src pre 1k

xdut vdda 0 iref en pre sns_bp sns_mb clk1 clk2 clk3 clk4 clk5 sukcco_analog

* logic inputs
cl1 clk1 0 10f
cl2 clk2 0 10f
cl3 clk3 0 10f
cl4 clk4 0 10f
cl5 clk5 0 10f

* capsule, membrane and substrate both bonded to sns_mb
rs sns_bp nbp 2k
cmem nbp nmem {cm-step}
cp1 sns_bp 0 150f
rbond_mb sns_mb nmem 1
rbond_sub sns_mb nsub 1
cp2 nmem nsub 2p

* bench steps of the capsule: rest, +9 fF, -9 fF, +9 fF
vsw1 sw1 0 pwl(0 1 {t3} 1 {t3+1n} 0 {t5} 0 {t5+1n} 1)
vsw2 sw2 0 pwl(0 0 {t1} 0 {t1+1n} 1 {t3} 1 {t3+1n} 0 {t5} 0 {t5+1n} 1)
s1 nbp nstep1 sw1 0 step_switch
cstep1 nstep1 nmem {step}
s2 nbp nstep2 sw2 0 step_switch
cstep2 nstep2 nmem {step}
.model step_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.tran 0.5n {t7+50n}

* rail, its dip at the capsule edges and header headroom over the rest window
.meas tran vring_v avg v(xdut.vring) from={t0} to={t1}
.meas tran vring_max max v(xdut.vring) from={t0} to={t1}
.meas tran vring_min min v(xdut.vring) from={t0} to={t1}
.meas tran rail_dip_mv param='(vring_max-vring_min)*1e3'
.meas tran vcas_avg avg v(xdut.xheader.ncas) from={t0} to={t1}
.meas tran vsd_source_v param='vdd-vcas_avg'
.meas tran vsd_cascode_v param='vcas_avg-vring_v'
.meas tran idd_avg avg i(vdda) from={t0} to={t1}
.meas tran idd_ua param='-idd_avg*1e6'

* sensor node extremes
.meas tran ph1_max_v max v(sns_bp) from={t0} to={t7}
.meas tran ph1_min_v min v(sns_bp) from={t0} to={t7}
.meas tran ph2_max_v max v(sns_mb) from={t0} to={t7}
.meas tran ph2_min_v min v(sns_mb) from={t0} to={t7}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
echo "$&t0 $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7" > sense_windows.txt
echo "$&cstep" > sense_step.txt
wrdata sense.dat v(clk1) v(clk2) v(clk3) v(clk4) v(clk5)
quit
.endc

.end
