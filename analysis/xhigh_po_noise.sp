* xhigh_po_noise: resistance and thermal-noise resistance of the OTA's nulling resistor in the kit's model
* Run with ngspice -b at tt, 27 C; for ss_hot's resistor put hh and 125 in place of tt and 27.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* 1 mV across one resistor for its value, one left open for its noise, and a plain 100 ohm for reference
Vr r 0 1m
Xr r 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=0.8
In n 0 dc 0 ac 0
Xn n 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=0.8
Im m 0 dc 0 ac 0
Rm m 0 100

.control
set num_threads=1
op
let r_ohm = 1m / -i(vr)
print r_ohm
noise v(n) in lin 1 1k 1k
let resistor = onoise_spectrum
set resistor = "$&resistor"
noise v(m) im lin 1 1k 1k
let rnoise_ohm = 100 * ($resistor / onoise_spectrum)^2
print rnoise_ohm
.endc
.end
