single resistor thermal noise
.temp 27
* KLU breaks .noise, so force the SPARSE solver
.options sparse

Iin 0 out dc 0 ac 1
Rtest out 0 1k

.control
set num_threads=1
noise v(out) Iin dec 5 1e6 1e10
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata resistor_noise.txt onoise_spectrum
.endc
.end
