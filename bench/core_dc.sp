Pixel core DC gain at the trip
.include bench/bias_pins.inc
.include spice/bias.spice
.include build/cells/bias_ref.spice
.include build/cells/bias_dist.spice
.include build/cells/latch_bank.spice

.param vfd=0.78

* supply and bias
Vsupply VDD 0 {vsup}
Xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias

* FD held and RAMP swept through 1 kohm, switch open
Vfd FD_SRC 0 {vfd}
Rfd FD_SRC FD 1k
Vramp RAMP_SRC 0 {vfd}
Rramp RAMP_SRC RAMP 1k
Vaz AZ 0 0

* core loaded by its latch bank, write enabled, bus and read lines idle
Xdut VDD 0 FD RAMP AZ VBN_TAIL VBN_SS OUT1 OUT2 pixel_core
Vwen WEN_SIG 0 {vsup}
Vwen_rst WEN_RST 0 0
Vrsel RSEL 0 0
Vgray GRAY 0 0
Vrbl RBL 0 {vsup}
Xbank VDD 0 OUT2 VBN_SS WEN_RST WEN_SIG GRAY GRAY GRAY GRAY GRAY GRAY GRAY GRAY GRAY GRAY RSEL
+ RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL latch_bank

.control
set num_threads=1
echo "sweeping RAMP across FD"
dc Vramp 0.7 0.86 0.1m
let half = v(vdd)[0] / 2
meas dc ramp_at_trip find v(ramp) when v(out2)=$&half cross=1
let slope = deriv(v(out2))
meas dc slope_trip find slope when v(out2)=$&half cross=1
let gain = abs(slope_trip)
let fd_v = v(fd)[0]
let step = (ramp_at_trip - fd_v) * 1000
echo "fd_v = $&fd_v"
echo "gain = $&gain"
echo "trip_offset_mv = $&step"
.endc
.end
