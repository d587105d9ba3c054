.subckt ota_damp v1 vcm vbn vdd vss
* GD: ota_gd as a grounded resistor 1/gd from node 1 to VCM
xgd vcm v1 v1 vbn vdd vss ota_gd
.ends
