Distribution tail current from a 250 nA master

* The extracted distribution fed from the reference's output branches, each
* driven by an ideal source with 1 Gohm and 1 pF across it: 250 nA into the
* VBP diode (MPB and MPCB) and 87.5 nA, M3's share, into the VBPC diode (MPD).
Vsupply VDD 0 {vdd}
xmpb SB VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
xmpcb VBP VBPC SB VDD sg13_lv_pmos w=8u l=1u ng=1 m=1
Imaster VBP 0 250n
Rmaster VBP 0 1g
Cmaster VBP 0 1p
xmpd VBPC VBPC VDD VDD sg13_lv_pmos w=0.25u l=10u ng=1 m=1
Icascode VBPC 0 87.5n
Rcascode VBPC 0 1g
Ccascode VBPC 0 1p

* IMON held at 0.6 V as the trim reads it
Vpad IMON 0 0.6
xdist VDD 0 VDD VBP VBPC VBN_TAIL VBN_SS IMON bias_dist

* one pixel tail, its common source at 0.45 V
Vtail TAIL 0 0.45
xtail TAIL VBN_TAIL LEAF 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xleaf LEAF VBN_TAIL 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

.control
set num_threads=1
op
let tail_na = -i(Vtail)*1e9
let imon_na = -i(Vpad)*1e9
echo "tail_na = $&tail_na"
echo "imon_na = $&imon_na"
.endc
.end
