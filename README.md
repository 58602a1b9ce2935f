# reatick

reatick is a per-tile clock multiplier for IHP SG13G2 at 1.2 V. It multiplies a shared 50 MHz reference by N = 6 to 12 into 300 to 600 MHz. It is a multiplying DLL: a five-stage current-starved ring is injection-locked to the reference with an injection strength of one, and an edge-selective error detector (ESED) keeps its free-running period at T_ref/N, so the injected edge lands where the ring's own edge would have been.

```
 REF ──► eil ──REFG/SEL──► inj_mux ─MX─► s1 ─► s2 (TAP) ─► s3 ─► s4 ─┬─► outbuf ─► CLKO
          ▲                    ▲                                     │ CLK_OUT
          │ WIN, MISS          └────────── five inverting stages ────┤
      tspc_div (clock MX) ◄──────────────────────────────────────────┤
          │ WIN = CLK_DIV      dac_starve ◄── bias   dac_dist ◄── pulse_gen
          ▼                       │ VBP/VBN, VBPD/VBND
  esed_xor(EN_DIST), esed_xor(WIN) ─► esed_dff x2 ─E1─► dcdl(TRIM) ─E1D─► esed_sa ◄─E2D─ dcdl fixed section ◄─E2
          │                                                  ▲ VBPD/VBND            ▲ IFIX (bias)   │ DEC
  loop logic on REF: count search on WIN, DCDL calibration, realignment, FINE and DIST loops, LOCK, CAL_FAIL
```

In every ungated window the mux is moved to the reference path while both of its inputs are low, so the ring's own edge is held at the mux until the REF edge fires the injection latch. A ring that runs fast is therefore retimed as well as a slow one. A window without a REF edge closes on a self-timed replica delay and only lengthens a half-period. The divider is clocked on MX, half a period ahead of the injected edge, so the window is armed well before REF arrives.

The datasheet, `doc/datasheet.md`, gives a user of the IP its pins, registers, start-up and DVFS sequences, stored codes and results.

## Using it

Two commands do all the set-up on a machine with the IHP PDK in `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make run` | builds the leaf netlists from xschem and runs the closed loop at the typical corner, leaving the lock transient in `doc/img/lock_typ.png` |
| `make check` | unit tests of the measurements and the model, the logic smoke benches, a synthesis check, `signoff run signoff/reatick.toml`, which runs the DCO, ESED, loop and model benches at every corner and the logic and flow benches once, and `signoff run signoff/esed_front.toml` on the drawn ESED front end |

`make check` needs the `signoff` command, which this project uses as its sign-off tool and does not ship. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`.

## Results

The figures come from the whole `.ci/run` of commit 21c4a2b in a clean clone with an empty HOME, unless a row names another run. DCO, ESED and loop figures come from the schematic: leaf cells with estimated wire loads and the kit's default junction areas. Model figures come from the phase-domain model fed by schematic block runs of the same corner, and jitter is an estimate from simulated sensitivities and device noise, because ngspice devices are silent in transient. Logic figures come from Icarus, and flow figures from the routed layout with the flow's own extraction.

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| dco_range | at least 10 % | 18.6 % | 15.5 % | 10.3 % | DCO bench |
| dco_fine_spare | at least 10 % | 29.0 % | 28.9 % | 25.7 % | DCO bench |
| dco_fine_step | at most 3 ps | 2.16 ps | 1.71 ps | 2.57 ps | DCO bench |
| dco_half_period | at least 40 % | 45.2 % | 46.1 % | 44.0 % | DCO bench, stops at two phases |
| esed_mismatch | at most 3 ps | 0.58 ps | 0.87 ps | 0.37 ps | ESED bench driven by the whole core, worst of 10 fixed-seed mismatch samples |
| loop_lock_typ, loop_lock | 1 | 1 (46 periods) | 1 (32 periods) | 1 (57 periods) | loop bench, all transistors, schematic ESED front end, 125 cycles |
| loop_distortion | at most 8 ps | 6.00 ps | 4.41 ps | 2.57 ps | as above |
| loop_spur | at most -35 dBc | -51.2 dBc | -52.9 dBc | -51.8 dBc | as above, rising-edge times of a noiseless run. The falling edges, which carry the distortion, are left out, and the waveform's own sideband is higher |
| loop_power | at most 12 mW | 1.80 mW | 1.72 mW | 1.96 mW | as above, analog supply only |
| model_jitter | at most 8 ps (6 stretch) | 6.20 ps | 5.28 ps | 6.51 ps | model estimate |
| model_relock | at most 4 us | 2.42 us | 3.14 us | 2.42 us | model, following the logic's own sequence |
| model_lor | at most 4 periods | 3.50 | 3.50 | 3.50 | model, set by a gated window at N = 6 and 7 |
| model_hp_corner | at most 10 % | 5.2 % | 5.2 % | 5.2 % | model |
| model_tracking_bw | at most 1 MHz | 0.20 MHz | 0.17 MHz | 0.23 MHz | model |
| logic_bench | 0 failures | 0 | | | logic bench, Icarus |
| logic_reset | 0 unknown outputs | 0 | | | logic bench, Icarus |
| flow_routed | 0 violations | 0 | | | flow bench |
| flow_setup_slow, flow_hold_slow | at least 0 ns | | -0.642 ns, 0.191 ns | | flow bench, slow Liberty alone |
| flow_setup_fast, flow_hold_fast | at least 0 ns | | | 1.169 ns, 0.050 ns | flow bench, fast Liberty alone |

model_agreement has no bench yet. It and every missed row, the flow's setup slack at slow among them, are listed in `signoff/pending` with their reasons. The crossings of process, supply, temperature and passives are in `doc/crossings.md`.

The loop bench searches BAND and FINE for 600 MHz on the whole core with injection gated, to within 0.1% at the loop's own maximum step, finds both DCDL trims by a gated binary search at that step, and runs the whole loop on transistors with the logic in d_cosim, from those codes and a phase error larger than the window. The deck feeds the core's TIMEOUT and CLKO (the watchdog's ring clock) to the logic, and the logic's LOR drives the EIL. In the CI run of 689a30a the loop held 12 edges in every period with LOR low at every corner. FINE walked 15 to 21 codes down from its preset (520 to 502 at typ, 654 to 633 at slow, 381 to 366 at fast) and LOCK rose at about cycle 69, 80 and 64 in that 105-cycle run (note on the long walk at typ). After the ESED's mismatch fix LOCK rose at slow only at cycle 92, so the bench now runs 125 cycles (note on the loop's run length). Two faults had kept the loop from locking: a one-code step across the FINE MSB carry dropped the ring current by 17% for 40 ns (note on the FINE MSB carry), and at slow the EIL returned SEL so late after injection that the period after injection was 30 ps short, beyond the distortion DAC's span (note on the EIL's close after injection). With the fix DIST settles at 7 at slow instead of 16 and 17. In the whole CI run of 21c4a2b the loop bench took 39.9, 33.6 and 44.6 minutes (typ, slow, fast) beside the other benches, far over the plan's 24 minutes a corner, because the two-run fallback is not in CI yet.

The two-run loop bench (`benches/loop_two_run.tcl`, not yet in CI) fits a stand-in ring, DAC and divider at the corner, runs the loop through lock and a step of N from 11 to 12 with every other block on transistors, and then runs every block on transistors for ten reference cycles from the settled codes. Its settling runs have not locked at any corner yet. The first runs raised LOR at the start, because RST was released before the first injection (note on LOR at the start). Without that, the typ settling run tracks FINE but its distortion decisions are one-sided and DIST rails, because the stand-in ring's period after injection is 22 ps long (note on the two-run bench). A settling run that reaches its 260-cycle bound takes 52 to 56 minutes. The bench's fit takes about 20 minutes at slow, 14 of them in the seven gated trim runs. The reference spur at fast comes from the injected period, which is 46 ps short on average while the free-running periods follow the FINE dither (note on the spur pattern).

The DCO bench measures the whole loaded core with injection gated: a DC table of the starve DAC over every band, whole-core transients at anchors across the range, the codes the sequencer's rule picks for every N, and the steps at the fine carries. The fine DAC is a binary array of matched units steered between the sum and a dump node held at the sum's voltage, so every carry step lies within 0.94 to 1.06 mean steps and a FINE step settles to 0.1% within 35 ns (note on the DAC's settling). The injection cases stop REF high and low and toggle GATE and LOR. After a window without a REF edge the EIL now takes the next REF edge only after the ring's own edge has passed, so a returning reference realigns the ring with one long half-period instead of being injected early (note on the realignment after a miss).

The ESED bench drives the detector from the whole core, gated at the N = 12 code of `benches/lib/codes.tcl` with TRIM 64 and DIST 12, so CLK_OUT comes from the ring, WIN from the divider and the DCDL's lines from the starve DAC. Every mismatch sample takes E2D - E1D at the sense amplifier's inputs, less the interval of the two CLK_OUT edges that launched E1 and E2, with EN_DIST low in the second window and high in the third, and prints its change as the untrimmed path mismatch. The first window is left out because the bias lines are still settling from the ring's start. WIN reaches the first flop through a second XOR held in the rising mode, and the flop precharges its y node and keeps a high qb while CLK is low, so neither flop remembers in which phase of CLKX its input last changed (note on the mismatch as the core drives it). The design bench, `benches/esed_design.tcl`, runs once a corner on the plain models: it checks those codes with one gated run, places both balance codes from the trim line and ends with the logic's last search steps. With the re-centred DCDL and the buffered sense-amplifier latch the balance codes lie between 47 and 76 at N = 6 and 12 and every corner, and the trim step at 600 MHz is 0.90 to 1.40 ps (notes on the DCDL balance and the sense amplifier's hysteresis). E1 to E1D moves by 0.20 ps at most between injected and gated windows.

![Tuning curves at three corners, DCO bench on commit fbeccf6, schematic: lines from the DAC's DC table, dots from whole-core transients](doc/img/tuning.png)

![Loop at typ, loop bench of the whole CI run of commit 689a30a, schematic: FINE, CLKO fall after REF, and LOCK](doc/img/lock_typ.png)

## ESED front end layout

The XOR, the edge flop and the sense amplifier are drawn by `layout/esed_front.tcl`, a short Magic script that `make gds` runs into `build/gds/`. The kit's generator draws each transistor. Every cell has an NMOS row, a channel of Metal2 tracks with one net each, and a PMOS row. Gate contacts face outward, so sources and drains drop into the channel on Metal1 and gates on Metal3. The XOR's two paths sit mirrored about the n1 driver. Both flops are the same cell, placed one above the other without a mirror, with their CLK tracks 7.1 um above and below CLKX. The window XOR stands on top of the edge-select XOR and drops WIND to the first flop on Metal3. The sense amplifier is mirrored about its tail, with the 8 um MIM to its right.

| cell | size | area |
|---|---|---|
| esed_xor | 12.46 x 19.59 um | 244.0 um2 |
| esed_dff | 9.80 x 13.07 um | 128.1 um2 |
| esed_sa | 35.80 x 17.75 um | 635.5 um2 |
| esed_front, the wired top cell | 38.95 x 60.89 um | 2372 um2 |

`signoff/esed_front.toml` (kind analog) checks the three cells with the kit's KLayout DRC deck, with LVS against their xschem netlists less the wire estimates, and with the untrimmed mismatch of `benches/esed_front.tcl`, which runs the ESED bench's deck with the extracted XOR, flops and sense amplifier in the whole core. Its planted fault (`tests/faults/esed_dff_precharge_gate.patch`) lands the gate of the flop's precharge PMOS on the n1 track, and LVS reports it. Driven by the whole core, the front-end bench gave these figures in the whole CI run of commit 21c4a2b:

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| esed_mismatch | at most 3 ps | 0.60 ps | 0.45 ps | 0.36 ps | front-end bench, extracted, worst of 10 fixed-seed mismatch samples |

In that run a sample took 2.4 minutes on average and 3.6 at most, with the front end's configuration on two workers beside the main one. KLU in place of the sparse solver moved single samples by up to 0.07 ps here and 0.13 ps on the schematic (typ sample 8, 0.68 to 0.55 ps). With KLU, halving the 5 ps step moved schematic sample 1 from 0.48 to 0.44 ps at typ and from 0.51 to 0.57 ps at slow, and sample 8 at typ from 0.55 to 0.59 ps (hand decks of the CI run's samples). These figures therefore resolve about 0.1 ps, against the 3 ps limit. The top cell, which signoff does not list, has no error in the kit's KLayout deck, and its Magic extraction matches a netlist of its five instances in netgen.

Extraction moved these figures at typ (the ESED bench of that layout, sample 1, layout of d3f50f1, the other blocks schematic):

| figure | schematic | extracted |
|---|---|---|
| sense amplifier decision offset, N = 12 | 150.6 ps | over 207.3 ps |
| gated ring at the table's N = 12 code | +0.017 % | -0.490 % |

The drawn sense amplifier decides so late that the DCDL's trim no longer reaches the balance, and the drawn XOR's CLK input slows the ring. With only the XOR and flops extracted the same bench balanced at codes 63 and 63 (N = 12) and 55 and 56 (N = 6). The loop does not lock with the drawn front end (calibration at TRIM 0, CAL_FAIL set), so the loop bench runs on the front end's schematics (notes on the front end's extraction, the sense amplifier's layout offset and the XOR's ring load).

![ESED front end drawn in Magic, layout of commit 49f5620: window XOR top left, the edge-select XOR below it, the two flops right of them, sense amplifier and its MIM at the bottom](doc/img/esed_front.png)

## Logic, sequences and registers

The loop logic on REF holds the start-up sequencer, the code table, the DVFS sequencer, the FINE and DIST loops, LOCK, CAL_FAIL, the loss-of-reference watchdog and the register block. Its ports, register map, start-up, DVFS and loss-of-reference sequences with their timing in reference cycles are in `doc/logic.md`. In the logic bench (Icarus, plant with the DAC settling measured on the transistors) a step of N locks 63 to 81 cycles after the write from the entries the start-up stored and at most 143 cycles from an entry 16 fine codes off, and LOR is raised at most 66.8 ns after the first missing REF edge, also with REF stopped in the calibration slot or in a DVFS load (`signoff sim` on 1867075). Start-up to READY takes 55,464 reference cycles (1.11 ms) in the logic bench of the same CI run.

## Routed logic

`flow/run.sh` takes `rtl/reatick_loop.sv` through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) into `build/flow/`, with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty as the flow's two corners. It then times the routed block once for each corner, with only that corner's Liberty loaded and the flow's own extracted parasitics. The flow bench (`benches/flow.tcl`) runs the script and reads the router's reports, and `make flow` also redraws the picture below. The constraints in `flow/constraint.sdc` are:

| clock | source | period | note |
|---|---|---|---|
| REF | REF | 20 ns | every REF register takes the falling edge |
| WIN | WIN | 10 ns | CLK_DIV, the top of the ring's range through N = 6 during a search |
| CLK_RING | CLK_RING | 1.667 ns | 600 MHz ring |
| ring_half | divide-by-two register | 3.33 ns | loss-of-reference watchdog |
| TIMEOUT | TIMEOUT | 20 ns | EIL time-out pulse into one toggle flop |

The four clock groups (REF, WIN, the ring and TIMEOUT) are asynchronous, because every crossing goes through a synchroniser. Cell and net delays are derated by 5%, early and late. The register bus is launched on REF rising, DEC and MISS are valid 6 ns after it, and every output must reach its block 4 ns ahead of the next REF rising edge. Port delays count from the mean REF arrival at the registers once the clock tree is built.

| figure | result |
|---|---|
| cells (without fillers) | 10,477 |
| cell area | 142,456 um2, 55% of the core |
| routing and antenna violations | 0 |
| setup slack, slow | -0.628 ns (TNS -2.363 ns) |
| hold slack, slow | 0.202 ns |
| setup slack, fast | 1.157 ns |
| hold slack, fast | 0.054 ns |
| wall time | 35 min on two threads, 51 CPU-minutes |

These figures come from the flow bench in `signoff sim signoff/reatick.toml flow` on commit 37f4ef9 (routed layout, parasitics from the flow's own extraction), and an earlier run of `flow/run.sh` on commit 50e2eef gave the same slacks and counts. Every domain meets timing at both corners except the watchdog at the slow corner, where a 20-cell compare of the gap count against twice the last period plus two misses the 3.33 ns period (note on the watchdog's slack). The detailed router alone took 43 CPU-minutes, so the flow bench is far over its 10-minute budget (note on the router's time).

![Routed loop logic, flow on commit 50e2eef: 10,477 cells in IHP SG13G2, routed on Metal2 to Metal5](doc/img/routed_logic.png)

## Phase-domain model

`model/` follows the output edge by edge: the reference edge at every injection, the ring's noise accumulated over the N - 1 free-running edges, the gated calibration cycle, the FINE and DIST bang-bang loops, and residual distortion and frequency error as deterministic terms. The model bench feeds it with the ring's impulse sensitivity (30 charge kicks in one transient of the loaded core), `.noise` of a stage at ten phases of the cycle, and whole-core fine steps and drift sensitivities of the same corner. The stage's own transistors' slow noise adds in power through the signed sensitivity, and the bias lines' noise, which speeds both transitions of every stage alike, in amplitude through its magnitude. Its equations and inputs are in `doc/model.md`.

![Phase noise by source at typ, model bench on commit 4caedea, model estimate from simulated sensitivities and device noise](doc/img/phase_noise.png)

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells, drawn by hand with wires and the reason for each size beside the device |
| `spice/` | hand-written levels above the leaves: `dco.spice`, `esed.spice`, `reatick.spice` |
| `benches/` | command benches in Tcl: `dco.tcl` (with `dco_tuning.tcl` and `dco_injection.tcl`), `esed.tcl` and `esed_design.tcl`, `loop.tcl`, `model.tcl`, `logic.tcl` (with its SystemVerilog benches in `logic/`), `flow.tcl`, the shared deck pieces in `lib/core.tcl`, the code table `lib/codes.tcl` that `make codes` writes, and `crossings.toml` for `make crossings` |
| `rtl/` | loop logic in SystemVerilog, and its d_cosim wrapper |
| `model/` | phase-domain model in NumPy and SciPy |
| `measure/` | measurements of edge times, tuning tables, half-periods, impulse sensitivity and ring noise, with tests in `tests/` |
| `flow/` | configuration, constraints and timing script of the stock OpenROAD flow for the loop logic |
| `scripts/` | synthesis check, the code-table writer and the layout picture |
| `layout/` | Magic script of the ESED front end's layout |
| `signoff/` | sign-off configurations (models, and the drawn front end), the locked limits and the open items |
| `doc/` | design review table, logic and model documents, design notes and plots |
