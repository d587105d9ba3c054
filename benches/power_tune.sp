* shadowband power in TUNE = 1 with CLK running: power-down current, then a wake, the hand-over to ITUNE and the supply current at code 3
.param record = 21.5u
.include benches/power_tune.spice
.end
