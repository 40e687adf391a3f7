wrdata layout of real, complex and noise vectors
* RC low pass with a 1 GHz corner (50 ohm, 3.1831 pF)
.options sparse

Vin in 0 dc 0 ac 1 sin(0 0.5 1e9)
Rser in out 50
Cload out 0 3.183098861837907p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 3 1e9 3e9
wrdata layout_ac.txt v(out) mag(v(out)) v(in)

tran 10p 2n 0 10p
wrdata layout_tran.txt v(out) v(in)

noise v(out) Vin lin 3 1e9 3e9
setplot noise1
wrdata layout_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
