* shadowband ac at code 0 alone: the code-0 centre frequency
.param codes = 1
.include benches/ac_codes.spice
.end
