Guapix noise
* FD is held through a 1 GH inductor, so it floats at every frequency of the
* estimate and the C_gd loop of the channel stays in place. A 1e15 ohm resistor
* let picoampere leakage set FD's DC level instead. The estimate integrates the
* input-referred density from 500 Hz to 1/(4 tau), tau = t_d/2, and doubles the
* power for CDS. It runs with FD at the reset level and 300 mV below, and
* reports the larger.

.include bench/bias_pins.inc
.include spice/bias.spice
.include spice/column_wire.spice
.include spice/pixel.spice

.param vaz=0.76 slope=2161 fd_drop=0 fd_level={vaz-fd_drop}
.param t_start=10u t_fall=40u

* Supplies
Vsupply VDD 0 {vsup}
Xvss_wire 0 VSS_COL column_supply

* Bias and its lines
Xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias
Xtail_wire VBN_TAIL VBN_TAIL_FAR column_wire
Xsink_wire VBN_SS VBN_SS_FAR column_wire
XMTAILS VDD VBN_TAIL_FAR TAILS_LEAF VSS_COL sg13_lv_nmos w=4u l=1u ng=1 m=399
XMLEAVES TAILS_LEAF VBN_TAIL_FAR VSS_COL VSS_COL sg13_lv_nmos w=1u l=10u ng=1 m=399
XMSINKS VDD VBN_SS_FAR VSS_COL VSS_COL sg13_lv_nmos w=1u l=10u ng=1 m=399

* Floating FD
Vfd FD_SRC 0 {fd_level}
Lfd FD_SRC FD 1e9

* Ramp from a 1 kohm source, falling through the trip at 2161 V/s
Vramp RAMP_SRC 0 DC {fd_level} AC 1 PWL(0 {fd_level+40m} {t_start} {fd_level+40m} {t_start+t_fall} {fd_level+40m-slope*t_fall})
Rramp RAMP_SRC RAMP 1k
Vaz AZ 0 0

* Pixel core and its latch bank, reset word open
* The read lines sit at their pre-charge level and the bus holds code 0.
Vwen WEN_RST 0 {vsup}
Vwen_off WEN_SIG 0 0
Vrsel RSEL 0 0
Xcore VDD VSS_COL FD RAMP AZ VBN_TAIL_FAR VBN_SS_FAR OUT1 OUT2 pixel_core
Xruns VSS_COL OUT2 VBN_SS_FAR core_bank_runs
Xbank VDD VSS_COL OUT2 VBN_SS_FAR WEN_RST WEN_SIG
+ VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL RSEL
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD latch_bank

.csparam half={vsup/2}

.control
set num_threads=1
option itl1=500 itl6=500
set noise_worst = 0
set t_d_worst = 0

foreach drop 0 0.3
  alterparam fd_drop=$drop
  reset

  * Find the DC trip
  op
  let fd_now = v(fd)
  let start = fd_now - 0.06
  let stop = fd_now + 0.1
  set fd_text = $&fd_now
  dc vramp $&start $&stop 0.1m
  meas dc trip find v(ramp) when v(out2)=$&half cross=1
  * keep the trip as a variable, because vectors go with their plot
  set trip_value = $&trip

  * Measure t_d under the ramp
  * The run stops once OUT2 passes 0.75 VDD, after t_d is read at VDD/2 and
  * before the bank's trip buffer regenerates: at ss_cold and 27 C that edge
  * stopped the run with a timestep too small.
  let stop_at = half*1.5
  stop when v(out2) > $&stop_at
  tran 20n 50u 0 20n
  delete all
  meas tran t_ramp when v(ramp)=$trip_value fall=1
  meas tran t_out when v(out2)=$&half rise=1 from=$&t_ramp
  let t_d = t_out - t_ramp
  let t_d_us = t_d*1e6
  set t_d_value = $&t_d_us

  * Integrate the input noise to 1/(4 tau)
  let f_top = 1/(2*t_d)
  set f_top_value = $&f_top
  alter vramp dc = $trip_value
  noise v(out2) vramp dec 40 500 $f_top_value
  if $drop = 0
    setplot noise2
  else
    setplot noise4
  end
  let level_uv = sqrt(2)*inoise_total*1e6
  echo "FD $fd_text V: trip at RAMP $trip_value V, t_d $t_d_value us, noise $&level_uv uV"
  if $drop = 0
    echo "noise_reset_uv = $&level_uv"
    echo "t_d_reset_us = $t_d_value"
  else
    echo "noise_low_uv = $&level_uv"
    echo "t_d_low_us = $t_d_value"
  end
  if level_uv > $noise_worst
    set noise_worst = $&level_uv
    set t_d_worst = $t_d_value
  end
end

echo "noise_uv = $noise_worst"
echo "t_d_us = $t_d_worst"
.endc
.end
