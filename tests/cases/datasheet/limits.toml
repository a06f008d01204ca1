# Typed-out limits of the datasheet tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "residue"
figure = "stage.residue_error_mv"
max = 1.95
unit = "mV"
about = "residue error"

[[spec]]
name = "pm_diff"
figure = "loop.pm_diff_deg"
min = 60
unit = "deg"
about = "phase margin"

[[spec]]
name = "threshold"
figure = "comparator.threshold_high_error_mv"
min = -60
max = 60
unit = "mV"
samples = 2
statistic = "3sigma"
corners = ["tt"]
reason = "the thresholds are set at the typical corner"
about = "threshold error"

[[spec]]
name = "settling"
figure = "step.settling_error_mv"
max = 0.9
unit = "mV"
about = "settling error"

[[spec]]
name = "offset"
figure = "stage.offset_mv"
stretch = true
unit = "mV"
about = "offset"

[[spec]]
name = "model"
figure = "model.model_error_mv"
max = 0.5
unit = "mV"
corners = ["tt"]
reason = "the model is compared at the typical corner"
about = "model error"
