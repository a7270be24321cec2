Guapix transient noise
* The pixel core and its bank as in bench/noise.sp, with FD set by auto-zero
* and stepped by the transfer gate, and the ramp timed as in bench/channel.sp.
* No counter runs, so the codes come from OUT2's trip times against the count
* clock, not from the bank's stored words.

.include bench/bias_pins.inc
.include spice/bias.spice
.include spice/column_wire.spice
.include spice/pixel.spice

* Conversion settings
.param step_mv=150 vaz=0.76 top_mv=32 sig_first=64 locate=0
.param cfd_nominal=155f transfer_width=1u
.param tclk=231.5n slope=2161 lsb={slope*tclk}
.param vtop={vaz+top_mv*1m}
.param k_reset=50 k_back=182 k_hold=205
.param k_signal={k_hold+sig_first}
.param t_transfer=44.2u t_before=44.0u t_after=46.0u
.param t_stop={(k_signal+130)*tclk}
.param iph={step_mv*1m*cfd_nominal/transfer_width}

* Noise sources, set by guapix.noise_transient from the run's own .noise density
.param noise_on=1 noise_seed=1 noise_step=0.25u flicker_c=1n
.param white_sigma=0
.param flicker_sigma0=0 flicker_sigma1=0 flicker_sigma2=0 flicker_sigma3=0
.param flicker_sigma4=0 flicker_sigma5=0 flicker_sigma6=0
.param flicker_r0=1k flicker_r1=1k flicker_r2=1k flicker_r3=1k
.param flicker_r4=1k flicker_r5=1k flicker_r6=1k
.param flicker_start0=0 flicker_start1=0 flicker_start2=0 flicker_start3=0
.param flicker_start4=0 flicker_start5=0 flicker_start6=0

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

* Ramp
Vramp RAMP_SRC 0 PWL(0 {vaz} 5.5u {vaz} 5.51u {vtop}
+ {k_reset*tclk} {vtop} {(k_reset+128)*tclk} {vtop-128*lsb}
+ {k_back*tclk} {vtop-128*lsb} {k_back*tclk+10n} {vtop}
+ {k_signal*tclk-5n} {vtop} {k_signal*tclk} {vtop-sig_first*lsb}
+ {(k_signal+128)*tclk} {vtop-(sig_first+128)*lsb})

* White part, held for noise_step
Vwhite WHITE 0 DC 0 TRRANDOM(2 {noise_step} 0 {noise_on*white_sigma} 0)

* Flicker part as a sum of Lorentzians
* Each capacitor starts from a draw of its own stationary spread, because the
* slowest time constant is longer than the run.
Vflicker0 FLICKER_IN0 0 DC 0 TRRANDOM(2 {noise_step} 0 {noise_on*flicker_sigma0} 0)
Vflicker1 FLICKER_IN1 0 DC 0 TRRANDOM(2 {noise_step} 0 {noise_on*flicker_sigma1} 0)
Vflicker2 FLICKER_IN2 0 DC 0 TRRANDOM(2 {noise_step} 0 {noise_on*flicker_sigma2} 0)
Vflicker3 FLICKER_IN3 0 DC 0 TRRANDOM(2 {noise_step} 0 {noise_on*flicker_sigma3} 0)
Vflicker4 FLICKER_IN4 0 DC 0 TRRANDOM(2 {noise_step} 0 {noise_on*flicker_sigma4} 0)
Vflicker5 FLICKER_IN5 0 DC 0 TRRANDOM(2 {noise_step} 0 {noise_on*flicker_sigma5} 0)
Vflicker6 FLICKER_IN6 0 DC 0 TRRANDOM(2 {noise_step} 0 {noise_on*flicker_sigma6} 0)
Rflicker0 FLICKER_IN0 FLICKER0 {flicker_r0}
Rflicker1 FLICKER_IN1 FLICKER1 {flicker_r1}
Rflicker2 FLICKER_IN2 FLICKER2 {flicker_r2}
Rflicker3 FLICKER_IN3 FLICKER3 {flicker_r3}
Rflicker4 FLICKER_IN4 FLICKER4 {flicker_r4}
Rflicker5 FLICKER_IN5 FLICKER5 {flicker_r5}
Rflicker6 FLICKER_IN6 FLICKER6 {flicker_r6}
Cflicker0 FLICKER0 0 {flicker_c}
Cflicker1 FLICKER1 0 {flicker_c}
Cflicker2 FLICKER2 0 {flicker_c}
Cflicker3 FLICKER3 0 {flicker_c}
Cflicker4 FLICKER4 0 {flicker_c}
Cflicker5 FLICKER5 0 {flicker_c}
Cflicker6 FLICKER6 0 {flicker_c}
.ic v(flicker0)={noise_on*flicker_start0} v(flicker1)={noise_on*flicker_start1}
.ic v(flicker2)={noise_on*flicker_start2} v(flicker3)={noise_on*flicker_start3}
.ic v(flicker4)={noise_on*flicker_start4} v(flicker5)={noise_on*flicker_start5}
.ic v(flicker6)={noise_on*flicker_start6}

* Noise in series with the ramp, then the 1 kohm source
Bnoise RAMP_NOISY RAMP_SRC V=v(white)+v(flicker0)+v(flicker1)+v(flicker2)+v(flicker3)+v(flicker4)+v(flicker5)+v(flicker6)
Rramp RAMP_NOISY RAMP 1k

* Auto-zero, photodiode and transfer gate
* The gate is also pulsed through auto-zero, so the photodiode starts at FD.
Vaz AZ 0 PWL(0 {vsup} 5u {vsup} 5.005u 0)
Vtg TG_SRC 0 PWL(0 {vsup} 4.5u {vsup} 4.505u 0
+ {t_transfer} 0 {t_transfer+5n} {vsup} {t_transfer+transfer_width} {vsup} {t_transfer+transfer_width+5n} 0)
Rtg TG_SRC TG 1k
XTG FD TG PD VSS_COL sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XCPD PD VSS_COL cap_cmim w=1.2u l=1.2u m=1
Iph PD VSS_COL PULSE(0 {iph} {t_transfer+50n} 5n 5n {transfer_width-100n} 1)

* Pixel core and its latch bank, reset word open
Vwen WEN_RST 0 {vsup}
Vwen_off WEN_SIG 0 0
Vrsel RSEL 0 0
Xcore VDD VSS_COL FD RAMP AZ VBN_TAIL_FAR VBN_SS_FAR OUT1 OUT2 pixel_core
Xruns VSS_COL OUT2 VBN_SS_FAR core_bank_runs
Xbank VDD VSS_COL OUT2 VBN_SS_FAR WEN_RST WEN_SIG
+ VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL RSEL
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD latch_bank

* Values for the control block
.csparam half={vsup/2} lsb_v={lsb} seed_value={noise_seed} locate_only={locate}
.csparam t_stop={t_stop} t_locate={k_hold*tclk} t_before={t_before} t_after={t_after}
.csparam t_reset_start={k_reset*tclk} t_reset_end={(k_reset+128)*tclk}
.csparam t_signal_start={k_signal*tclk} t_signal_end={(k_signal+128)*tclk}

.control
set num_threads=1
save v(out2) v(fd) v(ramp)

* Seed the sources
setseed $&seed_value

if $&locate_only > 0
  tran 50n $&t_locate 0 50n
else
  tran 50n $&t_stop 0 50n
end

* Trip in each window and FD around the transfer
meas tran t_trip_reset when v(out2)=$&half rise=1 from=$&t_reset_start to=$&t_reset_end
echo "t_trip_reset = $&t_trip_reset"
meas tran fd_before find v(fd) at=$&t_before
meas tran fd_after find v(fd) at=$&t_after
echo "fd_before = $&fd_before"
echo "fd_after = $&fd_after"
echo "lsb_v = $&lsb_v"
if $&locate_only = 0
  meas tran t_trip_signal when v(out2)=$&half rise=1 from=$&t_signal_start to=$&t_signal_end
  echo "t_trip_signal = $&t_trip_signal"
end
.endc
.end
