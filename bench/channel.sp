Guapix channel
* The measured pixel and the column-equivalent pixel sit at the far end of the
* column. guapix.channel writes the run's own cells with every device at m = 399
* into the run folder as column_x399.spice, and replays the sequencer's and
* counter's own Icarus run (build/rtl/channel_schedule.vvp) as PWL sources in
* schedule.inc. Each logic line is driven through 300 ohm with a 1 ns linear
* edge starting at the instant the sequencer changes it. RAMP comes from a
* 1 kohm source that steps to the window's top, jumps to the window's first
* code and falls at 2161 V/s while ramp_run is high.

.include bench/bias_pins.inc
.include spice/bias.spice
.include spice/column_wire.spice
.include spice/pixel.spice
.include column_x399.spice
.include spice/column_equivalent.spice
.include schedule.inc

* Conversion settings
* Latch nodes hold about 1 fC, below the default chgtol, and a held bit can then
* jump to the other state within one accepted step as a bus line crosses
* mid-rail or as the trip buffer's regenerative edge closes EN, although no
* device pulls it there. At sf_cold and 270 mV chgtol=3e-16 with trtol=1 still
* let six held 1s of the signal word flip as its bank closed (word 0 stored
* for a close on code 626), as latch_pattern had at sf_cold, so both benches
* take chgtol=1e-16 and trtol=1. That costs about 13 % more CPU than 3e-16.
* A flipped bit shows as a word that is not the bus code at which its bank
* closed.
* pivrel=0.1 halves the default solver's factorisation time at ff_hot with the
* same words. KLU stored other words there, so it is not used.
* The trapezoidal rule takes 27 % fewer timepoints than the configuration's
* gear at the same tolerances (a copy of the ff_hot conversion at 270 mV run to
* 16 us: 3,292 against 4,493). Whole runs at ff_hot and ss_cold stored the
* same words under both rules.
.option chgtol=1e-16 trtol=1 pivrel=0.1 method=trap

* Largest step
* In the windows the count edges, which are breakpoints of the schedule's
* sources, and the truncation error set the step, so a limit acts only where
* nothing switches (the run-up, the recovery and the hold). 50 ns spent 3,187
* of 95,193 timepoints on a 129 us hold at ff_hot and 270 mV.
.param max_step=500n

.param step_mv=150 eq_step_mv=150 vaz=0.76 top_mv=32 range_case=0 locate=0
.param vtop={vaz+top_mv*1m}

* Photodiode charge
* cfd_nominal is FD's capacitance at rest, near 310 fF at tt on the extracted
* core. guapix.channel scales the charge from the locate run's step so that the
* step at rest is the named level.
.param cfd_nominal=310f charge_scale=1
.param t_transfer=51.05u transfer_width=1.157u
.param charge={charge_scale*step_mv*1m*cfd_nominal}
.param eq_charge={charge_scale*399*eq_step_mv*1m*cfd_nominal}
.param iph={charge/(transfer_width-95n)} iph_eq={eq_charge/(transfer_width-95n)}

* Supplies
Vsupply VDDS 0 {vsup}
Vbias_sense VDDS VDD_BIAS 0
Xvdd_wire VDDS VDD_COL column_supply
Vpixel_sense VDD_COL VDD_PIX 0
Vequivalent_sense VDD_COL VDD_EQ 0
Xvss_wire 0 VSS_COL column_supply

* Bias at the near end
Xbias VDD_BIAS 0 VDD_BIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias
Xtail_wire VBN_TAIL VBN_TAIL_FAR column_wire
Xsink_wire VBN_SS VBN_SS_FAR column_wire

* Column lines
Xramp_wire RAMP_NEAR RAMP column_wire
Xaz_wire AZ_NEAR AZ column_wire
Xwen_rst_wire WEN_RST_NEAR WEN_RST column_wire
Xwen_sig_wire WEN_SIG_NEAR WEN_SIG column_wire
Xrsel_wire RSEL_NEAR RSEL column_wire
Xgray9_wire GRAY9_NEAR GRAY9 column_wire
Xgray8_wire GRAY8_NEAR GRAY8 column_wire
Xgray7_wire GRAY7_NEAR GRAY7 column_wire
Xgray6_wire GRAY6_NEAR GRAY6 column_wire
Xgray5_wire GRAY5_NEAR GRAY5 column_wire
Xgray4_wire GRAY4_NEAR GRAY4 column_wire
Xgray3_wire GRAY3_NEAR GRAY3 column_wire
Xgray2_wire GRAY2_NEAR GRAY2 column_wire
Xgray1_wire GRAY1_NEAR GRAY1 column_wire
Xgray0_wire GRAY0_NEAR GRAY0 column_wire

* Photodiodes and transfer gates
* The transfer gates are closed with auto-zero at the start, so each photodiode
* starts at its FD level. A photodiode left at another level leaks through its
* gate.
XTG FD TG PD VSS_COL sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XCPD PD VSS_COL cap_cmim w=1.2u l=1.2u m=1
Iph PD VSS_COL PULSE(0 {iph} {t_transfer+50n} 5n 5n {transfer_width-100n} 1)
XTG_EQ FD_EQ TG PD_EQ VSS_COL sg13_lv_nmos w=0.5u l=0.3u ng=1 m=399
XCPD_EQ PD_EQ VSS_COL cap_cmim w=1.2u l=1.2u m=399
Iph_eq PD_EQ VSS_COL PULSE(0 {iph_eq} {t_transfer+50n} 5n 5n {transfer_width-100n} 1)

* Pixels at the far end
Xpixel VDD_PIX VSS_COL FD RAMP AZ VBN_TAIL_FAR VBN_SS_FAR WEN_RST WEN_SIG
+ GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0 RSEL
+ RBL19 RBL18 RBL17 RBL16 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10
+ RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 pixel
Xequivalent VDD_EQ VSS_COL FD_EQ RAMP AZ VBN_TAIL_FAR VBN_SS_FAR WEN_RST WEN_SIG
+ GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0
+ RBL19 RBL18 RBL17 RBL16 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10
+ RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 column_equivalent

* The channel bench sets the measured bank's latch nodes low with .nodeset
* lines under the names the run's netlist has; at the operating point the
* latches can otherwise rest halfway and draw milliamperes.

* Read lines, pre-charged at the near end
.subckt read_line FAR NEAR PCH VDD
Xwire FAR NEAR column_wire
XMPRE NEAR PCH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends read_line
Xread19 RBL19 RBL19_COL PCH VDDS read_line
Xread18 RBL18 RBL18_COL PCH VDDS read_line
Xread17 RBL17 RBL17_COL PCH VDDS read_line
Xread16 RBL16 RBL16_COL PCH VDDS read_line
Xread15 RBL15 RBL15_COL PCH VDDS read_line
Xread14 RBL14 RBL14_COL PCH VDDS read_line
Xread13 RBL13 RBL13_COL PCH VDDS read_line
Xread12 RBL12 RBL12_COL PCH VDDS read_line
Xread11 RBL11 RBL11_COL PCH VDDS read_line
Xread10 RBL10 RBL10_COL PCH VDDS read_line
Xread9 RBL9 RBL9_COL PCH VDDS read_line
Xread8 RBL8 RBL8_COL PCH VDDS read_line
Xread7 RBL7 RBL7_COL PCH VDDS read_line
Xread6 RBL6 RBL6_COL PCH VDDS read_line
Xread5 RBL5 RBL5_COL PCH VDDS read_line
Xread4 RBL4 RBL4_COL PCH VDDS read_line
Xread3 RBL3 RBL3_COL PCH VDDS read_line
Xread2 RBL2 RBL2_COL PCH VDDS read_line
Xread1 RBL1 RBL1_COL PCH VDDS read_line
Xread0 RBL0 RBL0_COL PCH VDDS read_line

* Times from the schedule
.param t_stop=60u t_sense=0 t_before=50u t_after=55u t_hold_end=56u
.param t_reset_start=13u t_reset_end=44u t_reset_kick_end=14u
.param t_signal_start=0 t_signal_end=0 t_signal_kick_end=0
.csparam half={vsup/2} vdd_run={vsup} t_stop={t_stop} t_sense={t_sense}
.csparam t_before={t_before} t_before_early={t_before-1u}
.csparam t_after={t_after} t_after_early={t_after-1u} t_hold_end={t_hold_end}
.csparam t_reset_start={t_reset_start} t_reset_end={t_reset_end} t_reset_kick_end={t_reset_kick_end}
.csparam t_signal_start={t_signal_start} t_signal_end={t_signal_end}
.csparam t_signal_kick_end={t_signal_kick_end}
.csparam locate_only={locate} range_only={range_case}
.csparam injected_c={charge} max_step={max_step}

.control
set num_threads=1
save v(fd) v(xpixel.out2) v(xpixel.xbank.en_rst) v(xpixel.xbank.en_sig) i(vpixel_sense) i(vbias_sense)
save v(rbl0_col) v(rbl1_col) v(rbl2_col) v(rbl3_col) v(rbl4_col) v(rbl5_col) v(rbl6_col) v(rbl7_col) v(rbl8_col) v(rbl9_col)
save v(rbl10_col) v(rbl11_col) v(rbl12_col) v(rbl13_col) v(rbl14_col) v(rbl15_col) v(rbl16_col) v(rbl17_col) v(rbl18_col) v(rbl19_col)
tran 50n $&t_stop 0 $&max_step

* Rest samples of FD, with RAMP at the top
meas tran fd_before find v(fd) at=$&t_before
meas tran fd_before_early find v(fd) at=$&t_before_early
meas tran fd_after find v(fd) at=$&t_after
meas tran fd_after_early find v(fd) at=$&t_after_early
let step_rest_uv = (fd_before - fd_after)*1e6
let drift_before_uv = (fd_before - fd_before_early)*1e6
let drift_after_uv = (fd_after - fd_after_early)*1e6
echo "fd_before = $&fd_before"
echo "fd_after = $&fd_after"
echo "step_rest_uv = $&step_rest_uv"
echo "drift_before_uv = $&drift_before_uv"
echo "drift_after_uv = $&drift_after_uv"
echo "vdd_run = $&vdd_run"

* Reset trip
* The range cases have no trip inside their windows.
if $&range_only = 0
  meas tran t_trip_reset when v(xpixel.out2)=$&half rise=1 from=$&t_reset_start to=$&t_reset_end
  meas tran fd_trip_reset find v(fd) when v(xpixel.out2)=$&half rise=1 from=$&t_reset_start to=$&t_reset_end
  echo "t_trip_reset = $&t_trip_reset"
  echo "fd_trip_reset = $&fd_trip_reset"
end

if $&locate_only = 0
  * Instants at which the banks close
  meas tran t_close_reset when v(xpixel.xbank.en_rst)=$&half fall=last from=$&t_reset_start to=$&t_reset_end
  meas tran t_close_signal when v(xpixel.xbank.en_sig)=$&half fall=last from=$&t_signal_start to=$&t_signal_end
  echo "t_close_reset = $&t_close_reset"
  echo "t_close_signal = $&t_close_signal"

  if $&range_only = 0
    meas tran t_trip_signal when v(xpixel.out2)=$&half rise=1 from=$&t_signal_start to=$&t_signal_end
    meas tran fd_trip_signal find v(fd) when v(xpixel.out2)=$&half rise=1 from=$&t_signal_start to=$&t_signal_end
    let step_trip_uv = (fd_trip_reset - fd_trip_signal)*1e6
    echo "t_trip_signal = $&t_trip_signal"
    echo "fd_trip_signal = $&fd_trip_signal"
    echo "step_trip_uv = $&step_trip_uv"

    * OUT2's peak from each WEN rise to the next bus edge
    meas tran kick_reset max v(xpixel.out2) from=$&t_reset_start to=$&t_reset_kick_end
    meas tran kick_signal max v(xpixel.out2) from=$&t_signal_start to=$&t_signal_kick_end
    echo "kick_reset_v = $&kick_reset"
    echo "kick_signal_v = $&kick_signal"
  end

  * FD over the hold before the signal window
  meas tran fd_hold_end find v(fd) at=$&t_hold_end
  let droop_uv = (fd_after - fd_hold_end)*1e6
  echo "droop_uv = $&droop_uv"
  echo "injected_c = $&injected_c"

  * Power over the frame
  meas tran pixel_current avg i(vpixel_sense) from=0 to=$&t_stop
  meas tran bias_current avg i(vbias_sense) from=0 to=$&t_stop
  let pixel_power = pixel_current*vdd_run*1e9
  let bias_power = bias_current*vdd_run*1e6
  echo "pixel_power_nw = $&pixel_power"
  echo "bias_power_uw = $&bias_power"

  * Read lines at the sense instant
  meas tran rbl_0 find v(rbl0_col) at=$&t_sense
  meas tran rbl_1 find v(rbl1_col) at=$&t_sense
  meas tran rbl_2 find v(rbl2_col) at=$&t_sense
  meas tran rbl_3 find v(rbl3_col) at=$&t_sense
  meas tran rbl_4 find v(rbl4_col) at=$&t_sense
  meas tran rbl_5 find v(rbl5_col) at=$&t_sense
  meas tran rbl_6 find v(rbl6_col) at=$&t_sense
  meas tran rbl_7 find v(rbl7_col) at=$&t_sense
  meas tran rbl_8 find v(rbl8_col) at=$&t_sense
  meas tran rbl_9 find v(rbl9_col) at=$&t_sense
  meas tran rbl_10 find v(rbl10_col) at=$&t_sense
  meas tran rbl_11 find v(rbl11_col) at=$&t_sense
  meas tran rbl_12 find v(rbl12_col) at=$&t_sense
  meas tran rbl_13 find v(rbl13_col) at=$&t_sense
  meas tran rbl_14 find v(rbl14_col) at=$&t_sense
  meas tran rbl_15 find v(rbl15_col) at=$&t_sense
  meas tran rbl_16 find v(rbl16_col) at=$&t_sense
  meas tran rbl_17 find v(rbl17_col) at=$&t_sense
  meas tran rbl_18 find v(rbl18_col) at=$&t_sense
  meas tran rbl_19 find v(rbl19_col) at=$&t_sense
  echo "rbl_0 = $&rbl_0"
  echo "rbl_1 = $&rbl_1"
  echo "rbl_2 = $&rbl_2"
  echo "rbl_3 = $&rbl_3"
  echo "rbl_4 = $&rbl_4"
  echo "rbl_5 = $&rbl_5"
  echo "rbl_6 = $&rbl_6"
  echo "rbl_7 = $&rbl_7"
  echo "rbl_8 = $&rbl_8"
  echo "rbl_9 = $&rbl_9"
  echo "rbl_10 = $&rbl_10"
  echo "rbl_11 = $&rbl_11"
  echo "rbl_12 = $&rbl_12"
  echo "rbl_13 = $&rbl_13"
  echo "rbl_14 = $&rbl_14"
  echo "rbl_15 = $&rbl_15"
  echo "rbl_16 = $&rbl_16"
  echo "rbl_17 = $&rbl_17"
  echo "rbl_18 = $&rbl_18"
  echo "rbl_19 = $&rbl_19"
end
.endc
.end
