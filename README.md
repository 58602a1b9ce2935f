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

Figures come from the schematic (leaf cells with estimated wire loads, junction areas from the kit's pre-layout model) unless a row says otherwise. The CI run of `signoff run` fills in the table below.

| row | limit | figure | run |
|---|---|---|---|
| loop_lock_typ | 1 | see below | loop bench, typ, schematic |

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
