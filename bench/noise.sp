Guapix noise
* FD is held at the reset level through a 1 GH inductor, so it floats at every
* frequency of the estimate and the C_gd loop of the channel stays in place. A
* 1e15 ohm resistor let picoampere leakage set FD's DC level instead. The estimate integrates the input-referred density
* from 500 Hz to 1/(4 tau), tau = t_d/2, and doubles the power for CDS.

.include bench/bias_pins.inc
.include spice/bias.spice
.include spice/column_wire.spice
.include spice/pixel_core.spice

.param vaz=0.76 slope=2161
.param t_start=20u t_fall=60u

* Supplies
Vsupply VDD 0 {vsup}
Xvss_wire 0 VSS_COL column_wire r=20 c=2p

* Bias and its lines
Xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias
Xtail_wire VBN_TAIL VBN_TAIL_FAR column_wire
Xsink_wire VBN_SS VBN_SS_FAR column_wire
XMTAILS VDD VBN_TAIL_FAR VSS_COL VSS_COL sg13_lv_nmos w=1u l=10u ng=1 m=399
XMSINKS VDD VBN_SS_FAR VSS_COL VSS_COL sg13_lv_nmos w=1u l=10u ng=1 m=399

* Floating FD at the reset level
Vfd FD_SRC 0 {vaz}
Lfd FD_SRC FD 1e9

* Ramp from a 1 kohm source, falling through the trip at 2161 V/s
Vramp RAMP_SRC 0 DC {vaz} AC 1 PWL(0 {vaz+40m} {t_start} {vaz+40m} {t_start+t_fall} {vaz+40m-slope*t_fall})
Rramp RAMP_SRC RAMP 1k
Vaz AZ 0 0

* Pixel core and the trip buffer's gate
Xcore VDD VSS_COL FD RAMP AZ VBN_TAIL_FAR VBN_SS_FAR OUT1 OUT2 pixel_core
XCBUF OUT2 VSS_COL cparasitic c=1f

.csparam half={vsup/2} vaz_run={vaz} t_end={t_start+t_fall}

.control
set num_threads=1
option itl1=500 itl6=500

* Find the DC trip
dc vramp 0.70 0.86 0.1m
meas dc trip find v(ramp) when v(out2)=$&half cross=1
* keep the trip as a variable, because vectors go with their plot
set trip_value = $&trip
echo "trip_v = $trip_value"

* Measure t_d under the ramp
tran 20n $&t_end 0 20n
meas tran t_ramp when v(ramp)=$trip_value fall=1
meas tran t_out when v(out2)=$&half rise=1 from=$&t_ramp
let t_d = t_out - t_ramp
let t_d_us = t_d*1e6
echo "t_d_us = $&t_d_us"

* Integrate the input noise to 1/(4 tau)
let f_top = 1/(2*t_d)
set f_top_value = $&f_top
alter vramp dc = $trip_value
noise v(out2) vramp dec 40 500 $f_top_value
setplot noise2
let noise_uv = sqrt(2)*inoise_total*1e6
echo "noise_uv = $&noise_uv"
.endc
.end
