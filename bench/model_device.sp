Guapix model device noise
* Copies of M1 and of the mirror's diode M3 at their terminal voltages at the
* trip, each with its drain current read through a 0 V source. Ideal sources
* hold every terminal, so only the device's own drain current noise is seen.

.param vgn=0.76 vdn=0.9 vsn=0.56 vgp=0.86 vsup=1.2
.param pair_w=0.5e-6 pair_l=2e-6 mirror_w=0.5e-6 mirror_l=2e-6

Vgn GN 0 DC {vgn} AC 1
Vdn DN_SRC 0 {vdn}
Vsn SN 0 {vsn}
Vmn DN_SRC DN 0
XN DN GN SN 0 sg13_lv_nmos w={pair_w} l={pair_l} ng=1 m=1
Hn NOISE_N 0 Vmn 1

Vgp GP 0 DC {vgp} AC 1
Vdp DP_SRC 0 {vgp}
Vsp SP 0 {vsup}
Vmp DP_SRC DP 0
XP DP GP SP SP sg13_lv_pmos w={mirror_w} l={mirror_l} ng=1 m=1
Hp NOISE_P 0 Vmp 1

.control
set num_threads=1
op
let ids_n = @n.xn.nsg13_lv_nmos[ids]
let gm_n = @n.xn.nsg13_lv_nmos[gm]
let ids_p = @n.xp.nsg13_lv_pmos[ids]
let gm_p = @n.xp.nsg13_lv_pmos[gm]
echo "device_ids_n_a = $&ids_n"
echo "device_gm_n_s = $&gm_n"
echo "device_ids_p_a = $&ids_p"
echo "device_gm_p_s = $&gm_p"

* Read each drain's current density at 500 Hz, 5 kHz and 5 MHz
noise v(noise_n) vgn dec 1 500 5meg
setplot noise1
let density = onoise_spectrum
let id_noise_n_500 = density[0]
echo "id_noise_n_500 = $&id_noise_n_500"
let id_noise_n_5k = density[1]
echo "id_noise_n_5k = $&id_noise_n_5k"
let id_noise_n_5meg = density[4]
echo "id_noise_n_5meg = $&id_noise_n_5meg"
noise v(noise_p) vgp dec 1 500 5meg
setplot noise3
let density = onoise_spectrum
let id_noise_p_500 = density[0]
echo "id_noise_p_500 = $&id_noise_p_500"
let id_noise_p_5k = density[1]
echo "id_noise_p_5k = $&id_noise_p_5k"
let id_noise_p_5meg = density[4]
echo "id_noise_p_5meg = $&id_noise_p_5meg"
.endc
.end
