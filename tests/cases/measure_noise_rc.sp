Test record: output noise of two 10 k resistors and 1.5915 nF, corner 20 kHz
vin in 0 dc 0 ac 1
rtop in out 10k
rbottom out 0 10k
cshunt out 0 1.5915n
.control
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 50 10 10meg
setplot noise1
wrdata measure_noise_rc.txt onoise_spectrum
.endc
.end
