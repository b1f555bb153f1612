* ota bench cut down for analysis/ota_noise.py, at tt
.temp 27
.include cells.spice
Xdut inp inn outp outn vdd 0 ota
Vdd vdd 0 1.8
Rb outn m 1k
Vtp m 0 dc 0 ac 0
.save v(outp)
+ v(outn)
.control
op
noise v(outp, outn) vtp dec 20 10 10g
print onoise_total
.endc
.end
