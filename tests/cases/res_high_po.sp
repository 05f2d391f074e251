res_high_po noise case: one preamp load segment
.lib PDK_LIB tt
.options sparse
.temp 27
vin in  0   dc 0 ac 1
xr1 in  out 0 sky130_fd_pr__res_high_po w=1.41 l=38
* second copy on 1 V gives the resistance
vdc dc  0   1
xr2 dc  0   0 sky130_fd_pr__res_high_po w=1.41 l=38
.control
op
let resistance_ohm = 1 / abs(i(vdc))
print resistance_ohm
noise v(out) vin dec 20 1 1e6
setplot noise1
wrdata spectrum.txt onoise_spectrum
.endc
.end
