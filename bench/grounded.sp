sukcco grounded: one copy of the front end, capsule cross-connected or grounded, at the bench's header current

.include ../ip/sukcco_analog.sp

.param vdd=1.2
.param cm=0.8p step=9f
.param tpre=0.3u tpre_end=0.845u
.param tw=0.3u tgap=0.4u
.param t0=1.6u t1={t0+tw} t2={t1+tgap} t3={t2+tw} t4={t3+tgap} t5={t4+tw} t6={t5+tgap} t7={t6+tw}
.csparam t0={t0}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t5={t5}
.csparam t6={t6}
.csparam t7={t7}
.csparam cstep={step}

* cross-connected: membrane and substrate both bonded to ph2
.subckt capsule_cross bp mb sw1 sw2
rs bp nbp 2k
cmem nbp nmem {cm-step}
cp1 bp 0 150f
rmb mb nmem 1
rsub mb nsub 1
cp2 nmem nsub 2p
s1 nbp nst1 sw1 0 step_switch
cst1 nst1 nmem {step}
s2 nbp nst2 sw2 0 step_switch
cst2 nst2 nmem {step}
.ends capsule_cross

* grounded: membrane on ph2, backplate and substrate on vss, so cp1 is shorted and left out
.subckt capsule_grounded bp mb sw1 sw2
rs 0 nbp 2k
cmem nbp nmem {cm-step}
rmb mb nmem 1
cp2 nmem 0 2p
s1 nbp nst1 sw1 0 step_switch
cst1 nst1 nmem {step}
s2 nbp nst2 sw2 0 step_switch
cst2 nst2 nmem {step}
.ends capsule_grounded

.model step_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref iref 5u
cref iref 0 1p

ven en_src 0 pwl(0 0 {tpre} 0 {tpre+1n} {vdd})
ren en_src en 1k
vpre pre_src 0 pwl(0 0 {tpre} 0 {tpre+1n} {vdd} {tpre_end} {vdd} {tpre_end+1n} 0)
rpre pre_src pre 1k

xdut vdda 0 iref en pre sns_bp sns_mb clk1 clk2 clk3 clk4 clk5 sukcco_analog
cl1 clk1 0 10f
cl2 clk2 0 10f
cl3 clk3 0 10f
cl4 clk4 0 10f
cl5 clk5 0 10f
xcapsule sns_bp sns_mb sw1 sw2 capsule_cross

* bench steps of the capsule: rest, +9 fF, -9 fF, +9 fF
vsw1 sw1 0 pwl(0 1 {t3} 1 {t3+1n} 0 {t5} 0 {t5+1n} 1)
vsw2 sw2 0 pwl(0 0 {t1} 0 {t1+1n} 1 {t3} 1 {t3+1n} 0 {t5} 0 {t5+1n} 1)

.tran 0.5n {t7+10n}

.meas tran idd_avg avg i(vdda) from={t0} to={t1}

.control
set num_threads=1
save v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) i(vdda)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
echo "$&t0 $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7" > grounded_windows.txt
echo "$&cstep" > grounded_step.txt
wrdata grounded.dat v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) i(vdda)
quit
.endc

.end
