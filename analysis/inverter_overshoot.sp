* inverter_overshoot: how far a chain of minimum CMOS inverters rises over VDD at ff_cold
* Run from the repository root with ngspice -b analysis/inverter_overshoot.sp. Two chains of four inverters
* (nfet 1 um, pfet 2 um, 0.15 um), one with drain and source junctions (ad, as, pd, ps of a 0.29 um strip)
* and one without, as the schematic of our Mosfet rows has, both driven by a 0.1 ns edge.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40

Vdd vdd 0 1.98
Vin in 0 pulse(0 1.98 1n 0.1n 0.1n 5n 10n)

* chain without junctions
Xa1 in a1 vdd 0 bare
Xa2 a1 a2 vdd 0 bare
Xa3 a2 a3 vdd 0 bare
Xa4 a3 a4 vdd 0 bare

* chain with junctions
Xb1 in b1 vdd 0 drawn
Xb2 b1 b2 vdd 0 drawn
Xb3 b2 b3 vdd 0 drawn
Xb4 b3 b4 vdd 0 drawn

.subckt bare i o vdd vss
Xn o i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp o i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends

.subckt drawn i o vdd vss
Xn o i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp o i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.control
set num_threads=1
tran 1p 20n
meas tran bare1 max v(a1)
meas tran bare2 max v(a2)
meas tran bare3 max v(a3)
meas tran drawn1 max v(b1)
meas tran drawn2 max v(b2)
meas tran drawn3 max v(b3)
let over_bare_mv = 1000 * (max(bare1, max(bare2, bare3)) - 1.98)
let over_drawn_mv = 1000 * (max(drawn1, max(drawn2, drawn3)) - 1.98)
print over_bare_mv over_drawn_mv
.endc
.end
