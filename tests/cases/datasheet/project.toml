# Typed-out project rows of the datasheet tests, as a configuration holds them beside its limits
[[spec]]
name = "boost_overstress"
figure = "stage.boost_overstress_mv"
max = 100
unit = "mV"
about = "booster overstress"

[[spec]]
name = "comparator_clock_order"
figure = "stage.clkc_after_s1e_ns"
min = 0
unit = "ns"
about = "clock order"

[[spec]]
name = "settling_fast"
figure = "step.settling_error_mv"
max = 0.9
unit = "mV"
at = {fclk = 10e6, fast = 1}
about = "settling error with fast high"

[[spec]]
name = "standby_ua"
figure = "standby.standby_ua"
max = 5
unit = "uA"
stretch = true
corners = ["tt"]
reason = "the standby current is set at the typical corner"
about = "standby current"
