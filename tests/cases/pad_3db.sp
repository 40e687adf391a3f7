3 dB T pad between 50 ohm terminations
* The testbench rewrites .temp and the dtemp of Rsrc for each temperature.
* dtemp = 16.85 - TEMP holds the source at 290 K. The instance temp
* parameter cannot be used because it zeroes dtemp.

.temp 27
* KLU breaks .noise, so force the SPARSE solver
.options sparse

Vsrc src 0 dc 0 ac 1
Rsrc src in 50 dtemp=-10.15

* PAD
* series arms 50(sqrt2-1)/(sqrt2+1), shunt 100 sqrt2
Rarm1 in mid 8.578643762690499
Rarm2 mid out 8.578643762690499
Rshunt mid 0 141.42135623730950

Rload out 0 50 noisy=0

.control
set num_threads=1
noise v(out) Vsrc dec 10 1e9 1e10
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata pad_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
