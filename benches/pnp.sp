* pnp: delta Vbe of the 3x3 pnp arrays at a current density ratio of 8
* In each array the centre unit (E1) and the eight outer units (E2) take the
* same emitter current, with base and collector grounded. The W3p40L3p40 array
* runs at 8 uA, the W0p68L0p68 array at 1 uA, each well below its model's
* high-injection knee (ikf of 386 uA and 33 uA per unit).

Xbig e1 e2 0 0 pnp_05v5_w3p4_l3p4_3x3
Ie1 0 e1 8u
Ie2 0 e2 8u

Xsmall s1 s2 0 0 pnp_05v5_w0p68_l0p68_3x3
Is1 0 s1 1u
Is2 0 s2 1u

* the simulation temperature in C, for kT/q
Btemp temp 0 v=temper

.control
op
let vbe_centre_mv = 1000 * v(e1)
let vbe_outer_mv = 1000 * v(e2)
let dvbe_mv = vbe_centre_mv - vbe_outer_mv
print vbe_centre_mv vbe_outer_mv dvbe_mv

let dvbe_ideal_mv = 1000 * 1.380649e-23 / 1.602176634e-19 * (v(temp) + 273.15) * ln(8)
let dvbe_excess_pct = 100 * (dvbe_mv / dvbe_ideal_mv - 1)
print dvbe_ideal_mv dvbe_excess_pct

let vbe_centre_w0p68_mv = 1000 * v(s1)
let vbe_outer_w0p68_mv = 1000 * v(s2)
let dvbe_w0p68_mv = vbe_centre_w0p68_mv - vbe_outer_w0p68_mv
let dvbe_excess_w0p68_pct = 100 * (dvbe_w0p68_mv / dvbe_ideal_mv - 1)
print vbe_centre_w0p68_mv vbe_outer_w0p68_mv dvbe_w0p68_mv dvbe_excess_w0p68_pct
.endc
.end
