3 dB pi pad at 290 K between a noiseless 50 ohm source and load
vsource in 0 dc 0 ac 1
rsource in a 50 noisy=0
rshunt1 a 0 292.40
rseries a b 17.615
rshunt2 b 0 292.40
rload b 0 50 noisy=0
.temp 16.85
.control
noise v(b) vsource lin 1 1e9 1e9
setplot noise1
print inoise_spectrum
.endc
.end
