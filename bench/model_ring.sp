sukcco model: ring at three capsule values, the rest steps and a reference current step

.include ../ip/sukcco_analog.sp

xdut vdda 0 iref en pre sns_bp sns_mb clk1 clk2 clk3 clk4 clk5 sukcco_analog

.param tpre=0.3u tpre_end=0.845u
.param thold=0.7u tw=0.3u
.param w1=1.6u w2={w1+tw+thold} w3={w2+tw+thold} w4={w3+tw+thold} w5={w4+tw+thold} w6={w5+tw+thold}
.param tend={w6+tw}
.csparam w1={w1}
.csparam w2={w2}
.csparam w3={w3}
.csparam w4={w4}
.csparam w5={w5}
.csparam w6={w6}
.csparam tw={tw}

* supplies and reference, 10% more reference current in the last state
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref iref pwl(0 5u {w6-thold} 5u {w6-thold+10n} 5.5u)
cref iref 0 1p

* enable, and the pre-charge pulse that the logic gives two frame edges later
ven en_src 0 pwl(0 0 {tpre} 0 {tpre+1n} {vdd})
ren en_src en 1k
vpre pre_src 0 pwl(0 0 {tpre} 0 {tpre+1n} {vdd} {tpre_end} {vdd} {tpre_end+1n} 0)
rpre pre_src pre 1k

* logic inputs
cl1 clk1 0 10f
cl2 clk2 0 10f
cl3 clk3 0 10f
cl4 clk4 0 10f
cl5 clk5 0 10f

* capsule, membrane and substrate both bonded to sns_mb
rs sns_bp nbp 2k
cmem nbp nmem 591f
cp1 sns_bp 0 150f
rbond_mb sns_mb nmem 1
rbond_sub sns_mb nsub 1
cp2 nmem nsub 2p

* bench capacitors: 0.8 pF, +9 fF, -9 fF, 1.0 pF, 0.6 pF, then 0.8 pF again
vsa swa 0 pwl(0 1 {w5-thold} 1 {w5-thold+1n} 0 {w6-thold} 0 {w6-thold+1n} 1)
vsb swb 0 pwl(0 0 {w4-thold} 0 {w4-thold+1n} 1 {w5-thold} 1 {w5-thold+1n} 0)
vsc swc 0 pwl(0 1 {w3-thold} 1 {w3-thold+1n} 0 {w4-thold} 0 {w4-thold+1n} 1)
vsd swd 0 pwl(0 0 {w2-thold} 0 {w2-thold+1n} 1 {w3-thold} 1 {w3-thold+1n} 0)
sa nbp na swa 0 step_switch
ca na nmem 200f
sb nbp nb swb 0 step_switch
cb nb nmem 200f
sc nbp nc swc 0 step_switch
cc nc nmem 9f
sd nbp nd swd 0 step_switch
cd nd nmem 9f
.model step_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.tran 0.5n {tend+20n}

.control
set num_threads=1
save v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(sns_bp) v(sns_mb) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.vring)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
echo "$&w1 $&w2 $&w3 $&w4 $&w5 $&w6 $&tw" > model_windows.txt
wrdata model_ring.dat v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(sns_bp) v(sns_mb) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.vring)
quit
.endc

.end
