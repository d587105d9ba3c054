* shadowband ac at codes 0 and 3: the centre-frequency ratio
.param codes = 9
.include benches/ac_codes.spice
.end
