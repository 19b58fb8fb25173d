[[spec]]
name = "noise_current"
figure = "noise.in_rms_na"
max = 1.0
unit = "nA rms"
about = "Input-referred current noise"

[[spec]]
name = "offset_residual"
figure = "chain.offset_mv"
max = 0.6
unit = "mV"
about = "Residual input offset"
samples = 2

[[spec]]
name = "psrr"
figure = "psrr.psrr_1k_db"
min = 60
stretch = true
unit = "dB"
about = "Supply rejection at 1 kHz"

[[spec]]
name = "flow_fast_slack"
figure = "flow.fast_slack_ns"
min = 0
unit = "ns"
about = "Worst slack, fast corner"
