# Typed-out project rows of the datasheet tests, standing in for those of signoff/auris.toml

[[spec]]
name = "boost_overstress"
figure = "stage.boost_overstress_mv"
max = 100
unit = "mV"
about = "largest gate-source or gate-drain voltage of any boosted device over the stage run, less the supply"

[[spec]]
name = "comparator_clock_order"
figure = "stage.clkc_after_s1e_ns"
min = 0
unit = "ns"
about = "least time from the fall of s1e, which opens the summing nodes, to the rise of the comparator clock"
