Electrode at the parameter vref

.param vref=1.0

* electrode
Vout out 0 {vref}
Rload out 0 1k

.control
op
let vref_v = v(out)
print vref_v
.endc

.end
