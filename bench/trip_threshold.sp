Guapix trip threshold
* The latch bank's trip buffer with WEN_RST high and OUT2 swept slowly upward
* from ground, at the run's corner and trim code. VBN_SS comes from the bias.
* The threshold is OUT2's level where OUT2_LOW falls through half the supply.
* The buffer holds its trip until WEN falls, so a DC sweep can start in either
* state (it started tripped at ff_hot, nodesets or not). The sweep is therefore
* a transient that raises WEN_RST with OUT2 low and then lifts OUT2 from half
* the supply at 0.5 mV/us. Near its threshold the buffer takes about 1 us to
* switch, so this reads under a millivolt high (920.6 mV at tt and code 16,
* where a DC sweep that happened to start untripped gave 919.8 mV).

.include bench/bias_pins.inc
.include spice/bias.spice

Vsupply VDD 0 {vsup}
Xbias VDD 0 VDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN_TAIL VBN_SS IMON bias

* Bank with its count bus low and its read lines held high
* Gear stopped at fs_hot with a timestep too small on IMON at the buffer's
* regenerative edge, and the plain trapezoidal rule stopped at ff_hot on the
* drawn bank at WEN_RST's 1 ns edge. The damped trapezoidal rule passes both,
* but it too stops on a timestep too small in about 1 of 20 corners and trim
* codes, at the buffer's edge or WEN_RST's, on nodes of the reference; every
* option set tried stops in some. The channel bench therefore runs a stopped
* sweep once more at reltol 1e-5, which stopped at other corners and codes and
* read within 0.64 mV of this rule where both ran (41 of 45 pairs).
.option method=trap xmu=0.4

.param t_sweep={vsup/2/500}
Vout2 OUT2 0 PWL(0 0 2u 0 3u {vsup/2} {3u+t_sweep} {vsup})
Vwen_rst WEN_RST 0 PWL(0 0 1u 0 1.001u {vsup})
Vwen_sig WEN_SIG 0 0
Vrsel RSEL 0 0
Vbus BUS 0 0
Vread RBL VDD 0
Xbank VDD 0 OUT2 VBN_SS WEN_RST WEN_SIG
+ BUS BUS BUS BUS BUS BUS BUS BUS BUS BUS RSEL
+ RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL
+ RBL RBL RBL RBL RBL RBL RBL RBL RBL RBL latch_bank

* The channel bench adds .nodeset lines that start the latches low.

.csparam half={vsup/2} vdd_run={vsup} t_end={3u+t_sweep}

.control
set num_threads=1
tran 1u $&t_end 0 1u
meas tran trip_threshold_v find v(out2) when v(xbank.out2_low)=$&half fall=1 from=3u
echo "trip_threshold_v = $&trip_threshold_v"
echo "vdd_run = $&vdd_run"
.endc
.end
