* mirror output resistance: slope of the output sweep against (gm + gmb) ro ro at half supply
* Run from the repository root after make build (see the primitives document).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/mirror_nfet_01v8_w10_l10_lc1_f8_x1_d1.spice
.include build/spice/mos_nfet_01v8_w2p8_l1_f1_d1_r1.spice
Vdd vdd 0 1.8
Xdut in out vb 0 0 mirror_nfet_01v8_w10_l10_lc1_f8_x1_d1
Iin vdd in 20u
Vout out 0 0.9
Ibias vdd vb 20u
Xbias vb vb 0 0 mos_nfet_01v8_w2p8_l1_f1_d1_r1
.control
op

* X3 is one of the eight output cascode fingers and X2 one of the eight output mirror fingers
let gm_cascode = 8 * (@m.xdut.x3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.x3.msky130_fd_pr__nfet_01v8[gmbs])
let gds_cascode = 8 * @m.xdut.x3.msky130_fd_pr__nfet_01v8[gds]
let gds_mirror = 8 * @m.xdut.x2.msky130_fd_pr__nfet_01v8[gds]
let gm_ro_cascode = gm_cascode / gds_cascode
let ro_mirror_kohm = 1e-3 / gds_mirror
let rout_op_mohm = (gm_cascode / (gds_cascode * gds_mirror) + 1 / gds_cascode + 1 / gds_mirror) / 1e6
print gm_ro_cascode ro_mirror_kohm rout_op_mohm
let gm_id_mirror = @m.xdut.x2.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.x2.msky130_fd_pr__nfet_01v8[id]
let vdsat_mirror_mv = 1000 * @m.xdut.x2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_cascode_mv = 1000 * @m.xdut.x3.msky130_fd_pr__nfet_01v8[vdsat]
print gm_id_mirror vdsat_mirror_mv vdsat_cascode_mv
let offset_pct = 100 * (-i(vout) / 20u - 1)
print offset_pct

* the error at the ends of the range, by the line through half supply
let end_low_line_pct = offset_pct - 100 * 0.4 / (20u * rout_op_mohm * 1e6)
let end_high_line_pct = offset_pct + 100 * 0.5 / (20u * rout_op_mohm * 1e6)
print end_low_line_pct end_high_line_pct

* output range, 0.5 V to 1.4 V; points 78 and 82 lie 10 mV either side of 0.9 V
dc vout 0.5 1.4 5m
let rout_sweep_mohm = 0.02 / (i(vout)[78] - i(vout)[82]) / 1e6
let error_pct = 100 * (-i(vout) / 20u - 1)
let end_low_pct = error_pct[0]
let end_high_pct = error_pct[180]
print rout_sweep_mohm end_low_pct end_high_pct
.endc
.end
