* shadowband ac: centre frequency, Q and gain at each code
.param codes = 15
.include benches/ac_codes.spice
.end
