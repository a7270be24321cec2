Comparator DC gain at the trip
.include bench/bias_pins.inc
.include spice/bias.spice
.include build/cells/bias_ref.spice
.include build/cells/bias_dist.spice
.include build/cells/second_stage.spice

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

* comparator loaded by its second stage
Xdut VDD 0 FD RAMP AZ VBN_TAIL OUT1 comparator
Xload VDD 0 OUT1 VBN_SS OUT2 second_stage

.control
set num_threads=1
echo "sweeping RAMP across FD"
dc Vramp 0.7 0.86 0.2m
let half = v(vdd)[0] / 2
meas dc ramp_at_trip find v(ramp) when v(out2)=$&half cross=1
let slope = deriv(v(out1))
meas dc slope_trip find slope when v(out2)=$&half cross=1
let gain = abs(slope_trip)
let offset = (ramp_at_trip - v(fd)[0]) * 1000
echo "gain = $&gain"
echo "trip_offset_mv = $&offset"
.endc
.end
