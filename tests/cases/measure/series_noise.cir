* series resistor noise case
vs src 0 dc 0 ac 1
rs src in 50
rseries in out 50
rl out 0 50 noisy=0
.options temp=16.85 tnom=16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vs lin 5 2.40e9 2.48e9
setplot noise1
wrdata series_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
