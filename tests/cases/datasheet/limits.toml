kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "dco_range"
figure = "dco.range_spare_pct"
min = 10
unit = "%"
about = "least spare of the tuning range"

[[spec]]
name = "esed_mismatch"
figure = "esed.mismatch_ps"
max = 3
unit = "ps"
samples = 3
about = "untrimmed rising against falling path delay, worst sample"

[[spec]]
name = "model_jitter"
figure = "model.jitter_ps"
max = 8
unit = "ps"
corners = ["typ"]
about = "integrated jitter, a model estimate"

[[spec]]
name = "model_jitter_stretch"
figure = "model.jitter_ps"
max = 6
unit = "ps"
corners = ["typ"]
stretch = true

[[spec]]
name = "loop_spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
about = "reference spur at 600 MHz"
