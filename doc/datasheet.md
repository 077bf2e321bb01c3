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

Schematic figures from `signoff run signoff/ovarc.toml` (the noise row from `signoff sim ... noise`). The full
table is in the README.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| final code | 16 | 13 | 26 | 4 |
| f0 after calibration (kHz) | 98.80 | 104.91 | 94.17 | 100.22 |
| Q after calibration | 0.765 | 0.749 | 0.868 | 0.704 |
| THD, 1 Vpp at 10 kHz (dBc) | -54.9 | -39.8 | -52.7 | -36.1 |
| output noise, 100 Hz to 1 MHz (uV rms) | 142.7 | 102.8 | 155.2 | 128.1 |
| worst DDOFA loop phase margin (deg) | 73.8 | 71.6 | 81.4 | 63.5 |
| start-up settling (us) | 16.27 | 18.17 | 20.19 | 14.55 |

Supply current at tt is 1.045 mA (VDDA 1.045 mA, VDDD below 1 uA with the logic frozen), and the passband gain
at 10 kHz is +0.002 dB (`typ` bench). The comparator's offset sigma is 2.31 mV over 30 samples.

The noise figure adds, node by node, what the kit's triode model leaves out: a lone triode unit at VDS = 0
reads 0.77 to 0.82 of 4kT gds in `.noise`, and the bench scales the missing part through each resistor node's
transfer to the output. ngspice has no periodic noise analysis, so the figure is the filter's noise at its
calibrated operating point, with the replica and comparator idle.

Before calibration the filter holds the reset code 10000, where f0 reads 101.9 kHz at tt, 119.2 kHz at ss_cold,
75.1 kHz at ss_hot and 150.0 kHz at ff_cold (`signoff sim ... spread`, the -90 degree point of an AC run,
schematic). The untrimmed differential output offset over 10 mismatch samples at tt has a mean of -15.6 mV and a
sigma of 79.7 mV, so -254.7 to 223.5 mV at three sigma (`signoff sim ... offset`, schematic). The DDOFA input
offsets set most of it.

## Power-up

vcm must not lead vdda at power-up, because the triode resistors' isolated p-wells sit on vcm over deep n-wells on
vdda and would forward-bias. Calibration starts once VDDA is above about 2.9 V (supply detector, 2.896 to
2.899 V over the corners in `tb/detect.sp`).
