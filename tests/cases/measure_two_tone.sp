Test record: tones at 200 and 210 kHz with products at 190 kHz (-60 dB) and 220 kHz (-40 dB)
va a 0 sin(0 0.25 200k 0 0 20)
vb b a sin(0 0.25 210k 0 0 40)
vlow c b sin(0 0.25m 190k 0 0 60)
vhigh tones c sin(0 2.5m 220k 0 0 80)
rload tones 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 20n 150u 40u 20n
wrdata measure_two_tone.txt v(tones)
.endc
.end
