two-tone through a cubic source
* y = 10 x - 2 x^3, so the textbook IIP3 is sqrt(4/3 * 5) V (18.24 dBm)
* -10 dBm per tone into 50 ohm is 0.1 V peak

Vone a 0 sin(0 0.1 4e9)
Vtwo x a sin(0 0.1 4.08e9)
* x^3 is written out as a product because v(x)^3 gave no cubic term in ngspice-45
Bcubic rfout 0 V = 10*v(x) - 2*v(x)*v(x)*v(x)
Rload rfout 0 50

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
tran 0.5p 17.5n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt v(rfout)
.endc
.end
