* ota bench cut down to its Xdut line, for benches/ota_post.py
Xdut inp outp vdd 0 ota
Vdd vdd 0 1.8
.end
