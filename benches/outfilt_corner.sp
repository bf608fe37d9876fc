Tick-Bridge output filter, differential corner from OUT_I - VREF_I to OUT - VREF
.include ../spice/outfilt.spice

* driven in anti-phase at mid-supply, each pin loaded by the adc's 2 pF
Vout OUT_I 0 dc {vdd/2} ac 0.5
Vref VREF_I 0 dc {vdd/2} ac 0.5 180
xdut OUT_I VREF_I OUT VREF 0 outfilt
Cadco OUT 0 2p
Cadcr VREF 0 2p

.control
ac dec 100 10k 100meg
let transfer = db(v(out) - v(vref))
meas ac flat find transfer at=10k
let edge = flat - 3.0103
meas ac corner when transfer=edge
meas ac at_10m find transfer at=10meg
let corner_mhz = corner/1e6
print corner_mhz flat at_10m
.endc
.end
