Latch bank supply charge per count edge
.param vsup={vdd}

* Supply, read through its own source
Vdd VDD 0 {vsup}

* Bank under test, read port off, read lines held at the supply
Xbank VDD 0 OUT2 VBN_SS WEN_RST 0 GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0 0
+ RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL latch_bank
Vrbl RBL 0 {vsup}

* Lone trip buffer on the same inputs, subtracted from the bank
* The column-equivalent pixel already holds 399 trip buffers, so only the
* enables and the bits are characterised here.
Vdd_trip VDD_TRIP 0 {vsup}
.include build/cells/trip_buffer.spice
Xtrip VDD_TRIP 0 OUT2 VBN_SS WEN_RST 0 TRIP_OUT trip_buffer

* OUT2 low, so the bank stays transparent while WEN_RST is high
Vout2 OUT2 0 0

* Sink bias, 12.5 nA into one sink leaf
Ibias VDD_BIAS VBN_SS 12.5n
Vbias VDD_BIAS 0 {vsup}
XMdiode VBN_SS VBN_SS 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* Reset window open from 1 us to 7 us
Vwen source_wen 0 pwl(0n 0 1000n 0 1002n {vsup} 7000n {vsup} 7002n 0)
Rwen source_wen WEN_RST 1k

* Count bus from code 100, 16 counts transparent from 2.6 us and 16 closed from 8.6 us
* One line moves at each count, 1 ns edges behind 300 ohm, as from the column's drivers.
Vgray9 source_gray9 0 pwl(0n 0)
Rgray9 source_gray9 GRAY9 300
Vgray8 source_gray8 0 pwl(0n 0)
Rgray8 source_gray8 GRAY8 300
Vgray7 source_gray7 0 pwl(0n 0 11377.76n 0 11378.76n {vsup})
Rgray7 source_gray7 GRAY7 300
Vgray6 source_gray6 0 pwl(0n {vsup})
Rgray6 source_gray6 GRAY6 300
Vgray5 source_gray5 0 pwl(0n 0)
Rgray5 source_gray5 GRAY5 300
Vgray4 source_gray4 0 pwl(0n {vsup} 5377.76n {vsup} 5378.76n 0)
Rgray4 source_gray4 GRAY4 300
Vgray3 source_gray3 0 pwl(0n 0 3525.92n 0 3526.92n {vsup} 9525.92n {vsup} 9526.92n 0)
Rgray3 source_gray3 GRAY3 300
Vgray2 source_gray2 0 pwl(0n {vsup} 4451.84n {vsup} 4452.84n 0 6303.68n 0 6304.68n {vsup}
+ 10451.84n {vsup} 10452.84n 0 12303.68n 0 12304.68n {vsup})
Rgray2 source_gray2 GRAY2 300
Vgray1 source_gray1 0 pwl(0n {vsup} 3062.96n {vsup} 3063.96n 0 3988.88n 0 3989.88n {vsup}
+ 4914.80n {vsup} 4915.80n 0 5840.72n 0 5841.72n {vsup} 9062.96n {vsup} 9063.96n 0
+ 9988.88n 0 9989.88n {vsup} 10914.80n {vsup} 10915.80n 0 11840.72n 0 11841.72n {vsup})
Rgray1 source_gray1 GRAY1 300
Vgray0 source_gray0 0 pwl(0n 0 2831.48n 0 2832.48n {vsup} 3294.44n {vsup} 3295.44n 0
+ 3757.40n 0 3758.40n {vsup} 4220.36n {vsup} 4221.36n 0 4683.32n 0 4684.32n {vsup}
+ 5146.28n {vsup} 5147.28n 0 5609.24n 0 5610.24n {vsup} 6072.20n {vsup} 6073.20n 0
+ 8831.48n 0 8832.48n {vsup} 9294.44n {vsup} 9295.44n 0 9757.40n 0 9758.40n {vsup}
+ 10220.36n {vsup} 10221.36n 0 10683.32n 0 10684.32n {vsup} 11146.28n {vsup} 11147.28n 0
+ 11609.24n 0 11610.24n {vsup} 12072.20n {vsup} 12073.20n 0)
Rgray0 source_gray0 GRAY0 300

* Keep latch nodes of about 1 fC, as in the latch pattern bench
.option chgtol=1e-16 trtol=1

.control
set num_threads=1
save i(Vdd) i(Vdd_trip) v(VDD) v(xbank.en_rst)
tran 2n 12700n
echo "bank_supply: transient done"

* subtract the lone trip buffer
let latches = i(Vdd) - i(Vdd_trip)

* Idle current over 1 us before each burst, charge over each burst less idle
let idle_open = 1
let idle_closed = 1
let charge_open = 1
let charge_closed = 1
meas tran idle_open avg latches from=1500n to=2500n
meas tran idle_closed avg latches from=7500n to=8500n
meas tran charge_open integ latches from=2700n to=6600n
meas tran charge_closed integ latches from=8700n to=12600n

* Check that the bank was open and then closed
let supply = v(VDD)[0]
let en_open = -1
let en_closed = 2
meas tran en_open min v(xbank.en_rst) from=2700n to=6600n
meas tran en_closed max v(xbank.en_rst) from=8700n to=12600n

let measured = idle_open lt 0.5 & idle_closed lt 0.5 & charge_open lt 0.5 & charge_closed lt 0.5
if measured & en_open gt 0.8*supply & en_closed lt 0.2*supply
  let edge_open_fc = -1e15*(charge_open - idle_open*3900n)/16
  let edge_closed_fc = -1e15*(charge_closed - idle_closed*3900n)/16
  let leak_open_na = -1e9*idle_open
  let leak_closed_na = -1e9*idle_closed
  echo "supply_v = $&supply"
  echo "edge_open_fc = $&edge_open_fc"
  echo "edge_closed_fc = $&edge_closed_fc"
  echo "leak_open_na = $&leak_open_na"
  echo "leak_closed_na = $&leak_closed_na"
else
  echo "bank_supply: the bank did not open and close as driven"
end
.endc
.end
