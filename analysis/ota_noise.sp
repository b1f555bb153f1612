* ota_noise: the ota bench's hold-phase noise by noise generator, over the bench's band, in four bands and at 1 kHz
* analysis/ota_noise.py writes circuit.sp from the bench's deck at one corner
* and puts its operating-point lines on the line that holds only the placeholder.
.include circuit.sp

.control
set num_threads=1
op
OPERATING_POINT

* the bench's own noise analysis, with a summary of every generator
noise v(outp, outn) vtp dec 20 10 10g 1
print all > total.txt

* bands that split on the same frequency points, so that they add up to the whole
noise v(outp, outn) vtp dec 20 10 1k 1
print all > band1.txt
noise v(outp, outn) vtp dec 20 1k 100k 1
print all > band2.txt
noise v(outp, outn) vtp dec 20 100k 10meg 1
print all > band3.txt
noise v(outp, outn) vtp dec 20 10meg 10g 1
print all > band4.txt

* densities at one frequency, for each device's flicker against its channel noise
noise v(outp, outn) vtp lin 1 1k 1k 1
print all > spot.txt
.endc
.end
