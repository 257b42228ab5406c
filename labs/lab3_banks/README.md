# Lab 3: the capacitor banks

dco_core is tuned by two switched-capacitor banks across the tank ports P and N. The coarse bank is
binary: 6 bits `C[5:0]`, and bit b is 2^b unit cells. The fine bank is unary: 63 units, driven by a
thermometer word `F[62:0]` (its binary-to-thermometer decoder is digital and sits outside the core).
In this lab you:

1. work out one unit's figures by hand: on and off capacitance, their ratio, Q, loss, the fine step;
2. size the fine unit from the fine-step row, the switches from a loss budget, the coarse unit from
   the corner spread of f; the checker then holds the block with your banks to its rows.

`reference.py` is the solution, and the block is built from it: `dotank/design.py` calls `size_banks`
on the committed kit data `kit.json`, so your sizes here are the ones on the chip. The tank functions
are Lab 2's (`labs.lab2_tank.reference`: `cmim`, `rhigh`, `node_cap`, `bit_c`, `tank_c`, `c_at`, `f_of`).

Sections of Moreira 2021, "Low Power Digitally Controlled Oscillator for IoT Applications" (M.Sc. thesis, UFRGS): 2.3
(Figure 2.7, the binary switchable cell, used in two states only), 2.4 (eq. 2.2, 2.3, the coil's
parallel loss, which the banks add to), 4.6 (the capacitor bank: wiring parasitics, number of bits).
The thesis' cells are MOS varactors; ours are cap_cmim with an sg13_lv_nmos switch, as the specification
asks.

## The unit cell

```
P --| cmim |-- xp --[ sg13_lv_nmos, gate C[b] or F[k] ]-- xn --| cmim |-- N
                |                                           |
              rhigh                                       rhigh
                |                                           |
               VSS                                         VSS
```

- A cap_cmim from each tank port to its switch node, the switch between the nodes, an rhigh from each
  node to VSS (`dotank/gen.py`, `unit_cell`). The rhigh holds drain and source at 0 V DC: the bias.
- A coarse bit is 2^b unit cells, gates tied, each with its own switch and resistors. `gen.core` also
  takes `coarse["weights"]` (unit cells per bit) where a bank states its own.
- **On** (gate at VDD): the switch joins xp and xn at a differential virtual ground. The unit is the two
  caps in series: Con = C_unit / 2, in series with the switch's R_on.
- **Off** (gate at VSS): each cap is in series with its node, and the two sides in series. The node is
  the switch's off C plus the rhigh's end cap (`tank.node_cap`) to VSS, with the rhigh beside it.

## What you write (student.py)

SI units everywhere (m, F, ohm, Hz). Given: `BAND`, `KIT_W`, `SW`, `RB` from the reference, and
Lab 2's tank functions. The other choices below are yours to import or restate.

| function | inputs | returns |
|---|---|---|
| `size_banks(kit, sz)` | kit data per corner (below); `sz`: the rest of the core (`cfix`, `pair`, ...; the checker passes `design.CORE` with `coarse` and `fine` set to None) | `dict(coarse=dict(bits=, cap=dict(w, l), sw=dict(w, l, ng), rb=dict(w, l)), fine=dict(units=, cap=, sw=, rb=))` |
| `hand_figures(banks, kit, sz, corner="tt")` | your banks, the kit data, the core with them, a corner | per bank `dict(c_on=, c_off=, ratio=, q_on=, q_off=, loss_on=, loss_off=, tau=)` (F, F, -, -, -, share, share, s); the fine bank also `steps={1.80e9: df, 1.86e9: df}` (Hz) |

## The kit data (kit.json)

Per corner of the spec (tt, slow, fast, slow_lv, fast_hv): `scale`, the corner's cap_carea over
cap_typ's (cornerCAP.lib); `coff`, each switch's off capacitance, one side (Lab 2's `switch_off_c`: drain
and source driven in opposite phase, gate and bulk at VSS); `ron`, each switch's on resistance
(`switch_on_r`: gate at the corner's supply, drain and source at 0 V DC, driven in opposite phase at f0,
R = Re(1/I)). slow_lv and fast_hv share slow's and fast's sections, so their `scale` and `coff` are the
same; their `ron` differs with the gate drive (1.08 V and 1.32 V). Both are measured at the kit
widths `KIT_W`. At another width W, `reference.coff` scales the off C by W / KIT_W, and R_on goes as
KIT_W / W. `python -m labs.lab3_banks.reference` measures every corner again (two small ngspice runs
each) and rewrites the file; `tests/test_lab_data.py` holds the committed file within 0.5 % of a fresh
measurement.

## Method

**1. Con and Coff.** With C_unit = `cmim(cap, scale)` and C_node = `node_cap(unit, 1, coff)`:
Con = C_unit / 2 and Coff = (C_unit C_node / (C_unit + C_node)) / 2 (Lab 2's `bit_c`). One unit moves
the tank by dC = Con - Coff. The ratio Con/Coff says how much of the cap is useful: the node
capacitance is dead weight. The coarse node is mostly the 14 um switch (9.50 fF of 12.22 fF at tt);
the fine node is mostly the rhigh's end cap (8.13 fF of 9.45 fF), hence the fine ratio of only 1.95.

**2. Q and loss.** Each unit's impedance across P-N at f0 (`reference.unit_z`): on,
Z = 2/(j omega C_unit) + R_on, so Q on = 1/(omega R_on Con); off, Z = 2/(j omega C_unit) + 2 Z_node,
with Z_node = C_node beside the rhigh, whose loss is the only one. Q = -Im Z / Re Z, C = -1/(omega Im Z).
The bank's share of the coil's conductance is n Re(1/Z) Rp, with n its unit count (63, or the sum of
`weights`) and Rp = `tank.rp()` at 27 C (Moreira 2021, section 2.4, eq. 2.2 and 2.3); for a high Q,
Re(1/Z) ≈ omega C / Q. This loss lowers the tank's resistance, and with it Lab 1's amplitude and loop
gain. The block's hand amplitude takes it at each code in use (`bank_g`: every unit cell on or off, at
the corner's kit data).

**3. Fine step.** C at resonance is 1/(omega^2 L) (`c_at`), so one unit moves f by df = (f/2) dC/C:
the step grows as f^3 over the word. Give it at the band's two edges, 1.80 and 1.86 GHz.

**4. Sizing (`size_banks`), in this order.**

1. Fine cap (`fine_cap`): the largest side on the grid whose step at F_TOP × 1.86 GHz, at the slow
   corner (caps +10 %: the largest dC), stays under STEP_ROOM × 2 MHz. Round down.
2. Fine switch (`switch_w`): a unit on conducts about (omega Con)^2 R_on. The bank, every unit on,
   may cost LOSS of the coil's conductance 1/Rp: R_on ≤ LOSS / (Rp n (omega Con)^2). Both are taken at
   the sizing corner (slow_lv: Rp at 125 C, R_on W from the kit with the gate at 1.08 V); the width is
   R_on W over the largest R_on, rounded up.
3. Coarse cap (`coarse_cap`): the smallest side on the grid for which the full tank (fixed caps, pair,
   every coarse and fine unit on) at the fast corner (caps -10 %: the highest f) resonates at or below
   1.80 GHz × (1 - LOW_ROOM). Round up.
4. Coarse switch: as step 2, with the coarse unit.

The fixed caps come first, around this (`fixed_cap`, which `dotank/design.py` calls): for each side on
`CFIX_GRID` the banks are sized again (steps 1 to 4) and `coverage_spare` picks each corner's coarse code
by hand (the fine range times `SHIFT`, 1.007), on the schematic and with the layout's wiring. Of the
sides whose worst spare is at least `SPARE_MIN`, the one whose codes keep the most room from both ends of
the word wins; on a tie, the larger spare. You write `size_banks` only: the checker passes the
reference's fixed caps.

Check by hand: at tt, `tank.step` gives a coarse LSB of 10.4 MHz at code 0 and 5.1 MHz at code 63, and
the fine range over the word is 140.2 MHz at code 0, 96.0 MHz at code 32 and 71.5 MHz at code 63. The
fine range less the 60 MHz band is well over one LSB, so wherever the band falls, some coarse code's
fine range covers it. The word runs 1.645 GHz (every unit on) to 2.175 GHz (every unit off) at tt.
The checker holds the same rule on the sweep at every corner (`coarse_overlap`): each coarse step, fine bank off,
must be no wider than the code's fine range less the band.

## The choices

The constants at the top of `reference.py`.

| choice | value | why |
|---|---|---|
| `COARSE_BITS` | 6 | 63 LSBs span the corner spread of f (caps ±10 %), the layout's wiring (the post-layout view sits about 15 codes lower) and the band, with room at both ends, while each LSB stays a few MHz: at the fast corner after extraction the fine range is about 76 MHz, so an LSB of up to about 10 MHz still leaves 3 MHz at both band edges wherever the band falls. With 5 bits the LSB had to be about 11 MHz to span the same range, and the coverage spare at the fast corner was a matter of where the band fell. |
| `FINE_UNITS` | 63 | Unary, the thermometer decode of a 6-bit word: each count adds one more unit, so the fine word is monotonic by construction. |
| `STEP_ROOM` | 0.93 | The largest nominal step stays 7 % under the row: room for mismatch (the 40-sample Monte Carlo of the fine-step row) within the row's 5 % margin. The hand step at slow is 1.814 MHz; the benches read at most 1.835 MHz (AC) and 1.859 MHz (Monte Carlo) at slow on the schematic, 1.697 and 1.711 MHz after extraction (`make all` on 0b91a15). A larger step gives a larger fine range, and the coverage spare at the fast corner after extraction (the least fine range) needs it. |
| `F_TOP` | 1.01 | The row must hold where the picked code's fine range ends, past 1.86 GHz by its spare and part of a coarse LSB. At the codes in use the fine ranges end at most at 1.8749 GHz (AC, slow_lv, schematic; `make all` on 0b91a15), under 1.01 x 1.86 GHz = 1.8786 GHz. |
| `LOW_ROOM` | 0.03 | All units on, the fast corner must still reach 3 % under 1.80 GHz: room at the top of the word for the large-signal shift (+0.6 to +0.9 %, it raises f), the hand tank's error against the sweep, and codes to spare. |
| `LOSS` | coarse 0.06, fine 0.075 | A budget: with every unit of both banks on, 13.5 % of the coil's conductance. A wider switch costs off C (a lower Con/Coff, most of all in the coarse unit) and area. |
| `GRID` | fine cap 0.05 um, coarse cap 0.1 um, fine switch 0.1 um, coarse switch 2 um | Drawable sizes. The fine cap's grid is fine because the step is steep in it. The coarse switch's 2 um is 0.5 um per finger. |
| `SW` | L 0.13 um; coarse 4 fingers, fine 1 | The kit's shortest L: the least R_on for a given off C. The coarse switch is drawn as 4 fingers under the caps' bottom plates (`layout/dco_core.py`). |
| `RB` | 0.5 um wide; coarse 56 um, fine 170 um long | See "Bias resistors". 0.5 um is the narrowest rhigh (the kit's rule Rhi.a): for a given R, the least body and end cap. |
| `KIT_W` | coarse 14 um, fine 1.3 um | The widths at which kit.json holds off C and R_on: the reference's own widths, so its figures need no scaling. |
| `sizing_corner()` | slow_lv | The corner the switches' loss budget is held at: the hottest (the coil's lowest Q, Lab 2) at its lowest supply (the switches' highest R_on: their gates are driven at VDD). |
| `CFIX_GRID`, `SPARE_MIN` | 12 to 18 um by 0.05 um; 5 MHz | `fixed_cap` sizes the two fixed caps: of the sides whose worst hand coverage spare (every corner, schematic and with the layout's wiring) is at least 5 MHz (the row's 3 MHz and 2 MHz for the hand), the one whose coarse codes keep the most room from both ends of the word. The banks follow from each side (`size_banks`). |
| `C_WIRE_GND`, `C_WIRE_PN`, `C_NODE_WIRE` | 143 fF, 24 fF; coarse 5.15 fF, fine 1.15 fF | The layout's wiring for the post-layout view (Lab 5's layout, from its extraction): P and N to ground and between them (the extraction's summary on an earlier build of the same layout; `make all` on 0b91a15 extracts 161.61 fF on P and 162.85 fF on N, 23.48 fF of it P-N: 138.1 and 139.4 fF to ground), and at each switch node (one side) beside the switch's off C (fitted to the extracted netlist's AC sweep at tt, 2.4 fF rms). `coverage_spare(sz, kit, "post")` takes them. |

Where the sizing lands on the reference: fine cap 2.4 um, whose step at slow at 1.01 × 1.86 GHz is
1.814 MHz against 1.86 MHz allowed (2.45 um would give 1.926); fine switch W ≥ 1.299 um, so 1.3 um;
coarse switch W ≥ 13.45 um, so 14 um (4 fingers of 3.5 um); both switches at slow_lv (R_on with the
gate at 1.08 V, Rp at 125 C). Coarse cap 4.2 um, which reaches 1.7277 GHz at fast with every unit on
against the 1.746 GHz target (4.1 um: 1.7481). Fixed caps 12.7 um (`fixed_cap`): its worst hand coverage
spare is 6.52 MHz (fast, with the layout's wiring), and its hand codes run 11 to 52 over the five
corners and both views, 11 codes from either end of the word (12.6 um keeps 10, with codes 12 to 53).

`fine_cap` and `coarse_cap` take each switch at `KIT_W` and size the switches after: consistent only
because the widths come out at `KIT_W`. If you change `LOSS` or the kit, size again with the new widths.

## Bias resistors

- Off, a unit loads the tank through its rhigh: the cap is in series, and the node's capacitance to VSS
  sits beside the rhigh. All 63 + 63 units' resistors alone, two in series per unit, are 253 uS
  differential: 19.2 % of the coil's 1318 uS at 27 C (14.0 % of its 1808 uS at 125 C). Seen through the
  divider C_unit / (C_unit + C_node) (its square scales the conductance), `hand_figures` gives an off
  loss share of 6.9 % (coarse) and 1.1 % (fine) at tt. The coarse share is the larger since 6 bits: 63
  coarse units, each with a smaller cap (27.1 fF) over a larger node (12.2 fF).
- After the supply step the switch nodes settle through the rhigh with tau = R (C_unit + C_node);
  until then the amplitude and the frequency drift. Each unit has its own pair of resistors, so every
  bit settles with the unit's tau; one pair per bit would put the MSB's 32 units on one pair (project
  README, hand item 7).
- Longer resistors mean less off loss (conductance as 1/l) but slower settling: R grows as l and the
  end cap grows with it, so tau grows faster than l. The fine node is already mostly end cap.
- The lengths are stated choices, 56 um (165.6 kohm) and 170 um (502.6 kohm). They put tau at 6.5 ns
  (coarse: 27.1 + 12.2 fF) and 9.3 ns (fine: 9.0 + 9.4 fF), under the 10.9 ns that IREF takes to charge
  the mirror and tail gates (Lab 1).
- In the layout the resistors take 0.0259 mm2 of the 0.3010 mm2 cell, 8.6 % (every rhigh's bounding
  box; the datasheet, `make all` on 0b91a15).
- `hand_figures` gives the off loss and the tau (`tau`, s) of each bank; the checker prints both.

## Running the checker

```sh
make check-lab LAB=3 SUBMISSION=labs/lab3_banks/student.py
.venv/bin/python -m pytest -q -p no:cacheprovider labs/lab3_banks/checker.py --submission path/to/mine.py -k fine_steps
```

- Runs go to `build/labs/lab3/<submission name>/`; your file is not touched. The second line runs one
  check. With the reference the checker took 100.32 s, 15 passed, by pytest's summary line: `make
  check-lab LAB=3 SUBMISSION=labs/lab3_banks/reference.py` on 0b91a15, pinned to cores 2 to 7 with
  `taskset -c 2-7` while a CI run used cores 0 and 1. The untouched `student.py` fails all 15, in
  2.32 s (the same command with `SUBMISSION=labs/lab3_banks/student.py`): every check needs your sizes,
  so a failing `size_banks` fails them all with the same line.
- It builds dco_core from your `size_banks` on the committed kit data, with the reference's pair, bias
  and fixed caps and the stated coil. The AC tuning sweep runs at tt, slow and fast: every coarse code
  with the fine bank all off and all on, the pick of the coarse code (as the block's benches pick it),
  every fine count there. At the sizing corner, slow_lv (slow's sections at 125 C and 1.08 V: the coil's
  lowest Q, the switches' highest R_on), it adds the loop gain and a short transient at the slow corner's
  code.

## The checks (checker.py)

| check | holds | tolerance |
|---|---|---|
| `bank_sizes` | Sizes in the kit's ranges: cap 1 to 30 um, switch W 0.15 to 100 um and L 0.13 to 10 um, rhigh W 0.4 to 10 um and L 1 to 500 um, at least 1 finger, 1 to 8 coarse bits, 1 to 255 fine units. It fails in one line naming the first size out of range. | range |
| `coverage[tt/slow/fast]` | At the picked coarse code, the fine range (AC, times the first guess of the large-signal shift, `core.SHIFT_GUESS`: 1.007 on 0b91a15, 1.0063 since 4df7d6f) covers the band. | 1.80 to 1.86 GHz |
| `fine_steps[tt/slow/fast]` | The word's 63 steps (`F[62:0]`) are all there, each > 0 and within the row. | 63 steps, each ≤ 2 MHz |
| `coarse_monotonic[tt/slow/fast]` | Every coarse code lowers f below the one before, fine bank off and on. | no step up |
| `coarse_overlap[tt/slow/fast]` | Room between adjacent coarse codes for the band: for each code c, f(c + 1, 0) - f(c, nf) - 60 MHz (nf: your fine unit count), which is code c's fine range less the band less the step to c + 1 (fine bank off). f is the AC sweep's times `core.SHIFT_GUESS`, as `coverage` takes it. Below 0 the band falls in a gap between two codes at some shift of f. It fails in one line naming the worst step. | room ≥ 0 at every step |
| `bank_loss` | The sizing corner (slow_lv), at the slow corner's coarse code, fine bank all on (the lowest f, the most bank loss): loop gain (`ac_loop`) and amplitude (50 ns start-up transient). | ≥ 2.5; ≥ 300 mV |
| `step_estimate` | Your `hand_figures` fine step at 1.80 and 1.86 GHz (tt) against the tt sweep's step nearest each edge (an edge without a step misses). It also prints your unit figures (each must be a number). | 10 % |

## Known-bad submissions (tests/cases/lab3/)

CI grades each of these and fails unless the check named in its `MUST_FAIL` fails, while the reference
passes that same check. A case that a check does not catch yet can stay in as a listed miss: it carries
`MISSED = "reason"` beside `MUST_FAIL`. CI prints it under "listed misses" and does not fail on it; once
the check catches it, CI fails until `MISSED` is dropped. No Lab 3 case is a listed miss.

The outcomes below are from `make check-lab LAB=3 SUBMISSION=tests/cases/lab3/<case>.py` on 0b91a15.

- `msb_half.py`: the MSB at 16 unit cells, not 32 (`weights` [1, 2, 4, 8, 16, 16]). Code 32 then has
  fewer units on than code 31, so f rises there (fine bank off and on): `coarse_monotonic` fails at
  every corner. The whole word now holds 47 units, not 63, so it also fails `coverage` at fast: the
  picked code 63 reaches down only to 1.8684 GHz. `coarse_overlap` passes: a step that raises f leaves
  the band room, and only `coarse_monotonic` sees it.
- `msb_64_units.py`: the MSB at 64 unit cells, not 32 (`weights` [1, 2, 4, 8, 16, 64]). f still falls
  with every code, so `coarse_monotonic` passes. But the step from code 31 to 32 is 33 units: 171.72 MHz
  at tt, against code 31's fine range less the band, 84.59 - 60 = 24.59 MHz. `coarse_overlap` fails at
  every corner, by 144.88 (slow) to 148.54 MHz (fast). The 32 extra units also lower f over the top half
  of the word, where the fine range shrinks to 51 MHz, under the band: 32 of the 63 steps miss at every
  corner. At fast the band falls in the gap: the picked code 31 reaches down only to 1.8198 GHz, and
  `coverage` fails there as well.
- `fine_switch_tenth.py`: the fine switch at about a tenth of its width (0.15 um, the narrowest the
  kit draws). R_on is about nine times higher and the fine unit's Q on falls from 37 to 4 (tt, by hand;
  every unit on then costs 55.5 % of the coil's conductance; the checker prints these). `bank_loss`
  fails: the amplitude at slow_lv (code (26, 63)) is 271.8 mV; the loop gain, 6.28, still meets its row.
- `fine_unit_missing.py`: 62 fine units. The word has 63 counts, so `fine_steps` fails at every corner
  (62 steps).
- `fine_unit_double.py`: the fine cap at twice the area. dC is more than doubled, because the node
  capacitance does not grow with it: every step is over the row, up to 5.38 MHz at slow, and
  `fine_steps` fails at every corner. The bigger on cap also costs loss (the fine bank's share on,
  26.3 % by hand): `bank_loss` fails too, 268.8 mV at slow_lv (code (9, 63)).

## Reference figures

Figures: `make check-lab LAB=3 SUBMISSION=labs/lab3_banks/reference.py` on 0b91a15 (its summary,
"submission figures", which prints `hand_figures` too). Run it yourself to check.

**Sizes.** Coarse unit: cmim 4.2 um (27.1 fF), switch 14 um / 0.13 um in 4 fingers, rhigh 0.5 um ×
56 um. Fine unit: cmim 2.4 um (9.0 fF), switch 1.3 um / 0.13 um, rhigh 0.5 um × 170 um. Fixed caps
12.7 um (`fixed_cap`; the checker passes them with the rest of the core).

**Kit data** (kit.json, as committed on 0b91a15): off C at tt coarse 9.50 fF, fine 1.32 fF; R_on coarse /
fine 45.4 / 526 ohm at tt, 57.8 / 672 at slow, 40.6 / 467 at fast, 68.0 / 799 at slow_lv, 36.5 / 416 at
fast_hv.

**Units at tt** (`hand_figures`; loss shares of the coil's conductance at 27 C):

| unit | Con (fF) | Coff (fF) | ratio | Q on | Q off | loss share on / off | tau |
|---|---|---|---|---|---|---|---|
| coarse | 13.57 | 4.22 | 3.22 | 141 | 34 | 5.3 % / 6.9 % | 6.5 ns |
| fine | 4.51 | 2.31 | 1.95 | 37 | 112 | 6.8 % / 1.1 % | 9.3 ns |

**The block** (the tuning sweep; coverage is AC times `core.SHIFT_GUESS`, 1.007 on 0b91a15):

| corner | coarse code | coverage (GHz) | fine steps (MHz) | coarse steps up |
|---|---|---|---|---|
| tt | 37 | 1.7867 to 1.8791 | 1.354 to 1.568 | 0 |
| slow | 25 | 1.7744 to 1.8802 | 1.535 to 1.813 | 0 |
| fast | 53 | 1.7923 to 1.8711 | 1.167 to 1.324 | 0 |

The checker picks slow's code with the first guess of the shift (25); the block's benches, with the
shift they measure, use code 24 there (`make all` on 0b91a15).

**Room between coarse codes** (`coarse_overlap`; AC times 1.007, band 60 MHz; 64 codes each):

| corner | largest coarse step (MHz) | fine ranges over the word (MHz) | least room (MHz) |
|---|---|---|---|
| tt | 10.30 | 72.78 to 141.13 | 8.22 |
| slow | 10.39 | 72.91 to 143.97 | 8.43 |
| fast | 10.09 | 72.44 to 136.69 | 7.81 |

- slow_lv, code (25, 63): loop gain 6.81, amplitude 352.8 mV.
- Fine step, hand / sweep: 1.395 / 1.411 MHz at 1.80 GHz, 1.540 / 1.557 MHz at 1.86 GHz.

The checker does not print the hand figures in "Method", "The choices" and "Bias resistors": the
coarse LSB and the fine range over the word, the word's span, the node capacitances and rhigh values,
the resistors' conductance, the sizing at the next grid point and the fixed caps' choice. They come from
the reference's functions on the committed kit.json, run on 0b91a15 with this command:

```sh
.venv/bin/python -c "
import copy, math
from dotank import design
from labs.lab2_tank import reference as t
from labs.lab3_banks import reference as r
kit, f, at = r.kit_data(), 1.01 * 1.86e9, r.sizing_corner()
b = r.size_banks(kit, dict(copy.deepcopy(design.CORE), coarse=None, fine=None))
sz, tt = dict(copy.deepcopy(design.CORE), **b), kit['tt']
print([t.step(sz, (c, 0), 'coarse', tt) for c in (0, 63)], [t.f_of(t.tank_c(sz, (c, 0), tt)) - t.f_of(t.tank_c(sz, (c, 63), tt)) for c in (0, 32, 63)])
print(t.f_of(t.tank_c(sz, (63, 63), tt)), t.f_of(t.tank_c(sz, (0, 0), tt)))
print([(t.node_cap(b[k], 1, r.coff(k, b[k], tt)), r.coff(k, b[k], tt), t.rhigh(b[k]['rb'])) for k in ('coarse', 'fine')])
print(sum(n / (2 * t.rhigh(b[k]['rb'])) for k, n in (('coarse', 63), ('fine', 63))), 1 / t.rp(), 1 / t.rp(temp=125))
print([f / 2 * r.dc_unit('fine', r.unit('fine', w), kit['slow']) / t.c_at(f) for w in (2.40e-6, 2.45e-6)])
print([kit[at]['ron'][k] * r.KIT_W[k] * n * (math.pi * 1.83e9 * t.cmim(b[k]['cap'])) ** 2 * t.rp(temp=125) / r.LOSS[k] for k, n in (('fine', 63), ('coarse', 63))])
print([t.f_of(t.tank_c(dict(sz, coarse=dict(sz['coarse'], cap=dict(w=w, l=w))), (63, 63), kit['fast'])) for w in (4.1e-6, 4.2e-6)])
print(r.fixed_cap(kit, dict(copy.deepcopy(design.CORE), cfix=None, coarse=None, fine=None))[::2], {v: r.coverage_spare(design.CORE, kit, v) for v in ('pre', 'post')})
print(r.hand_figures(b, kit, sz, 'tt'))"
```
