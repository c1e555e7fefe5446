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

RESULTS_TABLE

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
| spice/ | Hand-written levels above the leaves, and the behavioural blocks |
| benches/ | ngspice bench scripts and the measurement code |
| tests/ | Unit tests of the measurement code |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Block ports, design review, design failures |

The Makefile targets `blocks`, `model`, `logic`, `layout` and `datasheet` are not built yet and exit with a message.
