rf_esd alone: the pad's capacitance and series resistance at 5.9 GHz, rails held
xesd vcc 0 pad rf_esd

vcc vcc 0 {vdd}
vpad pad 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 5.9g 5.9g
let z = -1 / i(vpad)
let c = -1 / (2 * pi * 5.9g * imag(z))
let esd_pad_c_ff = real(c) * 1e15
let esd_pad_r_ohm = real(z)
echo "esd_pad_c_ff = $&esd_pad_c_ff"
echo "esd_pad_r_ohm = $&esd_pad_r_ohm"
.endc
.end
