ring inverter delay at $corner
.lib cornerMOSlv.lib mos_$corner
.option method=gear reltol=1e-4
.temp $temp
.param rail=$rail edge=$edge hold=$hold cload=$load
.param middle={2*edge+hold} end={2*edge+2*hold}

.subckt inverter input output rail ground
xp output input rail rail sg13_lv_pmos w=$wp l=$l ng=1
xn output input ground ground sg13_lv_nmos w=$wn l=$l ng=1
.ends inverter

* the driver carries the same load, so the gate edge matches the ring
vstep step 0 pulse(0 {rail} {edge} {edge} {edge} {hold} {4*hold})
rstep step input 1k
vdrive drive_rail 0 {rail}
xdrive input drive drive_rail 0 inverter
cdrive drive 0 {cload}

* inverter under test
vsense drive gate 0
vrail dut_rail 0 {rail}
xdut gate out dut_rail 0 inverter
cout out 0 {cload}

.tran {edge/50} {end+edge} 0 {edge/10}

.meas tran tplh trig v(gate) val={rail/2} fall=1 targ v(out) val={rail/2} rise=1
.meas tran tphl trig v(gate) val={rail/2} rise=1 targ v(out) val={rail/2} fall=1
.meas tran tup when v(out)={rail/2} rise=1
.meas tran tdown when v(out)={rail/2} fall=1
.meas tran vhigh find v(out) at={middle}
.meas tran vlow find v(out) at={end}
.meas tran ihigh find i(vrail) at={middle}
.meas tran ilow find i(vrail) at={end}
.meas tran qrail integ i(vrail) from=0 to={end}
.meas tran qfall integ i(vsense) from=0 to={middle}
.meas tran qrise integ i(vsense) from={middle} to={end}

.end
