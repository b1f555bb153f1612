* ota: the OTA on its hold load, open loop in AC and clocked in a hold transient
* The hold network is that of the sampler with ideal switches: Sf as 150 ohm,
* the exchange switch as 200 ohm in series with Ce, Cs = Ce = 2 pF, Cp = 0.3 pF,
* 1 pF external load and 0.2 pF of wiring on each output. The SC nodes and A, B
* have no DC path with the clocks held, so each is driven through 1 TOhm by a
* noiseless behavioural copy of the value its network settles to.

.param vcmi=1.25 vcmo=0.9 rsf=150 rse=200 cs=2p ce=2p cp=0.3p cl=1p cw=0.2p
.param fs=0.3 small=0.01 ron=10 roff=1e16

Xdut inp inn outp outn vcmo ibias p1 p1b p2 p2b vdd 0 ota
Vdd vdd 0 {vdd}
Vcmo vcmo 0 {vcmo}
Vcmi vcmi 0 {vcmi}
Ibias ibias 0 10u

* clocks, 40 ns: p2 (hold) first so that the operating point is the hold's,
* then p1 (sampling) from 20 ns, 19.5 ns each with 0.5 ns between them
Vp2 p2 0 dc {vdd} pulse({vdd} 0 19.5n 0.1n 0.1n 20.3n 40n)
Vp2b p2b 0 dc 0 pulse(0 {vdd} 19.5n 0.1n 0.1n 20.3n 40n)
Vp1 p1 0 dc 0 pulse(0 {vdd} 20n 0.1n 0.1n 19.4n 40n)
Vp1b p1b 0 dc {vdd} pulse({vdd} 0 20n 0.1n 0.1n 19.4n 40n)
Bc1 c1 0 V = v(p1) / {vdd}
Bc2 c2 0 V = v(p2) / {vdd}

* input: a small step sampled for the second hold, then full scale of either sign
Vinp vinp 0 pwl(0 0.9 30n 0.9 30.1n {0.9+small} 70n {0.9+small} 70.1n {0.9+fs}
+ 110n {0.9+fs} 110.1n {0.9-fs} 150n {0.9-fs} 150.1n 0.9)
Vinn vinn 0 pwl(0 0.9 30n 0.9 30.1n {0.9-small} 70n {0.9-small} 70.1n {0.9-fs}
+ 110n {0.9-fs} 110.1n {0.9+fs} 150n {0.9+fs} 150.1n 0.9)

* Ideal switches are conductances that follow their 0 to 1 control, so they
* open and close smoothly and no timestep decides the instant.
.func sw(c) {1/roff + c/ron}

* P side: Cs from the bottom plate xp onto A (the OTA's INN), Ce through the
* exchange switch onto B in hold and onto A in sampling
Bsip vinp xp I = v(vinp, xp) * sw(v(c1))
Bsfp xp outp I = v(xp, outp) * (1/roff + v(c2)/rsf)
Csp xp ap {cs}
Bcmp ap vcmi I = v(ap, vcmi) * sw(v(c1))
Cep ep vcmi {ce}
Bse1p ep ap I = v(ep, ap) * sw(v(c1))
Bse2p ep an I = v(ep, an) * (1/roff + v(c2)/rse)
Cpp ap 0 {cp}
Clp outp 0 {cl}
Cwp outp 0 {cw}

* N side
Bsin vinn xn I = v(vinn, xn) * sw(v(c1))
Bsfn xn outn I = v(xn, outn) * (1/roff + v(c2)/rsf)
Csn xn an {cs}
Bcmn an vcmi I = v(an, vcmi) * sw(v(c1))
Cen en vcmi {ce}
Bse1n en an I = v(en, an) * sw(v(c1))
Bse2n en ap I = v(en, ap) * (1/roff + v(c2)/rse)
Cpn an 0 {cp}
Cln outn 0 {cl}
Cwn outn 0 {cw}

* output short in sampling
Bso outp outn I = v(outp, outn) * sw(v(c1))

* loop-gain injection between the network and the OTA inputs, both sides
Vtp inn ap dc 0 ac 0
Vtn inp an dc 0 ac 0
Itp 0 ap dc 0 ac 0
Itn 0 an dc 0 ac 0

* DC closure: A and B through the feedback resistors, the differential output
* about VCMI, which is where the sampled charge leaves their common mode
Efp fp 0 vol = 'v(vcmi) + (v(outp) - v(outn)) / 2'
Efn fn 0 vol = 'v(vcmi) - (v(outp) - v(outn)) / 2'
Rfp fp ap 1e12 noisy=0
Rfn fn an 1e12 noisy=0
Lfp fp ap 1e12
Lfn fn an 1e12

* DC closure of the SC nodes: the values their networks settle to
Ecm1 e1 0 vol = 'v(xdut.pb) + (v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.o1ref)'
Ecm2 e2 0 vol = 'v(xdut.bn2) + (v(outp) + v(outn)) / 2 - v(vcmo)'
Elsp e3 0 vol = 'v(xdut.o1p) - v(xdut.o1ref) + v(xdut.cmfb2)'
Elsn e4 0 vol = 'v(xdut.o1n) - v(xdut.o1ref) + v(xdut.cmfb2)'
* Each driver, here and on A and B, is 1 TOhm with 1e12 H across it. The
* inductor carries the leakage of the off switches (picoamperes, volts across
* 1 TOhm alone) at DC, and above about 1 Hz the node sees the resistor alone.
Rcm1 e1 xdut.cmfb1 1e12 noisy=0
Rcm2 e2 xdut.cmfb2 1e12 noisy=0
Rlsp e3 xdut.lsp 1e12 noisy=0
Rlsn e4 xdut.lsn 1e12 noisy=0
Lcm1 e1 xdut.cmfb1 1e12
Lcm2 e2 xdut.cmfb2 1e12
Llsp e3 xdut.lsp 1e12
Llsn e4 xdut.lsn 1e12

* bench nets, the OTA's inner nets and the devices that must be saturated
.save v(inp) v(inn) v(outp) v(outn) v(vcmo) v(vcmi) v(ibias) v(p1) v(p1b) v(p2) v(p2b) v(vdd)
.save v(vinp) v(vinn) v(ap) v(an) v(xp) v(xn) v(ep) v(en) i(vdd) i(vtp) i(vtn)
.save onoise_spectrum onoise_total
.include $ROOT/build/spice/ota_probes.spice

* starting guesses for the operating point
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.o1p)={vdd-0.6} v(xdut.o1n)={vdd-0.6}
+ v(xdut.tail)=0.4 v(xdut.dp)=0.75 v(xdut.dn)=0.75 v(xdut.lp)={vdd-0.25} v(xdut.ln)={vdd-0.25}

.control
set num_threads=1
set filetype=ascii
op
write op.raw
let idd_ma = -1000 * i(vdd)
print idd_ma
let vcm_out = (v(outp) + v(outn)) / 2
let vcm_o1 = (v(xdut.o1p) + v(xdut.o1n)) / 2
print vcm_out vcm_o1 v(xdut.o1ref) v(xdut.tail)
let op_cmfb1 = v(xdut.cmfb1)
let op_cmfb2 = v(xdut.cmfb2)
let op_lsp = v(xdut.lsp)
let op_lsn = v(xdut.lsn)
print op_cmfb1 op_cmfb2 op_lsp op_lsn
set op_cmfb1 = "$&op_cmfb1"
set op_cmfb2 = "$&op_cmfb2"
set op_lsp = "$&op_lsp"
set op_lsn = "$&op_lsn"

* loop gain by double injection, differential: voltage, then current
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = -0.5
ac dec 20 1 10g
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = -0.5
ac dec 20 1 10g
alter @itp[acmag] = 0
alter @itn[acmag] = 0
let tv = -(ac1.v(ap) - ac1.v(an)) / (ac1.v(inn) - ac1.v(inp))
let iy = -(ac2.i(vtp) - ac2.i(vtn))
let ti = (1 - iy) / iy
let t = (tv * ti - 1) / (tv + ti + 2)
let a = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(inp) - ac1.v(inn))
let tdb = db(t)
let tph = 180 / pi * cph(t)
let adb = db(a)
let beta = mag(t / a)

* read a decade above the corners that the 1 TOhm drivers add (under 1 Hz)
meas ac gain_db find adb at=10
meas ac loop_gain_db find tdb at=10
meas ac beta_10hz find beta at=10
meas ac ugf_hz when tdb=0
meas ac phase_deg find tph at=ugf_hz
meas ac beta_10mhz find beta at=10meg
let phase_margin_deg = 180 + phase_deg
print phase_margin_deg
set loop_gain_db = "$&loop_gain_db"
set beta10 = "$&beta_10mhz"

* hold-phase output noise, differential, from 10 Hz to 10 GHz
noise v(outp, outn) vtp dec 20 10 10g
let hold_noise_uv = 1e6 * onoise_total
print hold_noise_uv
setplot previous
let noise_point_hz = frequency[120]
let noise_density_nv = 1e9 * onoise_spectrum[120] * $beta10
print noise_point_hz noise_density_nv

* clocked hold transient from the operating point. The 1e12 H inductors
* stall the first timestep, so they drop to 1 kH, which still changes their
* currents by femtoamperes over the run and leaves the SC nodes to their switches.
alter lcm1 = 1e3
alter lcm2 = 1e3
alter llsp = 1e3
alter llsn = 1e3
alter lfp = 1e3
alter lfn = 1e3
tran 20p 240n 0 50p
write tran.raw
let vod = v(outp) - v(outn)

* small step in the second hold: overshoot, and the phase margin that a
* second-order loop with that overshoot would have
meas tran small_final find vod at=59.4n
meas tran small_peak max vod from=40n to=59.4n
let overshoot_pct = 100 * (small_peak - small_final) / small_final
let mp = (overshoot_pct / 100 + 1e-9 + abs(overshoot_pct / 100 - 1e-9)) / 2
let zeta = -ln(mp) / sqrt(pi^2 + ln(mp)^2)
let pm_from_overshoot_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
print overshoot_pct pm_from_overshoot_deg

* full-scale steps of either sign: settling to 1.2 mV of the differential input at the Ss edge
let vid = v(vinp) - v(vinn)
meas tran ideal_pos find vid at=79.5n
meas tran ideal_neg find vid at=119.5n
let err_pos = abs(vod - ideal_pos)
let err_neg = abs(vod - ideal_neg)
meas tran cross_pos when err_pos=1.2m fall=last from=79.5n to=99.5n
meas tran cross_neg when err_neg=1.2m fall=last from=119.5n to=139.5n
meas tran end_pos find err_pos at=99.4n
meas tran end_neg find err_neg at=139.4n
let settle_pos_ns = (end_pos lt 1.2m) * 1e9 * (cross_pos - 79.5n) + (end_pos ge 1.2m) * 20
let settle_neg_ns = (end_neg lt 1.2m) * 1e9 * (cross_neg - 119.5n) + (end_neg ge 1.2m) * 20
let t_settle_ns = (settle_pos_ns + settle_neg_ns + abs(settle_pos_ns - settle_neg_ns)) / 2
print settle_pos_ns settle_neg_ns t_settle_ns

* static error at the end of the full-scale holds, against 1/(A beta) from the AC
meas tran held_pos find vod at=99.4n
meas tran held_neg find vod at=139.4n
let static_error_uv = 1e6 * (held_pos - ideal_pos)
let static_error_ac_uv = -1e6 * ideal_pos / (1 + 10^($loop_gain_db / 20))
print static_error_uv static_error_ac_uv

* output common mode against VCMO at the end of each full-scale hold
let vcm_out = (v(outp) + v(outn)) / 2 - v(vcmo)
meas tran cm_pos find vcm_out at=99.4n
meas tran cm_neg find vcm_out at=139.4n
let cm_error_mv = 500 * (abs(cm_pos) + abs(cm_neg) + abs(abs(cm_pos) - abs(cm_neg)))
print cm_error_mv

* SC nodes at the end of the last sampling phase against the operating point,
* and their drift over the last period
let dc1 = v(xdut.cmfb1)
let dc2 = v(xdut.cmfb2)
let dlp = v(xdut.lsp)
let dln = v(xdut.lsn)
meas tran tr_cmfb1 find dc1 at=239.4n
meas tran tr_cmfb2 find dc2 at=239.4n
meas tran tr_lsp find dlp at=239.4n
meas tran tr_lsn find dln at=239.4n
meas tran pr_cmfb1 find dc1 at=199.4n
meas tran pr_cmfb2 find dc2 at=199.4n
meas tran pr_lsp find dlp at=199.4n
meas tran pr_lsn find dln at=199.4n
let op_diff = 1000 * abs(vector(4))
let op_diff[0] = 1000 * abs(tr_cmfb1 - $op_cmfb1)
let op_diff[1] = 1000 * abs(tr_cmfb2 - $op_cmfb2)
let op_diff[2] = 1000 * abs(tr_lsp - $op_lsp)
let op_diff[3] = 1000 * abs(tr_lsn - $op_lsn)
let op_error_mv = vecmax(op_diff)
let drift = vector(4)
let drift[0] = 1000 * abs(tr_cmfb1 - pr_cmfb1)
let drift[1] = 1000 * abs(tr_cmfb2 - pr_cmfb2)
let drift[2] = 1000 * abs(tr_lsp - pr_lsp)
let drift[3] = 1000 * abs(tr_lsn - pr_lsn)
let op_drift_mv = vecmax(drift)
print tr_cmfb1 tr_cmfb2 tr_lsp tr_lsn op_error_mv op_drift_mv
.endc
.end
