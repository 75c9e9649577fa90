* Drain charge of one half of pa_core's switch, off, with its drain ramped from 0 to top

* The ramp takes half a period at 1.8 GHz, about as long as the drain's rise in the stage.
.param vcas=1.842 g1_ratio=0.636 top=4.1 start=100p rise={0.5/1.8g}

Xstack drain vcg1 vcg2 0 stack
Vcg1 vcg1 0 {g1_ratio*vcas}
Vcg2 vcg2 0 {vcas}
Vdrain drain 0 pwl(0 0 {start} 0 {start+rise} {top} {2*start+rise} {top})

.control
set num_threads=1
tran 0.5p 0.6n
write out.raw
.endc

.end
