# Limits of the small configuration for the rows table tests

kind = "models"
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
name = "pulse_current"
figure = "dac_pulse.current_ua"
min = 1.4
max = 2.6
unit = "uA"
about = "Pulse current, untrimmed"

[[spec]]
name = "comparator_offset_sigma"
figure = "comparator_offset.offset_mv"
samples = 3
statistic = "sigma"
max = 5
unit = "mV"
about = "Comparator offset sigma"

[[spec]]
name = "model_sndr"
figure = "model.sndr_db"
min = 58
unit = "dB"
about = "SNDR of the model"

[[spec]]
name = "model_idle_tone_plain"
figure = "model.idle_tone_plain_dbfs"
stretch = true
unit = "dBFS"
about = "Largest in-band idle tone"

[[spec]]
name = "decimator_bench_failures"
figure = "decimator_bench.failures"
max = 0
corners = ["tt"]
reason = "the logic bench is a command that no analog corner bears on"
about = "Self-checking decimator bench"
