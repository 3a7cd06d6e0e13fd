* Noise figure at 5.9 GHz: noiseless 50 ohm source and load, so F counts the DUT alone with the source at 290 K.
* A resistor given temp= makes its noise at the wrong temperature in ngspice, so noisy=0 is used instead.
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

.control
set num_threads=1
noise v(rf_out) vsource lin 1 5.9e9 5.9e9
let nf_db = db(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)) / 2
echo "nf_db = $&nf_db"
.endc
