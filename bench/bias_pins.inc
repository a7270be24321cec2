* Bias pins of the benches
* Static trim bits, enable, and the IMON pad probe. The pad is open
* (rpad = 1 Gohm, and the pad's own 1 pF) except while the trim procedure
* reads it. A higher open resistance left IMON a node the transient could not
* converge on.
.param trim_code=16 rpad=1e9 vpad=0.6 vsup={vdd}
Vtrim4 TRIM4 0 {vsup*(floor(trim_code/16)-2*floor(trim_code/32))}
Vtrim3 TRIM3 0 {vsup*(floor(trim_code/8)-2*floor(trim_code/16))}
Vtrim2 TRIM2 0 {vsup*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim1 TRIM1 0 {vsup*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim0 TRIM0 0 {vsup*(trim_code-2*floor(trim_code/2))}
Rpad IMON PAD {rpad}
Vpad PAD 0 {vpad}
XCpad IMON 0 cparasitic c=1p
