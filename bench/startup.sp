Reference start-up under a supply ramp

.include spice/bias.spice
.include spice/column_wire.spice
.include bench/bias_pins.inc

* ramp the supply with enable tied high
Vdd VDD 0 DC {vsup} PWL(0 0 10u {vsup})
xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias

* load both lines with a column of leaves at the far end of their wires
xwire_tail VBN_TAIL VBN_TAIL_FAR column_wire
xwire_sink VBN_SS VBN_SS_FAR column_wire
xtails VDD VBN_TAIL_FAR TAILS_LEAF 0 sg13_lv_nmos w=4u l=1u m=400
xleaves TAILS_LEAF VBN_TAIL_FAR 0 0 sg13_lv_nmos w=1u l=10u m=400
xsinks VDD VBN_SS_FAR 0 0 sg13_lv_nmos w=1u l=10u m=400

* measure one far-end tail leaf
Vleaf VDD LEAF 0
xleaf_top LEAF VBN_TAIL_FAR LEAF_MID 0 sg13_lv_nmos w=4u l=1u
xleaf LEAF_MID VBN_TAIL_FAR 0 0 sg13_lv_nmos w=1u l=10u

.control
set num_threads=1

* Read the reference's own supply current, which holds whether the reference
* is drawn or not.
save i(v.xbias.vref_sense) i(Vleaf)

* take final values from the operating point at full supply
op
let ref_dc = i(v.xbias.vref_sense)
let leaf_dc = i(Vleaf)
set ref_final = "$&ref_dc"
set leaf_final = "$&leaf_dc"
echo "startup: operating point done"

tran 0.1u 120u
echo "startup: transient done"

* resample on a 0.1 us grid, so index 1100 is 110 us
let ref_raw = i(v.xbias.vref_sense)
linearize ref_raw
let points = length(time)
if points = 1201
  if $ref_final > 0
    let settle = 100*abs(ref_raw[1100] - $ref_final)/$ref_final
    let ref_supply_na = $ref_final*1e9
    echo "settle_error_pct = $&settle"
    echo "ref_supply_na = $&ref_supply_na"
  end
  if $leaf_final > 0
    let leaf_na = $leaf_final*1e9
    echo "tail_leaf_na = $&leaf_na"
  end
end
.endc
.end
