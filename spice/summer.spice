.subckt summer vin vf vcm vcmr v1 v2 vbn vdd vss
* GIN: input into node 1
xgin vin vcm v1 vbn vdd vss ota_gd
* GX: feedback G*V1 into node 2
xgx vf vcmr v2 vbn vdd vss ota_int
.ends
