Second stage DC switching point
.include bench/bias_pins.inc
.include spice/bias.spice
.include build/cells/bias_ref.spice
.include build/cells/bias_dist.spice
.include build/cells/latch_bank.spice

* supply and bias
Vsupply VDD 0 {vsup}
Xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias

* OUT1 swept through 1 kohm
Vout1 OUT1_SRC 0 0.6
Rout1 OUT1_SRC OUT1 1k

* stage loaded by its latch bank, write enabled, bus and read lines idle
Xdut VDD 0 OUT1 VBN_SS OUT2 second_stage
Vwen WEN_SIG 0 {vsup}
Vwen_rst WEN_RST 0 0
Vrsel RSEL 0 0
Vgray GRAY 0 0
Vrbl RBL 0 {vsup}
Xbank VDD 0 OUT2 VBN_SS WEN_RST WEN_SIG GRAY GRAY GRAY GRAY GRAY GRAY GRAY GRAY GRAY GRAY RSEL
+ RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL latch_bank

.control
set num_threads=1
echo "sweeping OUT1 through the switching point"
dc Vout1 0.2 1.1 1m
let half = v(vdd)[0] / 2
meas dc out1_switch find v(out1) when v(out2)=$&half cross=1
let slope = deriv(v(out2))
meas dc slope_switch find slope when v(out2)=$&half cross=1
let gain = abs(slope_switch)
echo "switch_v = $&out1_switch"
echo "gain = $&gain"
.endc
.end
