Input pair headroom at the trip
.include spice/pixel.spice
.include spice/bias.spice
.include bench/bias_pins.inc

* Bench settings
.param vaz=0.76 fd_drop=0

* Supply and bias
Vdd VDD 0 {vsup}
Xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias

* Pixel core held in conversion
Vfd FDS 0 {vaz-fd_drop}
Rfd FDS FD 1k
Vramp RAMPS 0 {vaz-fd_drop}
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

* Input pair replicas
* Extraction renumbers the pair, so its saturation voltages are read from copies
* of M1 and M2 (0.3/1) held at the same terminal voltages through followers.
EOUT1 R1_D 0 OUT1 0 1
EFD R1_G 0 FD 0 1
EMIR R2_D 0 XCORE.XCOMPARATOR_MIR 0 1
ERAMP R2_G 0 RAMP 0 1
ETAIL R_S 0 XCORE.XCOMPARATOR_TAIL 0 1
XR1 R1_D R1_G R_S 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XR2 R2_D R2_G R_S 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1

* Trip level and thermal voltage
Vhalf HALF 0 {vsup/2}
Bthermal UT 0 V=8.617333e-5*(temper+273.15)

.control
set num_threads=1
let margin = 1
let trips = 0
foreach drop 0 0.3
  alterparam fd_drop=$drop
  reset

  * sweep RAMP across FD and find OUT2 at VDD/2
  op
  let fd_level = v(fd)
  set fd_text = $&fd_level
  let start = fd_level - 0.1
  let stop = fd_level + 0.1
  dc Vramp $&start $&stop 0.5m
  let trip = -999
  meas dc trip find v(ramp) when v(out2)=v(half)
  set trip_text = $&trip
  if trip > -998
    let trips = trips + 1

    * settle at the trip and read both input devices
    alter Vramp dc=$&trip
    op
    let sat1 = @n.xr1.nsg13_lv_nmos[vdss]
    let sat2 = @n.xr2.nsg13_lv_nmos[vdss]
    let floor = 4*v(ut)
    if sat1 < floor
      let sat1 = floor
    end
    if sat2 < floor
      let sat2 = floor
    end
    let m1 = v(out1) - v(xcore.xcomparator_tail) - sat1
    let m2 = v(xcore.xcomparator_mir) - v(xcore.xcomparator_tail) - sat2
    echo "FD $fd_text V: trip at RAMP $trip_text V, M1 $&m1 V and M2 $&m2 V above saturation"
    if m1 < margin
      let margin = m1
    end
    if m2 < margin
      let margin = m2
    end
  else
    echo "FD $fd_text V: no trip found"
  end
end

* report only when both trips were found
if trips = 2
  let margin_mv = margin*1000
  echo "sat_margin_mv = $&margin_mv"
end
.endc
.end
