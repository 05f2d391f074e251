resistor noise case: 10 kOhm into 1 pF
.options sparse
.temp 27
vin in  0   dc 0 ac 1
r1  in  out 10k
c1  out 0   1p
.control
noise v(out) vin dec 20 1 1e11
setplot noise1
wrdata spectrum.txt onoise_spectrum
.endc
.end
