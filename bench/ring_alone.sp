sukcco ring_alone: ring frequency and raw edge spacing on an ideal rail current

.param vdd=1.2
.param iring=50u
.param thold=200n
.param win_start=2u win_stop=4u
.csparam win_start={win_start}
.csparam win_stop={win_stop}

* rail: ideal current from zero into the reservoir, so vring ramps up from vss
irail 0 vring pwl(0 0 10n {iring})
crail vring 0 36p
rleak vring 0 1g

xdut vring 0 ph1 ph2 ph3 ph4 ph5 sukcco_ring

* defined start: ph3 held low while the rail comes up, as in power-down
vhold hold 0 pwl(0 1 {thold} 1 {thold+1n} 0)
shold ph3 0 hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* capsule, membrane and substrate both bonded to ph2
rs ph1 nbp 2k
cmem nbp nmem 0.8p
cp1 ph1 0 150f
rbond_mb ph2 nmem 1
rbond_sub ph2 nsub 1
cp2 nmem nsub 2p

* pad and bond estimates, restorer inputs
cpad1 ph1 0 100f
cpad2 ph2 0 100f
cin1 ph1 0 3f
cin2 ph2 0 3f
cin3 ph3 0 3f
cin4 ph4 0 3f
cin5 ph5 0 3f

.tran 0.1n {win_stop} 0 0.2n

.meas tran vring_v avg v(vring) from={win_start} to={win_stop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
echo "$&win_start $&win_stop" > ring_window.txt
wrdata ring_alone.dat v(vring) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5)
quit
.endc

.end
