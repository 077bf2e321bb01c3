# OVARC datasheet

OVARC is a second-order Butterworth anti-aliasing low-pass filter (f0 100 kHz, Q 0.707) for the ADC input of a
mixed-signal microcontroller on SKY130. It tunes its own corner at power-up against the 1 MHz clock and then
holds its code until the next reset.

## Pins

| Pin | Type | Direction | Range | Meaning |
|---|---|---|---|---|
| vdda | supply | in | 3.0 to 3.6 V | analog supply (g5v0d10v5 devices) |
| vddd | supply | in | 1.62 to 1.98 V | logic supply (sky130_fd_sc_hd) |
| vss | supply | in | 0 V | ground |
| vinp, vinn | analog | in | vcm +/- 0.25 V | 1 Vpp differential input |
| voutp, voutn | analog | out | vcm +/- 0.25 V | low-pass output, 0.5 pF load each |
| vcm | analog | in | 1.0 V | common mode, must not lead vdda at power-up (the triode p-wells sit on it) |
| vrefp, vrefn | analog | in | vcm +/- 0.4 V | calibration reference, 0.8 V differential, 5 uA load |
| iref | analog | in | 10 uA | bias reference current into the pin |
| clk | digital | in | 1 MHz | calibration clock |
| rst_n | digital | in | vddd | asynchronous reset, active low; its release starts calibration |
| code[4:0] | digital | out | vddd | tuning code, 10000 before calibration |
| half | digital | out | vddd | half a code step more, 0 before calibration |
| done | digital | out | vddd | calibration finished |

## Default conditions

Typical figures are at tt, VDDA 3.3 V, VDDD 1.8 V, 27 C, vcm 1.0 V, 0.5 pF on each output. The corners are tt,
ss_cold (3.0 V, -40 C, res and cap high), ss_hot (3.0 V, 85 C, res and cap high) and ff_cold (3.6 V, -40 C, res
and cap low), with VDDD at 1.8, 1.62, 1.62 and 1.98 V.

## Operation

After reset release the logic waits for `ready` from the supply detector (VDDA above about 2.9 V) and 24 more
cycles, then runs two 5-bit searches of four cycles a bit. The second search is chopped and runs with `half`
set. The logic keeps the sum of the two codes. `code` is that sum halved and `half` is its LSB. `done` rises
66 cycles after reset release when VDDA is already up, and the result is held until the next reset.

One code step moves f0 by about 3.5 %, and `half` adds about half of that by raising the tuning string's
current by 2.1 % (0.42 to 0.53 of a code step over the codes and corners, `make tune-step`). Without replica
offsets the result is the replica's target rounded to the nearest half step, and with them it stays within half
a step. For example, passes that end on 17 and 16 give code 16 with `half` set
(16.5 steps). A code of 11111, or 00000 with `half` clear, means that the target lay at or beyond an end of
the tuning range.

## Results

The DDOFA and the R1 pair run as their extracted layout, the rest as schematic. Corner figures from `signoff sim
signoff/ovarc.toml calib thd ac --corner tt,ss_cold,ss_hot,ff_cold --samples 0`; noise, loop and start-up from the
same command one capacitor change earlier. The full table is in the README.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| final code, half | 14, 1 | 11, 1 | 24, 0 | 2, 1 |
| f0 after calibration (kHz) | 98.08 | 99.40 | 95.28 | 97.98 |
| Q after calibration | 0.697 | 0.711 | 0.743 | 0.658 |
| THD, 1 Vpp at 10 kHz (dBc) | -75.7 | -75.1 | -65.8 | -65.6 |
| output noise, 100 Hz to 1 MHz (uV rms) | 125.5 | 98.6 | 120.9 | 129.4 |
| worst DDOFA loop phase margin (deg) | 78.3 | 75.5 | 83.7 | 67.7 |
| start-up settling (us) | 15.0 | 14.2 | 14.2 | 12.7 |

Supply current at tt, the passband gain at 10 kHz and the comparator's offset sigma meet their rows in the last
`signoff run signoff/ovarc.toml`; their figures from that run were not kept, and the first cut's 1.045 mA is not
renewed here.

The noise figure adds, node by node, what the kit's triode model leaves out: a lone triode unit at VDS = 0
reads 0.77 to 0.82 of 4kT gds in `.noise`, and the bench scales the missing part through each resistor node's
transfer to the output. ngspice has no periodic noise analysis, so the figure is the filter's noise at its
calibrated operating point, with the replica and comparator idle.

Before calibration the filter holds the reset code 10000, where f0 reads 105.0 kHz at tt and spans 76.8 to
157.1 kHz over the corners (the -90 degree point of an AC run, `spread` in the last `signoff run
signoff/ovarc.toml`, extracted DDOFA). The untrimmed differential output offset over 10 mismatch samples at tt spans
-35.4 to 39.5 mV at three sigma about the mean (`offset` in the same run). The first cut's DDOFA gave -254.7 to
223.5 mV there.

## Power-up

vcm must not lead vdda at power-up, because the triode resistors' isolated p-wells sit on vcm over deep n-wells on
vdda and would forward-bias. Calibration starts once VDDA is above about 2.9 V (supply detector, 2.896 to
2.899 V over the corners in `tb/detect.sp`).
