# reatick

reatick is a per-tile clock multiplier for IHP SG13G2 at 1.2 V. It multiplies a shared 50 MHz reference by N = 6 to 12 into 300 to 600 MHz. It is a multiplying DLL: a five-stage current-starved ring is injection-locked to the reference with an injection strength of one, and an edge-selective error detector (ESED) keeps its free-running period at T_ref/N, so the injected edge lands where the ring's own edge would have been.

```
 REF ──► eil ──REFG/SEL──► inj_mux ─MX─► s1 ─► s2 (TAP) ─► s3 ─► s4 ─┬─► outbuf ─► CLKO
          ▲                    ▲                                     │ CLK_OUT
          │ WIN, MISS          └────────── five inverting stages ────┤
      tspc_div (clock MX) ◄──────────────────────────────────────────┤
          │ WIN = CLK_DIV      dac_starve ◄── bias   dac_dist ◄── pulse_gen
          ▼                       │ VBP/VBN, VBPD/VBND
  esed_xor(EN_DIST) ─► esed_dff x2 ─E1─► dcdl(TRIM) ─E1D─► esed_sa ◄─E2 ──► DEC
          │
  loop logic on REF: DCDL calibration, realignment, FINE and DIST bang-bang loops, LOCK
```

In every ungated window the mux is moved to the reference path while both of its inputs are low, so the ring's own edge is held at the mux until the REF edge fires the injection latch. A ring that runs fast is therefore retimed as well as a slow one. A window without a REF edge closes on a self-timed replica delay and only lengthens a half-period. The divider is clocked on MX, half a period ahead of the injected edge, so the window is armed well before REF arrives.

## Using it

Two commands do all the set-up on a machine with the IHP PDK in `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make run` | builds the leaf netlists from xschem and runs the closed loop at the typical corner, leaving the lock transient in `doc/img/lock_typ.png` |
| `make check` | unit tests of the measurements, the logic smoke benches, a synthesis check, and `signoff run signoff/reatick.toml` over every corner |

`make check` needs the `signoff` command, which this project uses as its sign-off tool and does not ship. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`.

## Results

Every figure below comes from the schematic: leaf cells with estimated wire loads and the kit's pre-layout junction areas. The DCO and ESED figures are from the whole `.ci/run` of commit 32878d5 in a clean clone (`signoff run`, benches `dco` and `esed`). The loop figures are from `signoff sim signoff/reatick.toml loop --corner typ,slow,fast` on the final loop bench, because the loop bench's start-up was mended after that CI run.

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| dco_range | at least 10 % | 19.6 % | 9.6 % | 10.8 % | dco bench |
| dco_fine_spare | at least 10 % | 29.4 % | 21.3 % | 1.5 % | dco bench |
| dco_fine_step | at most 3 ps | 2.16 ps | 1.49 ps | 2.52 ps | dco bench |
| esed_mismatch | at most 3 ps | worst of 30 samples over the three corners: 0.78 ps | | | esed bench, 10 fixed-seed mismatch samples a corner |
| loop_lock_typ | 1 | 0 | | | loop bench, final |
| loop_lock | 1 | 0 | 0 | 1 | loop bench, final |
| loop_distortion | at most 8 ps | 13.0 ps (not locked) | 103 ps (not locked) | 9.3 ps | loop bench, final |
| loop_spur | at most -35 dBc | no figure | no figure | -47.2 dBc | loop bench, final, from edge times of a noiseless run |
| loop_power | at most 12 mW | 1.37 mW | | | loop bench, analog supply only |

The loop bench chooses BAND and FINE for 600 MHz on the oscillator and the whole core with injection gated, finds both DCDL trims by a gated binary search, then runs 66 reference periods with the logic in d_cosim. Its wall time a corner was 56, 49 and 62 min (typ, slow, fast) in the final run, and 60, 53 and 67 min (typ, slow, fast) in the CI run, with the corners running side by side. That is over the 30-minute aim, and the fallback of the specification is not built yet. The power figure is the analog supply alone, because the logic runs in d_cosim. The spur is a deterministic figure from a noiseless run, not random jitter. At the fast corner the loop locks at 600.0 MHz and holds lock over the last 32 reference periods.

The tuning range of the DCO bench runs from 172 to 825 MHz at typ, 153 to 647 MHz at slow and 207 to 1070 MHz at fast. Rows without a figure here (dco_half_period, the model, logic and flow rows) have no bench yet and are listed in `signoff/pending` with their reasons.

![Tuning curves at typ, dco bench of the CI run of commit 32878d5, schematic](doc/img/tuning.png)

![Loop at typ, final loop bench run, schematic: FINE, injected edge against REF, and LOCK, which does not rise yet](doc/img/lock_typ.png)

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells. Most are written by the generators in `scripts/cellgen/` (see below) |
| `spice/` | hand-written levels above the leaves: `dco.spice`, `esed.spice`, `reatick.spice` |
| `benches/` | plain ngspice decks (`dco.sp`, `esed.sp`, `dco_inject.sp`) and the closed-loop driver `loop.tcl` |
| `rtl/` | loop logic in SystemVerilog, and its d_cosim wrapper |
| `measure/` | measurements of edge times, tuning tables and half-periods, with tests in `tests/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review table, design notes and plots |

The schematics of ring_stage, inj_mux, dac_starve, bias, dcdl, outbuf, tspc_div, eil, pulse_gen and dac_dist are generated: `python3 scripts/cellgen/tuning.py NAME` and `python3 scripts/cellgen/injection.py NAME` rewrite them from device lists that carry the reason for every size. esed_xor, esed_dff and esed_sa are drawn by hand.
