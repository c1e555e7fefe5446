# NIPSY controller

nipsy_ctrl (rtl/nipsy_ctrl.sv) is the loop's controller, written in synthesisable SystemVerilog and clocked by ref_in. When you enable it with stored codes, it loads the running ratio's band, preset and trims and holds the pump on the preset ladder. It then lines the mux window up with the reference and releases the pump. Lock is declared after 32 consecutive counted edges inside the window, and from then on the controller tracks vctrl against the ladder so that the stored presets follow temperature.

At a cold start there are no stored codes. The controller first searches the band and the preset of every ratio that has none, with the requested ratio last. Once the loop locks, it zeroes the sampler and trims the pump's offset for that ratio, then stores the trims. A ratio change loads that ratio's stored codes and aligns again, with no search.

The model of the analog core (model/nipsy_model.sv) and its testbench (tb/nipsy_tb.sv) close the controller's loops. `make logic` runs every testbench case and the reset test, and `make model` runs the lock-time case that the model rows use.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_in | in | 1 | 100 MHz reference, the controller's clock |
| reset_n | in | 1 | Power-on reset, asserted low at once and released through two flops |
| enable | in | 1 | Low holds the loop in reset and clears cal_fail, and the stored codes are kept |
| ratio | in | 2 | 0, 1, 2 for N = 24, 27, 30 (3 is ignored) |
| reg_addr, reg_wdata, reg_write | in | 4, 8, 1 | Register port, written on the rising edge of ref_in |
| reg_rdata | out | 8 | Read data, registered, one cycle after reg_addr |
| locked | out | 1 | Loop locked |
| cal_fail | out | 1 | A search, a trim or the alignment ran out of range, and the loop is held |
| band | out | 4 | Ring band code, 1 adds capacitance |
| trim | out | 6 | Pump offset trim in two's complement, about 1 ps of lock point a code (see Model parameters) |
| sampler_trim | out | 6 | Sampler clock delay trim |
| preset | out | 7 | Ladder code |
| core_ratio | out | 2 | Counter modulus select |
| swallow | out | 1 | One-cycle pulse that drops one count, moving the window three ring cycles earlier |
| delay_select | out | 2 | Window delay, 0 to 2 ring cycles |
| suppress | out | 1 | Blocks the next mux window |
| loop_hold | out | 1 | Connects vctrl to the ladder tap |
| early, ref_first, in_window | in | 1 | Sampler, PFD and window flags, synchronous to ref_in |
| above_preset | in | 1 | vctrl above the ladder tap, synchronised by two flops |
| div_clk | in | 1 | Counter pulse, counted in its own clock domain |

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | status | read | [0] locked, [1] cal_fail, [2] loop_hold, [3] tracking, [7:4] sequencer state |
| 1 | valid | read, write | [2:0] band and preset stored for N = 24, 27, 30, [5:3] trims stored |
| 2 | cause | read | 0 none, 1 band search, 2 preset search, 3 sampler zeroing, 4 offset trim, 5 alignment |
| 3 | comparisons | read | Frequency comparisons run since reset, modulo 256 |
| 4, 8, 12 | band | read, write | Band code of N = 24, 27, 30 |
| 5, 9, 13 | preset | read, write | Preset code |
| 6, 10, 14 | trim | read, write | Pump offset trim |
| 7, 11, 15 | sampler trim | read, write | Sampler delay trim |

To restore codes kept from an earlier session, write them while enable is low and then set their bits in the valid register. Clearing a ratio's valid bits forces its search at the next enable.

## Sequences

| Step | What the controller does |
|---|---|
| Settle | Holds the pump on the stored preset, so that the ladder can settle (100 ns time constant). After enable the hold lasts 64 cycles, because the trim DAC's gate lines take about 320 ns to settle and put up to 686 nA into vctrl meanwhile. After a ratio change or a loss of lock it lasts 32 cycles. A ratio change during the longer hold keeps what is left of it. |
| Align | Mux active, pump held. When in_window is low, the window moves one ring cycle toward the reference: earlier when ref_first is high (delay select down, or a swallowed count with delay 2 at delay 0), later otherwise (delay select up). At delay 2 a late reference is left to the mux clamp. After each move it skips six samples. Four in-window edges in a row release the pump. |
| Lock | 32 consecutive counted in-window edges. Suppressed cycles are not counted. Two misses in eight counted edges lose lock, and the controller holds the pump on the stored preset and aligns again. |
| Frequency comparison | 64 cycles to settle, then div_clk is counted over 512 reference cycles and compared with 512. |
| Band search | vctrl at ladder code 64, successive approximation over four bits. The result is compared once more, and its neighbour on the far side is compared, and the nearer of the two counts is kept. |
| Preset search | Successive approximation over seven bits at the band found, keeping a bit while the count is at most 512, then a final comparison at the result. |
| Sampler zeroing | On replaced cycles, early adds one and a late decision takes one away. At plus or minus 8 the sampler trim steps and the sum restarts. Four reversals end it. |
| Offset trim | One replacement in 16 is suppressed, and only those cycles are used. The trim steps as for the sampler, upward for early decisions, and stops after four reversals. |
| Tracking | While locked and calibrated, successive approximation of vctrl against the ladder through above_preset, eight cycles a bit. The running ratio's preset takes the result, and the other presets move by the same number of codes. |
| Time-out | When the pump is not released within 160 cycles of alignment, or lock does not follow within 256 cycles, the running ratio's preset is searched again at its stored band. The band is searched as well if the preset ends at an end code. A second time-out raises cal_fail. |

Any search or trim that ends at an end code with its comparison still on the same side raises cal_fail, sets the cause and holds the loop (loop_hold high, suppress high). Only a low enable clears it. Tracking that reaches an end code raises nothing, because the loop is still locked there.

The wait after each alignment move must cover a whole ring period of clamp pull, which is four cycles at T/4 a cycle, plus the cycle that the flags take to come back, plus drift. With the three-cycle wait first tried, the window alternated for ever between two positions (see the design failures).

## Clock domains

div_clk clocks an 11-bit counter, a synchroniser for the count enable and one flop that detects its start. The reference domain reads the count eight cycles after the count enable falls, when the counter has stopped, so the crossing needs no synchroniser on the count. The flow must treat the count as a static path from the div_clk domain. enable, ratio and above_preset each pass two flops, and a new ratio is taken only after it reads the same twice.

## Core model

The model has one event per count cycle. The ring's frequency is the band's centre at vctrl = 1.2 V, scaled by 1/(1 + 170 ppm/K · (T − T_corner)), with K_v around the centre saturating at the band's tuning span. Each cycle the window is centred on the ring's N-th edge, counted from the last mux output edge and moved by the delay select and swallowed counts. A reference edge inside ±T/4 replaces the edge, and one outside is clamped to the window's boundary. The PFD error e is the ring's own edge less the reference edge, limited by the arm pulse (two ring cycles before, four after). When the pump is released, vctrl moves by the pump's gain times (e − e_lock) each cycle, where e_lock is the PFD offset plus the trim step times the trim code. While the pump is held, vctrl relaxes to the ladder tap.

Two settings make the replacement and the pump less ideal, and both are exact unless a testbench sets them. With carry, the replaced edge lies carry times e beyond the reference (earlier when the reference leads the ring), so −carry · e reaches the next cycle's error. With lag_share below 1, the ring runs its next cycle on that share of the newest correction and takes the rest a cycle later, as a vctrl lag τ does with a share of 1 − τ/T · (1 − e^(−T/τ)). For the ff loop the design review gives carry 0.275 and a share of 0.84. In place of the band table, the ring can also follow a fitted curve f = fa + fb (v − v0) + fc (v − v0)², the form that the settling run fits to the core. The model's K at a band and vctrl is the pump's gain times N times the ring period's slope against vctrl. benches/loop_sequence.py gives the same loop as an error sequence, and tests/test_loop_sequence.py checks that the two agree within 5 % edge by edge. The sampler compares the mux output edge with the reference plus its skew, less the sampler step times its trim code, with seeded noise.

## Model parameters

The parameters of each corner are in model/params_<corner>.svh, which `make blocks CORNER=<corner>` writes from short transistor runs on the schematic at that corner (benches/blocks.py, 23 runs, two at a time, about one minute). Under sign-off the model bench runs the same blocks in its own run folder and compiles the model with what they give, so a circuit change reaches the model rows without a committed file. `make model CORNER=<corner>` uses the committed file.

| Parameter | Run | Fit |
|---|---|---|
| Band centres | Ring at each of the 16 bands, vctrl = 1.2 V | Frequency from the ring's rising crossings |
| K_v, tuning span | Ring at band 8, vctrl = 0.6, 0.9, 1.2, 1.5 and 1.8 V | Least-squares tanh curve around the 1.2 V point, K_v scaled with each band's centre |
| Pump gain | PFD and pump at phases of 0, ±5, ±10 and ±20 ps | Charge a ps over the vctrl capacitance from a 100 uA test charge |
| Ladder zero and step | Ladder taps at codes 0, 64 and 127 with the loop held | Straight line through the taps |
| Trim step | Trim DAC at codes 0, −16 and +16 | Current a code times the reference period over the PFD's charge a ps |

The fit stops with an error when a ring stops, when the PFD and pump give no charge that follows the phase, or when a curve misses its points. A band that is not slower than the band before it is printed and kept, because it is a result the model must carry.

The remaining values are not fitted at each corner. The PFD offsets come from the PFD gain bench at tt, because that bench needs the ring and takes hours. The sampler step, skew and noise, the ladder's hold time constant, the comparator offset and the ring's temperature coefficient keep their tt values.

The values that the blocks gave at tt and ff are listed below (schematic, `make blocks`). At ss the fit stops, because the PFD and pump give equal UP and DN pulses of about 235 ps at every phase.

| Corner | Band 0 (GHz) | Band 15 (GHz) | K_v at band 8 (GHz/V) | Span | Pump (uV/ps) | Ladder zero (V) | Ladder step (mV) | Trim step (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.517 | 2.121 | 0.378 | 0.075 | 158.7 | 0.604 | 9.41 | −1.158 |
| ff | 4.533 | 2.481 | 0.497 | 0.109 | 194.1 | 0.634 | 9.87 | −0.636 |

The trim step is negative at both corners, so each trim code up moves the lock point earlier, against the direction in which the controller steps the trim.

At tt the trim DAC gives 29.8 nA a code, so the codes −32 to +31 move the lock point from +37.1 to −35.9 ps, which covers the 27 ps offset that the ff loop held. The ff file still holds the 18 nA DAC's step, because `make blocks CORNER=ff` now stops before it writes: band 8 at 0.6 V starts only with a kick and runs at 2.859 GHz, 1.2 % under the 2.894 GHz in the file, and the tanh curve misses that point by 0.55 % of the centre, over its 0.5 % limit.

## Testbench

Every case starts from reset, and each runs as its own Icarus simulation with fixed seeds. The limits that the cases apply are 3 µs for every lock from stored codes, 0.25 % for searched codes, 0.5 % for tracked codes and 2 ps for the ring edge after calibration.

| Case | What it checks |
|---|---|
| cold_24, cold_27, cold_30 | Cold start at each ratio: lock, codes for all ratios within 0.25 %, trims clear of their end codes, lock held through calibration, ring edge within 2 ps of the reference |
| lock_times | Starts from stored codes at each ratio and all six ratio changes, each within 3 µs and held, with no search. The pump stays held for at least 64 cycles after enable, also when the ratio changes eight cycles after enable |
| align_phases | Every ratio from each of the divider's three phases, with fast and slow counter release |
| phase_sweep | Every ratio from 96 starting points: 12 phases over one ring period at each of 8 counter states |
| preset_error | A stored preset 1.2 % fast: alignment times out, and the preset search lands within 0.25 % |
| too_slow | A ring too slow in every band at N = 30 raises cal_fail with the band as the cause, and the loop stays held |
| trim_range | A lock point 5 ps beyond the trim's reach at N = 30 pins the trim at the end that moves it back (+31 for a negative step) and raises cal_fail |
| trim_reach | Cold starts at N = 30 with the lock point 27 ps late and then 27 ps early before trim: calibration ends inside the code range, within 2 codes of the code that cancels the offset, with the ring edge within 2 ps of the reference |
| sampler_range | A 40 ps sampler skew pins the sampler trim at 63 and raises cal_fail |
| temp_ramp | Cold start at −40 °C, a ramp to 125 °C with ratio changes both ways, no loss of lock and no search, tracked codes within 0.5 % |
| stale_codes | Codes stored at −40 °C and enabled at 125 °C: the time-out search relocks, and N = 24 then relocks from its shifted codes |
| misses | One missed edge, or two nine cycles apart, keeps lock, while two within eight lose it and the loop relocks |
| phase_step | A 2 ns reference step loses lock, and the loop relocks |
| restart | enable dropped during the cold-start searches, then raised again |
| step_20ps | From stored codes at N = 30 with the trim at 0: lock, a settled error, and a 20 ps reference step that the loop corrects with no search. With +edges, +band, +start_error_ps and +step_edge it runs the transistor loop bench's start instead: the controller's outputs held, vctrl set for that free-running error, the pump released at once, the step on the given edge, and the error and vctrl of every edge printed for the step comparison, with the model's K at the step. +down_edge adds a −20 ps step, +carry and +lag_share set the replacement and the lag, and +ring_fa_hz, +ring_fb_hz_per_v, +ring_fc_hz_per_v2 and +ring_v0 (all four or none) set a fitted ring. A garbled or partial setting fails the case |

The reset test (tb/reset_test.sv) asserts reset before the first clock edge and again between edges, and runs with enable low and high. It counts every output that reads X or Z at any sample.

## Results

These figures come from `make logic` and `make model` on the model with tt parameters.

| Figure | Result | Limit |
|---|---|---|
| Testbench failures | 0 of 17 cases | 0 |
| cal_fail flagged for a ring too slow in every band | 1 | 1 |
| Unknown outputs after reset | 0 | 0 |
| Ratios that lock and hold | 3 | 3 |
| Lock from stored codes at start, worst ratio | 1.12 µs | 3 µs |
| Lock after a ratio change, worst change | 0.81 µs | 3 µs |
| Lock over the phase sweep, worst of N = 24, 27, 30 | 1.12, 1.12, 1.12 µs | 3 µs |
| Longest alignment over the phase sweep | 31 reference cycles | |
| Cold start to lock, all three ratios searched | 247 µs | |
| Relock through the time-out search (preset_error, stale_codes) | 50.3 µs | |
| Tracked codes of N = 24, 27, 30 at 125 °C after the ramp | 0.33, −0.20, 0.00 % | 0.5 % |
