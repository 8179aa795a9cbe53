sukcco restore_alone: one clean output edge each way a cycle, and equal delays, from plain and capsule phases

.param vdd=1.2

* rails at the two ends of the corner's ring rail, told apart by the supply
.param rail_lo={vdd > 1.26 ? 0.42 : (vdd > 1.14 ? 0.55 : 0.66)}
.param rail_hi={vdd > 1.26 ? 0.66 : (vdd > 1.14 ? 0.74 : 0.82)}

* phases at 32 MHz, above the fastest ring, and a 15 MHz capsule phase with the slowest slew
.param thigh=31.25n tlow=66.7n
.param fhigh={1/thigh} flow={1/tlow}
.param edge=3n kick=0.6
.param rise_short=9n rise_long=17n
.param start_5={rise_short-2.5n} start_10={rise_short-5n} start_20={rise_long-10n}
* the window spans 17 cycles at 32 MHz and 8 at 15 MHz
.param win_start=205n win_stop=738.6n
.csparam fhigh={fhigh}
.csparam flow={flow}
.csparam win_start={win_start}
.csparam win_stop={win_stop}

* delays are taken on one edge of each kind late in the window, from 2 ns before the edge starts
.param cycle_high=14 cycle_low=6
.param rise_p32={rise_short+cycle_high*thigh-2n} fall_p32={rise_p32+thigh/2}
.param rise_c5={start_5+cycle_high*thigh-2n} fall_c5={rise_c5+thigh/2}
.param rise_c10={start_10+cycle_high*thigh-2n} fall_c10={rise_c10+thigh/2}
.param rise_p15={rise_long+cycle_low*tlow-2n} fall_p15={rise_p15+tlow/2}
.param rise_c20={start_20+cycle_low*tlow-2n} fall_c20={rise_c20+tlow/2}

vdda vdda 0 {vdd}
vrlo vring_lo 0 {rail_lo}
vrhi vring_hi 0 {rail_hi}

* plain phases, few-ns edges
* the phases are written as functions of time, because repeated pwl sources stalled the time step
.func cycle(t, start, period) {(t-start)/period - floor((t-start)/period)}
.func plain(t, period, rail) {rail*max(0, min(1, min(t/edge, (period/2+edge-t)/edge)))}
bp32l in_p32l 0 v=plain(cycle(time, rise_short, thigh)*thigh, thigh, rail_lo)
bp32h in_p32h 0 v=plain(cycle(time, rise_short, thigh)*thigh, thigh, rail_hi)
bp15l in_p15l 0 v=plain(cycle(time, rise_long, tlow)*tlow, tlow, rail_lo)
bp15h in_p15h 0 v=plain(cycle(time, rise_long, tlow)*tlow, tlow, rail_hi)

* capsule phases: kicked beyond the rails by the neighbouring phase, then slewed back by their own stage
.func capsule(t, period, ramp, rail) {t < 1n ? -kick*t/1n : t < 1n+ramp ? -kick+(rail+kick)*(t-1n)/ramp :
+ t < period/2 ? rail : t < period/2+1n ? rail+kick*(t-period/2)/1n :
+ t < period/2+1n+ramp ? rail+kick-(rail+kick)*(t-period/2-1n)/ramp : 0}
bc5l in_c5l 0 v=capsule(cycle(time, start_5, thigh)*thigh, thigh, 5n, rail_lo)
bc5h in_c5h 0 v=capsule(cycle(time, start_5, thigh)*thigh, thigh, 5n, rail_hi)
bc10l in_c10l 0 v=capsule(cycle(time, start_10, thigh)*thigh, thigh, 10n, rail_lo)
bc10h in_c10h 0 v=capsule(cycle(time, start_10, thigh)*thigh, thigh, 10n, rail_hi)
bc20l in_c20l 0 v=capsule(cycle(time, start_20, tlow)*tlow, tlow, 20n, rail_lo)
bc20h in_c20h 0 v=capsule(cycle(time, start_20, tlow)*tlow, tlow, 20n, rail_hi)

* restorers, each with the 10 fF of a logic input
xp32l vdda vring_lo 0 in_p32l out_p32l sukcco_restore
xp32h vdda vring_hi 0 in_p32h out_p32h sukcco_restore
xp15l vdda vring_lo 0 in_p15l out_p15l sukcco_restore
xp15h vdda vring_hi 0 in_p15h out_p15h sukcco_restore
xc5l vdda vring_lo 0 in_c5l out_c5l sukcco_restore
xc5h vdda vring_hi 0 in_c5h out_c5h sukcco_restore
xc10l vdda vring_lo 0 in_c10l out_c10l sukcco_restore
xc10h vdda vring_hi 0 in_c10h out_c10h sukcco_restore
xc20l vdda vring_lo 0 in_c20l out_c20l sukcco_restore
xc20h vdda vring_hi 0 in_c20h out_c20h sukcco_restore
cp32l out_p32l 0 10f
cp32h out_p32h 0 10f
cp15l out_p15l 0 10f
cp15h out_p15h 0 10f
cc5l out_c5l 0 10f
cc5h out_c5h 0 10f
cc10l out_c10l 0 10f
cc10h out_c10h 0 10f
cc20l out_c20l 0 10f
cc20h out_c20h 0 10f

.tran 20p 745n

* delays from the input's mid-rail to the output's
.meas tran rp32l trig v(in_p32l) val={rail_lo/2} td={rise_p32} rise=1 targ v(out_p32l) val={vdd/2} td={rise_p32} rise=1
.meas tran fp32l trig v(in_p32l) val={rail_lo/2} td={fall_p32} fall=1 targ v(out_p32l) val={vdd/2} td={fall_p32} fall=1
.meas tran rp32h trig v(in_p32h) val={rail_hi/2} td={rise_p32} rise=1 targ v(out_p32h) val={vdd/2} td={rise_p32} rise=1
.meas tran fp32h trig v(in_p32h) val={rail_hi/2} td={fall_p32} fall=1 targ v(out_p32h) val={vdd/2} td={fall_p32} fall=1
.meas tran rp15l trig v(in_p15l) val={rail_lo/2} td={rise_p15} rise=1 targ v(out_p15l) val={vdd/2} td={rise_p15} rise=1
.meas tran fp15l trig v(in_p15l) val={rail_lo/2} td={fall_p15} fall=1 targ v(out_p15l) val={vdd/2} td={fall_p15} fall=1
.meas tran rp15h trig v(in_p15h) val={rail_hi/2} td={rise_p15} rise=1 targ v(out_p15h) val={vdd/2} td={rise_p15} rise=1
.meas tran fp15h trig v(in_p15h) val={rail_hi/2} td={fall_p15} fall=1 targ v(out_p15h) val={vdd/2} td={fall_p15} fall=1
.meas tran rc5l trig v(in_c5l) val={rail_lo/2} td={rise_c5} rise=1 targ v(out_c5l) val={vdd/2} td={rise_c5} rise=1
.meas tran fc5l trig v(in_c5l) val={rail_lo/2} td={fall_c5} fall=1 targ v(out_c5l) val={vdd/2} td={fall_c5} fall=1
.meas tran rc5h trig v(in_c5h) val={rail_hi/2} td={rise_c5} rise=1 targ v(out_c5h) val={vdd/2} td={rise_c5} rise=1
.meas tran fc5h trig v(in_c5h) val={rail_hi/2} td={fall_c5} fall=1 targ v(out_c5h) val={vdd/2} td={fall_c5} fall=1
.meas tran rc10l trig v(in_c10l) val={rail_lo/2} td={rise_c10} rise=1 targ v(out_c10l) val={vdd/2} td={rise_c10} rise=1
.meas tran fc10l trig v(in_c10l) val={rail_lo/2} td={fall_c10} fall=1 targ v(out_c10l) val={vdd/2} td={fall_c10} fall=1
.meas tran rc10h trig v(in_c10h) val={rail_hi/2} td={rise_c10} rise=1 targ v(out_c10h) val={vdd/2} td={rise_c10} rise=1
.meas tran fc10h trig v(in_c10h) val={rail_hi/2} td={fall_c10} fall=1 targ v(out_c10h) val={vdd/2} td={fall_c10} fall=1
.meas tran rc20l trig v(in_c20l) val={rail_lo/2} td={rise_c20} rise=1 targ v(out_c20l) val={vdd/2} td={rise_c20} rise=1
.meas tran fc20l trig v(in_c20l) val={rail_lo/2} td={fall_c20} fall=1 targ v(out_c20l) val={vdd/2} td={fall_c20} fall=1
.meas tran rc20h trig v(in_c20h) val={rail_hi/2} td={rise_c20} rise=1 targ v(out_c20h) val={vdd/2} td={rise_c20} rise=1
.meas tran fc20h trig v(in_c20h) val={rail_hi/2} td={fall_c20} fall=1 targ v(out_c20h) val={vdd/2} td={fall_c20} fall=1
.meas tran delay_ns param='max(max(max(max(rp32l, fp32l), max(rp32h, fp32h)), max(max(rp15l, fp15l), max(rp15h, fp15h))),
+ max(max(max(rc5l, fc5l), max(rc5h, fc5h)), max(max(max(rc10l, fc10l), max(rc10h, fc10h)), max(max(rc20l, fc20l), max(rc20h, fc20h)))))*1e9'

* rising less falling delay of each phase, largest magnitude
.meas tran skew_ns param='max(max(max(abs(rp32l-fp32l), abs(rp32h-fp32h)), max(abs(rp15l-fp15l), abs(rp15h-fp15h))),
+ max(max(abs(rc5l-fc5l), abs(rc5h-fc5h)), max(max(abs(rc10l-fc10l), abs(rc10h-fc10h)), max(abs(rc20l-fc20l), abs(rc20h-fc20h)))))*1e9'

* capsule less plain delay of the same edge, rail and rate, largest magnitude
.meas tran capsule_rise_ns param='max(max(max(abs(rc5l-rp32l), abs(rc5h-rp32h)), max(abs(rc10l-rp32l), abs(rc10h-rp32h))),
+ max(abs(rc20l-rp15l), abs(rc20h-rp15h)))*1e9'
.meas tran capsule_fall_ns param='max(max(max(abs(fc5l-fp32l), abs(fc5h-fp32h)), max(abs(fc10l-fp32l), abs(fc10h-fp32h))),
+ max(abs(fc20l-fp15l), abs(fc20h-fp15h)))*1e9'
.meas tran capsule_diff_ns param='max(capsule_rise_ns, capsule_fall_ns)'

.control
set num_threads=1
run

* edges in the window at 20, 50 and 80% of the supply, each way
* a missing or extra edge changes every count, a runt changes one level's counts
let count = length(time)
let steps = count - 1
let gate = ((time gt win_start) and (time lt win_stop))[1,count-1]
let vsupply = mean(v(vdda))
let edge_errors = 0
let expect = floor((win_stop - win_start)*fhigh + 0.5)
foreach name p32l p32h c5l c5h c10l c10h
  let out = v(out_$name)
  foreach level 0.2 0.5 0.8
    let above = out gt $level*vsupply
    let up = floor(mean(gate*above[1,count-1]*not(above[0,count-2]))*steps + 0.5)
    let down = floor(mean(gate*above[0,count-2]*not(above[1,count-1]))*steps + 0.5)
    let edge_errors = edge_errors + abs(up - expect) + abs(down - expect)
  end
end
let expect = floor((win_stop - win_start)*flow + 0.5)
foreach name p15l p15h c20l c20h
  let out = v(out_$name)
  foreach level 0.2 0.5 0.8
    let above = out gt $level*vsupply
    let up = floor(mean(gate*above[1,count-1]*not(above[0,count-2]))*steps + 0.5)
    let down = floor(mean(gate*above[0,count-2]*not(above[1,count-1]))*steps + 0.5)
    let edge_errors = edge_errors + abs(up - expect) + abs(down - expect)
  end
end
print edge_errors

* stop here, or batch mode runs the .tran card a second time
quit
.endc

.end
