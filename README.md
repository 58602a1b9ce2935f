# reatick

reatick is a per-tile clock multiplier for IHP SG13G2 at 1.2 V. It multiplies a shared 50 MHz reference by N = 6 to 12 into 300 to 600 MHz. It is a multiplying DLL: a five-stage current-starved ring is injection-locked to the reference with an injection strength of one, and an edge-selective error detector (ESED) keeps its free-running period at T_ref/N, so the injected edge lands where the ring's own edge would have been.

```
 REF ──► eil ──REFG/SEL──► inj_mux ─MX─► s1 ─► s2 (TAP) ─► s3 ─► s4 ─┬─► outbuf ─► CLKO
          ▲                    ▲                                     │ CLK_OUT
          │ WIN, MISS          └────────── five inverting stages ────┤
      tspc_div (clock MX) ◄──────────────────────────────────────────┤
          │ WIN = CLK_DIV      dac_starve ◄── bias   dac_dist ◄── pulse_gen
          ▼                       │ VBP/VBN, VBPD/VBND
  esed_xor(EN_DIST) ─► esed_dff x2 ─E1─► dcdl(TRIM) ─E1D─► esed_sa ◄─E2D─ dcdl fixed section ◄─E2
          │                                   ▲ VBPD/VBND            ▲ IFIX (bias)   │ DEC
  loop logic on REF: count search on WIN, DCDL calibration, realignment, FINE and DIST loops, LOCK, CAL_FAIL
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

Every figure below comes from the schematic: leaf cells with estimated wire loads and the kit's default junction areas. The loop figures are from the whole `.ci/run` of commit ef53bbe in a clean clone. In that run the DCO bench stopped on a port change of the bias, and the first ESED sample at each corner timed out while it searched stale codes again. The DCO figures are therefore from `signoff sim signoff/reatick.toml dco --corner typ,slow,fast` on commit fbeccf6, after the bench was mended, and the ESED figures from `signoff sim signoff/reatick.toml esed --corner typ,slow,fast` on commit d8beb15, with the code table renewed. The circuits are the same in all three runs.

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| dco_range | at least 10 % | 15.2 % | 19.8 % | 7.3 % | DCO bench |
| dco_fine_spare | at least 10 % | 4.6 % | 27.1 % | 27.0 % | DCO bench |
| dco_fine_step | at most 3 ps | 2.26 ps | 1.69 ps | 2.54 ps | DCO bench |
| dco_half_period | at least 40 % | no figure | no figure | no figure | DCO bench, injection cases (see below) |
| esed_mismatch | at most 3 ps | 1.54 ps | 0.82 ps | 2.06 ps | ESED bench, worst of 10 fixed-seed mismatch samples |
| loop_lock_typ | 1 | 1 | | | loop bench |
| loop_lock | 1 | 1 | 0 | 0 | loop bench |
| loop_distortion | at most 8 ps | 1.38 ps | no figure (no lock) | no figure (no lock) | loop bench |
| loop_spur | at most -35 dBc | -43.4 dBc | no figure (no lock) | no figure (no lock) | loop bench, edge times of a noiseless run |
| loop_power | at most 12 mW | 1.21 mW | | | loop bench, analog supply only |

The model, logic and flow rows have no bench yet. They and every row above that is missed are listed in `signoff/pending` with their reasons.

The loop bench searches BAND and FINE for 600 MHz on the whole core with injection gated, to within 0.1%, finds both DCDL trims by a gated binary search, then runs 66 reference periods with the logic in d_cosim from those codes, with a phase error larger than the injection window. The power figure is the analog supply alone, because the logic runs in d_cosim. A spur is a deterministic figure from the edges of a noiseless run, not random jitter.

At typ the loop presets BAND 21, FINE 616 (599.90 MHz on the gated core), calibrates TRIM to 90 and 100, realigns, and asserts LOCK after 0.84 us. It then holds 12 edges in every reference period and LOCK over the last 23 periods. At slow and fast the presets come within 0.02% as well, but LOCK does not rise in the 66 periods. At slow the windows miss (some periods hold 13 edges), and the logic leaves for its FINE count search. At fast every period holds 12 edges, but the distortion loop walks DIST down to 0, where CAL_FAIL holds LOCK low. The wall time of the loop bench was 59, 52 and 64 min (typ, slow, fast) with the corners and the other benches running side by side. That is over the 15-minute budget, and the two-run fallback of the specification is not built yet.

The DCO bench measures the whole loaded core with injection gated: a DC table of the starve DAC over every band at 12 fine codes, whole-core transients at codes spread over the range, and the codes the sequencer's rule picks for every N. The tuning range runs from 193 to 900 MHz at typ, 171 to 706 MHz at slow and 230 to 1183 MHz at fast, so the fast corner has too little room below 300 MHz. At typ N = 9 lands at the bottom of band 16, because the carry into band 16 is 9.5% against a fine span of about one band. The injection cases of the DCO bench stopped before giving their figures at every corner in this run (see `doc/notes/injection-bench.md`).

The ESED bench feeds the DCDL from the IP's own bias and DAC. On the nominal models its balance codes at N = 12 were 98 and 98 (typ), 118 and 114 (slow) and 102 and 96 (fast), for the frequency and distortion modes, with a trim step of 1.39, 1.11 and 1.68 ps. At N = 6 the balance codes were 102 and 94, 116 and 102, and 104 and 96. The slow corner's balance at N = 12 lies one code outside the 10 to 117 the plan allows. E1 to E1D differs between injected and gated windows by 0.17, 0.15 and 0.53 ps, against a budget of 0.3 ps.

![Tuning curves at three corners, DCO bench on commit fbeccf6, schematic: lines from the DAC's DC table, dots from whole-core transients](doc/img/tuning.png)

![Loop at typ, loop bench of the whole run of commit ef53bbe, schematic: FINE, CLKO fall after REF, and LOCK](doc/img/lock_typ.png)

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells, drawn by hand except the divider (see below) |
| `spice/` | hand-written levels above the leaves: `dco.spice`, `esed.spice`, `reatick.spice` |
| `benches/` | command benches in Tcl: `dco.tcl` (with `dco_tuning.tcl` and `dco_injection.tcl`), `esed.tcl`, `loop.tcl`, their shared deck pieces in `lib/core.tcl`, and `codes.tcl`, which `make codes` runs for the ESED bench's code table |
| `rtl/` | loop logic in SystemVerilog, and its d_cosim wrapper |
| `measure/` | measurements of edge times, tuning tables and half-periods, with tests in `tests/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review table, design notes and plots |

Every leaf is drawn in xschem with wires and the reason for each size beside the device.
