[[spec]]
name   = "offset"
figure = "bench.offset_mv"
max    = 1.5
unit   = "mV"
about  = "offset over samples"

[[spec]]
name   = "margin"
figure = "bench.pm_deg"
min    = 60
unit   = "deg"

[[bench]]
name = "bench"
