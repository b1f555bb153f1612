* clocks: the clock generator on its real loads, the sampling network and the OTA's clock switches
* CLK is an ideal 25 MHz pulse, high while sampling. The inputs, the outputs and the channels of the OTA's
* switches sit at one level in each run (0.9 V, 0.6 V, 1.2 V); analysis.clocks reads the phases at the switches.
.include $ROOT/build/benches/clocks_saves.sp
.param vcmi=1.25 vcm1=1.2 level=0.9 cpa=0.15p vpw={vcmi / 4}

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vcmi vcmi 0 {vcmi}
* p-well of the switches near VCMI, as in the network bench
Vpw vpw 0 {vpw}
Vinp vinp 0 {level}
Vinn vinn 0 {level}
Voutp outp 0 {level}
Voutn outn 0 {level}
Vlevel level 0 {level}
Vo1p o1p 0 {vcm1}
Vo1n o1n 0 {vcm1}
Vcec cec_en 0 {vdd}
Vclk clk 0 pulse({vdd} 0 19.3n 0.1n 0.1n 19.9n 40n)

Xdut clk p1 p1b p1d p1db p2 p2b vddc 0 clock_generator
Xnet vinp vinn ap an outp outn o1p o1n vcmi vpw p1 p1b p1d p1db p2 p2b cec_en vdd 0 sampling_network
Xota p1 p1b p2 p2b level vdd 0 ota_clock_load

* OTA input and wiring capacitance on A and B
Cpa ap 0 {cpa}
Cpb an 0 {cpa}

.save v(level) v(vddc) i(vddc) i(vdd) i(vcmi)

.control
set num_threads=1
set filetype=binary

* level 0.9 V: edges, delays at half supply and currents over the second period
tran 100p 130n 0 100p
write clocks_0.9.raw
let half = mean(v(vddc)) / 2
let low = mean(v(vddc)) / 10
let high = 9 * low
foreach net p1 p1b p1d p1db p2 p2b
  meas tran rise_$net trig v($net) val=$&low rise=1 td=50n targ v($net) val=$&high rise=1 td=50n
  meas tran fall_$net trig v($net) val=$&high fall=1 td=50n targ v($net) val=$&low fall=1 td=50n
  let rise_{$net}_ps = 1e12 * rise_$net
  let fall_{$net}_ps = 1e12 * fall_$net
  print rise_{$net}_ps fall_{$net}_ps
end
meas tran clk_fall when v(clk)=$&half fall=1 td=50n
meas tran clk_rise when v(clk)=$&half rise=1 td=50n
meas tran p1_fall when v(p1)=$&half fall=1 td=50n
meas tran p1d_fall when v(p1d)=$&half fall=1 td=50n
meas tran p2_rise when v(p2)=$&half rise=1 td=50n
meas tran p2_fall when v(p2)=$&half fall=1 td=50n
meas tran p1_rise when v(p1)=$&half rise=1 td=50n
meas tran p1d_rise when v(p1d)=$&half rise=1 td=50n
meas tran i_clocks avg i(vddc) from=50n to=90n
meas tran i_network avg i(vdd) from=50n to=90n
meas tran i_vcmi avg i(vcmi) from=50n to=90n
let clk_to_p1_ns = 1e9 * (p1_fall - clk_fall)
let clk_to_p2_ns = 1e9 * (p2_rise - clk_fall)
let clk_to_p2_off_ns = 1e9 * (p2_fall - clk_rise)
let logic_p1d_delay_ns = 1e9 * (p1d_fall - p1_fall)
let logic_p1d_p2_ns = 1e9 * (p2_rise - p1d_fall)
let logic_p2_p1_ns = 1e9 * (p1_rise - p2_fall)
let logic_p2_p1d_ns = 1e9 * (p1d_rise - p2_fall)
let idd_clocks_ma = -1e3 * i_clocks
let idd_boosts_ma = -1e3 * i_network
let idd_clocks_total_ma = idd_clocks_ma + idd_boosts_ma
let ivcmi_ma = -1e3 * i_vcmi
print clk_to_p1_ns clk_to_p2_ns clk_to_p2_off_ns logic_p1d_delay_ns logic_p1d_p2_ns logic_p2_p1_ns logic_p2_p1d_ns
print idd_clocks_ma idd_boosts_ma idd_clocks_total_ma ivcmi_ma
destroy all

* the ends of the signal range, for the phases at the switches
foreach value 0.6 1.2
  alterparam level = $value
  reset
  tran 100p 130n 0 100p
  write clocks_{$value}.raw
  destroy all
end
.endc
.end
