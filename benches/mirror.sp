* mirror: output over input current of the reference cascoded mirror
* 20 uA into IN, OUT held at half supply and then swept from 0.5 V to vdd - 0.4 V.
* The cascode bias comes from a diode-connected nfet_01v8 cell fed with another
* 20 uA, which leaves about 0.2 V across the mirror devices.

Xdut in out vb 0 0 mirror_nfet_01v8_w10_l10_lc1_f8_x1_d1
Vdd vdd 0 {vdd}
Iin vdd in 20u
Vout out 0 {vdd/2}
Ibias vdd vb 20u
Xbias vb vb 0 0 mos_nfet_01v8_w2p8_l1_f1_d1_r1

.control
op
let ratio_error_pct = 100 * abs(-i(vout) / 20u - 1)
print ratio_error_pct
let ratio_offset_pct = 100 * (-i(vout) / 20u - 1)
print ratio_offset_pct
let iout_ua = -i(vout) * 1e6
print iout_ua
let vds_mirror_in_mv = 1000 * v(xdut.n1)
let vds_mirror_out_mv = 1000 * v(xdut.n2)
print vds_mirror_in_mv vds_mirror_out_mv
let vin_v = v(in)
print vin_v

* output range
let top = v(vdd) - 0.4
dc vout 0.5 $&top 5m
let error_pct = 100 * abs(-i(vout) / 20u - 1)
let range_error_pct = vecmax(error_pct)
let range_worst_v = vecmax((error_pct ge range_error_pct) * v(out))
print range_error_pct range_worst_v
.endc
.end
