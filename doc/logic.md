# Calibration logic

`ovarc_cal` (`rtl/ovarc_cal.sv`) is the SAR that trims the MOS-C time constant at power-up. It runs on the 1 MHz
bench clock from VDDD, on sky130_fd_sc_hd cells, and talks to the analog part only through the level shifters:
`ls_down` brings in the comparator decision and `ready`, and `ls_up` takes out the code and the phases.

## Operation

After reset the code sits at 10000, the uncalibrated f0 of the datasheet. The logic waits for `ready`, which it
passes through two flip-flops because it comes from the VDDA domain, and then for 24 more cycles so that the
replica has settled whichever supply came up first. A drop of `ready` during that wait restarts it. The first
precharge therefore comes exactly 26 clock edges after `ready` and reset release, which the logic bench checks.

Each bit takes four cycles:

1. precharge, with the trial code applied, so that vg settles,
2. integrate, one clock period of the reference into the replica,
3. settle, for the DDOFA loop lag to deliver the last of the charge,
4. compare, with `strobe` high; the decision is taken on the next edge.

A bit is kept when `cmp ^ chop` is high. Two passes of five bits are run. The second one has `chop` set, which
swaps the reference taps and precharge levels and inverts the comparator's sense, and has `half` raised, so that it
searches half a step above the first. The logic adds the two pass codes: `code` gets the sum halved and `half` its
LSB. With no replica offset the two passes straddle the target, so the result lands on the nearest half step.
Offsets of the replica and the comparator cancel in the sum.

Once `done` is set, every register is held by an enable (there is no clock gate), so the result stays until the
next reset. A reset at any time restarts the calibration. A result of 00000 or 11111 means that the target was out
of range.

## Ports

| Port | Direction | Width | Reset | Description |
|---|---|---|---|---|
| `clk` | input | 1 | | 1 MHz bench clock, VDDD |
| `rst_n` | input | 1 | | asynchronous reset, active low |
| `cmp` | input | 1 | | comparator decision, through `ls_down` |
| `ready` | input | 1 | | supply detector output, through `ls_down`, asynchronous |
| `code` | output | 5 | 10000 | trial code during the search, then the result, to `ls_up` |
| `half` | output | 1 | 0 | half-step LSB, raised through the chopped pass and set by the result |
| `precharge` | output | 1 | 0 | precharge phase |
| `integrate` | output | 1 | 0 | integration window, exactly one clock period |
| `strobe` | output | 1 | 0 | comparator strobe |
| `chop` | output | 1 | 0 | second pass: taps swapped and comparator sense inverted |
| `done` | output | 1 | 0 | calibration finished, outputs held |

## Verification

The self-checking testbench (`make logic-bench`, signoff bench `logic`) drives the SAR from a behavioural replica
and comparator, in eighths of a code step, over every target from a step below the range to a step above it and
eight replica offsets. It checks the result against a reference model, the phase order, the 26-edge start-up wait,
the one-period integration window, the hold after `done`, a reset in the middle of a calibration and a late
`ready`. The reset test (`make reset-test`, bench `reset`) fails on any unknown output after reset in Icarus.

| Figure | Value |
|---|---|
| calibration runs | 2120 |
| failures | 0 |
| cycles from reset release to `done`, worst | 66 (80 allowed) |
| error with no offset, worst | 2/8 step |
| error with offset, worst | 4/8 step |
| unknowns after reset | 0 of 215 samples |

These come from `signoff sim signoff/ovarc.toml flow logic reset` on the RTL of the commit that added this page.

The planted fault `logic_sum_trial_code` makes the final sum take the second pass's trial code at its last bit
instead of the decision. The logic bench reports 1694 failures with it.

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

Results of the routed block (`make flow-bench`, routed layout with OpenRCX parasitics, RTL of the commit that
added this page, 92 to 99 s for the flow on 2 cores):

| Figure | Slow | Fast | Reported |
|---|---|---|---|
| setup slack | 993.521 ns | 998.030 ns | 993.521 ns |
| hold slack | 0.918 ns | 0.290 ns | 0.290 ns |
| slew, capacitance and fanout violations | 0 | 0 | |
| routing DRC violations | | | 0 |
| antenna violations (nets, pins) | | | 0, 0 |
| KLayout DRC violations | | | 0 |
| violations, total | | | 0 |

The die is 77.1 by 77.1 µm with 231 instances at 46 % utilization. The worst hold path, at the fast corner, runs
from `code[4]` back to its own input. The flow put delay cells on `rst_n` to meet its removal check against the
insertion delay of the clock tree.

The flow's own LVS (`make lvs` in ORFS) is not run, because its KLayout deck stops on a pin count mismatch in the
platform's CDL as installed.
