Test record: 10 kHz tone with a 1 % third harmonic
vfund a 0 sin(0 0.5 10k)
vthird tone a sin(0 5m 30k)
rload tone 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 100n 300u 90u 100n
wrdata measure_thd_tone.txt v(tone)
.endc
.end
