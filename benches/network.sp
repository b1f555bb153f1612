* network: both sides of the sampling network with the real switches and clocks, and an ideal bench amplifier for the hold
* Tone at bin 15 of 32 (25 MS/s), 0.3 V peak on each side; runs with CEC_EN high, CEC_EN low, and a toggle
* from low to high. VCMI is the OTA's input common mode (1.25 V, where its tail keeps its headroom).
.include $ROOT/build/benches/network_saves.sp
.param vcmi=1.25 vcmo=0.9 vcm1=1.2 amp=0.3 fin=11.71875e6 a0=1e4 gm=1m cpa=0.15p vpw={vcmi / 4}
.option reltol=1e-4

Vdd vdd 0 {vdd}
Vcmi vcmi 0 {vcmi}
Vcmo vcmo 0 {vcmo}
* p-well of the switches near VCMI and of Si and Sf, a quarter of VCMI (its divider is not built yet)
Vpw vpw 0 {vpw}
Vinp vinp 0 sin(0.9 {amp} {fin})
Vinn vinn 0 sin(0.9 {-amp} {fin})

* CLK from an ideal pulse through the clock generator, with the OTA's clock switches on the phases beside
* the network. CLK falls at 19.3 ns, so that Ss opens at tt where it opened on the bench clocks.
Vclk clk 0 pulse({vdd} 0 19.3n 0.1n 0.1n 19.9n 40n)
Xclk clk p1 p1b p1d p1db p2 p2b vdd 0 clock_generator
Xota p1 p1b p2 p2b vcmo vdd 0 ota_clock_load

* CEC_EN: steady level, plus a step at the start of period 5 in the toggle run
Vsteady steady 0 1
Vtoggle toggle 0 0
Vstep step 0 pwl(0 0 199.9n 0 200n 1)
Bcec cec_en 0 V = {vdd} * (v(steady) + v(toggle) * v(step))

Xdut vinp vinn ap an outp outn o1p o1n vcmi vpw p1 p1b p1d p1db p2 p2b cec_en vdd 0 sampling_network
.save v(vcmo)

* OTA input and wiring capacitance on A and B
Cpa ap 0 {cpa}
Cpb an 0 {cpa}

* ideal hold amplifier: 1 GHz unity gain, gain 1e4, outputs at VCMO while p1 is high
Bgm 0 o I = (1 - v(p1) / {vdd}) * {gm} * (v(an) - v(ap)) - v(p1) / {vdd} * 0.01 * v(o)
Co o 0 {gm / (2 * 3.14159265 * 1g)}
Ro o 0 {a0 / gm}
Eop outp vcmo o 0 0.5
Eon outn vcmo o 0 -0.5

* first-stage outputs, for the first-stage short
Bo1p o1ps 0 V = {vcm1} + 0.05 * v(o)
Bo1n o1ns 0 V = {vcm1} - 0.05 * v(o)
Ro1p o1ps o1p 10k
Ro1n o1ns o1n 10k

.control
set num_threads=1
set filetype=binary

* CEC_EN high
tran 100p 1320n 0 100p
write cec_on.raw
meas tran ss_gate avg v(xdut.gss) from=1201n to=1219n
meas tran se1_gate avg v(xdut.gse1) from=1201n to=1219n
meas tran se2_gate avg v(xdut.gse2) from=1221n to=1239n
let vcmi_level = mean(v(vcmi))
let vdd_level = mean(v(vdd))
let ss_gate_target = vcmi_level + vdd_level
let ss_boost = (ss_gate - vcmi_level) / vdd_level
let se1_boost = (se1_gate - vcmi_level) / vdd_level
let se2_boost = (se2_gate - vcmi_level) / vdd_level
print ss_gate_target
print ss_boost
print se1_boost
print se2_boost
linearize v(outp) v(outn)
let held = v(outp) - v(outn)
wrdata held_on.txt held
destroy all

* CEC_EN low
alter vsteady dc = 0
tran 100p 1320n 0 100p
write cec_off.raw
linearize v(outp) v(outn)
let held = v(outp) - v(outn)
wrdata held_off.txt held
destroy all

* CEC_EN low for five periods, then high
alter vtoggle dc = 1
tran 100p 280n 0 100p
write toggle.raw
meas tran cm_before find v(ap) at=179.5n
meas tran cm_before_n find v(an) at=179.5n
meas tran cm_after find v(ap) at=219.5n
meas tran cm_after_n find v(an) at=219.5n
let vcmi_level = mean(v(vcmi))
let cm_before_mv = 1000 * ((cm_before + cm_before_n) / 2 - vcmi_level)
let cm_after_mv = 1000 * ((cm_after + cm_after_n) / 2 - vcmi_level)
print cm_before_mv
print cm_after_mv
.endc
.end
