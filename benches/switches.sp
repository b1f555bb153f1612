* switches: on-resistance of every switch in the signal path and near mid-supply, with its own bootstrap or boost
* Each switch carries 1 mV (2 mV for Se2 and Se3) near the end of its phase in the second period, at five levels
* across its signal range: Si and Sf 0.6 V to 1.2 V, Ss, the CM switches and Se1 to Se4 at VCMI less 0.1 V to
* VCMI plus 0.1 V, the output short 0.6 V to 1.2 V, and the first-stage short VCM1 less 0.3 V to VCM1 plus 0.3 V.
.param vcmi=1.25 vpw={vcmi / 4} vcm1=1.2 level=0.9 near={vcmi + (level - 0.9) / 3} first={vcm1 + level - 0.9}

* Gear integration: the trapezoidal rule leaves the current through each source ringing by a few uA
* long after the clock edges, which is more than the 1 mV reading carries.
.option method=gear

Vdd vdd 0 {vdd}
Vcmi vcmi 0 {vcmi}
Vpw vpw 0 {vpw}
Vp1 p1 0 pulse({vdd} 0 19.5n 0.1n 0.1n 20.4n 40n)
Vp1b p1b 0 pulse(0 {vdd} 19.5n 0.1n 0.1n 20.4n 40n)
Vp1d p1d 0 pulse({vdd} 0 19.8n 0.1n 0.1n 20.1n 40n)
Vp1db p1db 0 pulse(0 {vdd} 19.8n 0.1n 0.1n 20.1n 40n)
Vp2 p2 0 pulse(0 {vdd} 20n 0.1n 0.1n 19.4n 40n)
Vp2b p2b 0 pulse({vdd} 0 20n 0.1n 0.1n 19.4n 40n)

* Si and Sf
Vsi_in si_in 0 {level + 0.001}
Vsi_out si_out 0 {level}
Xsi si_in si_out p1d p1db vpw vdd 0 input_switch_w20_bootstrap_c14_p6
Vsf_in sf_in 0 {level + 0.001}
Vsf_out sf_out 0 {level}
Xsf sf_in sf_out p2 p2b vpw vdd 0 feedback_switch_w20_bootstrap_c14_p6

* Ss with its pMOS, and the CM switches, on the sampling boost
Vss_a ss_a 0 {near + 0.001}
Vss_b ss_b 0 {near}
Vref ss_ref 0 {near}
Xbss vcmi gss p1 p1b vdd 0 vdd 0 boost_bootstrap_c6p5_p6_en
Xss ss_a ss_b ss_ref vpw gss p1b vdd sampling_switch_w3_cm1

* Se1 to Se4 on the exchange boosts; A carries 1 mV and B 2 mV, so each plate's current names one switch
Vse_a se_a 0 {near + 0.001}
Vse_b se_b 0 {near + 0.002}
Vse_p se_p 0 {near}
Vse_n se_n 0 {near}
Xbse1 vcmi g1 p1 p1b vdd enb vdd 0 boost_bootstrap_c8p5_p6_en
Xbse2 vcmi g2 p2 p2b vdd enb vdd 0 boost_bootstrap_c8p5_p6_en
Venb enb 0 0
Xse se_a se_b se_p se_n vcmi vpw g1 g2 vdd vdd exchange_switches_w5

* output and first-stage shorts
Vsh_op sh_op 0 {level + 0.001}
Vsh_on sh_on 0 {level}
Vsh_1p sh_1p 0 {first + 0.001}
Vsh_1n sh_1n 0 {first}
Xsh sh_op sh_on sh_1p sh_1n p1 p1b vdd 0 shorts_n10_p20

.control
set num_threads=1
foreach value 0.6 0.75 0.9 1.05 1.2
  alterparam level = $value
  reset
  tran 100p 80n 0 100p
  meas tran i_si find i(vsi_out) at=59.3n
  meas tran i_ss find i(vss_b) at=59.3n
  meas tran i_cm find i(vref) at=59.3n
  meas tran i_se1 find i(vse_p) at=59.3n
  meas tran i_se3 find i(vse_n) at=59.3n
  meas tran i_sf find i(vsf_out) at=79.3n
  meas tran i_se2 find i(vse_p) at=79.3n
  meas tran i_se4 find i(vse_n) at=79.3n
  meas tran i_out find i(vsh_on) at=59.3n
  meas tran i_first find i(vsh_1n) at=59.3n
  echo ron si $value $&i_si 0.001
  echo ron sf $value $&i_sf 0.001
  echo ron ss $value $&i_ss 0.001
  echo ron cm $value $&i_cm 0.001
  echo ron se1 $value $&i_se1 0.001
  echo ron se2 $value $&i_se2 0.002
  echo ron se3 $value $&i_se3 0.002
  echo ron se4 $value $&i_se4 0.001
  echo ron output_short $value $&i_out 0.001
  echo ron first_short $value $&i_first 0.001
end
.endc
.end
