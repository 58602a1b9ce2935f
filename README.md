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

RESULTS_TABLE

The loop bench searches BAND and FINE for 600 MHz on the whole core with injection gated, to within 0.1%, finds both DCDL trims by a gated binary search, then runs 66 reference periods with the logic in d_cosim from those codes, with a phase error larger than the injection window. The power figure is the analog supply alone, because the logic runs in d_cosim. A spur is a deterministic figure from the edges of a noiseless run, not random jitter.

LOOP_TEXT

![Tuning curves at three corners, DCO bench, schematic](doc/img/tuning.png)

![Loop at typ, loop bench of the run named above, schematic: FINE, injected edge against REF, and LOCK](doc/img/lock_typ.png)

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

Every leaf is drawn in xschem with wires and the reason for each size beside the device, except tspc_div. Its schematic is still written by `python3 scripts/cellgen/divider.py tspc_div` from a device list, and that generator goes when the divider is drawn.
