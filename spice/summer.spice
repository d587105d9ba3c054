.subckt summer vin vf vcm vcmr v1 v2 vbn vdd vss
* GIN: input into node 1
xgin vin vcm v1 vbn vdd vss ota_gd
* GX: feedback G*V1 into node 2, three copies of the integrator's own cell, so gx/g2 = 3
* is a count of like cells; each copy an instance of its own (no m=)
xgx1 vf vcmr v2 vbn vdd vss ota_int
xgx2 vf vcmr v2 vbn vdd vss ota_int
xgx3 vf vcmr v2 vbn vdd vss ota_int
.ends
