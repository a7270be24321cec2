Guapix trim
* The production trim reads the IMON pad of the bias alone, at 27 C and 1.2 V.

.include bench/bias_pins.inc
.include spice/bias.spice

Vsupply VDD 0 {vsup}
Xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias

.control
set num_threads=1
dc temp 27 27 1
let imon_a = -i(vpad)
echo "imon_a = $&imon_a"
.endc
.end
