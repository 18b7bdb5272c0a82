* gain mode pin, driven as a user drives it
* flat = 0 drives the pin low (PTAT mode, the specification's), flat = 1 drives it to the supply
* (flat mode), each through a driver's 10 kOhm. flat_open = 1 leaves the pin on 100 MOhm from half
* the supply, a pin left open or driven by a leaky node, which must read PTAT mode.
.param flat=0 flat_open=0
Vflat flat_source 0 {flat_open > 0.5 ? vdd/2 : flat*vdd}
Rflat flat_source flat {flat_open > 0.5 ? 100e6 : 10e3}
