include = "tests/cases/rows_main.limits.toml"

[[spec]]
name = "pulse_current_mismatch"
figure = "dac_pulse.current_ua"
min = 1.4
max = 2.6
unit = "uA"
samples = 3
corners = ["tt", "slow_cold", "fast_hot"]
reason = "every mismatch sample at every corner must lie in the window"
about = "Pulse current of each of 3 mismatch samples"

[[spec]]
name = "loop_electrode_error"
figure = "loop.electrode_error_mv"
max = 10
unit = "mV"
about = "Largest electrode deviation from Vref"

[[spec]]
name = "decimator_setup_slack_slow"
figure = "decimator_flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own slow and fast corners"
about = "Setup slack at the slow corner"

[[spec]]
name = "shifter_reset_delay"
figure = "level_down_bench.reset_delay_ns"
max = 1000
unit = "ns"
about = "Delay from reset_n to reset_logic_n"
