sukcco model: device noise of the ring stages with every phase held at half the rail

.include model_rail.sp

xring vring 0 ph1 ph2 ph3 ph4 ph5 sukcco_ring
vrail vring 0 {vrail}

* each stage drives its held phase, so its noise current flows in that source
vph1 ph1 0 {vrail/2}
vph2 ph2 0 {vrail/2}
vph3 ph3 0 {vrail/2}
vph4 ph4 0 {vrail/2}
vph5 ph5 0 {vrail/2}

* weighted sum of the five stage currents, weights from the stage delays
h1 out1 0 vph1 {gain1}
h2 out2 out1 vph2 {gain2}
h3 out3 out2 vph3 {gain3}
h4 out4 out3 vph4 {gain4}
h5 out out4 vph5 {gain5}
vin in 0 dc 0 ac 1
rin in 0 1k

.control
set num_threads=1
* klu gives wrong noise
option sparse
noise v(out) vin dec 10 1 100meg 1
setplot previous
set filetype=ascii
write model_ring_noise.raw
quit
.endc

.end
