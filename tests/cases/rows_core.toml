kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 70

[[spec]]
name = "pulse_current_extracted"
figure = "dac_pulse.current_ua"
min = 1.4
max = 2.6
unit = "uA"
about = "Pulse current of the extracted core alone"
