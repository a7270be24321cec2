* Column-equivalent pixel
* The other 399 pixels of a column as one instance: the pixel core and the trip
* buffer with every device at m = 399 (pixel_core_x399 and latch_trip_x399, written
* from the run's own netlists), and the loads of their latch banks on the shared
* lines. Those are two latch inputs on each count-bus line and one unselected read
* port on each read line, each port holding the leakier stored 1. The banks'
* enables and bits are not simulated, because simulating them tripled the
* channel run time. Their supply current is a source, bank_supply, fitted to
* bench/bank_supply.sp.
.subckt column_equivalent VDD VSS FD RAMP AZ VBN_TAIL VBN_SS WEN_RST WEN_SIG
+ GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0
+ RBL19 RBL18 RBL17 RBL16 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10
+ RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
Xcore VDD VSS FD RAMP AZ VBN_TAIL VBN_SS OUT1 OUT2 pixel_core_x399

* Trip buffers, whose sink and crowbar currents flow in the column's VSS
Xtrip VDD VSS OUT2 VBN_SS WEN_RST WEN_SIG OUT2_LOW latch_trip_x399
Xenable OUT2_LOW VDD VSS enable_load

* Supply current of the banks' enables and bits
Xbanks VDD VSS GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0 bank_supply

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
.subckt bus_load GRAY VDD VSS
XMP VDD GRAY VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=798
XMN VSS GRAY VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=798
.ends bus_load

* Read ports of 399 banks, unselected
.subckt port_load RBL VDD VSS
XMS RBL VSS INNER VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=399
XMR INNER VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=399
.ends port_load

* Enables and bits of 399 banks, drawn from VDD into VSS
* Figures from make bank-supply (bench/bank_supply.sp on the bank's schematic), each bank open
* (WEN_RST high, OUT2 low) and then closed, over 16 count edges each. The deck
* was run with the kit's corner libraries in front of it, as the bench runner
* composes a deck, because the sign-off configuration has no row for it yet:
*   tt, 1.2 V, 27 C: 1.96 fC a bus edge open, 0.02 fC closed, 0.60 nA idle
*   ff_hot, 1.32 V, 70 C: 4.56 fC a bus edge open, 0.38 fC closed, 23.0 nA idle
* Every bank is taken as open and at the ff_hot effective capacitance (the
* charge over the supply) at every corner, an upper bound on the edge current.
* The idle current is interpolated exponentially in temperature between the
* tt and ff_hot figures, because the model does not know the process corner.
.param bank_edge_charge_tt=1.96f bank_edge_charge_ff_hot=4.56f
.param bank_leak_tt=0.60n bank_leak_ff_hot=23.0n
.subckt bank_supply VDD VSS GRAY9 GRAY8 GRAY7 GRAY6 GRAY5 GRAY4 GRAY3 GRAY2 GRAY1 GRAY0 banks=399
Bedges VDD VSS I={banks*bank_edge_charge_ff_hot/1.32}*(abs(ddt(v(GRAY9,VSS))) + abs(ddt(v(GRAY8,VSS)))
+ + abs(ddt(v(GRAY7,VSS))) + abs(ddt(v(GRAY6,VSS))) + abs(ddt(v(GRAY5,VSS))) + abs(ddt(v(GRAY4,VSS)))
+ + abs(ddt(v(GRAY3,VSS))) + abs(ddt(v(GRAY2,VSS))) + abs(ddt(v(GRAY1,VSS))) + abs(ddt(v(GRAY0,VSS))))
Bleak VDD VSS I={banks*bank_leak_tt}*pow({bank_leak_ff_hot/bank_leak_tt}, (temper - 27)/43)
.ends bank_supply
