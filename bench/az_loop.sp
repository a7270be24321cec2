Auto-zero loop stability
.include spice/pixel.spice
.include spice/bias.spice
.include bench/bias_pins.inc

* Bench settings
.param vaz=0.76 fd_offset=0

* Supply and bias
Vdd VDD 0 {vsup}
Xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias

* Pixel core in auto-zero, RAMP at V_AZ
* FD settles at RAMP plus the pair's offset, so fd_offset on RAMP stands in
* for an offset that lifts FD and weakens the switch.
Vramp RAMPS 0 {vaz+fd_offset}
Rramp RAMPS RAMP 1k
Vaz AZS 0 0
Raz AZS AZ 1k
Xcore VDD 0 FD RAMP AZ VBN_TAIL VBN_SS OUT1 OUT2 pixel_core

* Latch bank on OUT2, reset word open, bus at code 0, read lines at pre-charge
Vwen WEN_RST 0 {vsup}
Vwen_off WEN_SIG 0 0
Vrsel RSEL 0 0
Xruns 0 OUT2 VBN_SS core_bank_runs
Xbank VDD 0 OUT2 VBN_SS WEN_RST WEN_SIG
+ 0 0 0 0 0 0 0 0 0 0 RSEL
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD latch_bank

* The core's own switch has no node outside the cell between it and M1's
* gate, so it is held open and the loop closes through a copy of it (same
* kit device and size) whose FD side takes the injection sources.
Vclose CLOSES 0 {vsup}
Rclose CLOSES CLOSE 1k
Xswitch OUT1 CLOSE RETURN 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1

* Series voltage and shunt current injection at FD
Vinject FD RETURN dc 0 ac 1
Iinject 0 FD dc 0 ac 0

.control
set num_threads=1

* operating point of the closed loop
op
let fd_level = v(fd)
echo "FD settles at $&fd_level V with RAMP at V_AZ"

* voltage injection, then current injection
ac dec 20 1 1g
alter Vinject acmag=0
alter Iinject acmag=1
ac dec 20 1 1g

* combine both runs into the return ratio
let voltage_ratio = -ac1.v(return)/ac1.v(fd)
let returned = -ac2.i(vinject)
let current_ratio = -returned/(returned+1)
let loop = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* gain at 10 Hz, crossover and margin
let gain = -999
meas ac gain find loop_db at=10
if gain > -998
  echo "loop_gain_db = $&gain"
end
let crossing = -999
meas ac crossing when loop_db=0
if crossing > 0
  let phase = -999
  meas ac phase find loop_deg at=$&crossing
  if phase > -998
    let margin = 180 + phase
    echo "unity_hz = $&crossing"
    echo "phase_margin_deg = $&margin"
  end
else
  echo "loop gain stays below 0 dB, no phase margin"
end
.endc
.end
