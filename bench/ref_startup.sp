Reference start-up on its own supply current

* The extracted reference alone, trim code 16, enable tied high. Its output
* lines carry the distribution's gates and a column wire's worth of load.
Vsupply VDD_SRC 0 DC {vdd} PWL(0 0 10u {vdd})
Vsense VDD_SRC VDD 0
xref VDD 0 VDD VDD 0 0 0 0 VBP VBPC bias_ref
Cvbp VBP 0 2p
Cvbpc VBPC 0 2p

.control
set num_threads=1
save i(Vsense)

* take the final value from the operating point at full supply
op
let supply_dc = i(Vsense)
set supply_final = "$&supply_dc"
echo "ref_startup: operating point done"

tran 0.1u 120u
echo "ref_startup: transient done"

* resample on a 0.1 us grid, so index 1100 is 110 us
let supply_raw = i(Vsense)
linearize supply_raw
let points = length(time)
if points = 1201
  if $supply_final > 0
    let settle = 100*abs(supply_raw[1100] - $supply_final)/$supply_final
    let supply_na = $supply_final*1e9
    echo "settle_error_pct = $&settle"
    echo "supply_na = $&supply_na"
  end
end
.endc
.end
