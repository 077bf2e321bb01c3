# Calibration logic

`ovarc_cal` (`rtl/ovarc_cal.sv`) is the SAR that trims the MOS-C time constant at power-up. It runs on the 1 MHz
bench clock from VDDD, on sky130_fd_sc_hd cells, and talks to the analog part only through the level shifters:
`ls_down` brings in the comparator decision and `ready`, and `ls_up` takes out the code, `range` and the phases.

## Operation

After reset the code sits at 10000, the uncalibrated f0 of the datasheet, and `range` is 0. The logic waits for
`ready`, which it passes through two flip-flops because it comes from the VDDA domain, and then for 24 more cycles
so that the replica has settled whichever supply came up first. A drop of `ready` during that wait restarts it. The
first precharge therefore comes exactly 26 clock edges after `ready` and reset release, which the logic bench checks.

Each bit takes four cycles:

1. precharge, with the trial code applied, so that vg settles,
2. integrate, one clock period of the reference into the replica,
3. settle, for the DDOFA loop lag to deliver the last of the charge,
4. compare, with `strobe` high; the decision is taken on the next edge.

Every triode pair of the filter and the replica has a main part, whose gates are on vg, and a range part of the
same units, whose gates `range` puts on vg (1) or on vss (0). With the range part off, a pair conducts 1/1.75 of
its full conductance, so fast and cold silicon calibrates higher on the string. The string is graded at 3.0 % of
conductance per step, so switching the range part on is worth about 18.9 code steps.

The first bit cycle after the wait decides `range`. It is a single comparison at `RangeCode` (28, or 11100) with
`range`, `half` and `chop` low. When `cmp` is high, the replica is still short with the main part alone, and
`range` is set. The next cycle is an extra precharge with the first pass's trial code already applied, because the
range line carries no capacitor and charging it pulls vg down. We give vg that cycle to recover before the first
integration. `range` is then held through both passes and after `done`. The two settings overlap by about 12 code
steps, so an error in this one unchopped decision moves the final code but does not push it off the string.

A bit is kept when `cmp ^ chop` is high. Two passes of five bits are run. The second one has `chop` set, which
swaps the reference taps and precharge levels and inverts the comparator's sense, and has `half` raised, so that it
searches half a step above the first. The logic adds the two pass codes: `code` gets the sum halved and `half` its
LSB. With no replica offset the two passes straddle the target, so the result lands on the nearest half step.
Offsets of the replica and the comparator cancel in the sum.

With `ready` already high at reset release, the calibration runs as follows.

| Step | Cycles | Clock edges after reset release |
|---|---|---|
| synchroniser and settling wait | 26 | up to 26 |
| range decision | 4 | 26 to 30, `range` changes on edge 30 |
| vg recovery, precharge held | 1 | 30 to 31 |
| first pass, five bits | 20 | 31 to 51 |
| second pass, chopped | 20 | 51 to 71, `done` on edge 71 |

The calibration must finish within 80 cycles of reset release.

Once `done` is set, every register is held by an enable (there is no clock gate), so the result stays until the
next reset. A reset at any time, the range decision included, restarts the calibration with `range` at 0. A result
of 00000 with `range` at 0, or 11111 with `range` at 1, means that the target was out of range.

## Ports

| Port | Direction | Width | Reset | Description |
|---|---|---|---|---|
| `clk` | input | 1 | | 1 MHz bench clock, VDDD |
| `rst_n` | input | 1 | | asynchronous reset, active low |
| `cmp` | input | 1 | | comparator decision, through `ls_down` |
| `ready` | input | 1 | | supply detector output, through `ls_down`, asynchronous |
| `code` | output | 5 | 10000 | trial code during the search, then the result, to `ls_up` |
| `half` | output | 1 | 0 | half-step LSB, raised through the chopped pass and set by the result |
| `range` | output | 1 | 0 | range part of every pair on (1) or off (0), decided before the first pass |
| `precharge` | output | 1 | 0 | precharge phase |
| `integrate` | output | 1 | 0 | integration window, exactly one clock period |
| `strobe` | output | 1 | 0 | comparator strobe |
| `chop` | output | 1 | 0 | second pass: taps swapped and comparator sense inverted |
| `done` | output | 1 | 0 | calibration finished, outputs held |

## Verification

The self-checking testbench (`make logic-bench`, signoff bench `logic`) drives the SAR from a behavioural replica
and comparator, in eighths of a code step. The model's trial is the code, plus half a step with `half`, plus
round(8 ln 1.75 / ln 1.030) = 151 eighths with `range`, so the target is a point on one scale that covers both
settings. The bench sweeps every target from a step below the string with the range part off to a step above it
with the range part on (−8 to 394 eighths) with eight replica offsets of both signs. That puts targets on both
sides of `RangeCode` and, through the offsets, in the overlap with either setting chosen.

The reference model takes the range decision with the offset of the unchopped phase and then runs both passes in
the chosen setting. The bench checks `range`, `code` and `half` against it, the error within the setting, the phase
order, the range decision at `RangeCode` with `range` low, the two-cycle precharge before the first pass, `range`
held between the passes and after `done`, the 26-edge start-up wait, the one-period integration window and the
cycle count. It also resets in each cycle of the range decision and the recovery cycle, and in the middle of a
calibration, and starts one calibration with a late `ready`. The reset test (`make reset-test`, bench `reset`) fails
on any unknown output, `range` included, after reset in Icarus.

| Figure | Value |
|---|---|
| calibration runs in the sweep | 3328 |
| runs with `range` at 0, at 1 | 1803, 1525 |
| runs in the overlap with `range` at 0, at 1 | 482, 204 |
| failures | 0 |
| cycles from reset release to `done`, worst | 71 (80 allowed) |
| error with no offset, worst | 2/8 step |
| error with offset, worst | 4/8 step |
| unknowns after reset | 0 of 215 samples |

These come from `make -s logic-bench` and `make -s reset-test` on the RTL with the range decision.

The planted fault `logic_sum_trial_code` makes the final sum take the second pass's trial code at its last bit
instead of the decision. The logic bench reports 2584 failures with it.

## Physical flow

`make flow-bench` (signoff bench `flow`) takes `rtl/ovarc_cal.sv` through the stock OpenROAD flow on sky130hd
(`flow/run.sh` with `flow/config.mk` and `flow/ovarc_cal.sdc`) in `build/flow/orfs`, then runs the platform's
KLayout DRC. OpenSTA then times the routed netlist with its OpenRCX parasitics once for each Liberty corner, each
in a session of its own, and `flow/figures.py` reads the reports. The flow repairs both corners at once.

| Corner | Liberty | Derate |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | early 0.95, late 1.05 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | early 0.95, late 1.05 |

The fast file is at 1.95 V, 30 mV under the top of the VDDD range, because the kit ships none above it. Setup and
hold repair use a margin of 0.2 ns.

The port delays stand for the level shifters, from `tb/ls.sp` in plain ngspice at ss, VDDA 3.0 V and VDDD 1.62 V
(`make ls-delays`). The worst case is at 85 C.

| Ports | Constraint |
|---|---|
| `cmp`, `ready` | input delay 0.35 ns (`ls_down`, falling), inv_1 driver |
| `rst_n` | input delay 0, buf_2 driver |
| every output | output delay 0.92 ns (`ls_up`, rising), 30 fF load |

Minimum port delays are zero. Note that `done` stays at VDDD but gets the same budget as the shifted outputs.

Results of the routed block (`make flow-bench`, routed layout with OpenRCX parasitics, RTL with the range
decision, 130 s for the flow on 2 cores):

| Figure | Slow | Fast | Reported |
|---|---|---|---|
| setup slack | 993.090 ns | 997.917 ns | 993.090 ns |
| hold slack | 0.907 ns | 0.284 ns | 0.284 ns |
| slew, capacitance and fanout violations | 0 | 0 | |
| routing DRC violations | | | 0 |
| antenna violations (nets, pins) | | | 0, 0 |
| KLayout DRC violations | | | 0 |
| violations, total | | | 0 |

The die is 79.6 by 79.6 µm with 267 instances at 46 % utilization. The worst hold path, at the fast corner, runs
from `phase[1]` back to its own input. The flow put hold delay cells on `cmp` and `ready`, and on `rst_n` to meet its
removal check against the insertion delay of the clock tree.

The flow's own LVS (`make lvs` in ORFS) is not run, because its KLayout deck stops on a pin count mismatch in the
platform's CDL as installed.
