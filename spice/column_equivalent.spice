* Column-equivalent pixel
* The other 399 pixels of a column as one instance: the pixel core, its runs to
* the bank and the trip buffer with every device at m = 399 (pixel_core_x399
* from the run's own netlist, core_bank_runs_x399 from the pixel level,
* trip_buffer_x399 from the trip buffer's schematic), and the loads of their latch banks on the shared
* lines. Those are two latch inputs on each count-bus line and one unselected read
* port on each read line, each port holding the leakier stored 1. The banks'
* enables and bits are not simulated, because simulating them tripled the
* channel run time. Each bus line's two latch inputs drive a load that draws
* the banks' charge per count edge instead, and their idle current is a source,
* both fitted to bench/bank_supply.sp.
.subckt column_equivalent VDD VSS FD RAMP AZ VBN_TAIL VBN_SS WEN_RST WEN_SIG
+ GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0
+ RBL19 RBL18 RBL17 RBL16 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10
+ RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
Xcore VDD VSS FD RAMP AZ VBN_TAIL VBN_SS OUT1 OUT2 pixel_core_x399
Xruns VSS OUT2 VBN_SS core_bank_runs_x399

* Trip buffers, whose sink and crowbar currents flow in the column's VSS
Xtrip VDD VSS OUT2 VBN_SS WEN_RST WEN_SIG OUT2_LOW trip_buffer_x399
Xenable OUT2_LOW VDD VSS enable_load

* Idle current of the banks' enables and bits
Xbanks VDD VSS bank_leakage

* Count bus and read lines
Xbus9 GRAY9 VDD VSS bus_load
Xbus8 GRAY8 VDD VSS bus_load
Xbus7 GRAY7 VDD VSS bus_load
Xbus6 GRAY6 VDD VSS bus_load
Xbus5 GRAY5 VDD VSS bus_load
Xbus4 GRAY4 VDD VSS bus_load
Xbus3 GRAY3 VDD VSS bus_load
Xbus2 GRAY2 VDD VSS bus_load
Xbus1 GRAY1 VDD VSS bus_load
Xbus0 GRAY0 VDD VSS bus_load
Xport19 RBL19 VDD VSS port_load
Xport18 RBL18 VDD VSS port_load
Xport17 RBL17 VDD VSS port_load
Xport16 RBL16 VDD VSS port_load
Xport15 RBL15 VDD VSS port_load
Xport14 RBL14 VDD VSS port_load
Xport13 RBL13 VDD VSS port_load
Xport12 RBL12 VDD VSS port_load
Xport11 RBL11 VDD VSS port_load
Xport10 RBL10 VDD VSS port_load
Xport9 RBL9 VDD VSS port_load
Xport8 RBL8 VDD VSS port_load
Xport7 RBL7 VDD VSS port_load
Xport6 RBL6 VDD VSS port_load
Xport5 RBL5 VDD VSS port_load
Xport4 RBL4 VDD VSS port_load
Xport3 RBL3 VDD VSS port_load
Xport2 RBL2 VDD VSS port_load
Xport1 RBL1 VDD VSS port_load
Xport0 RBL0 VDD VSS port_load
.ends column_equivalent

* Trip inputs of the two write-enable gates of 399 banks
.subckt enable_load OUT2_LOW VDD VSS
XMP VDD OUT2_LOW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=798
XMN VSS OUT2_LOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=798
.ends enable_load

* Two latch inputs of 399 banks
* The inputs switch a load that stands for the nodes a bus edge moves inside an
* open bank, so each edge draws the banks' charge from VDD and returns it to VSS.
.subckt bus_load GRAY VDD VSS
XMP INNER GRAY VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=798
XMN INNER GRAY VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=798
XCINNER INNER VSS cparasitic c={399*bank_edge_load}
.ends bus_load

* Read ports of 399 banks, unselected
* A port holding a 1 has its read device on, which leaves the select device's
* source within a microvolt of VSS, so the select device alone stands for the
* pair, with 20 PSP devices fewer in the channel run.
.subckt port_load RBL VDD VSS
XMS RBL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=399
.ends port_load

* Enables and bits of 399 banks
* Figures from make bank-supply (bench/bank_supply.sp on the extracted bank),
* each bank open (WEN_RST high, OUT2 low) and then closed, over 16 count edges:
*   tt, 1.2 V, 27 C: 6.93 fC a bus edge open, 0.03 fC closed, 0.64 nA idle
*   ff_hot, 1.32 V, 70 C: 9.56 fC a bus edge open, 0.43 fC closed, 22.7 nA idle
* The edge load charges once for each rise and fall of its bus line, so it is
* twice the open charge over the supply at tt (11.55 fF a bank). The inverter's
* own crowbar and drain charge come on top, so every bank counts as open.
* A behavioural source of the summed |dV/dt| of the bus stopped the channel
* transient with a timestep too small at the first bus edge, so the load is
* switched by devices. The idle current is interpolated exponentially in
* temperature between the tt and ff_hot figures, because the source does not
* know the process corner.
.param bank_edge_load=11.55f
.param bank_leak_tt=0.64n bank_leak_ff_hot=22.7n
.subckt bank_leakage VDD VSS banks=399
Bleak VDD VSS I={banks*bank_leak_tt}*pow({bank_leak_ff_hot/bank_leak_tt}, (temper - 27)/43)
.ends bank_leakage
