Meason model: transistor reference, channel noise with the 10 kOhm load

.include bench/run_mode.inc
.options sparse

* ELECTRODE
Rload elec bath 10k

* INPUT
Iin bath elec dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

noise v(out) Iin dec 20 10 100k
setplot noise1
wrdata model_channel_noise.txt inoise_spectrum
setplot noise2
wrdata model_channel_total.txt inoise_total
.endc
.end
