Guapix model inputs
* The circuit is the noise bench's, with an ammeter on the pixel core,
* replicas of the devices the model reads, and sources for small-signal
* drives. FD is held at DC through 1 GH, so it floats at every drive frequency.

.include bench/bias_pins.inc
.include spice/bias.spice
.include spice/column_wire.spice
.include spice/pixel.spice

.param vaz=0.76 top_mv=32 fd_drop=0 fd_level={vaz-fd_drop}
.param ramp_dc={vaz+top_mv*1m} follow=0 c_hold=1e-18 c_bl_w=4.75e-6 c_bl_l=4.75e-6
.param pair_w=0.5e-6 pair_l=2e-6 mirror_w=0.5e-6 mirror_l=2e-6
.param second_w=1e-6 second_l=4e-6 sink_w=1e-6 sink_l=10e-6

* Supplies
Vsupply VDD 0 {vsup}
Vcore_sense VDD VDD_CORE 0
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

* RAMP from 1 kohm, either held or following FD with an offset
Eramp RAMP_MID 0 FD 0 {follow}
Vramp RAMP_SRC RAMP_MID DC {ramp_dc} AC 0
Rramp RAMP_SRC RAMP 1k
Vaz AZ 0 0

* Small-signal drives and the AC hold of OUT1
Ifd 0 FD DC 0 AC 0
Iout1 0 OUT1 DC 0 AC 0
Iout2 0 OUT2 DC 0 AC 0
Imir 0 XCORE.XCOMPARATOR_MIR DC 0 AC 0
Chold OUT1 HOLD1 {c_hold}
Vhold1 HOLD1 0 0
Chold2 OUT2 HOLD2 1e-18
Vhold2 HOLD2 0 0

* Pixel core and its latch bank, reset word open, bus at code 0
Vwen WEN_RST 0 {vsup}
Vwen_off WEN_SIG 0 0
Vrsel RSEL 0 0
Xcore VDD_CORE VSS_COL FD RAMP AZ VBN_TAIL_FAR VBN_SS_FAR OUT1 OUT2 pixel_core
Xruns VSS_COL OUT2 VBN_SS_FAR core_bank_runs
Xbank VDD VSS_COL OUT2 VBN_SS_FAR WEN_RST WEN_SIG
+ VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL VSS_COL RSEL
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD latch_bank

* Device replicas
* Extraction renumbers the devices, so each one the model reads is copied at
* its drawn size and terminal voltages through followers. The copies load no
* node.
EG1 R1_G 0 FD 0 1
ED1 R1_D 0 OUT1 0 1
EG2 R2_G 0 RAMP 0 1
ED2 R2_D 0 XCORE.XCOMPARATOR_MIR 0 1
ES R_S 0 XCORE.XCOMPARATOR_TAIL 0 1
EMIR R3 0 XCORE.XCOMPARATOR_MIR 0 1
EOUT1 RP_G 0 OUT1 0 1
EOUT2 RP_D 0 OUT2 0 1
ESS RN_G 0 VBN_SS_FAR 0 1
EVSS RN_S 0 VSS_COL 0 1
XR1 R1_D R1_G R_S 0 sg13_lv_nmos w={pair_w} l={pair_l} ng=1 m=1
XR2 R2_D R2_G R_S 0 sg13_lv_nmos w={pair_w} l={pair_l} ng=1 m=1
XR3 R3 R3 VDD VDD sg13_lv_pmos w={mirror_w} l={mirror_l} ng=1 m=1
XRP RP_D RP_G VDD VDD sg13_lv_pmos w={second_w} l={second_l} ng=1 m=1
XRN RP_D RN_G RN_S 0 sg13_lv_nmos w={sink_w} l={sink_l} ng=1 m=1

* C_BL copy at its drawn size, for its value at the corner
Vbl BL 0 DC 0 AC 0
XCBL BL 0 cap_cmim w={c_bl_w} l={c_bl_l} m=1

.csparam half={vsup/2}

.control
set num_threads=1
option itl1=500 itl6=500

* Capacitances come from the admittance at 10 kHz (2 pi f = 62831.853), well
* above FD's 13 Hz resonance with its 1 GH hold. MIR's is read at 10 MHz, where
* its diode's conductance no longer hides it.
foreach drop 0 0.3
  set tag = reset
  if $drop = 0.3
    set tag = low
  end
  alterparam fd_drop=$drop
  alterparam follow=0
  alterparam c_hold=1e-18
  reset

  * Find the DC trip
  op
  let fd_now = v(fd)
  set fd_value = $&fd_now
  echo "fd_v_$tag = $fd_value"
  let start = fd_now - 0.06
  let stop = fd_now + 0.1
  alter vramp dc = $&start
  dc vramp $&start $&stop 0.1m
  meas dc trip find v(ramp) when v(out2)=$&half cross=1
  set trip_value = $&trip
  let offset = trip - $fd_value
  set offset_value = $&offset

  * Read the rest with RAMP at the top
  let top = $fd_value + $drop + 0.032
  alter vramp dc = $&top
  op
  let rest_out1_v = v(out1)
  echo "rest_out1_v_$tag = $&rest_out1_v"
  let rest_out2_v = v(out2)
  echo "rest_out2_v_$tag = $&rest_out2_v"
  let rest_tail_v = v(xcore.xcomparator_tail)
  echo "rest_tail_v_$tag = $&rest_tail_v"
  * FD's leakage is what its DC source supplies through the 1 GH hold
  let fd_leak_a = lfd#branch
  echo "fd_leak_a_$tag = $&fd_leak_a"
  let core_a_rest = vcore_sense#branch
  echo "core_a_rest_$tag = $&core_a_rest"

  * Take FD's capacitance at rest by a current drive, OUT1 free and then held
  alter ifd acmag = 1
  ac lin 1 10k 10k
  let c_fd_rest = imag(1/v(fd))/62831.853
  echo "c_fd_rest_f_$tag = $&c_fd_rest"
  let out1_follow = real(v(out1)/v(fd))
  echo "out1_follow_$tag = $&out1_follow"
  alter chold = 1
  ac lin 1 10k 10k
  let c_fd_held = imag(1/v(fd))/62831.853
  echo "c_fd_held_f_$tag = $&c_fd_held"
  alter chold = 1e-18
  alter ifd acmag = 0

  * Read the devices at the trip
  alter vramp dc = $trip_value
  op
  echo "trip_v_$tag = $trip_value"
  let vdd_run = v(vdd)
  echo "vdd_run_$tag = $&vdd_run"
  let trip_out1_v = v(out1)
  echo "trip_out1_v_$tag = $&trip_out1_v"
  let trip_out2_v = v(out2)
  echo "trip_out2_v_$tag = $&trip_out2_v"
  let trip_mir_v = v(xcore.xcomparator_mir)
  echo "trip_mir_v_$tag = $&trip_mir_v"
  let trip_tail_v = v(xcore.xcomparator_tail)
  echo "trip_tail_v_$tag = $&trip_tail_v"
  let core_a_trip = vcore_sense#branch
  echo "core_a_trip_$tag = $&core_a_trip"
  let ids1_a = @n.xr1.nsg13_lv_nmos[ids]
  echo "ids1_a_$tag = $&ids1_a"
  let gm1_s = @n.xr1.nsg13_lv_nmos[gm]
  echo "gm1_s_$tag = $&gm1_s"
  let gmb1_s = @n.xr1.nsg13_lv_nmos[gmb]
  echo "gmb1_s_$tag = $&gmb1_s"
  let ids2_a = @n.xr2.nsg13_lv_nmos[ids]
  echo "ids2_a_$tag = $&ids2_a"
  let ids3_a = @n.xr3.nsg13_lv_pmos[ids]
  echo "ids3_a_$tag = $&ids3_a"
  let gm3_s = @n.xr3.nsg13_lv_pmos[gm]
  echo "gm3_s_$tag = $&gm3_s"
  let gmb3_s = @n.xr3.nsg13_lv_pmos[gmb]
  echo "gmb3_s_$tag = $&gmb3_s"
  let idsp_a = @n.xrp.nsg13_lv_pmos[ids]
  echo "idsp_a_$tag = $&idsp_a"
  let gmp_s = @n.xrp.nsg13_lv_pmos[gm]
  echo "gmp_s_$tag = $&gmp_s"
  let gmbp_s = @n.xrp.nsg13_lv_pmos[gmb]
  echo "gmbp_s_$tag = $&gmbp_s"
  let idsn_a = @n.xrn.nsg13_lv_nmos[ids]
  echo "idsn_a_$tag = $&idsn_a"
  let gmn_s = @n.xrn.nsg13_lv_nmos[gm]
  echo "gmn_s_$tag = $&gmn_s"

  * Drive OUT1 with OUT2 held, then OUT2 with OUT1 held
  * The held node's current gives the coupling capacitance between the two.
  alter chold2 = 1
  alter iout1 acmag = 1
  ac lin 1 10 10
  let g_out1_s = real(1/v(out1))
  echo "g_out1_s_$tag = $&g_out1_s"
  ac lin 1 10k 10k
  let c_out1_f = imag(1/v(out1))/62831.853
  echo "c_out1_f_$tag = $&c_out1_f"
  let c_couple_f = abs(imag(i(vhold2)/v(out1)))/62831.853
  echo "c_couple_f_$tag = $&c_couple_f"
  alter iout1 acmag = 0
  alter chold2 = 1e-18
  alter chold = 1
  alter iout2 acmag = 1
  ac lin 1 10 10
  let g_out2_s = real(1/v(out2))
  echo "g_out2_s_$tag = $&g_out2_s"
  ac lin 1 10k 10k
  let c_out2_f = imag(1/v(out2))/62831.853
  echo "c_out2_f_$tag = $&c_out2_f"
  alter iout2 acmag = 0
  alter chold = 1e-18

  * Drive MIR above the band for the mirror's pole
  alter imir acmag = 1
  ac lin 1 10meg 10meg
  let c_mir_f = imag(1/v(xcore.xcomparator_mir))/62831853
  echo "c_mir_f_$tag = $&c_mir_f"
  alter imir acmag = 0

  * Take FD's capacitance at the trip with RAMP following FD and OUT1 held
  alterparam follow=1
  alterparam c_hold=1
  reset
  alter vramp dc = $offset_value
  op
  alter ifd acmag = 1
  ac lin 1 10k 10k
  let c_fd_trip = imag(1/v(fd))/62831.853
  echo "c_fd_trip_f_$tag = $&c_fd_trip"
  alter ifd acmag = 0
end

* Read C_BL's replica
alter vbl acmag = 1
ac lin 1 10k 10k
let c_bl = -imag(i(vbl))/62831.853
echo "c_bl_f = $&c_bl"
.endc
.end
