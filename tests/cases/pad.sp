matched 50 ohm pi pad through the noise bench's NF measurement
.temp {temperature_c}
rshunt1 rf_in 0 {shunt}
rseries rf_in rf_out {series}
rshunt2 rf_out 0 {shunt}
.include {root}/benches/nf_measure.inc
.end
