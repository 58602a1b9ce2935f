# reatick datasheet

reatick is a per-tile clock multiplier for IHP SG13G2 at 1.2 V ±5% and -40 to 125 °C. It multiplies a shared 50 MHz reference by N = 6 to 12 into 300 to 600 MHz in 50 MHz steps, and a tile can change N at run time. It is a multiplying DLL: a five-stage current-starved ring is injection-locked to the reference with an injection strength of one, so each injected reference edge replaces one ring edge and the ring's own noise is cleared once a reference period. An edge-selective error detector (ESED) keeps the ring's free-running period at T_ref/N and trims the distortion of the period after injection, so the injected edge lands where the ring's own edge would have been.

The IP has two parts:

- `reatick_core`, the analog core in SPICE (`spice/reatick.spice`) over xschem leaf cells: ring and DACs, injection, divider, pulse generator, ESED and output buffer.
- `reatick_loop`, the loop logic in SystemVerilog (`rtl/reatick_loop.sv`) on the falling edge of REF: start-up sequencer, code table, DVFS sequencer, FINE and DIST loops, LOCK and CAL_FAIL, loss-of-reference watchdog and register block.

## Block diagram

```
    REF                                       RST_N   register port
     │                                          │       ▲     │
     ├─────────────────────────────────┐        │       │     │
     ▼                                 ▼        ▼       │     ▼
 ┌──────────────┐ BAND FINE DIST TRIM ┌───────────────────────────────┐
 │ reatick_core │◄────────────────────┤ reatick_loop                  │
 │ analog SPICE │ EN_DIST GATE ALIGN  │ SystemVerilog on REF falling  ├──► LOCK READY LOR CAL_FAIL
 │ over xschem  │ LOR NSEL            │ watchdog on CLKO / 2          ├──► N_ERROR RELOCK_SEARCH STATE
 │ leaf cells   ├────────────────────►│                               │
 └──────┬───────┘ DEC MISS TIMEOUT    └───────────────────────────────┘
        │         WIN, CLKO as CLK_RING
        ▼
  CLKO, N x 50 MHz, to the tile clock
```

Inside the core:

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

In every window that is not gated the EIL moves the mux to the reference path while both of its inputs are low and holds the ring's edge until REF fires the injection latch, so a fast ring is retimed as well as a slow one. A window with no REF edge closes on a self-timed replica delay and only lengthens one half-period. The divider is clocked on MX, half a period ahead of the injected edge, and its window (WIN, also CLK_DIV) arms the EIL.

The ESED takes two CLK_OUT edges around each injection (E1 and E2) on one shared path and compares their distance with a DCDL delay of one ring period. With EN_DIST low E1 and E2 are the rising edges half a period before and after injection, whose distance equals the ring period only when N periods fill the reference period (frequency). With EN_DIST high they bound the period after injection (distortion). The XOR passes CLK_OUT to the edge flops as CLKX, and WIN reaches the first flop through a second XOR held in the rising mode, so WIN keeps a quarter period from the sampling CLKX edge in both modes. The DCDL is a replica of the ring's starved stages on its own leg of the starve DAC. Its trim is calibrated in gated windows, where the distance is exactly one ring period, with one trim for each EN_DIST setting, so any static offset of the shared path drops out of both loops.

## Operation

After reset the logic finds the codes of every N by itself and stores them in its code table. No code needs to be written from outside. Once READY is set the tile runs at N = 12, and a write of N to register 0 moves it to another N from its stored entry. While the tile runs, the FINE loop holds the frequency and the DIST loop the period after injection, both as bang-bang loops on REF with a tracking bandwidth under 1 MHz. The drift of the running N since its entry was written is carried, as a frequency ratio, into the code loaded at the next step of N.

If REF stops, LOR is raised and injection is gated. The ring keeps running free on its held codes, so the tile never loses its clock, and the loop resumes by itself when REF returns. A step of N under way when REF stops completes at the new N once REF is back.

## Conditions

| quantity | value |
|---|---|
| supply | 1.2 V ±5% (1.14 to 1.26 V) |
| temperature | -40 to 125 °C |
| reference | 50 MHz, CMOS levels, driven in the benches through 200 Ω with 100 ps edges |
| N | 6 to 12 |
| output | 300 to 600 MHz in 50 MHz steps |
| output load | 200 fF of tile clock (a cap_cmim of 11.5 µm square in the benches) |

Figures are given at the sign-off corners:

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| typ | tt | 1.20 V | 25 °C | typical |
| slow | ss | 1.14 V | 125 °C | worst (wcs) |
| fast | ff | 1.26 V | -40 °C | best (bcs) |

The results table and the stored-code tables come from the whole CI run of commit 21c4a2b.

## Pins

The analog core and the logic are two netlists, joined by the nets of the second table. The loop bench joins them the same way through d_cosim bridges. The logic's supply pins come with its standard-cell netlist, which is not built yet.

| pin | block | direction | function |
|---|---|---|---|
| REF | both | in | 50 MHz reference, CMOS levels. Injected by the EIL on its rising edge, clock of the logic on its falling edge |
| CLKO | core | out | N x 50 MHz, from a CMOS buffer sized for 200 fF of tile clock load |
| RST_N | logic | in | reset, asserted asynchronously and released synchronously in each clock domain |
| REG_ADDR[3:0], REG_WDATA[15:0], REG_WE | logic | in | register write, taken on the REF falling edge that samples REG_WE |
| REG_RDATA[15:0] | logic | out | register read, combinational from REG_ADDR |
| LOCK | logic | out | loop locked (section Lock and status) |
| READY | logic | out | every N has its entry in the code table |
| LOR | logic | out | loss of reference, injection gated |
| CAL_FAIL | logic | out | a trim, DIST or FINE with BAND at its end sits at its rail |
| N_ERROR | logic | out | a write of N or TABLE_N was refused (STATUS bits 4 and 5) |
| RELOCK_SEARCH | logic | out | a step of N timed out into a FINE search (STATUS bit 6) |
| STATE[3:0] | logic | out | sequencer phase (section Registers) |
| VDD, VSS | core | supply | 1.2 V ±5% analog supply |

| net | from | to | function |
|---|---|---|---|
| BAND[4:0], FINE[9:0] | logic | dac_starve | 32 bands and a 10-bit fine code of the ring current |
| DIST[4:0] | logic | dac_dist | 24 steps of load on the ring between injection and the next rising edge |
| TRIM[6:0] | logic | dcdl | DCDL trim of the mode in EN_DIST |
| EN_DIST | logic | esed_xor | ESED mode, high for distortion |
| GATE | logic | eil | injection off from the next window |
| ALIGN | logic | eil, tspc_div | realignment: divider held in reset until the next injected edge |
| LOR | logic | eil | injection off while the reference is lost |
| NSEL[3:0] | logic | tspc_div | N - 1, taken by the divider at the realigning injection |
| DEC | esed_sa | logic | ESED decision, through a two-flop synchroniser |
| MISS | eil | logic | the last window was not gated and saw no REF edge |
| TIMEOUT | eil | logic | the realignment timer freed the ring, taken on its rising edge |
| WIN | tspc_div | logic | CLK_DIV, counted for the frequency searches |
| CLKO | outbuf | logic CLK_RING | clock of the loss-of-reference watchdog |

Codes, EN_DIST, GATE and ALIGN change on the falling edge of REF, ten nanoseconds after injection and after the last ESED edge, while CLK_DIV is low.

## Registers

Registers are written on the REF falling edge that samples REG_WE and read combinationally. Error bits stay set until a 1 is written to them.

| address | name | bits | access | reset | content |
|---|---|---|---|---|---|
| 0 | N | 3:0 | read, write | 12 | N, 6 to 12. A write starts a step of N |
| 1 | STATUS | 0 | read | 0 | LOCK |
| | | 1 | read | 0 | READY |
| | | 2 | read | 0 | LOR |
| | | 3 | read | 0 | CAL_FAIL |
| | | 4 | read, write 1 to clear | 0 | a write of N or TABLE_N outside 6 to 12 was refused |
| | | 5 | read, write 1 to clear | 0 | a write of N was refused because the sequencer was busy |
| | | 6 | read, write 1 to clear | 0 | a step of N timed out into a FINE search |
| | | 7 | read, write 1 to clear | 0 | a start-up visit wrote its entry without LOCK |
| | | 8 | read | 0 | a trim ended its calibration at a rail |
| | | 15:12 | read | 2 | STATE |
| 2 | CODES | 9:0 | read | 512 | FINE, without the tracking dither |
| | | 14:10 | read | 16 | BAND |
| 3 | DIST_TRIM | 4:0 | read | 12 | DIST |
| | | 14:8 | read | 64 | frequency trim |
| 4 | TRIM_DIST | 6:0 | read | 64 | distortion trim |
| 5 | GATING | 3:0 | read, write | 3 | frames of 16 windows between gated calibration windows, less one |
| 6 | DECIMATION | 3:0 | read, write | 4 | tracking decimation, held to 2 to 8 |
| 7 | TABLE_N | 3:0 | read, write | 12 | N of the table entry read at addresses 8 to 12 |
| 8 | TABLE_FINE | 15:0 | read | 512 | FINE of the entry, two's complement |
| 9 | TABLE_BAND | 4:0 | read | 12 | DIST of the entry |
| | | 12:8 | read | 16 | BAND of the entry |
| 10 | TABLE_TRIM | 6:0 | read | 64 | distortion trim of the entry |
| | | 14:8 | read | 64 | frequency trim of the entry |
| 11 | TABLE_STEP | 7:0 | read | 58 | fine step of the entry, counts for 512 fine codes over 1024 REF cycles |
| 12 | TABLE_SPACING | 9:0 | read | 455 | band spacing of the entry, in fine codes |

An entry's FINE can lie outside 0 to 1023, because a band hop moves the entry by one spacing together with the live code (section Drift). Unlisted bits and addresses read 0.

| STATE | phase |
|---|---|
| 0 | DCDL calibration, frequency mode |
| 1 | DCDL calibration, distortion mode |
| 2 | realignment |
| 3 | acquisition |
| 4 | tracking |
| 5 | FINE count search |
| 6 | band search |
| 7 | fine step and band spacing count |
| 8 | DVFS load |
| 9 | loss of reference, codes held |

## Start-up

Reset holds BAND 16, FINE 512, DIST 12, both trims at 64 and N = 12. When RST_N is released the sequencer visits N = 12, 6, 7, 8, 9, 10 and 11, each in the same steps:

| step | injection | REF cycles |
|---|---|---|
| realignment, so that the divider takes the new N | on | 3 |
| band search at FINE 256, five binary steps of 32 cycles to settle and 256 to count | gated | 1440 |
| FINE search from 512, six binary steps from 256 down to 8, then a count over 1024 cycles that corrects FINE by 9 codes a count | gated | 2784 |
| band move, where FINE ended outside 256 to 767, and the FINE search again (once) | gated | 0 or 2784 |
| fine step (counts at FINE 256 and 768) and band spacing (a count at FINE 256 in the next band), 32 plus 1024 cycles each, and a 21-cycle division | gated | 3189 |
| DCDL calibration, seven decisions of four cycles in each mode | gated | 56 |
| realignment | on | 3 |
| acquisition and lock | on | about 100 |

At LOCK the entry of that N is written with BAND, FINE and its tracking fraction, DIST, both trims, the fine step and the band spacing. A visit that has not locked 1023 cycles into its acquisition writes its entry anyway and sets STATUS bit 7. After the visit to N = 11 READY is set, and the sequencer steps back to N = 12 as a DVFS step would. Without band moves this takes about 53,000 REF cycles (1.06 ms). In the logic bench of the whole CI run of commit 2ff5774 (RTL in Icarus, behavioural plant) READY came 55,464 cycles (1.11 ms) after reset.

The cycle counts above are the constants of `rtl/reatick_loop.sv`. `model/rtl.py` reads them from the RTL for the model, and fails if one is missing or renamed.

## Lock and status

After a realignment FINE acquires without decimation, halving its step at each reversal, and every step blanks the next two decisions, which come from windows on the old code. DIST takes one window in four. FINE then tracks in eighths of a step with a dither of one step, and both loops count to the decimation (register 6). Locked, a frame of 16 windows holds 12 frequency decisions and 3 distortion decisions. One window every GATING + 1 frames is gated and recalibrates one of the two trims.

LOCK is asserted when, over the last 16 windows, no window missed, the frequency decisions took both signs, both loops are tracking and CAL_FAIL is low. Signs count only from the 16th window of tracking. LOCK is held low while LOR is high.

CAL_FAIL is set while a trim or DIST is at its rail, or while FINE is at its rail with BAND at its own end. A missed window moves no code, and the EIL realigns the ring in the next window. FINE is clamped to 32 codes either side of the code held at realignment. Reaching the clamp, or eight missed windows in 16, starts a FINE count search from the present band (2784 cycles and a realignment).

## Drift

When FINE in tracking passes 869 (85% of its span) or 154 (15%), BAND moves by one and FINE by the band spacing measured at start-up, so the frequency moves far less than the capture range and injection goes on. The frequency loop then acquires again from step 2, after eight blanked windows. The entry of the running N moves by the same band and spacing, so the difference between the live FINE and the entry's FINE stays the drift since the entry was written.

## Step of N (DVFS)

A write of N to register 0 is accepted only with READY set and the sequencer in acquisition or tracking. A value outside 6 to 12 sets STATUS bit 4, a write while the sequencer is busy (start-up, search, load, loss of reference) sets bit 5, and in both cases nothing else changes. A write of the present N does nothing. An accepted write runs these steps from the REF falling edge that takes it:

| step | REF cycles |
|---|---|
| GATE high on the write. From the next cycle the target's BAND, FINE, DIST and trims drive the DACs, while the drift of the running N since its entry, in its own fine codes, is multiplied by its fine step | 4 |
| divided by the target's fine step, giving the same frequency ratio in the target's codes | 6 |
| band hop check: whole spacings folded into BAND while FINE lies outside 154 to 869 | 1, and 1 more for each hop |
| shifted FINE applied, then a wait for the starve DAC's band chain to settle | 21, and 2 more for each of 2, 4, 8 and 16 bands or more between the two entries |
| realignment with the new N | 3 |
| acquisition from the loaded code at step 1, and lock | 25 to 40 for a fresh entry |

The load takes 32 to 40 cycles from the write to the realignment, by the band step between the two entries (read from the RTL by `model/rtl.py`). The wait covers the starve DAC, which settled a BAND step to 0.1% within 305 ns and a FINE step within 25 ns at every corner (DAC settling bench on commit 4caedea, schematic). After the load FINE walks from the loaded code at step 1, and its first reversal brackets the right code. A walk whose first reversal lies more than two codes from the loaded code realigns once, which clears a standing phase error left by a stale entry.

If both loops are not tracking 128 cycles after the realignment, or LOCK has not returned after 256, the sequencer runs a FINE count search from the loaded band and sets RELOCK_SEARCH (STATUS bit 6).

| figure | value | run |
|---|---|---|
| write to LOCK, 42 ordered steps from the start-up entries | 63 to 81 REF cycles | logic bench, whole CI run of 2ff5774, Icarus |
| write to LOCK after a drift of 154 fine steps, ring fast and ring slow | at most 95 and 99 cycles | logic bench, whole CI run of 2ff5774, Icarus |
| write to LOCK, 84 steps to an entry 16 codes off | at most 143 cycles (2.86 us) | logic bench, whole CI run of 2ff5774, Icarus |
| relock after any step of N from a preloaded code (model_relock) | 2.42, 3.14 and 2.42 us (typ, slow, fast) | model bench, `signoff sim` on dba036e, model on schematic block runs |

The worst model case at every corner is the entry 16 codes off. At slow the early REF pulls the ring only a few picoseconds a window, so that walk passes the right code and realigns once.

## Loss of reference

The watchdog runs on a divide-by-two of CLKO, independent of N and of the divider's reset. It counts every REF period in ring cycles and sets LOR in three ways:

- In every state, a gap longer than twice the last period plus two ring_half cycles sets LOR. This alone finds a REF lost in a gated window (the calibration slot of tracking, a DVFS load, a search or a calibration), because such a window neither waits for REF nor misses.
- A rising edge of TIMEOUT sets LOR at once. The EIL raises TIMEOUT when no REF edge comes while it holds the ring for one, in a realignment or in the window after a miss. With REF stopped in an ungated window of tracking this is the window after the first missed one.
- In tracking, two missed windows in a row set LOR.

LOR gates injection at the EIL and LOCK falls. The ring runs free on the codes it had, and the REF-domain logic stops with its clock. Before LOR rises, the EIL holds the ring for up to about 30 ns in the window after the first missed one, so CLKO shows one long half-period there and never a short one (dco_half_period).

The logic sees LOR through two flops, so the first two REF falls after REF returns still make ordinary steps. After that no code or stored entry moves and a write of N is refused with STATUS bit 5 until LOR clears, four REF periods within the limit after REF returns. Then a step of N that LOR interrupted goes on from where it stood and relocks at the new N. Otherwise the logic realigns in 3 cycles, runs the final count over 1056 cycles (32 to settle and 1024 to count) with the held codes, realigns again and acquires from step 4. An N whose start-up visit was not finished starts that visit again.

| figure | value | run |
|---|---|---|
| first missing REF edge to LOR, REF stopped high and low in tracking, in the calibration slot and in every cycle of a DVFS load, N = 12 and 6 | at most 66.8 ns (3.34 periods) | logic bench, `signoff sim` on 1867075, Icarus |
| REF back to LOR low | at most 117.7 ns | logic bench, `signoff sim` on 1867075, Icarus |
| loss of reference flagged (model_lor) | 3.50 periods at typ, slow and fast, set by a gated window at N = 6 and 7 | model bench in the whole CI run of a9fda9e, model on schematic block runs |

## Stored codes

The code table holds one entry for each N, written by the start-up sequencer from its own searches, so it needs no programming and follows the die and its temperature at start-up. Each entry holds BAND, FINE and its tracking fraction, DIST, the frequency and distortion trims, the fine step and the band spacing. Registers 7 to 12 read it back.

The tables below show the codes that the entries are expected to take at each corner. The first gives BAND and FINE for every N by the start-up sequencer's rule (highest band not fast at FINE 256, then the FINE that meets the target, moved by one band if FINE lies outside 256 to 767), applied by the DCO bench to the starve DAC's DC table of every band, scaled by whole-core transients at six anchors. The second gives the codes found by a search on the whole core with injection gated, which `benches/lib/codes.tcl` stores for N = 6 and 12 (written by `make codes`, last on commit 1ac071f), the frequency error of those codes in a gated run of the ESED bench, and the balance trims that bench found at those codes.

<!-- stored codes: written by scripts/datasheet_table.py, do not edit -->

Start-up rule on the DAC's DC table, DCO bench, whole CI run of commit 21c4a2b, schematic:

| N | output (MHz) | typ BAND | typ FINE | slow BAND | slow FINE | fast BAND | fast FINE |
|---|---|---|---|---|---|---|---|
| 6 | 300 | 9 | 410 | 12 | 468 | 5 | 524 |
| 7 | 350 | 12 | 439 | 15 | 582 | 8 | 461 |
| 8 | 400 | 15 | 297 | 18 | 485 | 10 | 580 |
| 9 | 450 | 17 | 380 | 21 | 397 | 13 | 263 |
| 10 | 500 | 19 | 497 | 24 | 296 | 15 | 276 |
| 11 | 550 | 21 | 513 | 26 | 471 | 16 | 531 |
| 12 | 600 | 23 | 522 | 28 | 676 | 18 | 391 |

Whole-core search from `benches/lib/codes.tcl`, with the frequency error and balance trims of the ESED design bench, whole CI run of commit 21c4a2b, schematic:

| corner | N | BAND | FINE | frequency error (%) | frequency trim | distortion trim |
|---|---|---|---|---|---|---|
| typ | 12 | 23 | 527 | +0.018 | 57 | 56 |
| typ | 6 | 9 | 385 | -0.034 | 49 | 49 |
| slow | 12 | 28 | 664 | -0.009 | 77 | 76 |
| slow | 6 | 12 | 440 | -0.021 | 63 | 60 |
| fast | 12 | 18 | 389 | -0.013 | 61 | 59 |
| fast | 6 | 5 | 496 | -0.089 | 58 | 56 |

<!-- end of stored codes -->

In the runs above the DCO bench's rule and the whole-core search agree within 12 codes at N = 12 and differ by 25 to 28 codes at N = 6. A whole-core transient of the same DCO bench at its own codes ran 0.12, 0.11 and 0.12% fast at N = 6 and 0.04, 0.19 and 0.11% fast at N = 12 (typ, slow, fast). The logic writes an entry at LOCK, from the code that the FINE loop tracked to, so a die's entries can differ from both tables by the error of either search. No run has yet given the DIST that each entry settles to on transistors.

## Results

[Results](results.md) holds every row of the specification from the sign-off run, written by `make datasheet` from signoff's tables. The table below adds figures that the sign-off table does not carry.

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| lowest and highest frequency over every code | 171.7 to 861.8 MHz | 153.5 to 681.9 MHz | 204.5 to 1132.0 MHz | DCO bench, whole CI run of 21c4a2b, schematic |
| fine step at the 600 MHz code | 107.8 ppm | 85.5 ppm | 128.7 ppm | DCO bench, whole CI run of 21c4a2b, schematic |
| widest band spacing | 6.4% | 6.0% | 6.8% | DCO bench, whole CI run of 21c4a2b, schematic |
| loop lock on transistors | locked for the last 46 periods | locked for the last 32 periods | locked for the last 57 periods | loop bench, 125 cycles, whole CI run of 21c4a2b, schematic ESED front end |
| period after injection less the mean period (loop_distortion) | 6.00 ps | 4.41 ps | 2.57 ps | loop bench, whole CI run of 21c4a2b, schematic ESED front end |
| reference spur at 600 MHz (loop_spur) | -51.2 dBc | -52.9 dBc | -51.8 dBc | loop bench, whole CI run of 21c4a2b, schematic ESED front end, rising-edge times of a noiseless run. The falling edges, which carry the distortion, are left out, and the waveform's own sideband is higher |
| power at 600 MHz, analog supply only | 1.80 mW | 1.72 mW | 1.96 mW | loop bench, whole CI run of 21c4a2b, schematic |
| integrated jitter 10 kHz to 25 MHz at 600 MHz | 6.20 ps | 5.28 ps | 6.51 ps | model bench, whole CI run of 21c4a2b, model estimate on schematic block runs |
| tracking bandwidth | 0.20 MHz | 0.17 MHz | 0.23 MHz | model bench, whole CI run of 21c4a2b, model on schematic block runs |

Jitter and phase noise are estimates of the phase-domain model from simulated sensitivities (impulse sensitivity from charge kicks on the whole core) and device noise (`.noise` of a stage at ten phases of the cycle), because ngspice devices are silent in transient. Power is that of the analog supply in the loop bench, without the logic.

![Tuning curves at three corners, DCO bench on commit fbeccf6, schematic: lines from the DAC's DC table, dots from whole-core transients](img/tuning.png)

![Loop at typ, loop bench of the whole CI run of commit 689a30a, schematic: FINE, CLKO fall after REF, and LOCK](img/lock_typ.png)

![Phase noise by source at typ, model bench on commit 4caedea, model estimate from simulated sensitivities and device noise](img/phase_noise.png)

## Limitations

Every figure here comes from the schematic with estimated wire loads, the phase-domain model, the RTL or the routed logic. These items are open, each with its reason in `signoff/pending`:

- The routed logic misses setup at the slow corner by 0.642 ns in the loss-of-reference watchdog (flow bench, whole CI run of 21c4a2b), and the loop still runs on the ESED front end's schematics, because the drawn sense amplifier decides too late for the DCDL trim (see the README's layout section). With the drawn front end the DCDL calibration ends at TRIM 0 with CAL_FAIL set, and the loop does not lock at typ, slow or fast. The loop's figures hold for the schematic front end alone.
- At the slow_cold crossing (ss, 1.14 V, -40 °C) the top code reaches only 592.2 MHz, so N = 12 cannot be met there (DCO bench at the crossings on commit 4caedea, schematic, `doc/crossings.md`).
- An early REF beyond about 0.04 T leaves CLKO under 40% of the period at N = 6 at every corner and at N = 12 at fast. At slow and N = 12 an early REF moves the injected edge at most 5.5 ps ahead of the ring's own (capture sweeps of the DCO bench's injection cases outside CI, schematic).
- The fine step at the 600 MHz code (85.5 ppm at slow, 128.6 ppm at fast) lies outside the plan's 100 to 120 ppm, and the widest band spacing (6.0 to 6.8%) exceeds its 5% (whole CI run of c30870c).
- The two-run loop bench has not locked at any corner yet, and the model has not been compared with a transistor run on a step of N (model_agreement).
