# NIPSY blocks

Each analog block is one leaf xschem schematic in cells/. The hand-written levels in spice/ join the leaves, and no leaf instantiates another, so osc_bank and ilfd_bank are placed beside the ring and divider stages rather than inside them. The tables below give each leaf's ports in the order of its `.subckt` line, which is the order the levels above rely on.

## Levels

| Name | Where | High | Low |
|---|---|---|---|
| CML1 | ring nodes, ref_p/ref_n, tap_buf, gate_p/gate_n, out_buf input | vcc | vcc − 0.3 V or lower |
| CML2 | sel_p/sel_n into the mux's select pair | vcc − Vbe (about 1.65 V) | 300 mV lower |
| DIV | ilfd outputs | the ilfd's output rail, dropped by its own resistor (set by ilfd) | 300 mV lower |
| CMOS | codes, pulse, UP/DN, flags | vddl | vss |

Every CML swing is set by bias_beta. Its output vbn biases a unit tail, one sg13_hv_nmos of w=10u l=1u ng=2, to 117.6 uA, which gives 350 mV across 2.98 kΩ of rppd. A ring stage uses six units (0.71 mA into 497 Ω), either repeated or as one device of six times the width. Loads are rppd, so I·R follows the replica in bias_beta over process and temperature. I·R is 350 mV rather than 300 mV because switching is incomplete at 3 GHz and the ring's least swing must still reach 300 mV a side.

The ring tail is split by osc_tail into vbm (switching pair) and vbx (cross-coupled pair). A ring or divider stage has one tail device on each, each sized for the whole stage current, so the two gates share a constant total. A higher vctrl moves current from the cross-coupled pair to the switching pair and raises the frequency.

The ilfd is the ring stage scaled in impedance by three, so it swings as the ring does and runs three times slower on the same node capacitance. Each of its stages has tails a third of the ring stage's width on the ring's own vbm and vbx, and three ring loads in series. The tails are 3 % wider than a third, because under the ilfd's rail they sit at about 0.6 V Vds against the ring's 1.5 V. Each node pair carries one ilfd_bank on the ring's band code, and a 6 fF fixed capacitor on each node stands in for the ring node's loads that the ilfd lacks. ilfd_bank has the ring bank's capacitors and each switch three times in series, so the bank's time constants are three times the ring's, as the rest of the ilfd's are. With the ring's own bank the ilfd saw all of a switched capacitor, where the ring, at three times the rate, saw it only partly through its switch, and most so at ss, where the switches are weakest. When the ring stage, its loads or its bank change, apply the same rule to the ilfd and set the fixed capacitors again with the divider bench. tap_buf drives the three injectors from four units.

The stages hang from a rail that an sg13_hv nMOS follower with its gate on vcc sets one hv Vgs under vcc, 1.52 V at tt and 1.34 V at ss_cold (the divider's deck, band 15 at 1.8 V, schematic). The injectors' gates sit on tap_buf's outputs, vcc and 350 mV under it, and their sources and drains on the stage nodes, so their overdrive is the follower's Vgs less the threshold of the same device type, and follows that threshold over corner and temperature. Under a rail dropped by a fixed resistor the injectors conducted in weak inversion at the DC point, and their conduction, which sets about a fifth of the free-running rate, fell away cold and spread with their mismatch. The output buffer's loads hang from a rail of their own, dropped by the buffer's own current in one resistor, so out_p and out_n keep the DIV level that cml2cmos and sel_retime take.

Codes arrive at 1.2 V from the controller's registers. A block that needs a code at 2.5 V shifts it itself. The band bank switches are grounded sg13_hv_nmos devices, which a 1.2 V gate drives without a shifter. Each bit's gate line passes a 25 kΩ rhigh resistor inside osc_bank, so a switch turns off over about 0.5 ns and its channel charge drains to vss instead of staying on the off capacitor's floating plate. Each capacitor's switched plate also returns to vss through 25 kΩ of rhigh. Without it an off plate floated, and a run started from zero charged it to about 1.6 V through its capacitor, where a band change left it at 0 V, which moved the ring's rate by 1.5 % at tt with the history of the band code.

## Compared edges

The PFD compares the ring's own N-th edge with the reference, both taken at the mux inputs. On the ring side, followers on stage 3's output (the mux's ring input) clock the gate latch L4, which opens on the ring edge that the mux rejects. L4 and the NOR after it give gate_p/gate_n, and one CML-to-CMOS stage in ref_buf gives ring_cmos. On the reference side, followers on ref_p/ref_n at the mux clock a replica latch of L4's size, transparent while ref_p is high with the arm pulse as its data, then a replica of the gate's NOR, and an identical converter gives ref_cmos. Both followers carry one unit into the same clock-pair current, so the two paths differ only by mismatch and the loads that the replica stands in for.

The window latch H3 shares L4's followers. The window is H3 and not L4, each through a delay of its own: one slow CML buffer on H3 and three on L4, so at N = 30 and tt the window opens about 80 ps before the rejected edge and closes about 124 ps after it (scratch form of benches/mux_sweep.py, schematic). The window is not centred on the rejected edge, because the two sides of the window have different jobs. It must close only after the reference has driven the mux output through its crossing and most of its settling, about 80 ps after the reference. It must also close before the ring's next edge reaches the mux, which comes three stage delays after the replaced one, about 165 ps after the reference. A window closed too early left the replaced edge halfway and let the close time set it, so the replaced edge moved with the reference by up to one picosecond a picosecond, and the loop alternated. The select followers carry two units, so the window's edges take about 40 ps and the select pair is settled before the ring's edges on either side. A slower select delayed the ring's edge before the replaced one by 5 ps.

tap_buf still buffers stage 3 for the injectors and for the rest of the flop chain, which needs no edge accuracy.

tap_buf is a follower pair into a cascoded pair. The ilfd's injector gates sit on its outputs, and with a bare pair they reached stage 3 through the pair's base-collector capacitance, so the state in which the ilfd locked moved the ring's own rate by 2.0 % at tt. The cascode leaves two junctions between the divider's nodes and the ring. The followers drop the pair one Vbe further below vcc, because hot (Vbe about 0.75 V) one Vbe can't hold the swing and two Vce of 0.4 V. The cascode bases sit 175 mV under vcc, dropped by the followers' own current in 1.5 kΩ, which splits the headroom between the pair and the cascode. The outputs keep the levels of the first tap_buf (vcc and 350 mV under it), from which the ilfd's follower rail sets the injectors' overdrive. tap_buf draws four units in all, 1.14 mW at tt (benches/divider.py, band 8 at 1.2 V, schematic). No tap buffer sits on either PFD path, because both are taken by followers in sel_gen, so the reference path needs no replica of it.

The PFD's flops take arm as their data and are never held in reset by it. Their own AND clears them through the reset delay, and a pulse as long as that delay after arm falls clears a flop that saw a lone edge. A PFD whose flops were held in reset while arm was low lost its gain at ss, because arm's release through a NAND, an inverter and the flops' reset recovery took about 600 ps there and both flops then set together whatever the phase.

The arm pulse is the OR of L0, H0, L3 and L5 of the same chain. H0 and L0 lie before the delay select, so arm rises at least 1.5 ring cycles before the compared edges at every delay code. L5 falls four ring cycles after them, which covers the PFD's 400 ps reset overlap and a ring period at every ratio.

## Ports

### bias_beta

| Port | Dir | Level | Meaning |
|---|---|---|---|
| vbn | out | analog | Gate bias of the unit tail |
| vcc, vss | supply | | |

An output limit for bias_beta (M20, a pMOS in M18's source whose gate comes from a diode on an 80 kΩ rppd, with M22 as a matched drop in the amplifier's mirror) was built and measured on the bias bench, and is not in the cell, because the loop bench's start could not yet be shown to hold with it (doc/failures.md).

### osc_tail

| Port | Dir | Level | Meaning |
|---|---|---|---|
| vctrl | in | 0.6 to 1.8 V | Loop control voltage |
| vbn | in | analog | Unit bias |
| vbm, vbx | out | analog | Gates of each stage's switching-pair and cross-coupled-pair tails |
| vcc, vss | supply | | |

### osc_mux

| Port | Dir | Level | Meaning |
|---|---|---|---|
| ring_p, ring_n | in | CML1 | Ring feedback from stage 3 |
| ref_p, ref_n | in | CML1 | Reference from ref_buf |
| sel_p, sel_n | in | CML2 | Window: sel_p high passes the reference |
| vbm, vbx | in | analog | Tail gates from osc_tail |
| out_p, out_n | out | CML1 | Stage 1 output |
| vcc, vss | supply | | |

### osc_stage

| Port | Dir | Level | Meaning |
|---|---|---|---|
| in_p, in_n | in | CML1 | |
| vbm, vbx | in | analog | |
| out_p, out_n | out | CML1 | |
| vcc, vss | supply | | |

### osc_bank

| Port | Dir | Level | Meaning |
|---|---|---|---|
| p, n | inout | CML1 | The ring stage's output nodes |
| band[3:0] as band3 band2 band1 band0 | in | CMOS | Band code, 1 adds capacitance |
| vss | supply | | |

### ilfd_bank

ilfd_bank is osc_bank with each switch three in series, each of the same size as the ring bank's switch. The ports are those of osc_bank, with p and n on the ilfd's DIV nodes.

### tap_buf

| Port | Dir | Level | Meaning |
|---|---|---|---|
| in_p, in_n | in | CML1 | One ring phase |
| out_p, out_n | out | CML1 | To the injection gates and the select flops |
| vbn | in | analog | |
| vcc, vss | supply | | |

### ilfd

| Port | Dir | Level | Meaning |
|---|---|---|---|
| inj | in | CML1 | Single-phase injection into the three injector gates |
| vbm, vbx | in | analog | Tail gates, the ring's own |
| out_p, out_n | out | DIV | Divided clock, a third of the ring frequency |
| n1p, n1n, n2p, n2n, n3p, n3n | inout | DIV | Stage nodes, where one bank a node pair attaches |
| vcc, vss | supply | | |

### cml2cmos

| Port | Dir | Level | Meaning |
|---|---|---|---|
| in_p, in_n | in | DIV | |
| out | out | CMOS | Divided clock |
| vbn | in | analog | |
| vcc, vddl, vss | supply | | |

### tspc_div

tspc_div is a four-bit synchronous binary counter of TSPC flops in sg13_lv, with kit gates between them. It counts from 0 up to its terminal count of 7, 8 or 9 and then reloads 0, or 1 where a rising swallow has come through its two synchronising flops since the last reload, so that one count cycle is a clock short. The terminal count is registered one state ahead: the decode of the state before it (6, 7 or 8) is the data of a flop of its own, whose Qb drives the reload gates and whose Q drives the reload mux and the pulse flop. No path from a flop to a flop's data passes more than three kit gates, and the decode has a whole clock period. pulse is the terminal-count flop retimed once more, so it is high for the clock after the terminal state.

The counter bench (benches/counter.spice, a plain deck that signoff runs at tt, ss and ff, and benches/counter.py for the crossing cases) clocks tspc_div through cml2cmos's output stage, a kit inv_1 into an inv_4, from edges of about 15 % of the period, at each ratio's own divided rate (0.8, 0.9 and 1.0 GHz) and 5 % above. It loads pulse as sel_retime does and checks six count cycles, the cycle after a swallow, the hold in reset, the first count after the release and the pulse width. The inv_1's input is an ideal source, not cml2cmos's self-biased inverter, and ratio, reset and swallow come from ideal sources, where the core drives them from kit cells. Scratch runs of the same deck at a 5 ps largest step, on a netlist equal to the schematic's and with the clock raised, count right at ss up to 1.2, 1.17 and 1.3 GHz for ratios 0, 1 and 2, so at least 17 % above N = 30's rate (schematic).

| Port | Dir | Level | Meaning |
|---|---|---|---|
| clk | in | CMOS | Divided clock |
| ratio1, ratio0 | in | CMOS | 0, 1, 2 divide by 8, 9, 10 |
| swallow | in | CMOS | A high pulse of one count drops one count |
| reset | in | CMOS | High holds every flop with its Qb high, so the count restarts at 0 with no swallow pending. The next rising clock edge after the release is the first count |
| pulse | out | CMOS | One divided-clock period high in each count cycle |
| vddl, vss | supply | | |

### sel_gen

sel_gen holds only the latches that a ring or reference edge decides: the window latch H3 and the gate latch L4 on stage 3, the replica latch on the reference, the in_window flop, the window NOR with its select followers and the gate's NOR stage. Their data come from sel_retime.

| Port | Dir | Level | Meaning |
|---|---|---|---|
| ring_p, ring_n | in | CML1 | Stage 3 output, the mux's ring input (n3n, n3p), clocks H3 and L4 |
| ref_p, ref_n | in | CML1 | Reference at the mux, clocks the replica latch and the in_window flop |
| l3_p, l3_n | in | CML1 | Data of H3, from sel_retime's L3 |
| l5_p | in | CML1 | Second input of the gate NOR, low while the gate rises |
| arm_p, arm_n | in | CML1 | Data of the replica latch |
| sup | in | CMOS | Suppress key for the window NOR, set at the counter pulse |
| sel_p, sel_n | out | CML2 | Half-period mux window |
| gate_p, gate_n | out | CML1 | One-period PFD gate, rising on the ring's own N-th edge at the mux input |
| rgate_p, rgate_n | out | CML1 | Replica gate, rising on the reference edge through a copy of the gate's latch and NOR |
| in_window | out | CMOS | The reference edge fell inside the mux window |
| l4_p, l4_n | out | CML1 | L4's output, the data of sel_retime's H4 |
| vref | out | analog | Mid-swing reference for sel_retime's arm OR |
| vbn | in | analog | |
| vcc, vddl, vss | supply | | |

### sel_retime

sel_retime retimes the counter pulse on div_p and delays it by 0 to 2 ring cycles in a flop chain on the clock followers, then drives the window and gate data, the arm pulse and the suppress key. None of its outputs is an edge that the PFD compares, so the loop bench's settling run can use its behavioural model (spice/behavioural/sel_retime.spice) beside sel_gen on transistors.

| Port | Dir | Level | Meaning |
|---|---|---|---|
| pulse | in | CMOS | Counter pulse |
| div_p, div_n | in | DIV | ilfd output, retimes the counter pulse |
| clk_p, clk_n | in | CML1 | Full-rate ring phase from tap_buf, clocks the followers of the flop chain |
| delay1, delay0 | in | CMOS | Delay select, 0 to 2 ring cycles |
| suppress | in | CMOS | Blocks the mux window of the next cycle |
| l4_p, l4_n | in | CML1 | From sel_gen's L4, into H4 and L5 |
| vref | in | analog | From sel_gen |
| l3_p, l3_n, l5_p, arm_p, arm_n | out | CML1 | To sel_gen |
| sup | out | CMOS | To sel_gen |
| arm | out | CMOS | PFD arm, high from two ring cycles before to four after the compared edges |
| vbn | in | analog | |
| vcc, vddl, vss | supply | | |

### ref_buf

| Port | Dir | Level | Meaning |
|---|---|---|---|
| ref_in | in | CMOS | 100 MHz reference |
| rgate_p, rgate_n | in | CML1 | Replica gate from sel_gen |
| gate_p, gate_n | in | CML1 | PFD gate from sel_gen |
| ref_p, ref_n | out | CML1 | Reference to the mux and the sampler |
| ref_cmos, ring_cmos | out | CMOS | The PFD's two inputs through identical stages |
| vbn | in | analog | |
| vcc, vddl, vss | supply | | |

### pfd

| Port | Dir | Level | Meaning |
|---|---|---|---|
| ref_cmos, ring_cmos | in | CMOS | |
| arm | in | CMOS | From sel_retime, the flops' data, so an edge counts only while armed; its fall clears a lone edge's flop |
| up, dn | out | CMOS | up when the reference leads |
| ref_first | out | CMOS | The reference edge came first in the last comparison by more than the setup time of the flop that samples it. A smaller lead reads 0, as a late reference does. |
| vddl, vss | supply | | |

### pump

| Port | Dir | Level | Meaning |
|---|---|---|---|
| up, dn | in | CMOS | |
| trim5 .. trim0 | in | CMOS | Signed offset trim, two's complement |
| preset6 .. preset0 | in | CMOS | Ladder code |
| loop_hold | in | CMOS | High connects vctrl to the ladder tap |
| vctrl | out | analog | On the loop capacitor inside the block |
| above_preset | out | CMOS | vctrl lies above the ladder tap |
| vbn | in | analog | |
| vcc, vddl, vss | supply | | |

### sampler

| Port | Dir | Level | Meaning |
|---|---|---|---|
| mux_p, mux_n | in | CML1 | Mux output |
| ref_p, ref_n | in | CML1 | Reference from ref_buf |
| strim5 .. strim0 | in | CMOS | Delay trim of the clock path, 1 ps a step |
| early | out | CMOS | The ring edge came before the reference |
| vbn | in | analog | |
| vcc, vddl, vss | supply | | |

### out_buf

| Port | Dir | Level | Meaning |
|---|---|---|---|
| in_p, in_n | in | CML1 | Ring stage 3 output |
| out_p, out_n | out | CML | clk_out_p, clk_out_n into 150 fF a side |
| vbn | in | analog | |
| vcc, vss | supply | | |

## Controller

nipsy_ctrl is SystemVerilog clocked by ref_in (rtl/nipsy_ctrl.sv and doc/controller.md); the transistor loop bench does not run it. The bench stands in for its stored codes with kit tie cells, and for its cold-start searches with band registers and a forced vctrl: in the warm-up, with the pump held and suppress keeping the window shut, the bench's control lines time the core's own ring, search the band at the ladder midpoint and move vctrl to the start's aim (benches/core_search.py). It then releases vctrl and the pump 1 ns before the first reference edge, which it places on a window centre, as the window alignment would. The controller keeps these rules, which come from cases worked through the plan.

| Sequence | Rule |
|---|---|
| Window alignment | The mux stays active during alignment. After each one-cycle move of the window (delay select or a swallowed count), the controller waits at least three reference cycles before it reads ref_first again, so that the mux clamp can finish pulling the ring's phase. Without the wait, a reference 167 ps from the window centre makes the window alternate between two positions for ever. |
| Alignment time-out | When in_window has not held for four edges within the alignment limit, the controller reruns the preset search, and the band search if the preset ends at an end code, stores the codes and aligns again. If that fails too, it raises cal_fail and holds the loop. Stored codes taken at one temperature can be 1 to 3 % off at another, which is 100 to 300 ps a reference cycle against an 83 ps clamp, so alignment alone cannot recover them. |
| Counter retiming | The counter pulse is retimed in sel_retime by a CML flop clocked by the ilfd output, one divided period after the counter's own clock edge, before it reaches the full-rate flops. |
| in_window | in_window is the held result of a CML flop clocked by the CML reference, converted to CMOS after the flop. |
