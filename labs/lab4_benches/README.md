# Lab 4: the benches

A block is only as proven as the benches that measure it. Every figure on dco_core's datasheet comes
from three ngspice decks in `benches/`: the start-up transient, the AC tuning sweep and the AC loop
gain. In this lab you write those benches yourself, as ngspice control decks, and run them on the
reference block through the lab's harness. The checker runs your benches and the reference's on the
same block and holds each figure against the reference's.

`reference.py` is the solution, and its decks are the project's own benches: it reads
`benches/tran.cir`, `tune_ac.cir` and `ac_loop.cir`, so the flow and the lab measure with the same text.

Sections of Moreira 2021, "Low Power Digitally Controlled Oscillator for IoT Applications" (M.Sc. thesis, UFRGS): 2.3 (eq. 2.1,
a frequency gain df/dV), 2.4 (eq. 2.2, 2.3: Rp and Q), 2.5 (eq. 2.4, 2.7, 2.8: start-up, amplitude,
steady state).

## What you write (student.py)

The circuits of the benches are given (`reference.circuit(name)`: a bench's text up to `.control`).
You write the `.control` blocks of `TRAN` and `LOOP`, the control lines of the tuning sweep, and one
function per figure. Each function gets the harness `h` and returns the figure in SI units (pushing in
MHz/V).

| function | returns | bench |
|---|---|---|
| `frequency(h)` | oscillation frequency (Hz) | `TRAN` |
| `amplitude(h)` | steady differential amplitude, peak (V) | `TRAN` |
| `startup(h)` | time to 90 % of the steady amplitude (s) | `TRAN` |
| `core_current(h)` | supply current, VDD pin plus IREF (A) | `TRAN` |
| `pushing(h)` | df/dVDD around VDD ±5 % (MHz/V) | `TRAN` at two supplies |
| `tuning(h, codes)` | `{code: f0}`, small-signal resonance (Hz) | `TUNE` |
| `loop_gain(h)` | gm Rp at the code's own resonance | `LOOP` (and your `tuning`) |

A code is `(coarse word, fine count)`, as in Lab 2.

## The harness (harness.py)

`Harness(rundir)` is dco_core (`dotank.design.CORE`) with the benches' coil model at tt (27 C, VDD
1.2 V), at the coarse code whose fine range (Lab 2's `tank_c`) centres the band, with the fine bank off:
code (34, 0) on 0b91a15.

- `h.run(deck, name, **overrides)` fills the deck's `{{NAME}}` placeholders, runs batch ngspice in
  `h.folder(name)` and returns `{measure: value}`: every line `name = value` that ngspice prints (a
  `meas` result or a `print` of a scalar), lower-cased.
- The placeholders are those of `benches/*.cir`, from `dotank.benches.values`: `DUT`, `XDUT`,
  `GATES` (the code), `VDD`, `IREF`, `TSTOP`, `TWIN`, `TMAX`. An override replaces one, e.g.
  `h.run(deck, "hi", VDD=1.26)`, or fills one only you use (`F0`, `RP`, `SWEEP`).
- `h.sz`, `h.code` and `h.vdd` are the sizes, the code and the corner's supply (tt: 1.2 V).
- The harness's transient is shorter than the flow's: 50 ns, window from 25 ns (the flow: 80 and 50 ns).
- A run whose rendered files equal an earlier one's is read from `build/labs/lab4/cache/` (ngspice is
  deterministic here). `make clean` empties it.

## The benches

**1. Start-up transient (`tran.cir`).** The supply and IREF step up at 1 ns, a 20 uA kick of 0.1 ns
starts the tank, and `tran 2p {{TSTOP}} 0 {{TMAX}}` runs it. `let vd = v(p)-v(n)` is the differential
output. From the one run:

- **Amplitude.** `meas tran vmax max vd from={{TWIN}} to={{TSTOP}}`, the same for `min`, then
  `let amp = (vmax-vmin)/2`. This is the peak of the differential swing, the row's "300 mV peak". It is
  also what the hand figure (2/pi) I Rp gives (thesis 2.5 eq. 2.7, at the fundamental; Lab 1, step 6).
  Peak to peak is twice that.
- **Start-up.** The time at which vd first rises through 90 % of that steady amplitude:
  `let thr = 0.9*amp`, then `meas tran t90 when vd=$&thr rise=1`. `$&thr` puts the vector's value
  into the meas line. 90 % is the row's definition. A lower threshold times the early exponential
  growth, not the settling.
- **Frequency.** A period runs from one crossing to the next crossing in the same direction. So take
  rising zero crossings only, 40 periods apart: `when vd=0 rise=2 from={{TWIN}}` and `rise=42`, then
  `let freq = 40/(tp2-tp1)`. ngspice interpolates each crossing, and 40 periods average out the time
  step. `cross=` counts rising and falling crossings: 40 of them are 20 periods.
- **Core current.** `meas tran ivdd avg i(vdd) from={{TWIN}} to={{TSTOP}}`. ngspice reports a voltage
  source's current as the current flowing into its + node through the source. A supply that delivers
  current therefore reads negative: `let icore = -ivdd`. The IREF source hangs from the vdd node
  (`iref vdd iref`), so i(vdd) carries the DUT's VDD pin, the coil's centre tap (the tail current)
  and IREF: everything the core takes from the supply. The row counts IREF (Lab 1). The centre tap
  `vct` alone carries only the tail current.

**2. Supply pushing.** Run the same transient at VDD (1 - PUSH) and VDD (1 + PUSH), with
`PUSH = dotank.benches.PUSH` (0.05). Then df/dVDD = (f_hi - f_lo) / (2 PUSH VDD), in MHz/V. This is the
frequency gain of thesis 2.3 eq. 2.1, with the supply as the control. The central difference cancels
the curvature of f(VDD) to first order. A difference from the nominal supply spans half the step,
so dividing it by the full 10 % halves the figure. Only the supply moves: the gate drive of the banks
(1.2 V) and IREF stay.

**3. Tuning sweep (`tune_ac.cir`).** This bench is small-signal and cheap (three codes ran in 0.51 s in
the empty-cache run under "Running the checker"), so the flow sweeps every code of the word with it:

- An AC current of 1 A flows into P and out of N (`iac n p dc 0 ac 1`), so the tank's differential
  admittance is Y = 1/(v(p)-v(n)). At resonance Im Y = 0.
- For each code, the control lines set the gates (`alter v<gate> dc = 0 or VDD`, only those that
  change; `dotank.benches.gates` and `node` name them). They run `ac lin 3` at 0.9 and 1.1 times the
  code's estimate (`estimate_f`, Lab 2's tank). Then `let yt = 1/(v(p)-v(n))` and
  `wrdata tune.txt real(yt) imag(yt)`, with `set appendwrite`, and `destroy all`.
- `read_tune(path, codes)` fits omega Im Y, a line in omega^2 for an ideal LC tank, as a quadratic in
  omega^2 over the three points. Its root is omega0^2.
- The oscillation sits above the small-signal resonance (the large-signal shift): at (34, 0), 1.90010
  GHz in transient against 1.88614 GHz in AC, +0.74 %. So a tuning sweep done in transient fails the
  0.2 % check.

**4. Loop gain (`ac_loop.cir`).** The coil is removed. P and N are held at VDD (the centre tap's DC
level) by sources with 0.5 V AC in opposite phase, 1 V differential.

- `let ydiff = -(i(vp)-i(vn))/2` is the differential admittance of the core. The minus sign is the
  same source convention as above.
- The pair shows -2/gm across the tank, so gm = -2 Re(Y_diff). That is the core's net gm, after its
  own losses (banks, bias resistors).
- The loop gain is gm Rp at the code's own resonance f0, which comes from your tuning sweep. Rp is
  the coil model's parallel loss there: Rp = Q(f0) omega0 L = (omega0 L)^2 / (2 RS) (Moreira 2021,
  section 2.4, eq. 2.2 and 2.3; Lab 2's `rp_at`, with RS at the corner's temperature: 27 C at tt). Pass
  both in: `F0=`, `RP=`.
- Start-up needs gm Rp ≥ 2 (eq. 2.4); holding the steady state wants ≥ 4 (eq. 2.8). The row asks for
  2.5 at the worst corner. With f in place of omega, Rp and the loop gain are 2 pi too low.

## Running the checker

```sh
make check-lab LAB=4 SUBMISSION=labs/lab4_benches/student.py
.venv/bin/python -m pytest -q -p no:cacheprovider labs/lab4_benches/checker.py --submission labs/lab4_benches/student.py
.venv/bin/python -m pytest -q -p no:cacheprovider labs/lab4_benches/checker.py --submission mine.py -k pushing
```

- Runs go to `build/labs/lab4/<submission name>/submission/` (yours) and `.../reference/`. Your file is
  not touched.
- The summary ("submission figures") prints each of your figures beside the reference bench's.
- With the reference, the checker took 126.60 s on an empty cache, by pytest's summary line: a clean
  clone of 0b91a15, `make check-lab LAB=4 SUBMISSION=labs/lab4_benches/reference.py`, pinned to cores
  2 to 7 with `taskset -c 2-7` while a CI run used cores 0 and 1. That is three transients of 40.7,
  41.1 and 41.9 s, run one after another, and three AC runs of 0.51 to 0.72 s (each run's `seconds` in
  its `measures.json`). The same command again took 1.09 s, with every run cached. A transient of
  yours that differs from the reference's costs one more run.
- The untouched `student.py` fails every check, without a run (7 failed in 0.95 s).

## The checks (checker.py)

Each check runs your function on its harness and the reference's on the same block, code and corner.

| check | holds | tolerance | why this tolerance |
|---|---|---|---|
| `tuning` | f0 at (0, 0), the harness's code (34, 0) and (63, 63): the word's two ends and the graded code | 0.2 % each | The flow's run-to-run tolerance. Under the large-signal shift (+0.74 %). |
| `frequency` | transient frequency | 0.2 % | The same; a factor of 2 is +100 %. |
| `amplitude` | peak differential amplitude | 3 % | A window or step choice moves it little; peak to peak is +100 %. |
| `startup` | time to 90 % | 10 % | 10 % for 90 % reads -51 %; the window moves it under 0.1 %. |
| `core_current` | VDD pin plus IREF | 1 % | IREF is 50 uA of 1.32 mA, 3.8 %. A wrong sign is -200 %. |
| `pushing` | df/dVDD | 10 % | One supply only (+57 %), or a wrong sign, shows. |
| `loop_gain` | gm Rp | 5 % | f for omega is -84.6 %; Rp at the coil's f0 (1.83 GHz) for the code's resonance (1.88614 GHz) is -5.9 %. |

## Known-bad submissions (tests/cases/lab4/)

CI grades each of these and fails unless the check named in its `MUST_FAIL` fails, while the reference
passes that same check. A case that a check does not catch yet can stay in as a listed miss: it carries
`MISSED = "reason"` beside `MUST_FAIL`. CI prints it under "listed misses" and does not fail on it; once
the check catches it, CI fails until `MISSED` is dropped. No Lab 4 case is a listed miss. Each case
imports the reference and changes one thing.

Figures: `make check-lab LAB=4 SUBMISSION=tests/cases/lab4/<case>.py` on 0b91a15 (code (34, 0)), each
case's figure against the reference bench's, as its failure line gives them.

| case | the change | figure (reference) | fails |
|---|---|---|---|
| `amp_peak_to_peak.py` | `let amp = vmax-vmin` | 1245.06 mV (622.53) | `amplitude` |
| `freq_both_crossings.py` | `cross=` for `rise=` | 3.8004 GHz (1.9001) | `frequency` |
| `startup_ten_percent.py` | `let thr = 0.1*amp` | 6.047 ns (12.43) | `startup` |
| `current_sign_no_iref.py` | `avg i(vct)` for `avg i(vdd)`: the tail alone, sign flipped | -1.2729 mA (1.3229) | `core_current` |
| `loop_f_for_omega.py` | Rp = Q f L | 2.294 (14.856) | `loop_gain` |
| `pushing_one_supply.py` | (f(VDD + 5 %) - f(VDD)) over the full 10 % step | -0.633 MHz/V (-1.483) | `pushing` |

Read at the centre tap with the sign right (`let icore = ivdd`), the current would be 1.273 mA (the
case's figure with its sign turned), -3.78 %. The 1 % check fails that too. It is not a CI case.

## Reference figures

Figures: `make check-lab LAB=4 SUBMISSION=labs/lab4_benches/reference.py` on 0b91a15 (its summary,
"submission figures"): tt, code (34, 0), the harness's 50 ns transient. The loop's gm and the figures at
the two supplies are from the same run's `measures.json` under
`build/labs/lab4/reference/reference/` (`loop/`, `push_lo/`, `push_hi/`); Rp is Lab 2's `rp_at` at f0
(27 C).

| figure | value |
|---|---|
| f0 (AC) at (0, 0), (34, 0), (63, 63) | 2.16993, 1.88614, 1.64296 GHz |
| frequency | 1.90010 GHz |
| amplitude | 622.53 mV |
| start-up (90 %) | 12.43 ns |
| core current | 1.3229 mA |
| pushing | -1.483 MHz/V (f 1.900205 GHz at 1.14 V, 1.900027 GHz at 1.26 V) |
| loop gain | 14.856: gm 18.43 mS, Rp 806.2 ohm at 1.88614 GHz |

Over the ±5 % supply, the amplitude moves from 613.8 to 630.8 mV and the core current from 1.3034 to
1.3411 mA (the mirror holds the tail current to 3 %), and the frequency by 178 kHz. The pushing is small,
so its figure depends on where the window sits. The table below comes from the reference's `TRAN` on
the harness at VDD and at VDD -+ 5 %, with the window and the step overridden, run on 0b91a15 in a clean
clone (cores 2 to 7 with `taskset -c 2-7`, other jobs on the machine; 615 s wall, the checker's three
runs read from the cache):

```sh
.venv/bin/python -c "
from labs.lab4_benches import reference as ref
from labs.lab4_benches.harness import Harness
h = Harness('build/mine/windows')
for name, o in (('checker', {}), ('flow', dict(TSTOP=80e-9, TWIN=50e-9)), ('step', dict(TMAX='1p'))):
    m = {k: h.run(ref.TRAN, f'{name}{k}', VDD=h.vdd * (1 + k * 0.05), **o) for k in (0, -1, 1)}
    print(name, m[0]['freq'], m[0]['amp'], m[0]['t90'], m[0]['icore'], (m[1]['freq'] - m[-1]['freq']) / (0.1 * h.vdd) / 1e6)"
```

| transient (length, window from) | frequency | amplitude | start-up | core current | pushing |
|---|---|---|---|---|---|
| 50 ns, 25 ns (the checker) | 1.900103 GHz | 622.53 mV | 12.426 ns | 1.3229 mA | -1.483 MHz/V |
| 80 ns, 50 ns (the flow) | 1.899965 GHz | 622.41 mV | 12.425 ns | 1.3163 mA | -1.608 MHz/V |
| 50 ns, 25 ns, largest step 1 ps | 1.900424 GHz | 622.51 mV | 12.424 ns | 1.3229 mA | -1.483 MHz/V |

The 1 ps step leaves the pushing as it was: f moves by 178 kHz over the 10 % step with either step, to
the 1 kHz that ngspice prints. The window moves it by 8.4 %: the frequency itself still drifts, by
0.14 MHz between the two windows. That is why the check compares your bench with the reference's at the
same window.
