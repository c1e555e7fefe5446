# NIPSY

NIPSY is a multiplying DLL on IHP SG13G2 that clocks the serializer of a 2.4 to 3.0 Gb/s uplink from a 100 MHz reference, at N = 24, 27 or 30. A three-stage npn13G2 CML ring with rppd loads runs at the output rate. Its first stage is a multiplexer that, once every N ring cycles, passes the reference edge in place of the ring's own edge, so the ring's phase error is cleared every reference cycle. A select-gated PFD compares the ring's N-th edge with the reference, and a charge pump on a cap_cmim capacitor trims the ring's tail split until the two coincide. The first divider is a divide-by-3 injection-locked CML ring with symmetrical injection: three sg13_hv injectors join the divider nodes that lie 120 degrees apart, and one input drives all three gates.

```
 ref_in ─> ref_buf ────────────> osc_mux (ring | ref, sel) ─> osc_stage ─> osc_stage ──┬─> out_buf ─> clk_out
   │                                  ^                                                  │
   │                                  sel <── sel_gen <── tspc_div <── cml2cmos <── ilfd (/3) <── tap_buf
   │                                          (full-rate flops, window, PFD gate)   (/8 /9 /10)
   ├─> pfd (armed each cycle) ─> pump (+ trim DAC, preset ladder, comparator) ─> vctrl
   │                                                       vctrl ─> osc_tail ─> ring and ilfd tails
   └─> sampler (clock through a replica path and a delay trim, data from the mux output) ─> early
 bias_beta ─> swing reference ─> every CML tail
```

## Results

Every analog block is a transistor schematic on the PDK, and the loop bench joins them all at N = 30. The figures below come from the schematic, none from an extracted layout. The loop figures are from `signoff run signoff/nipsy.toml` at tt (bench `loop`, benches/loop.py, 80,240 steps in 31 minutes on one thread), the block figures from the benches named beside them at tt. The model, the controller, the noise budget and the layout are not built yet, and every row that is not met stands in `signoff/pending` with its reason.

| Figure | Result | Limit | Run |
|---|---|---|---|
| Held reference cycles at tt | 20 of the last 20 | at least 20 | loop, tt |
| Period error of the replaced cycle | 67.8 ps | at most 4 ps | loop, tt |
| Reference spur at 3.0 GHz | −13.5 dBc | at most −35 dBc | loop, tt |
| Power at 3.0 GHz | 38.8 mW | at most 28 mW | loop, tt |
| Ring bands, lowest and highest | 1.98 to 3.69 GHz | 2.4 and 3.0 GHz covered | benches/ring.py, tt |
| Least band overlap | 6.1 % | at least 3 % | benches/ring.py, tt |
| Least divider lock margin | 4.5 % | at least 3 % | benches/divider.py, tt |
| Least CML swing and HBT Vce in the ring | 304 mV, 0.505 V | 300 mV, 0.4 V | benches/ring.py, tt |

The held cycles must be read with care. The PFD is armed by the counter pulse, which ends about 460 ps before the compared edges reach the PFD, so in this loop the PFD and the pump never fire. The reference edge still replaces the ring's edge in every cycle, and the free-running error drifts slowly enough that the last 20 cycles count as held, but the loop does not yet correct its frequency. With the trim forced to +20 codes the error runs away. The row is met by its definition and the fault is listed as `pfd_arm`. A trial that armed the PFD with the counter pulse one divided period later made the PFD fire, but the loop then ran away too, so the correction path from PFD to ring frequency still has a fault to find.

## Set-up

You need a machine with the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem and `signoff` on the path. Two commands do the rest:

```
make loop     # the closed transistor loop at N = 30, typical corner (CORNER=ss or ff for others)
make test     # netlists from the schematics, the unit tests, the whole sign-off, and the pending list
```

`signoff` is the project's sign-off tool, and the project needs it. It judges every row of the specification at every corner from the benches in `signoff/nipsy.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Leaf xschem schematics, one block each |
| tools/schematic/ | Writers of the generated leaf schematics (all but bias_beta, which is kept by hand) |
| spice/ | Hand-written levels above the leaves, and the behavioural blocks |
| benches/ | ngspice bench scripts and the measurement code |
| tests/ | Unit tests of the measurement code |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Block ports, design review, design failures |

The Makefile targets `blocks`, `model`, `logic`, `layout` and `datasheet` are not built yet and exit with a message.
