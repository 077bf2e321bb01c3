# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic runs
named in the entry.

## Triode resistor pairs

**R1 to R2 ratio off by about 6 %.** The first R1 device was one W 2 um, L 14 um device against the R2 unit of
W 1 um. The narrow-width effect made R1 about 6 % less than half of R2, which moved f0 against the replica
(a plain ngspice AC run of the biquad with behavioural DDOFA stand-ins read the -90 degree point at 104.3 kHz
where 101 kHz was expected). R1 is now two R2 units in parallel on each side, so the ratio is set by the count.

**Deep n-well diode on a floating node.** The pairs' deep n-well to substrate junction was first drawn to a
`vss` that was not a port of the subcircuit, and the operating point failed with a singular matrix. The pairs
now have a `vss` port.

**The kit's parasitic well diodes stall the transient.** With `diode_pw2dn` between the p-well (on vcm) and
the deep n-well (on vdda), and vcm fed through the bench's 50 Ohm, a 1 us whole-circuit transient did not end
in 100 s; with the diodes removed it took 4 s. The wells are now modelled by their junction capacitance,
written as estimates beside the wire loads in `rpair` and `tune`. The same runs showed a real hazard: the
p-wells forward-bias into the deep n-well whenever vcm leads vdda at power-up, so the benches bring vcm and
the references up with the supply, and the datasheet asks the same of the system.

## DDOFA and bias

**Latch from cut-off cascodes.** With the folded cascodes cut off, the gain-stage outputs floated to vdda,
starved the output tail, both outputs sank current and the r node fell, which raised the quad current further.
0.5 uA keep-alive sinks on both gain-stage outputs hold the stage out of that state.

**The fold could not follow the quad's common-mode current.** A replica with its gates on vcm cannot track the
quad's common-mode current, which moves by 25 to 40 uA for a 0.3 V swing on a pin. A one-eighth replica on the
same pins now feeds the source of the sink diode, and the sinks sit near weak inversion.

**Replica drains in triode.** The sink diode's body effect pushed the replica drains into triode. The diode and
the sinks moved into an isolated p-well, with the replica current injected at the diode's source.

**Latch at ss_cold.** The CMFB reference made from two NMOS diodes rose to 1.92 V at ss_cold. The reference is
now set 0.6 V above the cascode-bias node, so it tracks the folding nodes.

**Loads out of headroom at ff_cold.** The PMOS cascode bias sat too high. An 800 mV drop in that bias branch
restored the loads' headroom.

**Systematic offset from unequal quad devices.** Shrinking the v4 devices to help the r-node pole gave 26 mV of
systematic offset, so all eight quad devices are equal again.

**Output offset current.** The tail and output-sink mirrors had different lengths. Every mirror now has the same
length and current density.

**55 degrees only at 0.93 MHz.** The r2 node pole (about 200 fF of gates on 281 kOhm) limited the crossing. A
50 kOhm series resistor with the 1.5 pF compensation capacitor adds a zero near 2 MHz.

**A third tail leg latched.** A leg meant to cancel the tail noise latched the stage and was removed.

**The replica integrated a quarter of its swing.** In the first whole-circuit run the 0.2 V step at the replica
inputs drove the quad's differential current past the folding branches, the gain stage collapsed and the
replica moved 0.13 V instead of 0.50 V, so every decision read "too low" and the code ended at 31 (f0 153 kHz,
Q 28, `calib` at tt). The folding branches and the output stage were resized until the replica swing came out
at 0.53 V differential at code 16 (plain ngspice run of the replica with bench phases).

## Calibration

**f0 landed 4.2 % low.** With Crep at 2.80 pF the replica settled on code 15 and the filter read 95.8 kHz,
Q 0.763 (`calib` at tt). The filter's excess phase and node capacitance are not in the replica, so Crep went
up 4 % to 2.92 pF, which moves the crossing by about one code.

## Testbenches

**The whole circuit had no operating point.** Newton fails on the nested DC loops through the C nodes, and the
transient fallback crawled. The whole-circuit decks now start from zero (`uic`) and ramp the supplies, vcm and
the references over 2 us, which is also a real power-up. The noise deck gets its operating point from a 60 us
`optran` ramp and runs `op` right before `.noise`.

**The noise deck read the wrong plot.** Reading the lone triode unit from `noise1` picked up the filter's own
100 Hz output noise (ratio 1730 against 4kT gds). A one-point `.noise` sweep leaves no spectrum plot at all, so
the unit is swept over two points and read from the plot that the sweep just made (ratio 0.77 to 0.82 over the
corners). `sqrnoise` keeps the kit's triode noise as power, so a negative value would stay visible.

**Hierarchical nodes in `meas`.** `meas ... find v(xdut.crp,xdut.crn)` fails; the difference is formed with
`let` first.

**CI time.** With reltol 1e-5 and a 50 ns step the THD deck alone took about 15 minutes a run. It now runs at
reltol 1e-4 and a 100 ns step, within the measurement code's limit of 1/200 of the tone period, and the calib
window is one 20 us period of both tones. The whole sign-off run still takes 244 CPU minutes.

## Comparator and level shifters

**Comparator offset from the latch load.** The first StrongARM had 11.7 mV offset with no mismatch because the
NOR latch loaded the two regeneration nodes unequally, depending on its stored state, so the last decision was
favoured. Two-inverter buffers now sit between the regeneration nodes and the latch (0.006 mV without
mismatch, `tb/comparator.sp` at tt).

**ready rose during the VDDA ramp.** With every device off below threshold, the detector's nodes followed their
coupling to VDDA, and ready reached 0.6 to 0.75 V at VDDA near 0.9 V. A 32 fF MIM ties the inner node to VDDA
and another ties ready to vss, and a PMOS gated by ready holds the inner node up (`tb/detect.sp`: ready below
43 mV before the trip).

**Up-shifter skew.** The first `ls_up` had up to 0.44 ns between rise and fall, because the cross-coupled PMOS
pulled up slower than the NMOS pulled down. The cross-coupled PMOS went from W 1 um to W 2 um (0.20 ns or less
at every corner and supply crossing, `tb/ls.sp`).

## Calibration logic and its benches

**Icarus and SystemVerilog.** Icarus 13 refuses `automatic` variables inside `always` blocks and ignores
`unique case`. The variables moved to module scope and the case statements are plain.

**vlnggen arguments.** ngspice took `--top-module` as its own option, and vlnggen names its library after the
first `.v` argument and exits 0 when Verilator fails. The build calls `ngspice -- vlnggen`, links the wrapper in
as a `.v` file with `-sv`, and tests that the library exists.

**The first logic bench was too lenient.** It let a 23-cycle start-up wait pass, and its edge counter missed a
reset pulse between clock edges. It now checks exactly 26 edges from reset release to the first precharge and
resets its counter on the falling edge of `rst_n`.

**ngspice control language.** Inside `.control`, `>` in a `let` or `if` is an output redirect, so comparisons
use `gt`. `{vdd}` is not expanded there either, so benches read levels from the supply nodes.

## DDOFA, second cut

**Complementary output pairs made the loop too fast.** The first output stage of this cut drove an N pair from
oa and ob and a P pair through the followers, for twice the standing current at the peak. Its transconductance was
about four times the first cut's, and with the first cut's 1.5 pF to vss behind 50 kOhm the loop crossed at 23 to
27 MHz with -7.5 to -1.3 degrees of margin (`loop` at the four corners). A grounded capacitor big enough to slow it
would have been about 18 pF a side.

**Miller capacitors on the outputs sit across R and C.** Moving the 0.8 pF capacitors to run from each output back
to its gain-stage node gave 80 to 100 degrees of margin, but the calibrated filter fell apart: Q 0.32 to 0.62 and
f0 73 to 148 kHz (`calib` at the four corners). The output stage copies Io+ into Io-, so the capacitor on the R
node becomes part of the integrator's resistor (zeros near 0.6 MHz for R2 and 1.1 MHz for R1, Q about 0.54 over
every code and corner, -34 dB at 1 MHz), and the one on the C node adds 28 % to Crep but only 10 % to C1 and C2.
On a 0.2 V replica step the gain stage's slew current through the capacitor also pushed the R node the wrong way
and latched the DDOFA at tt and ff_cold. The output stage went back to class A (a P pair through the followers,
legs degenerated by 0.2 V, NMOS sinks), whose transconductance of about 1/(100 kOhm) lets the 1.5 pF go back to
vss behind 30 kOhm, later 50 kOhm (65 to 100 degrees).

**Loads in triode.** With the PMOS cascode bias 2.1 V under vdda the loads had 72 mV of Vds at tt. The bias
branch's resistor now drops 0.8 V, which leaves the loads 0.35 V.

**Output common-mode current of 180 nA.** The copy of the N tail (xnp) that feeds the P tail's diode sat at
0.48 V of Vds while the N tail sat at 0.13 V, close to triode. Two devices that copy the N pair (xnra, xnrb, gates
on oa and ob) now set xnp's drain to the N tail's, which brought Io+ + Io- to -4 nA at tt
(`ddofa_offset`). At ss_cold it then read -23 nA, because the P diode's node had fallen to 0.54 V and put xnra and
xnrb in triode; a smaller resistor over the P tail and its diode (0.5 V) mended it (-10.5 nA).

**Noise into the C node.** A .noise run of one DDOFA into a noiseless 281 kOhm read 0.78 pA/rtHz at 10 kHz, 3.2
times the R2 pair's own, with the complementary stage's N tail and its copy at 78 % of the power, mostly 1/f of a
12.8 um2 device. Both tails and their copies went to L 8 (0.54 pA/rtHz). With the class-A stage it reads 0.60
pA/rtHz, led by the sinks and their copies; the target is still missed (see `doc/ddofa.md`).

**The tail's copy saw another Vds.** In the class-A stage the P tail copies a diode fed by copies of both sinks.
The tail sat at 0.53 V of Vds against the diode's 1.61 V, and Io+ + Io- read -17.5 nA at ss_cold. The diode's
drain now sits on a copy of the P pair and its legs, whose drains close the diode, so the diode sees the tail's
Vds: -1.8 to +2.4 nA over the corners (`ddofa_offset`).

**The noise row missed at ff, 85 °C.** The locked corners pair ff with −40 °C only, so `noise` had never run at the
hot end, where kT is largest and the capacitors smallest. There it read 153.58 µV against 150 (`signoff sim ...
noise --corner ff_cold --at temp=85`, extracted core, commit 603ef44). A one-DDOFA .noise deck (integrator-2
connection into a noiseless 281 kOhm, C node held on vcm, schematic) put 0.84 pA/rtHz at 10 kHz into the C node at
ff, 85 °C, half of it from the copy chain that sets the output stage's tail (xnp1, xnp2, xpd and their resistors),
because the diode passes the chain's noise to the tail in full and the tail's noise is common to both outputs.
Neither the sinks' nor the tail's degeneration can rise, since at ss_cold they keep only 0.19 and 0.26 V of Vds
above Vdsat. Fix: the copies, the diode and the P pair copy are four units of what they copy, at four times the
current, so the chain's noise reaches the tail at a quarter of the power (0.68 pA/rtHz). The row
`output_noise_ff_hot` now reads 128.65 µV.

**The four-unit copy pair loaded the followers.** With its gates on fa and fb directly, the loop's phase margin at
ff_cold fell from 74.4 to 63.3 degrees (`loop`, extracted core, replica the worst loop). Through 200 kOhm, 500 kOhm
and 1 MOhm from fa and fb it read 69.7, 75.6 and 76.2 degrees, so 500 kOhm is kept (75.3 degrees with the copy
units drawn as one finger each). The copy pair carries no DC gate current, so its Vds tracking is unchanged: Io+ +
Io- reads -2.35 nA at ss_cold (`ddofa_offset`, -1.96 nA on the schematic before the change). The core deck's
margin fell by about 5 degrees (82.7 to 91.5 degrees over its corners, `doc/layout.md`).

**Four-unit copies and run time.** The extracted DDOFA grew from 98 to 115 transistors and from 106 to 174 poly
pieces (182 with the wider load resistors, under DDOFA offset). On one machine, with the runs side by side, `ac` at
tt took 408 s before the change and 318 s after it, and at ss_hot 178 s against 265 s (first version, 1 MOhm gate
resistors and two-finger copy units); the run time of a whole-circuit bench is led by how its operating point
converges, so no trend is read from these.

**Listed misses after the copy chain and the load resistors.** Against the figures that `signoff/pending` held
before (runs of 998e510 and a4c45de), the clean-clone CI run of 785e081 reads: Q at ff_cold 0.657 against 0.659,
f0_ac at ss_cold 105.76 against 105.64 kHz, the burst settling at ff_cold 167.6 against 164.4 µs (198.4 to 197.2 at
ss_hot), the 50 kHz common-mode shift at ff_cold 20.69 against 20.73 mV, the blocker product -23.47 to -27.71
against -23.49 to -27.99 dBc, f0_definitions at ss_hot -2.62 against -2.66 %, the untrimmed offset within 24.3
against 32.7 mV at 3 sigma. Each figure moved by 2 % of itself or less; measured as the distance past its limit,
Q at ff_cold, f0_ac and the burst at ff_cold moved by 18 to 22 %.

**Folding sinks below both tails.** With 14 uA sinks against two 8 uA tails, both pairs could steer 16 uA into one
node, cut off its cascode and latch the stage on a large step. The sinks now carry 17 uA and the loads 9.8 uA.

**Mirrors with less degeneration than their master.** The CMFB tails, keep-alive and follower sinks have only
0.15 to 0.2 V of degeneration against the master's 0.4 V, so at the master's density they ran at about twice
their design current (CMFB tails 8.3 uA). They were narrowed and their comments give the currents they carry.

## Half-step calibration

**A common precharge shift cannot give half steps.** Shifting both passes by the same amount makes them read the
same code when there is no replica offset, so the sum is always even and `half` is never set. The chopped pass
now runs with `half` set and the precharge sits three quarters of a step past the target (vcm +/- 0.2581 V), so
the passes cross a quarter and three quarters of a step past it and their sum rounds to the nearest half step
(`make logic-bench`).

**`destroy` removed the trim search's sum.** The half-step trial in the noise deck's trim search read an empty
value, because the sum vector was made after the trial's run and `destroy` removed it with the run's plot. The
sum is now made before the run (`tb/trim_search.ngs`).

## Whole-filter benches

**Two readings of f0 disagree where the excess phase is high.** With the first-cut DDOFA the -90 degree point of
an AC run at the trimmed code read 101.53 kHz at ss_hot, where the two-tone fit of `calib` read 94.17 kHz; fitted
to the same AC record the two-tone formula gave 94.37 kHz. The response was not a clean second order there, so the
`ac` bench prints the -90 degree figure beside `calib`'s.

**The settling check refused a run that had settled.** The held-code THD post script compared the analysis start
with the settling time after the code is applied, and the two came out equal in the record to a few parts in
1e9, so a run that settled for exactly the required time was refused. The check now allows one part in a
million, in `tb/post.py` and `tb/model_bench.py`.

**The trim search lands on neighbouring half steps in two decks.** At tt the replica trim search read code 14
with half in the `ac` deck and 15 without half in the `thd` deck (`signoff sim` of 955d2cf), which is one half
step apart. The search runs the same replica transient in both, but the decks' input sources differ, so their
operating points differ by microvolts and the replica's end swing at the last trial sits within that of zero.
Each bench prints the code it used beside its figure, and the half step (about 1.8 % of f0) is the
quantisation that calibration itself has.

**Parallel mismatch samples.** `signoff sim` runs the samples of a row in parallel unless `-j` limits it.

**A 100 kHz tone at ff_cold halves its own frequency.** With 1 Vpp differential at 100 kHz, ff_cold, code held
from the trim search, the output settled into a state whose largest component is a 50 kHz subharmonic of 0.21 V
against 0.16 V at 100 kHz (`thd50` with `tone=100k`, the deck of 1cfaaee), so the post script refused to read
a THD. DDOFA1's class-A output delivers 1.8 µA, and its loop, with R1 in series with C1, is conditionally stable,
so a saturated loop can hold a large-signal state. The class-AB stage (`doc/candidates/class_ab_ddofa.patch`) is
the fix under way; the blocker row and this case are its tests.

**The THD sweep's first runs were refused.** The 50 kHz deck read a fixed 100 µs window at 100 ns steps, which
holds one period of 10 kHz (the measurement needs two) and is coarser than the 200 steps a period that 70 and
100 kHz need. The deck now takes two periods or 100 µs, whichever is longer, at 200 steps a period or 100 ns,
whichever is finer, and the post script checks both.

## Drawn core

Each entry comes from a `signoff run signoff/core.toml` that failed on the layout.

**PMOS gate contacts too close.** The poly contact row sat 0.19 um from p-diffusion, under the 0.235 um that
licon.9 with psdm.5a asks. The row moved out to 0.235 um.

**Latch-up distance.** Single-finger xtp and xpd at W 16 um put p-diffusion more than 15 um from the n-tap (LU.3).
They are drawn as two fingers.

**hvntm spacing.** The rpair strips' hvntm sat 0.67 um apart against 0.7 um. The strip pitch was widened.

**Tap strip corners.** Contacts at the ends of tap strips lacked their tap and li enclosure (licon.7, li.5). They now
stop 0.2 to 0.25 um short of the strip ends.

**met2 notch.** A via1 pad and a via2 pad on one track closer than 0.8 um left a notch that broke met2 spacing.
Such pads are joined.

**Resistor terminals on met1.** The first wiring took the resistors' vss ends along met1, across other pins. They
now leave like every other pin, upward to their track.

**Floating rpair gates.** The met2 gate bars were drawn from the wrong rows because of the row order. They now run
from the lowest to the highest row.

**Wiring capacitance cost 12 degrees.** With long tracks to spines at the far right, a and b carried 124 and 100
fF and the core row lost about 12 degrees of margin. Spines now sit near their pins (about 41 fF each).

**A schematic cell in the analog configuration.** Listing `cap8p` (now `capc1`) as a cell with no layout made the core row fail
as missed on the schematic. The core bench places the kit's MIM units directly.


## Model of errors and noise

**DC sweeps of the extracted DDOFA were slow.** Every point of a sweep needed dynamic gmin stepping, even at
reltol 1e-4, and a larger itl2 made it eight times slower, so the first deck with all the DDOFA sweeps took over 7
minutes for one of them. Each deck now holds one DDOFA and steps by 20 mV, about a minute a sweep.

**The first model missed the transistors by 2.7 dB** (-73.0 against -75.7 dBc at tt). The static sweep of the C
node left out the output pin's nonlinear junction capacitance. In a 10 kHz transient of the block the third
harmonic of the leftover current led the static fit by 9 degrees, and with the two main terms about 110 degrees
apart that phase matters. The pin's charge is now fitted from that transient, and the model reads -73.9 dBc.

**Port A's common mode does not dominate.** We expected the +/-0.25 V common mode on each integrator-1 port to set
the THD. A tailed pair with equal gates steers no differential current at any common mode, so the common mode acts
only through its product with the small port difference, -93 dBc on its own. The R2 pair's square law returning
through the common-mode second harmonic and DDOFA2's C-node current against the output swing set the THD, and
partly cancel.

**The fit of 1/Gm is rough at 1 MHz.** Above about 200 kHz the compensation zero gives 1/Gm a phase lead, so its
s-squared term comes out negative and the fit reads about 20 % high at 1 MHz. Its effect on THD and noise is
small, and it is left as it is.

**The model's sweep and the datasheet's plot used different amplitudes.** The model wrote its sweep in dBFS of its
own full scale (1.79 Vpp at tt), and the datasheet plotted it as dB re 1 Vpp. The sweep now carries each amplitude
in Vpp differential as well, and the plot reads that column.

## Calibration logic through the flow

**OpenSTA's slack read as zero.** `sta::worst_slack_cmd` returns seconds, so a setup slack of 993 ns printed as
0.000. The script uses `sta::worst_slack -max` and `-min`, which return the library's unit.

**Unconstrained timing reads as a large pass.** With no constraint OpenSTA reports a slack of 1e39. `flow/sta.tcl`
requires `check_setup` to pass, and `flow/figures.py` rejects slacks above 1e6 ns.

**Reset removal against the clock tree's insertion delay.** With zero minimum input delay on `rst_n`, the tree's
insertion delay (about 0.67 ns at the slow corner) made the removal check fail. The flow repaired it with three
delay cells on `rst_n`, and nothing else was changed.

**The flow's own LVS does not run.** ORFS `make lvs` stops on a pin count mismatch in the platform's CDL as
installed, so the flow bench does not run it. DRC (KLayout, the platform's deck) and routing checks are run.

## Datasheet runs

**matplotlib was missing.** `tools/plot_calib.py` imported it, but nothing installed it. It is in
`requirements.txt` now.

**The committed layout picture was stale.** It still showed the DDOFA before its redraw. `make datasheet` now
redraws it each time.

**The calibration plot said "schematic"** while the run used the extracted DDOFA and R1 pair. Its title now comes
from the run's netlist.

**The filter follows the trial codes.** The old datasheet said that the filter holds code 10000 until `done`. The
calib record shows the filter moving with every trial code, because it shares vg with the replica. The datasheet
now says so.

**THD rises 16 dB over the last 6 dB of input at tt**, more than the 12 dB that a third-order term gives, so a
higher-order term takes over near full scale (`make datasheet`, -91.7 dBc at -6 dB and -75.7 dBc at 0 dB re
1 Vpp). The row is met with a wide margin.

**The trim search and the SAR settle on different codes** at ss_cold (12 with `half` clear against 11 with `half`
set) and ss_hot (24 with `half` set against 24 with it clear). The `ac` bench's search is a replica trim search,
not the SAR, so the datasheet's code table takes the SAR's codes from `calib`.

## DDOFA offset

**The offset was blamed on the folding sinks.** The extracted 4.25 mV was read as the 17 uA sinks' larger I/gm
weight. A split by device group over the same 30 seeds shows that the input devices carry about three quarters of
the variance and the W 0.35 um load resistors come next, while the degenerated sinks refer only about 0.6 mV to
the input (`doc/ddofa.md`). The candidate fix widens the load resistors and the loads.

**Larger input devices move f0.** Doubling the input devices to 120 um2 met the offset target but pushed calibrated
f0 to 107.7 kHz at ss_cold, most likely through the gate capacitance on the R node. That attempt was dropped.

**calib and thd need the co-simulation library.** On a fresh worktree they stop with "d_cosim failed to load
simulation binary". Run `make cosim` first.

**A run folder's deck gives other samples under plain ngspice.** Rerunning a signoff run folder's `run.sp` by hand
draws other mismatch values, even with the same seed option. Set `SPICE_USERINIT_DIR` to the run's `spice/` folder
so that the same start-up file is read.

**The copy chain moved the offset draw.** The clean-clone CI run of 432442d, which changed only the output stage's
copy chain, read the DDOFA offset at 4.17 and 4.23 mV (tt, ss_hot) against 3.31 and 3.36 mV in that of a4c45de. On
the schematic, where the input devices come first in the netlist and keep their draws, the same 30 samples read
3.03 and 3.07 mV at tt before and after the change, so the circuit's offset did not move: the extracted DDOFA's new
devices handed the seeds to other devices, and the estimate of a σ near 4 mV moved by its own spread. Fix: the load
resistors went from W 0.35 to W 1.4 um, which takes their share from about 1.55 to 0.4 mV: 3.67 and 3.68 mV on the
same seeds (`ddofa_offset`, extracted core), with calibrated f0 and Q within 0.03 kHz and 0.001 of the run before
at every corner (`calib`) and f0_ac at ss_cold unchanged. Inputs at W 26 um read 2.64 mV but moved calibrated f0
at ss_cold to 103.0 kHz and Q at tt to 0.664, as the doubled inputs did before, and the loads at W 48 L 4 with
W 4 um sink resistors added nothing on these seeds (3.69 mV), so neither was kept.

## Sign-off configuration

**`out_of_reach` takes files.** The Q window's three attempts were first written into the row as sentences, and the
sign-off run of a3fa4dc stopped on that row with "there is no file". Each attempt is now a short record in
`doc/attempts/`, and the row names those files. That change came after the run, so no sign-off run has read it
yet.

**CI over its 30-minute aim.** The clean-clone run of a3fa4dc took 2657 s on 8 cores here. The model's own
whole-circuit THD run (12 minutes) and the flow (2 minutes) add to the 18 calib and THD transients, 10 to 14
minutes each, and two other simulations shared the cores. The sum, 258 CPU minutes, is already over 30 minutes on
8 cores, so the whole-circuit runs themselves must get shorter. This is listed in `signoff/pending`.

## Floating resistor pairs (candidate, not in main)

Every figure in this section comes from `signoff sim` with the DDOFA and R1 pair extracted and the rest
schematic, unless it says otherwise.

**A resistor from the midpoint to vcm kept the even-order term.** With each pair's midpoint tied to vcm through
about 10 R, the 50 kHz THD read −48.2 dBc at tt (`thd50`, first floating-pair version). The resistor holds the midpoint's
average on vcm, so the pair's even-order current still lifts the band-pass common mode (27 mV with the tone
running). Resistors of about 21 R from each pin to vcm let the whole pair float, and the figure went to −52.0 dBc.

**The shunt pushed ff_cold's trim to code 0.** The pin resistors shunt R by about 5 %, and the trim search at
ff_cold ended on the bottom code. The triode units went from L 14 to L 15, which put ff_cold at code 2 and ss_hot
at 25 with half.

**The model reads the DDOFAs' 50 kHz distortion low.** Its split gives −60.1 dBc with linear DDOFAs, while the
transistors with linear resistors in place of the pairs read −54.9 dBc (scratch decks with ideal stand-ins, tt).

**The blocker deck's steps were too coarse for its own measurement.** The window at 210 kHz needs steps of
23.8 ns or less, and the deck allowed 40 ns, so its post script refused every record. The deck now steps at
20 ns.

**Floating pairs detuned the filter from the replica.** With the floating pairs merged, `calib` at ff_cold read
93.50 kHz (Q 0.640), under the specification's 95 kHz. An AC run at ff_cold (a copy of `tb/ac.sp` with node voltages saved) showed the R1
channel 5.9 mV and the R2 channel 11.7 mV above vcm, in the ratio of their pin resistors, while the replica's
channel sat on its taps. A few nA of DC from each DDOFA into its R node reaches vcm only through the pin
resistors (inferred from the lifts), and the lift raises R at the smallest overdrive. Holding the midpoints on vcm
in a copy brought f0 back to 99.1 kHz. Pin resistors of about 5 R with L 17 units gave 96.4 kHz, but at the
bottom code, so the floating pairs were backed out of main (`doc/attempts/thd_50k_3.md`).

**The floating pairs made the blocker worse.** With full-scale tones at 200 and 210 kHz the floating pair forces
equal and opposite currents in the two halves, so the R1 nodes' common mode swings from −29 to +190 mV when
DDOFA1's class-A output runs out of current, and the product at 190 kHz went from −32.9 to −23.0 dBc at tt. The
cure is the output current (the class-AB stage), not a stiffer common-mode path, which would shunt more of the
triode.

## Class-AB DDOFA (candidate, not in main)

The block figures in this section come from `signoff sim` of `ddofa_dc`, `ddofa_peak` and `loop` on the schematic,
and from scratch operating-point decks built from `ddofa_offset`.

**Load cascodes in triode at ss_hot.** With the push device in weak inversion, pb fell with temperature much
faster than the strong-inversion bias of pbc, and xpca/xpcb had −0.13 V of margin at ss_hot. The push devices now
run at about gm/ID 9.

**Pull peak of 1.21 µA at ss_cold.** The CMFB held the mean of oa and ob, so each pull drove oa down onto a and xca
into triode. Weighting the CMFB three to one toward oa raised the pull peak to 4.28 µA.

**Copy cascodes cut the copies off at peak current.** At cascode density the pull copy xcl reached triode before
xpl. The copy cascodes are four times wider.

**49° of loop margin at tt.** The output stage's gates on ob and pb make a pole with the zero resistor near the
crossing. 5 pF through 15 kΩ restored 89° at tt and 74° at ff_cold, but lowered the crossing to 2.4 MHz at ss_hot,
under the 3.7 MHz that the f0 definitions need.

**The class-AB stage moved calibrated f0 out of the specification.** Applied to the filter with its drawn core,
`calib` read 87.2 kHz with Q 0.952 at ss_hot and 95.1 kHz with Q 0.802 at tt (extracted DDOFA and R1 pair). The
slow loop adds excess phase at f0, which raises Q and pulls the two-tone f0 down. The stage stays out of main
until its loop reaches the budget's crossing with tails that track the resistors (`doc/attempts/blocker_1.md`).

**The peak bench ran out of range.** Its ±12 µA sweep could not reach the 5 mV port error at ff_cold, where the
output gives more, so the row had no value. It now sweeps ±23 µA.

**Extracted resistors read high.** Magic extracts W 0.35 µm and W 1.4 µm poly resistors as the kit's fixed-width
models `res_high_po_0p35` and `res_high_po_1p41`, while the schematic writes the generic `res_high_po` with a
width. In a DC run of each resistor alone at tt, 27 °C, the extracted values came out 14.1 to 15.5 % high for W 0.35, 3.0 % for W 1.4 and
30.6 % for the short xrcm. LVS passes because it does not compare resistor bodies, so every whole-circuit bench
runs the DDOFA's bias and degeneration resistors about 14 % higher than the schematic does. The second cut's drawn core in CI
uses the same widths, so it runs the same way (inferred from the models, not measured on it). Writing the fixed-width models in the netlists is the fix, not yet made.


## Floating pairs, coarse range and common-mode servo

**The half step shrank to a quarter of a code when the string was raised.** The first regrade of the tuning
string ran from 0.40 to 1.09 V of overdrive, which put its top tap at 2.81 V at ss, 85 °C and 3.0 V. The half-step
copy, a stack of six PMOS units, then had 0.19 V and read 0.25 of a step (`make tune-step`). The string now tops
out at 0.90 V, and the half step reads 0.45 to 0.53 of a step at every case of that target.

**The DDOFAs' output imbalance lifted the floating channels.** With the midpoints floating and Rc to vcm, the
DDOFA's Io+ + Io− has a σ of 22.2 nA over 30 samples (`ddofa_offset`, tt, schematic), which flows through Rc
alone and lifts the R2 channel by about 25 mV at 1σ, where the replica's channel stays on its taps. Calibrated f0
over five mismatch samples at tt read 94.30 to 98.59 kHz, two under 95 kHz (`calib`, schematic). A servo on each
filter pair now holds the midpoint on vcm by driving the far end of Rc.

**The first servo could not carry the DDOFAs' current.** It drove cmr straight from its 21 nA integrator, but
the DDOFAs' imbalance flows through Rc into cmr and has to leave through the servo. In mismatch samples the
integrator ran into its rail and the lift reached hundreds of mV (`ac`, tt, 5 samples). A follower on a 0.3 µA
sink now drives cmr.

**3 mV of systematic servo offset.** The output side of the pair sat about 0.6 V above the diode side, and the
pair's drain conductance at 10 nA turned that into −2.8 mV of input offset (a DC sweep of the servo alone, tt).
Cascodes on the pair's drains, biased from the diode node, bring it under 0.4 mV.

**A g5v0d10v5 follower left the pair no headroom.** Its gate sat about 0.85 to 0.95 V over cmr, which put the
integrator near 1.9 V against a tail at 1.95 V at tt. The follower is a native device, about 0.35 V over cmr.

**The integrator could not rise from 0 V in time.** At 21 nA into 8 pF it slews at 2.6 mV/µs, so after power-up
the servo spent hundreds of µs reaching its operating point, and every bench's 60 µs operating-point transient
ended with the pairs' common mode 20 mV off. The hold now presets the integrator on a diode copy of the follower.

**The servo's own nodes charged slowly, and then the boost upset it.** At 21 nA the tail, diode and cascode
nodes took most of 100 µs to charge, and when the hold opened the output ran up by 50 mV. A 1 µA boost while the
hold was high fixed that, but its turn-off, at the same edge as the preset's, moved cmr by 15 mV (`cm_recovery`,
ff_cold, schematic). The boost is now 0.2 µA and ends about 6 µs before the hold, from a second inverter on the
hold block's ramp that trips near 2 V. The release step on the midpoints fell from 44 to under 5 mV.

**The servo loop read no crossing in the loop bench.** The voltage probe sat with its positive end on the
follower, the loop's output, where the bench's convention puts it on the loop's input, so the voltage ratio came
out as the inverse of the loop gain. The probe now sits with its positive end on the Rc side, and the operating
point's transient has a hold that falls after 20 µs, as the hold block's does in the filter.

**The servo follows the tone.** It reads the floating midpoint, whose average falls by about v²/(2 Vov) with a
full-scale signal, so it lifts the pins' common mode by that much: 17.7 mV at tt (schematic) and 20.7 mV at ff_cold
(extracted) in `thd50`, against 0.16 mV before the servos, and the 50 kHz THD lost 2 to 4 dB. Reading the pins'
average through matched resistors, with the same resistors on the replica's pair, is the fix. It was built and run
(`doc/attempts/output_cm_shift_tone_1.md`): the shift fell under 1 mV at every corner, but the sense strings moved
calibrated f0 at ff_cold out of the project's window, so it is a candidate and not in the product.

**The burst settling read the wrong final value.** `cm_recovery` took the final value from the last 10 µs of a
record that ended 200 µs after the burst, while the common mode was still 0.8 mV off at ss_hot, and read 132 µs. It
now measures the return to the level before the burst over a record 400 µs longer, which gives 198 µs at ss_hot.

**The floating pairs cost about 4 dB at 10 kHz (R41).** With the midpoints on vcm each side's square law made a
common-mode current whose mixing gave a third harmonic that partly cancelled the DDOFA output stage's own (105 µV at
53° against 109 µV at 174°, model at tt). Floating the midpoints removes that cancelling term, so the output stage's
term stands alone and the pairs' mixing of its common mode adds to it. On the transistors, the same circuit read
−75.11 dBc with the hold pins tied high (midpoints on vcm through the switch) and −71.57 dBc floating (thd at tt,
commit 13511b1, schematic parts as in CI); the model reads −74.2 and −70.7 dBc. The row at 10 kHz keeps 30 dB of
margin, and the 50 kHz row, where the pairs carry most of the signal, is why they float (`doc/model.md`).

**A trim search without re-reading the deck found another operating point.** Each trial of `tb/trim_search.ngs`
re-reads the whole deck (alterparam, then reset). Trials that switched the code sources with `alter` instead took
795 s for `thd50` at tt (extracted core, with the sense resistors of the candidate) against 455 s, and decided the
range the other way (range 0, code 27, against range 1, code 8): without a reset each trial's operating point starts
from the state that the last trial ended in, and the replica settled elsewhere. The search keeps its reset. A
maximum step of 20 ns in the trials' transients (459 s) and a reltol of 1e-3 for the trials alone (471 s) gave the
same code and no gain: each trial takes about 900 time points over 3.2 µs whatever the two settings, so neither
was kept.

**KLU stops the calibration run.** With `.options klu` the `calib` deck at tt (extracted core) stopped at 4.5 µs
with "timestep too small", where the default sparse solver runs to the end, so the decks keep the default. Gear
integration ran the same deck in 823 s against 643 s, with 19,031 time points against 16,339.

**The extracted DDOFA doubles a whole-circuit run.** `thd50` at tt took 225 s with every cell schematic, 240 s with
the extracted R1 pair alone, 391 s with the extracted DDOFA alone and 455 s with both (the candidate's first sizing,
runs on one machine with others beside them). The extracted DDOFA has 98 transistors (four of them dummies, the
others the drawn fingers) and 106 poly resistor pieces against the schematic's 47 and 29, in each of the six
DDOFAs.

**The sense resistors' share was counted against the pair, not the pin.** The candidate's first sense resistors,
3.9 MΩ a side on R2, were sized as 1.8 % of the pair's conductance, but under a differential drive each side
carries the pin's full voltage to the average node, so they took 7 % of a pin's conductance. The trim fell by 2.5
codes at ff_cold and the smallest overdrive to 0.445 V (`thd50`, extracted core).

**The kit's 2 kΩ/sq poly model overflowed.** With 7.8 MΩ a side in res_xhigh_po, three of the five runs with
operating points at ss_cold and ff_cold (`thd50` and `ac` at ss_cold, `cm_recovery` at ff_cold; `loop` and a
`thd50` at ff_cold, stopped after six trials, did not; extracted core) printed "out of range for ^" from the body
resistor of one of the replica's sense segments in the first Newton steps of an operating point. ngspice went on
with gmin stepping, but the run's log holds an error, so the run fails. The model raises |V|·Efac to the second
power, and a Newton step had put a node near 1e181 V. Tying the replica's sense node to vcm did not stop it.

**Long poly strings on the pins move calibrated f0.** The candidate's res_high_po sense strings, 8.4 mm a side on
R2, raised calibrated f0 at ff_cold from 101.24 kHz (the same resistance in the 2 kΩ/sq poly) to 102.53 kHz and
lowered Q from 0.656 to 0.643: each string carries about 0.3 pF to the substrate, which the filter's pins see at f0
and the replica, integrating a DC reference, does not.

**CI ran over its time.** The project's CI of 998e510 did not finish within 7200 s, and the clean-clone run of
a4c45de took 7301 s. Cause: whole-circuit runs on the extracted core take about twice as long as on the schematic
(above), which makes about 750 run-minutes, and one `ac` run, tt mismatch sample 1, never left the 60 µs transient
operating point after the trim search (gmin and source stepping had failed) and ran until its 40-minute time-out.
Fix so far: the `ac` time-out is 20 minutes, about twice the slowest normal `ac` run (10.4 minutes at tt), so
that sample now fails fast; it gives no value in `channel_lift_mismatch`, which stands in `signoff/pending`. Why
that sample's operating point does not converge was not found. At ff_cold every operating point of `noise` also
went through the transient fallback, and that run took 31 minutes.

**CI time fell without a change aimed at it.** The clean-clone runs of 432442d and 785e081 took 3013 and 2783 s on
8 cores, against 7301 s for a4c45de, although the extracted DDOFA grew. Every `ac` run's operating point converged
in both, and the run-minutes of each bench fell to about half (README). Nothing else ran on the machine during
them; whether the earlier runs shared theirs is not recorded, so the cause is not established.

