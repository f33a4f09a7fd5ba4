kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.7
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 50

[[spec]]
name = "gain"
figure = "gain.conversion_v_per_pc"
min = 0.45
max = 0.55
unit = "V/pC"
about = "Charge-to-voltage gain"

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 60
unit = "deg"
about = "Phase margin"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 100
unit = "us"

[[spec]]
name = "pedestal"
figure = "pedestal.pedestal_mv"
min = -250
max = 250
unit = "mV"
samples = 3
about = "Pedestal after trim"

[[spec]]
name = "trim_population"
figure = "model.population_pedestal_mv"
max = 250
unit = "mV"
about = "Model population pedestal"

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
corners = ["typical"]
about = "Sequencer bench failures"

[[spec]]
name = "pedestal_stretch"
figure = "pedestal.pedestal_mv"
min = -100
max = 100
unit = "mV"
samples = 3
stretch = true
