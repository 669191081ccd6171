* tidora_vpc3: the converter trio. "in" samples vin and shifts k = sh1 + sh2 units; "lo" samples vrefn and
* never shifts (start 0.6 V); "mid" samples vrefp and always shifts two units (start 0.8 V).
* T_A = t_mid - t_lo = 0.2 V (C + Cp) / I
.subckt tidora_vpc3 vdd vss vin vrefp vrefn trk trkb ramp sh1 sh2 nbias ncas pbias pin plo pmid
Xin vdd vss vin vrefp vrefn trk trkb ramp sh1 sh2 nbias ncas pbias pin tidora_vpc
Xlo vdd vss vrefn vrefp vrefn trk trkb ramp vss vss nbias ncas pbias plo tidora_vpc
Xmid vdd vss vrefp vrefp vrefn trk trkb ramp ramp ramp nbias ncas pbias pmid tidora_vpc
.ends tidora_vpc3
