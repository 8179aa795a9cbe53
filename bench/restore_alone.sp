sukcco restore_alone: one clean output edge a cycle from plain and capsule phases

.param vdd=1.2

* rails at the two ends of the corner's ring rail, told apart by the supply
.param rail_lo={vdd > 1.26 ? 0.42 : (vdd > 1.14 ? 0.55 : 0.66)}
.param rail_hi={vdd > 1.26 ? 0.66 : (vdd > 1.14 ? 0.74 : 0.80)}

* phases at 32 MHz, above the fastest ring
.param freq=32e6 period={1/freq}
.param edge=3n kick=0.6 ramp=10n
.param start={period/4-ramp/2}
.param win_start=200n win_stop=1200n
.csparam freq={freq}
.csparam win_start={win_start}
.csparam win_stop={win_stop}

vdda vdda 0 {vdd}
vrlo vring_lo 0 {rail_lo}
vrhi vring_hi 0 {rail_hi}

* plain phase, few-ns edges
vpl in_pl 0 pulse(0 {rail_lo} {period/4} {edge} {edge} {period/2-edge} {period})
vph in_ph 0 pulse(0 {rail_hi} {period/4} {edge} {edge} {period/2-edge} {period})

* capsule phase: kicked beyond the rails by the neighbouring phase, then slewed back by its own stage
vcl in_cl 0 pwl(0 0 {start} 0 {start+1n} {-kick} {start+1n+ramp} {rail_lo}
+ {start+period/2} {rail_lo} {start+period/2+1n} {rail_lo+kick} {start+period/2+1n+ramp} 0 {period} 0) r=0
vch in_ch 0 pwl(0 0 {start} 0 {start+1n} {-kick} {start+1n+ramp} {rail_hi}
+ {start+period/2} {rail_hi} {start+period/2+1n} {rail_hi+kick} {start+period/2+1n+ramp} 0 {period} 0) r=0

* restorers, each with the 10 fF of a logic input
xpl vdda vring_lo 0 in_pl out_pl sukcco_restore
xph vdda vring_hi 0 in_ph out_ph sukcco_restore
xcl vdda vring_lo 0 in_cl out_cl sukcco_restore
xch vdda vring_hi 0 in_ch out_ch sukcco_restore
cpl out_pl 0 10f
cph out_ph 0 10f
ccl out_cl 0 10f
cch out_ch 0 10f

.tran 20p 1250n

* delay from the input's mid-rail to the output's, one rising edge late in the window
.meas tran tdpl trig v(in_pl) val={rail_lo/2} td=900n rise=1 targ v(out_pl) val={vdd/2} td=900n rise=1
.meas tran tdph trig v(in_ph) val={rail_hi/2} td=900n rise=1 targ v(out_ph) val={vdd/2} td=900n rise=1
.meas tran tdcl trig v(in_cl) val={rail_lo/2} td=900n rise=1 targ v(out_cl) val={vdd/2} td=900n rise=1
.meas tran tdch trig v(in_ch) val={rail_hi/2} td=900n rise=1 targ v(out_ch) val={vdd/2} td=900n rise=1
.meas tran delay_ns param='max(max(tdpl, tdph), max(tdcl, tdch))*1e9'

.control
set num_threads=1
run

* rising edges in the window at mid-swing, and crossings of 20% and 80% for runts
let count = length(time)
let steps = count - 1
let gate = ((time gt win_start) and (time lt win_stop))[1,count-1]
let expect = floor((win_stop - win_start)*freq + 0.5)
let vsupply = mean(v(vdda))
let edge_errors = 0
foreach name pl ph cl ch
  let out = v(out_$name)
  let mid = out gt 0.5*vsupply
  let low = out gt 0.2*vsupply
  let high = out gt 0.8*vsupply
  let edges = floor(mean(gate*mid[1,count-1]*not(mid[0,count-2]))*steps + 0.5)
  let crossings_low = floor(mean(gate*low[1,count-1]*not(low[0,count-2]))*steps + 0.5)
  let crossings_high = floor(mean(gate*high[1,count-1]*not(high[0,count-2]))*steps + 0.5)
  let edge_errors = edge_errors + abs(edges - expect) + abs(crossings_low - edges) + abs(crossings_high - edges)
end
print expect edge_errors

* stop here, or batch mode runs the .tran card a second time
quit
.endc

.end
