* shadowband power-down current in TUNE = 1 with CLK running, up to the wake
.param record = 3.5u
.include benches/power_tune.spice
.end
