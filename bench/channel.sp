Guapix channel
* The measured pixel and the column-equivalent pixel sit at the far end of a
* 2 mm column. guapix.channel writes the run's own cells with every device at
* m = 399 into the run folder as column_x399.spice.

.include bench/bias_pins.inc
.include spice/bias.spice
.include spice/column_wire.spice
.include spice/pixel_core.spice
.include spice/pixel.spice
.include column_x399.spice
.include spice/column_equivalent.spice
.include sg13g2_stdcell.spice

* Conversion settings
* Latch nodes hold about 1 fC, below the default chgtol, and a held bit can then
* jump to the other state within one accepted step as a bus line crosses
* mid-rail. latch_pattern also needs trtol=1 to resolve the trip buffer's edge,
* which this bench leaves out because it would cost 1.35 to 1.8 times the run
* time. A bit flipped here shows as a wrong word against the measured trips.
.option chgtol=3e-16

.param step_mv=150 eq_step_mv=150 vaz=0.76 top_mv=32 sig_first=64 locate=0 range_case=0
.param cfd_nominal=155f transfer_width=1u
.param tclk=231.5n slope=2161 lsb={slope*tclk}
.param vtop={vaz+top_mv*1m}
.param k_prior=28 k_reset=50 k_back=182 k_hold=205
.param k_signal={k_hold+sig_first} k_read={k_signal+140}
.param t_transfer=44.2u t_before=44.0u t_after=46.0u
.param t_sense={k_read*tclk+0.3u} t_stop={k_read*tclk+0.5u}
.param iph={step_mv*1m*cfd_nominal/transfer_width}
.param iph_eq={399*eq_step_mv*1m*cfd_nominal/transfer_width}

* Previous frame's word, range cases only
* Binary 682 is Gray 1111111111. Both banks store it before the reset window,
* so a window that fails to load its own word leaves it behind.
.param prior_word=682 prior={vsup*range_case} t_prior_end={(k_prior+1)*tclk}

* Supplies
Vsupply VDDS 0 {vsup}
Vbias_sense VDDS VDD_BIAS 0
Xvdd_wire VDDS VDD_COL column_wire r=20 c=2p
Vpixel_sense VDD_COL VDD_PIX 0
Vequivalent_sense VDD_COL VDD_EQ 0
Xvss_wire 0 VSS_COL column_wire r=20 c=2p

* Bias at the near end
Xbias VDD_BIAS 0 VDD_BIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias
Xtail_wire VBN_TAIL VBN_TAIL_FAR column_wire
Xsink_wire VBN_SS VBN_SS_FAR column_wire

* Ramp from a 1 kohm source
Vramp RAMP_SRC 0 PWL(0 {vaz} 5.5u {vaz} 5.51u {vtop}
+ {k_reset*tclk} {vtop} {(k_reset+128)*tclk} {vtop-128*lsb}
+ {k_back*tclk} {vtop-128*lsb} {k_back*tclk+10n} {vtop}
+ {k_signal*tclk-5n} {vtop} {k_signal*tclk} {vtop-sig_first*lsb}
+ {(k_signal+128)*tclk} {vtop-(sig_first+128)*lsb}
+ {(k_signal+132)*tclk} {vtop-(sig_first+128)*lsb} {(k_signal+132)*tclk+10n} {vtop})
Rramp RAMP_SRC RAMP_NEAR 1k
Xramp_wire RAMP_NEAR RAMP column_wire

* Row controls
* Auto-zero and the transfer gates are closed at the operating point, so FD and
* the photodiodes start from a defined level.
Vaz AZ_SRC 0 PWL(0 {vsup} 5u {vsup} 5.005u 0)
Vwen_rst_prior WEN_RST_SRC WEN_RST_MAIN PWL(0 0 {(k_prior+1.5)*tclk} 0 {(k_prior+1.5)*tclk+5n} {prior}
+ {(k_prior+4.5)*tclk} {prior} {(k_prior+4.5)*tclk+5n} 0)
Vwen_rst WEN_RST_MAIN 0 PWL(0 0 {(k_reset-0.5)*tclk} 0 {(k_reset-0.5)*tclk+5n} {vsup}
+ {(k_reset+127.5)*tclk} {vsup} {(k_reset+127.5)*tclk+5n} 0)
Vwen_sig_prior WEN_SIG_SRC WEN_SIG_MAIN PWL(0 0 {(k_prior+1.5)*tclk} 0 {(k_prior+1.5)*tclk+5n} {prior}
+ {(k_prior+4.5)*tclk} {prior} {(k_prior+4.5)*tclk+5n} 0)
Vwen_sig WEN_SIG_MAIN 0 PWL(0 0 {(k_signal-0.5)*tclk} 0 {(k_signal-0.5)*tclk+5n} {vsup}
+ {(k_signal+127.5)*tclk} {vsup} {(k_signal+127.5)*tclk+5n} 0)
Vrsel RSEL_SRC 0 PWL(0 0 {k_read*tclk+20n} 0 {k_read*tclk+25n} {vsup})
Xaz_wire AZ_SRC AZ column_wire
Xwen_rst_wire WEN_RST_SRC WEN_RST column_wire
Xwen_sig_wire WEN_SIG_SRC WEN_SIG column_wire
Xrsel_wire RSEL_SRC RSEL column_wire

* Photodiodes and transfer gates
* The transfer gates are also pulsed through auto-zero, so each photodiode starts
* at its FD level. A photodiode left at another level leaks through its gate.
Vtg TG_SRC 0 PWL(0 {vsup} 4.5u {vsup} 4.505u 0
+ {t_transfer} 0 {t_transfer+5n} {vsup} {t_transfer+transfer_width} {vsup} {t_transfer+transfer_width+5n} 0)
Rtg TG_SRC TG 1k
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


* Start the measured bank's latches from a defined state; at the operating point
* they can otherwise rest halfway and draw milliamperes.
.nodeset v(xpixel.xbank.xbit0.x)=0 v(xpixel.xbank.xbit1.x)=0 v(xpixel.xbank.xbit2.x)=0 v(xpixel.xbank.xbit3.x)=0 v(xpixel.xbank.xbit4.x)=0 v(xpixel.xbank.xbit5.x)=0 v(xpixel.xbank.xbit6.x)=0 v(xpixel.xbank.xbit7.x)=0 v(xpixel.xbank.xbit8.x)=0 v(xpixel.xbank.xbit9.x)=0
.nodeset v(xpixel.xbank.xbit10.x)=0 v(xpixel.xbank.xbit11.x)=0 v(xpixel.xbank.xbit12.x)=0 v(xpixel.xbank.xbit13.x)=0 v(xpixel.xbank.xbit14.x)=0 v(xpixel.xbank.xbit15.x)=0 v(xpixel.xbank.xbit16.x)=0 v(xpixel.xbank.xbit17.x)=0 v(xpixel.xbank.xbit18.x)=0 v(xpixel.xbank.xbit19.x)=0

* Count clock and counter controls
* The clock runs only through the two windows, so the long holds cost no
* timesteps. The locate pass needs no codes and runs with no clock.
.param clock_delay={locate*1}
Vclock_prior CLK_A CLK_RESET PULSE(0 {prior} {(k_prior-1)*tclk} 1n 1n {tclk/2-1n} {tclk} 3)
Vclock_reset CLK_RESET CLK_MID PULSE(0 {vsup} {(k_reset-1)*tclk+clock_delay} 1n 1n {tclk/2-1n} {tclk} 130)
Vclock_signal CLK_MID 0 PULSE(0 {vsup} {(k_signal-1)*tclk+clock_delay} 1n 1n {tclk/2-1n} {tclk} 130)
Aclock [CLK_A] [clk] to_digital
Vrst RST_A 0 PWL(0 {vsup} 10n {vsup} 12n 0 50n 0 52n {vsup})
Vload_prior LOAD_A LOAD_MAIN PWL(0 0 {(k_prior-1.75)*tclk} 0 {(k_prior-1.75)*tclk+1n} {prior}
+ {(k_prior+0.5)*tclk} {prior} {(k_prior+0.5)*tclk+1n} 0)
Vload LOAD_MAIN 0 PWL(0 0 {(k_reset-1.75)*tclk} 0 {(k_reset-1.75)*tclk+1n} {vsup}
+ {(k_reset+0.5)*tclk} {vsup} {(k_reset+0.5)*tclk+1n} 0
+ {(k_signal-1.75)*tclk} 0 {(k_signal-1.75)*tclk+1n} {vsup}
+ {(k_signal+0.5)*tclk} {vsup} {(k_signal+0.5)*tclk+1n} 0)
Venable ENABLE_A 0 PWL(0 0 {(k_reset+0.5)*tclk} 0 {(k_reset+0.5)*tclk+1n} {vsup}
+ {(k_reset+127.5)*tclk} {vsup} {(k_reset+127.5)*tclk+1n} 0
+ {(k_signal+0.5)*tclk} 0 {(k_signal+0.5)*tclk+1n} {vsup}
+ {(k_signal+127.5)*tclk} {vsup} {(k_signal+127.5)*tclk+1n} 0)

* Signal window's first code, set before its load
.param t_preset={(k_signal-2)*tclk}
Vp9 P9_A 0 PWL(0 {prior*(floor(prior_word/512)-2*floor(prior_word/1024))} {t_prior_end} {prior*(floor(prior_word/512)-2*floor(prior_word/1024))} {t_prior_end+1n} 0 {t_preset} 0 {t_preset+1n} {vsup*(floor(sig_first/512)-2*floor(sig_first/1024))})
Vp8 P8_A 0 PWL(0 {prior*(floor(prior_word/256)-2*floor(prior_word/512))} {t_prior_end} {prior*(floor(prior_word/256)-2*floor(prior_word/512))} {t_prior_end+1n} 0 {t_preset} 0 {t_preset+1n} {vsup*(floor(sig_first/256)-2*floor(sig_first/512))})
Vp7 P7_A 0 PWL(0 {prior*(floor(prior_word/128)-2*floor(prior_word/256))} {t_prior_end} {prior*(floor(prior_word/128)-2*floor(prior_word/256))} {t_prior_end+1n} 0 {t_preset} 0 {t_preset+1n} {vsup*(floor(sig_first/128)-2*floor(sig_first/256))})
Vp6 P6_A 0 PWL(0 {prior*(floor(prior_word/64)-2*floor(prior_word/128))} {t_prior_end} {prior*(floor(prior_word/64)-2*floor(prior_word/128))} {t_prior_end+1n} 0 {t_preset} 0 {t_preset+1n} {vsup*(floor(sig_first/64)-2*floor(sig_first/128))})
Vp5 P5_A 0 PWL(0 {prior*(floor(prior_word/32)-2*floor(prior_word/64))} {t_prior_end} {prior*(floor(prior_word/32)-2*floor(prior_word/64))} {t_prior_end+1n} 0 {t_preset} 0 {t_preset+1n} {vsup*(floor(sig_first/32)-2*floor(sig_first/64))})
Vp4 P4_A 0 PWL(0 {prior*(floor(prior_word/16)-2*floor(prior_word/32))} {t_prior_end} {prior*(floor(prior_word/16)-2*floor(prior_word/32))} {t_prior_end+1n} 0 {t_preset} 0 {t_preset+1n} {vsup*(floor(sig_first/16)-2*floor(sig_first/32))})
Vp3 P3_A 0 PWL(0 {prior*(floor(prior_word/8)-2*floor(prior_word/16))} {t_prior_end} {prior*(floor(prior_word/8)-2*floor(prior_word/16))} {t_prior_end+1n} 0 {t_preset} 0 {t_preset+1n} {vsup*(floor(sig_first/8)-2*floor(sig_first/16))})
Vp2 P2_A 0 PWL(0 {prior*(floor(prior_word/4)-2*floor(prior_word/8))} {t_prior_end} {prior*(floor(prior_word/4)-2*floor(prior_word/8))} {t_prior_end+1n} 0 {t_preset} 0 {t_preset+1n} {vsup*(floor(sig_first/4)-2*floor(sig_first/8))})
Vp1 P1_A 0 PWL(0 {prior*(floor(prior_word/2)-2*floor(prior_word/4))} {t_prior_end} {prior*(floor(prior_word/2)-2*floor(prior_word/4))} {t_prior_end+1n} 0 {t_preset} 0 {t_preset+1n} {vsup*(floor(sig_first/2)-2*floor(sig_first/4))})
Vp0 P0_A 0 PWL(0 {prior*(prior_word-2*floor(prior_word/2))} {t_prior_end} {prior*(prior_word-2*floor(prior_word/2))} {t_prior_end+1n} 0 {t_preset} 0 {t_preset+1n} {vsup*(sig_first-2*floor(sig_first/2))})

* Gray counter in Icarus
Acontrols [RST_A ENABLE_A LOAD_A P9_A P8_A P7_A P6_A P5_A P4_A P3_A P2_A P1_A P0_A]
+ [rst_n enable load p9 p8 p7 p6 p5 p4 p3 p2 p1 p0] to_digital
.model to_digital adc_bridge in_low={vsup/2} in_high={vsup/2} rise_delay=10p fall_delay=10p
Acounter [clk rst_n enable load p9 p8 p7 p6 p5 p4 p3 p2 p1 p0] [g9 g8 g7 g6 g5 g4 g3 g2 g1 g0] counter
* ngspice lowercases the arguments of d_cosim, so the counter is copied into the
* run folder and named without a path.
.model counter d_cosim simulation="ivlng" sim_args=["gray_counter.vvp"]
Abus [g9 g8 g7 g6 g5 g4 g3 g2 g1 g0] [D9 D8 D7 D6 D5 D4 D3 D2 D1 D0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vsup} t_rise=0.3n t_fall=0.3n input_load=1f

* Count bus drivers and wires
Xdrive9 GB9 D9 VDDS 0 sg13g2_buf_4
Xdrive8 GB8 D8 VDDS 0 sg13g2_buf_4
Xdrive7 GB7 D7 VDDS 0 sg13g2_buf_4
Xdrive6 GB6 D6 VDDS 0 sg13g2_buf_4
Xdrive5 GB5 D5 VDDS 0 sg13g2_buf_4
Xdrive4 GB4 D4 VDDS 0 sg13g2_buf_4
Xdrive3 GB3 D3 VDDS 0 sg13g2_buf_4
Xdrive2 GB2 D2 VDDS 0 sg13g2_buf_4
Xdrive1 GB1 D1 VDDS 0 sg13g2_buf_4
Xdrive0 GB0 D0 VDDS 0 sg13g2_buf_4
Xgray9_wire GB9 GRAY9 column_wire
Xgray8_wire GB8 GRAY8 column_wire
Xgray7_wire GB7 GRAY7 column_wire
Xgray6_wire GB6 GRAY6 column_wire
Xgray5_wire GB5 GRAY5 column_wire
Xgray4_wire GB4 GRAY4 column_wire
Xgray3_wire GB3 GRAY3 column_wire
Xgray2_wire GB2 GRAY2 column_wire
Xgray1_wire GB1 GRAY1 column_wire
Xgray0_wire GB0 GRAY0 column_wire

* Read lines, pre-charged at the near end
Vprecharge PCH 0 PWL(0 0 {k_read*tclk} 0 {k_read*tclk+5n} {vsup})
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

* Values for the control block
.csparam half={vsup/2} vdd_run={vsup} lsb_v={lsb} t_stop={t_stop} t_sense={t_sense}
.csparam t_before={t_before} t_after={t_after} t_locate={k_hold*tclk}
.csparam t_reset_start={k_reset*tclk} t_reset_end={(k_reset+128)*tclk}
.csparam t_signal_start={k_signal*tclk} t_signal_end={(k_signal+128)*tclk}
.csparam locate_only={locate} range_only={range_case}
.csparam t_kick_reset={(k_reset-0.5)*tclk} t_kick_signal={(k_signal-0.5)*tclk}
.csparam t_hold_start={t_after+0.5u} t_hold_end={(k_signal-3)*tclk}
.csparam injected_c={iph*(transfer_width-95n)}

.control
set num_threads=1
save v(fd) v(xpixel.out2) v(xpixel.xbank.out2_low) v(gray0) i(vpixel_sense) i(vbias_sense)
save v(rbl0_col) v(rbl1_col) v(rbl2_col) v(rbl3_col) v(rbl4_col) v(rbl5_col) v(rbl6_col) v(rbl7_col) v(rbl8_col) v(rbl9_col)
save v(rbl10_col) v(rbl11_col) v(rbl12_col) v(rbl13_col) v(rbl14_col) v(rbl15_col) v(rbl16_col) v(rbl17_col) v(rbl18_col) v(rbl19_col)
if $&locate_only > 0
  tran 50n $&t_locate 0 50n
else
  tran 50n $&t_stop 0 50n
end

* Trips and FD samples
* The under- and over-range case has no trip inside its windows.
if $&range_only = 0
  meas tran t_trip_reset when v(xpixel.out2)=$&half rise=1 from=$&t_reset_start to=$&t_reset_end
  meas tran fd_trip_reset find v(fd) when v(xpixel.out2)=$&half rise=1 from=$&t_reset_start to=$&t_reset_end
  echo "t_trip_reset = $&t_trip_reset"
  echo "fd_trip_reset = $&fd_trip_reset"
end
meas tran fd_before find v(fd) at=$&t_before
meas tran fd_after find v(fd) at=$&t_after
echo "fd_before = $&fd_before"
echo "fd_after = $&fd_after"
echo "lsb_v = $&lsb_v"
echo "vdd_run = $&vdd_run"

if $&locate_only = 0
  if $&range_only = 0
    meas tran t_trip_signal when v(xpixel.out2)=$&half rise=1 from=$&t_signal_start to=$&t_signal_end
    meas tran fd_trip_signal find v(fd) when v(xpixel.out2)=$&half rise=1 from=$&t_signal_start to=$&t_signal_end
    echo "t_trip_signal = $&t_trip_signal"
    echo "fd_trip_signal = $&fd_trip_signal"

    * Kick margin after each WEN rise
    * The trip buffer's threshold is OUT2's level as OUT2_LOW falls at the trip.
    let t_kick_end = t_kick_reset + 200n
    meas tran kick_reset max v(xpixel.out2) from=$&t_kick_reset to=$&t_kick_end
    meas tran threshold_reset find v(xpixel.out2) when v(xpixel.xbank.out2_low)=$&half fall=1 from=$&t_reset_start to=$&t_reset_end
    let t_kick_end = t_kick_signal + 200n
    meas tran kick_signal max v(xpixel.out2) from=$&t_kick_signal to=$&t_kick_end
    meas tran threshold_signal find v(xpixel.out2) when v(xpixel.xbank.out2_low)=$&half fall=1 from=$&t_signal_start to=$&t_signal_end
    let margin_reset = (threshold_reset - kick_reset)*1000
    let margin_signal = (threshold_signal - kick_signal)*1000
    echo "wen_kick_reset_mv = $&margin_reset"
    echo "wen_kick_signal_mv = $&margin_signal"
  end

  * Count bus and FD drift over the hold
  meas tran bus_high max v(gray0) from=$&t_reset_start to=$&t_reset_end
  echo "bus_check_v = $&bus_high"
  meas tran fd_hold_start find v(fd) at=$&t_hold_start
  meas tran fd_hold_end find v(fd) at=$&t_hold_end
  let fd_droop = abs(fd_hold_start - fd_hold_end)/lsb_v
  echo "fd_droop_lsb = $&fd_droop"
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
