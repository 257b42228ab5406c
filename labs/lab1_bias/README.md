# Lab 1: the tail bias by the UICM, and the pair against the tank loss

dco_core is a cross-coupled npn13G2 pair on an sg13_lv_nmos tail. The tail is a current mirror fed by
IREF. The tail current sets two rows: the amplitude and the core current. The pair's gm sets the third,
the loop gain. In this lab you:

1. extract the unified current-control model (UICM) of sg13_lv_nmos from the kit at tt, slow and fast;
2. size the mirror and the tail as code from that model;
3. measure the mirror's mismatch with a short Monte Carlo;
4. hold the pair's gm against the coil's parallel loss Rp.

`reference.py` is the solution, and the block is built from it: `dotank/design.py` takes IREF, the
mirror and the tail from `reference.BIAS`. So the sizes you produce here are the sizes that go on the
chip. Rp comes from Lab 2 (`labs.lab2_tank.reference.rp_at`).

Sections of Moreira 2021, "Low Power Digitally Controlled Oscillator for IoT Applications" (M.Sc. thesis, UFRGS):
2.5 (eq. 2.4 to 2.8, start-up, steady state, amplitude), 4.3 (eq. 4.16 and 4.17, extracting the
parameters), 4.4 (eq. 4.20 and 4.22, sizing from the inversion level).

## What you write (student.py)

SI units everywhere (A, V, m, S, Hz). The one exception is temperature, which is in degrees C as the
spec table gives it. The kit measurements are given: `kit_sweep`, `gm_id_curve`, `mirror_deck`,
`phi_t`, `sim.run`, and `tank.rp_at` for the coil.

| function | inputs | returns |
|---|---|---|
| `extract_uicm(corner, rundir)` | `'tt'`, `'slow'` or `'fast'`; a run folder | `dict(n=, vt0= V, i_sq= A, phit= V)` |
| `uicm_id(vg, p, w, l)` | gate voltage (V), parameters, W and L (m) | drain current in saturation (A), source and bulk at 0 |
| `gm_id(i_f, p)` | forward inversion level | gm/Id (1/V) |
| `size_tail(p, i_tail, iref)` | parameters at tt | `dict(iref=, mirror=dict(w=, l=, ng=), tail=dict(w=, l=, ng=))` |
| `tail_current(bias)` | your sizes | tail current (A) |
| `mirror_mc(bias, corner, rundir, vds, n=40, seed=11)` | sizes, corner, folder, tail V_DS | `dict(itail=[..], mean=, sigma=)` (A) |
| `current_margin(bias, sigma_rel, limit)` | sizes, sigma/mean of the tail current, row limit (A) | room under the limit at +3 sigma, as a share of it |
| `pair_gm(ic, temp_c)` | collector current (A), temperature (C) | gm of one device (S) |
| `loop_gain(bias, f, temp_c)` | sizes, frequency (Hz), temperature | gm Rp |

`w` is the total width of a device, so one finger is `w / ng`.

## The model in short

The devices sit in saturation, so the reverse current is dropped (thesis 4.3). The model has three
parameters: the slope factor n, the threshold V_T0 and the current per square I_SQ (the thesis calls
it I_SH). With `s = sqrt(1 + i_f)`:

- Id = I_S i_f, with I_S = I_SQ W/L (eq. 4.22 read the other way round);
- (V_P - V_S) / phi_t = s - 2 + ln(s - 1), with V_P = (V_G - V_T0) / n;
- gm/Id = 2 / (n phi_t (1 + s)). This is eq. 2.5 divided by Id. In weak inversion it tends to
  1/(n phi_t); at i_f = 3 it is 2/3 of that, and there V_P = V_S;
- V_DSsat = phi_t (s + 3) (eq. 4.20).

## The choices

These are the constants at the top of `reference.py`.

| choice | value | why |
|---|---|---|
| tail current | 1.25 mA | The amplitude (2/pi) I Rp needs it at the hottest corner (step 6; Lab 2 sizes the coil's L for it). It is the most the current row leaves with its 5 % margin: IREF plus the tail is 1.30 mA, and the Monte Carlo's +3 sigma (3.5 to 3.9 %: sigma 1.15 % for the mirror alone, 1.29 % for the block's core current at tt) and the highest supply (fast_hv, +2.9 % over fast through the tail's output resistance) take it to 1.38 mA at most, under 1.425 mA (`make all` on 0b91a15: 1.3765 mA at tt with the Monte Carlo, 1.380 mA at fast_hv). |
| IREF | 50 uA | IREF charges every mirror and tail gate (step 3). It also adds to the core current. |
| L of mirror and tail | 1 um | Matching and output resistance. The UICM is extracted at this same L. |
| inversion level | i_f = 64 | V_DSsat stays under the tail's V_DS at every corner at 1.2 V and at fast_hv, with the device still small. At slow_lv (1.08 V) the tail's drain sits 25 mV under V_DSsat ("Reference figures"). |
| width grid | 0.5 um | A finger width a layout can draw. |
| extraction device | 4 um / 1 um, V_D = 0.6 V | Same L as the mirror, in saturation over the whole sweep. |

## Method

**1. Extract n, V_T0, I_SQ (thesis 4.3).**

- `kit_sweep(corner, rundir)` returns Id against V_G for the extraction device (V_G 0 to 1.2 V in
  2 mV steps). `gm_id_curve` turns it into gm/Id = d ln Id / dV_G (eq. 4.17).
- Take the maximum of gm/Id, the weak-inversion plateau: n = 1 / (phi_t max). This plays the part of
  eq. 4.16. At very low V_G, leakage bends the curve, so use the maximum, not the first point.
- Walk up in V_G from the peak to where gm/Id first falls to 2/3 of it, interpolating between the two
  samples. That V_G is V_T0. Id there is 3 I_S, and I_SQ = I_S L / W.
- phi_t is kT/q at the corner's temperature: `phi_t(sim.corner(corner)["temp"])`.
- Extract at every corner; the three corners run at different temperatures.
- The fit of Id and gm/Id sees n only in the product n phi_t. A phi_t at the wrong temperature still
  fits, with a wrong n. So the checker also holds n itself: 1.0 to 2.0, and within 10 % of the committed
  extraction (`uicm.json`).

**2. The model functions.** `uicm_id` needs i_f from V_P. The relation has no closed form, so invert
it numerically. The reference bisects on ln i_f. Then Id = I_SQ (W/L) i_f. `gm_id` is the formula
above.

**3. Size the mirror and the tail (thesis 4.4).**

- The mirror device carries IREF at the chosen i_f, so W = IREF L / (i_f I_SQ), rounded to the grid.
  Rounding moves i_f a little; the reference reports the level it actually ends at.
- The tail is `round(I_TAIL / IREF)` fingers of that same device: same W, L and i_f. So the copy
  ratio is a ratio of finger counts. The tail's drain sits one V_BE under the supply, at the pair's
  emitters (`reference.tail_vds`).
- Check V_DSsat = phi_t (sqrt(1 + i_f) + 3) against that drain voltage at every corner.
- Why IREF is not smaller: at fixed tail current, i_f and L, the total gate area of mirror plus tail is
  fixed. Only the charging current changes. The time for IREF to bring the gates to V_GS is about
  (2/3) Cox A V_GS / IREF (`reference.bias_settle`). It grows as 1 + ratio, and it adds directly to
  the start-up time.
- Your `tail_current` returns IREF times the ratio of widths. The kit gives a little less, because the
  mirror sits at V_DS = V_GS and the tail sits lower.

**4. Mirror mismatch.**

- `mirror_deck(bias, corner, vds, mismatch=True, n=n, seed=seed)` writes a deck on the kit's
  `*_mismatch` sections: `setseed`, then a `reset` loop.
- `sim.run(deck, name, rundir)` returns `{'itail_0': .., 'itail_1': .., ...}`. Return the samples,
  their mean and their sample standard deviation (`statistics.stdev`).
- The core current row is then held at IREF + I_tail (1 + 3 sigma). `current_margin` returns the room
  left, (limit - that) / limit, with your own `tail_current`.

**5. The pair against the tank loss (thesis 2.5).**

- Eq. 2.5 in weak inversion gives gm ≈ Id / (n phi_t). A bipolar device follows the exponential law
  with n = 1, so gm = Ic / phi_t, with Ic = I_tail / 2 at rest.
- The cross-coupled pair shows -2/gm across the tank. It starts when gm ≥ 2/Rp (eq. 2.4). It also
  holds the steady state when gm ≥ 4/Rp (eq. 2.8).
- `loop_gain` is gm Rp: your own `pair_gm` at half your own `tail_current`, times Rp = `tank.rp_at(f)`
  at the frequency you are given. The specification asks for 2.5 or more at the worst corner.
- The kit's npn13G2 gives less gm than Ic / phi_t because of its emitter and base resistance.
- The bench's loop gain is lower again: it is net of the core's own losses (bank resistors, switches).

**6. Amplitude (a hand check; there is no function to write).** In the current-limited regime the
pair steers the whole tail current from side to side. The differential tank current is then a square
wave of ±I/2, whose fundamental is (4/pi)(I/2). Into Rp that gives a differential amplitude of
(2/pi) I Rp: eq. 2.7 taken at the fundamental. In the voltage-limited regime the amplitude stops near
VDD (2.5). `reference.amplitude(bias, f)` gives the hand figure; compare it with the block's transient
in the summary.

## Running the checker

```sh
make check-lab LAB=1 SUBMISSION=labs/lab1_bias/student.py
.venv/bin/python -m pytest -q -p no:cacheprovider labs/lab1_bias/checker.py --submission labs/lab1_bias/student.py
.venv/bin/python -m pytest -q -p no:cacheprovider labs/lab1_bias/checker.py --submission labs/lab1_bias/student.py -k uicm_fit
```

The last line runs a single check.

- Runs go to `build/labs/lab1/<submission name>/`. Your file is not touched.
- The summary at the end ("submission figures") prints your figures beside the kit's and the limits.
- With the reference the checker took 45.41 s, 13 passed, by pytest's summary line: `make check-lab LAB=1
  SUBMISSION=labs/lab1_bias/reference.py` on 0b91a15, pinned to cores 2 to 7 with `taskset -c 2-7`
  while a CI run used cores 0 and 1. The untouched `student.py` fails all 13 checks, in 2.15 s (the
  same command with `SUBMISSION=labs/lab1_bias/student.py`).
- Some checks share an input, such as `size_tail`'s sizes or the block built with them. If that input
  fails, every check that needs it fails with the same line, so fix the first one.
- The checker sizes with the committed tt parameters (`reference.uicm_at("tt")`), not with your
  extraction, so each check grades one step.

## The checks (checker.py)

| check | holds | tolerance |
|---|---|---|
| `uicm_fit[tt/slow/fast]` | Your `extract_uicm`, then your `uicm_id` and `gm_id`, against the kit's sweep over i_f 0.1 to 10. The range is judged by the kit's own gm/Id against its plateau, with at least 20 points. Your n itself against the physical range and against the committed extraction at the corner (`uicm.json`, n 1.224 to 1.227). | Id and gm/Id each within 10 % at every point; n from 1.0 to 2.0, and within 10 % of `uicm.json` |
| `tail_sizes` | `size_tail` gives drawable sizes: IREF 1 uA to 1 mA, W 0.15 um to 1 mm, L 0.13 to 10 um, 1 to 400 integer fingers, fingers at least 0.15 um wide. | range |
| `tail_current` | Your `tail_current` against the kit's mirror at tt, tail drain one V_BE under the supply. | 5 % |
| `mirror_sigma` | Your `mirror_mc` sigma/mean against the checker's 40 samples. | 35 % (a sigma from 40 samples scatters by about 11 %) |
| `current_row` | IREF + kit tail current × (1 + 3 sigma) under the row; your `current_margin` (given the checker's sigma) against the same room worked out from your `tail_current`. | 1.5 mA or less; margin within 1 % of the limit |
| `amplitude` | dco_core built with your bias, transient at tt. It runs at the coarse code whose fine range centres the band (Lab 2's tank; code 34 on 0b91a15), with the fine bank all on. | amplitude row, 300 mV or more |
| `core_current` | The same run: VDD pin plus IREF. | 1.5 mA or less |
| `pair_gm[tt/slow/fast]` | `pair_gm` at half the tail current against the kit's npn13G2, and against 4/Rp with Rp at f0 and 27 C (eq. 2.8; 5.27 mS at every corner). | 25 %, and ≥ 4/Rp |
| `loop_gain` | `loop_gain` at the block's resonance (tt) against the `ac_loop` bench. The bench must also meet its row. Like for like: `loop_gain` against your own `pair_gm` at half your own `tail_current`, times `tank.rp_at(f)` at that resonance. | 40 % of the bench, bench ≥ 2.5; 1 % of your own gm Rp |

## Known-bad submissions (tests/cases/lab1/)

CI grades each of these and fails unless the check named in its `MUST_FAIL` fails, while the reference
passes that same check. A case that a check does not catch yet can stay in as a listed miss: it carries
`MISSED = "reason"` beside `MUST_FAIL`. CI prints it under "listed misses" and does not fail on it; once
the check catches it, CI fails until `MISSED` is dropped. No Lab 1 case is a listed miss.

The outcomes below are from `make check-lab LAB=1 SUBMISSION=tests/cases/lab1/<case>.py` on 0b91a15.

- `slope_one.py`: the slope factor forced to 1. The model's weak-inversion gm/Id is then too high by n:
  at worst +25.1 to +26.8 % over the corners. Id is off by up to 61.4 %, and n is 18.3 to 18.5 % under
  the committed extraction. `uicm_fit` fails at every corner.
- `phit_300k.py`: the extraction takes phi_t at 300 K at every corner. Id and gm/Id still fit the kit
  as well as the reference's do (at worst 4.2 % and 2.0 %), because the fit sees only n phi_t. n comes
  out 1.625 at slow (125 C), 32.7 % over the committed 1.224, and 0.951 at fast (-40 C), under 1.
  `uicm_fit` fails at slow and fast; tt passes.
- `tail_half_width.py`: the tail has half its fingers (12, 50 um). The tail current halves (kit:
  0.6126 mA), and the block fails `amplitude` (259.2 mV at code (34, 63)). The sizes stay drawable and
  the current row gets easier; only the block's own transient shows the error.
- `iref_amps.py`: IREF written as 50 (meant as uA, read as A). `tail_sizes` fails ("iref 50 A outside
  1e-06..0.001 A"), and so does every check that needs the sizes: 10 fail, the three `uicm_fit` pass.
- `tail_current_text.py`: `tail_current` gives its answer as text ('1.2 mA'). `tail_current` fails in one
  line naming the function and what it returned. `current_row` and `loop_gain` call it too, and fail
  with the same line.
- `rp_at_f0.py`: `loop_gain` takes the coil's Rp at f0 (`tank.rp()`), not at the frequency it is given.
  At the block's 1.7820 GHz it predicts 18.34 against 17.39 from its own `pair_gm` and `tank.rp_at(f)`:
  +5.46 %, past the 1 %. Against the bench's 13.18 it is well inside the 40 %, so only the like-for-like
  term catches it.

## Reference figures

Figures: `make check-lab LAB=1 SUBMISSION=labs/lab1_bias/reference.py` on 0b91a15 (its summary,
"submission figures"). Run it yourself to see them again.

| figure | tt | slow | fast |
|---|---|---|---|
| n | 1.227 | 1.224 | 1.224 |
| n, the committed extraction (`uicm.json`) | 1.227 | 1.224 | 1.224 |
| V_T0 (mV) | 256.7 | 226.8 | 254.3 |
| I_SQ (nA) | 196.2 | 185.3 | 181.9 |
| UICM against the kit, Id / gm/Id (%) | 3.4 / 1.5 | 4.2 / 2.0 | 1.0 / 1.1 |
| pair gm, Ic/phi_t against kit (mS) | 24.16 / 20.74 | 18.22 / 15.35 | 31.11 / 27.30 |

`uicm.json` also holds slow_lv and fast_hv: the same sections and temperatures as slow and fast, so the
same parameters.

**Tail current at tt.** Claimed 1.2500 mA, kit 1.2108 mA (tail drain at 0.397 V).

**Mirror mismatch.** Sigma 1.15 %. The core current at +3 sigma is 1.3028 mA with the kit's tail
current (13.1 % under the row). `current_margin` on the claimed 1.25 mA gives 10.4 %.

**The block at code (34, 63), tt:**

- amplitude 538.1 mV;
- core current 1.3150 mA;
- 4/Rp = 5.27 mS;
- loop gain at 1.7820 GHz: 17.39 predicted, 17.39 from the reference's own `pair_gm` and `rp_at`,
  13.18 from the bench.

The checker does not print the figures below. They come from the reference's own functions, run on
0b91a15 with this command (the V_DS runs a small ngspice deck per corner):

```sh
.venv/bin/python -c "
from labs.lab1_bias import reference as r
b = r.BIAS
print(b['mirror'], b['tail'], round(b['i_f'], 1))
for c in ('tt', 'slow', 'fast', 'slow_lv', 'fast_hv'):
    p = r.uicm_at(c)
    i_f = b['iref'] / (p['i_sq'] * b['mirror']['w'] / b['mirror']['l'])
    print(c, round(r.vdsat(i_f, p), 3), round(r.tail_vds(b, c, 'build/mine/vds/' + c), 3))
print(r.bias_settle(b, r.uicm_at('tt'), r.cox('tt')), [r.amplitude(b, f, temp=T) for T in (27, 125) for f in (1.80e9, 1.86e9)])"
```

**Sizes.** Mirror 4 um / 1 um, one finger, at i_f 63.7 after rounding. Tail 25 of the same fingers
(100 um).

**V_DSsat against the tail's V_DS** (`reference.vdsat` at each corner's own i_f, and
`reference.tail_vds`: the supply less one V_BE at the corner):

| corner | V_DSsat (V) | V_DS (V) |
|---|---|---|
| tt | 0.286 | 0.397 |
| slow | 0.387 | 0.482 |
| fast | 0.228 | 0.343 |
| slow_lv | 0.387 | 0.362 |
| fast_hv | 0.228 | 0.463 |

At slow_lv the tail's drain sits 25 mV under its V_DSsat: by the UICM's measure the tail is out of
saturation there. The block's core current at slow_lv is the lowest of the five corners (1.271 mA on
the schematic, `make all` on 0b91a15), and so is its amplitude (355.5 mV on the schematic and 341.9 mV
after extraction, 18 % and 14 % over the row).

**Gate charge time** (`bias_settle`): 10.9 ns at tt.

**Hand amplitude** `(2/pi) I Rp` at 1.25 mA, over 1.80 to 1.86 GHz: 584 to 624 mV with the coil at
27 C (Q 12), 426 to 455 mV at 125 C (Q 8.74). The transient reads lower for two reasons: the kit's tail
current is lower, and the banks add their loss (the block's hand figure, `dotank/hand.py`, takes Lab 3's
`bank_g`).
