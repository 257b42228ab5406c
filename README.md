# dotank

A reference digitally controlled LC oscillator (DCO) on IHP SG13G2 that anyone can re-prove, and the
graded Python design labs that teach it (Labs 1 to 5: `labs/`). The user's request is the dotank brief;
the thesis it builds on is Moreira 2021, "Low Power Digitally Controlled Oscillator for IoT Applications" (M.Sc. thesis, UFRGS). Both stand, with a
one-page index, in the shared reference documents beside the checkout (`../shared/reference`).

## The two commands

```sh
make all    # main job: dco_core through every bench, layout, DRC, LVS, R and C extraction and the
            # post-layout benches; datasheet/dco_core.md and its layout picture
make test   # the tests (what CI runs): the same reference plus every planted fault, held against the spec table
```

and, for a student, `make check-lab LAB=1 SUBMISSION=labs/lab1_bias/student.py`: one lab's checker on one
submission, without the block's flow (see "Labs").

Both set up what they need on a fresh machine: `.venv` (Python 3.11: hdl21, ihp-hdl21, pytest, from
`env/requirements-hdl.txt`) and `.venv-pex` (Python 3.12: klayout-pex, from `env/requirements-pex.txt`).
They need the tools of the `chip` machine on PATH (ngspice 45, KLayout 0.30) and the kit under
`PDK_ROOT` (default `/opt/pdk`, with `ihp-sg13g2`). Without the kit every kit test reports `nokit` and fails.

`make all` prints one line per step (`[case i/n mm:ss] what runs`), then a verdict table, the
open-figures list and the verdict line. It exits 0 when the block meets its spec (every binding row met
at every corner in both views, no sign-off check missed), else 1 and make reports the error. The verdict
line says "no release" while the open-figures list holds an entry: the spec table's `[[open]]` entries
(rows not yet met or cells not yet measured, `specs/dco.toml`) and what the brief asks for that is not
built at all (`specs/unbuilt.toml`: the flash TDC, its checks and faults, Lab 6, the second coarse band).
A binding row on the list would count as not met; today none is there. The list holds 10 entries: the
spec table's two (post-layout pushing and phase noise, stretch rows run on the schematic only) and the 8
of `specs/unbuilt.toml`. So `make all` exits 0 and still says "no release". CI (`tests/conftest.py`)
prints the list at the end of every run, and the labs' listed misses (known-bad submissions a check does
not catch yet).
`make all` writes `build/ref/datasheet.md` and the layout picture and publishes both to `datasheet/`;
the datasheet and the milestone name the run that made them (command and commit). `make test` writes
under `build/` only; a test fails when the committed datasheet differs from the run's, at the corners the
run holds, beyond the run-to-run tolerance (0.2 %; 3 % for the cells that take the Monte Carlo, which
CI's short form runs with 8 samples). Run one of the two at a time in a checkout: each case
has one build folder (`build/<case>`). The layout steps run in a thread beside the pre-layout benches.
The ngspice runs of all cases share one pool of workers sized from the cores the process may use
(`os.sched_getaffinity`), one thread per ngspice run.

`make all` on 0b91a15, in a clean clone with fresh venvs, pinned to cores 2 to 7 (`taskset -c 2-7`)
while a CI run used cores 0 and 1: 1921 s wall (32:01, the venvs' set-up included; the flow's last step
began at 30:39), exit 0, verdict "every binding row met; no release: the open-figures list holds 10
entries". Every binding row is met at all five corners in both views, with the rows' 40-sample Monte
Carlo in both views. The ngspice runs took 2194 s on the schematic and 3402 s on the extracted layout,
each run's own time summed (`report.json`, `seconds`). Its datasheet and milestone are the published
`datasheet/` and `specs/MILESTONE.md` (commit 4df7d6f). On e822251 two `make all` runs side by side gave
the same extracted netlists (kpex's but for its date line; the full and the reduced byte for byte) and
the same datasheet table and milestone (measured on an earlier commit; not rerun).

`make test` as CI runs it (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone with
`../shared` beside it, venvs included): CI timing of the final head: in its closing note (`issues stops`).

### What CI runs and what make all runs

The reference runs in one of two forms (`flow.REF`, `flow.REF_SHORT`):

- **Long form: `make all`.** All five corners of the spec (tt, slow, fast, slow_lv, fast_hv), both
  views (schematic "pre", R and C extracted layout "post"), every bench. The coarse tuning sweep takes
  every coarse code with the fine bank off and on. The rows' Monte Carlo runs in full in both views: 40
  samples (seeds 11 to 14, 10 each), the fine steps (AC) at tt and at the view's corner with the largest
  fine step, amplitude and core current (transient) at tt at both codes in use. The gate holds every row
  to those samples, and a test holds the published datasheet to them (`tests/test_datasheet.py`). In the
  run on 0b91a15 the largest-step corner was slow in both views.
- **Short form: CI** (`make test`; `tests/conftest.py` runs `flow.REF_SHORT`). Three corners: tt,
  slow_lv and fast_hv (tt and the two supply extremes), both views, every bench. Since 92010d4 the
  Monte Carlo is short in both views (`core.MC_SHORT`): seed 11, 8 samples, at tt, with the fine bank off
  (fine steps, amplitude and core current); and the coarse tuning sweep is short: every coarse code with
  the fine bank off and the word's two extremes, then the fine bank on only at the codes whose top lies
  over the band by at most 1.5 times the code's fine range (`core.candidates`), where the band may fall.
  The gate does not hold the short form to the rows' 40 samples (`flow.full_mc`). On 0b91a15 itself the
  short form ran the schematic's Monte Carlo as the long form does (40 samples) and the whole coarse
  sweep; only the post-layout Monte Carlo was short. slow and fast are the same sections as slow_lv and
  fast_hv at 1.2 V; CI does not run them. The planted-fault cases run beside the reference, each at what
  its case file asks.

## The block: dco_core

One Hdl21 generator (`dotank/gen.py`, with ihp-hdl21) writes the core, both its simulation netlist and
its LVS schematic (flat CDL, `dotank/cdl.py`). Sizes live in one place, `dotank/design.py`, which takes the
coil from Lab 2's reference, IREF, the mirror, the tail and the pair from Lab 1's (the tail sized by the
UICM from the committed kit extraction `labs/lab1_bias/uicm.json`), and the fixed caps and both banks from
Lab 3's (`fixed_cap`, `size_banks`, on the committed kit data `labs/lab3_banks/kit.json`): 6 binary
coarse bits (bit b is 2^b unit cells, 63 in all), 63 unary fine units, pins
`VDD VSS P N IREF C[5:0] F[62:0]` (netlisted `C_5 .. C_0`, `F_62 .. F_0`; the fine word is
thermometer-coded, its binary-to-thermometer decoder is digital and outside the core). Print the sizes
with `.venv/bin/python -c "from dotank import design; print(design.CORE)"`.

A unit cell (coarse or fine) is a cap_cmim from each tank port to its switch node, an sg13_lv_nmos
switch between the two switch nodes and an rhigh from each switch node to VSS (the switch's drain/source
bias). Coarse unit: cmim 4.2 um x 4.2 um, switch 14 um / 0.13 um in 4 fingers (as drawn), rhigh 0.5 um x
56 um. Fine unit: cmim 2.4 um x 2.4 um, switch 1.3 um / 0.13 um, rhigh 0.5 um x 170 um. A coarse bit is
2^b coarse unit cells with their gates tied, each with its own switch and resistors. Each fine unit also
has a dantenna (0.78 um x 0.78 um n+ diode to the substrate) on its gate: the fine switch's gate
(0.17 um2) is too small for its gate line's metal under the kit's antenna rules (Ant.b, ratio 200
without a diode; with one the limit is Ant.e, 20000). Before the diodes came (ce7fd42) the reference
drew 63 Ant.b violations at each of Metal3 to TopMetal2 (measured on an earlier commit; not rerun). The
cross-coupled npn13G2 pair (Nx = 4) sits on an sg13_lv_nmos tail mirrored from IREF (a 4 um / 1 um
mirror device, the tail 25 fingers of it, 100 um); two anti-parallel cap_cmim, 12.7 um x 12.7 um, form
the fixed tank cap.

The spiral is outside the LVS cell: benches attach a stated coil pi-model at P/N (`benches/coil.inc`,
Lab 2): L = 5.5 nH differential with centre tap, series loss for Q = 12 at 1.83 GHz at 27 C, 70 fF to
substrate per side. The winding is TopMetal2, so its series resistance rises with temperature at the
metal's sheet-resistance coefficient, 3800 ppm/K (the SG13G2 process specification, section 2.13, as
issue 18 quotes it: the kit's PDF could not be read on this machine). The benches render the coil at
each corner's temperature: Q 12.00, 8.74 and 16.10 and Rp at f0 759, 553 and 1018 ohm at 27, 125 and
-40 C (hand, Lab 2's `q_at` and `rp`; the datasheet prints the same).

### Hand analysis (Labs 1 to 3, dotank/hand.py; specs/MILESTONE.md; tests/test_hand.py)

The numbers were chosen by hand first, then confirmed by the benches. That analysis is code: Lab 1's
reference (`labs/lab1_bias/reference.py`: UICM, tail, mirror mismatch, pair gm), Lab 2's
(`labs/lab2_tank/reference.py`: the coil and its Q at each corner's temperature, Rp, tank capacitance per
code from the kit's model constants, cmim and rhigh with its end caps, and the switch's off capacitance
measured from the kit) and Lab 3's (`labs/lab3_banks/reference.py`: the banks and fixed caps, the
banks' conductance `bank_g`, the layout's wiring for the post-layout view), and `dotank/hand.py` puts
them together into one hand figure per binding row at each corner (the first milestone). Per corner the
hand takes the corner's temperature and supply. The amplitude is (2/pi) I over the coil's conductance
plus the banks' (`bank_g`). The post-layout view adds the layout's wiring across P-N and at each switch
node. Coverage is the hand's own best coarse code (its fine range times Lab 3's large-signal shift,
`SHIFT` 1.007). The core current takes the kit's mirror at the tail's drain averaged in oscillation (its
rest plus A/pi, A the differential peak), with the output conductance from a 0.3 V step.

Figures in this list: "hand" figures are the labs' reference functions on 0b91a15, run with
`.venv/bin/python -c` (Lab 2's `q_at`, `rp`, `rp_at`, `c_at`, `cmim`, `rhigh`, `node_cap`, `tank_c`,
`step` and `f_of`; Lab 1's `tail_current`, `core_current`, `amplitude`, `loop_gain`, `pair_gm`, `vdsat`,
`tail_vds`, `bias_settle` and `pair_op` for the kit's gm, at each corner of the spec; Lab 3's
`hand_figures`, `coverage_spare` and `fixed_cap` on its `kit.json`), for example
`.venv/bin/python -c "from labs.lab2_tank import reference as t; print(t.rp_at(1.80e9, temp=125), t.rp_at(1.86e9, temp=125))"`.
Figures marked "bench" are from `make all` on 0b91a15 (`build/ref/sim_pre.json`, `sim_post.json`,
`report.json`, `datasheet.md`, `MILESTONE.md`, `pex/pex.out`).

1. **Coil, L = 5.5 nH, sized hot.** The amplitude is current-limited: the pair steers the tail current
   I fully, so the differential amplitude is (2/pi) I Rp (the fundamental of I_tail Rp, Moreira 2021,
   section 2.5, eq. 2.7), with Rp = Q omega L (section 2.4, eq. 2.2 and 2.3). The core current row allows
   1.5 mA and needs 5 % margin over mismatch and supply (at most 1.425 mA), so the tail carries 1.25 mA
   (Lab 1). The coil's Q falls with temperature (the TopMetal2 winding's resistance rises 3800 ppm/K): Q
   8.74 at 125 C. Lab 2's `size_coil` takes the smallest L on a 0.5 nH grid whose
   (2/pi) I Rp(1.80 GHz, 125 C) (1 - 13.5 % bank loss) reaches 1.15 x 300 mV = 345 mV: at 4.0 nH that is
   267.8 mV, at 5.0 nH 334.8 mV, at 5.5 nH 368.3 mV (hand). At 5.5 nH Rp is 734 to 784 ohm over the band
   at 27 C and 535 to 571 ohm at 125 C; the tank then needs 1.375 pF at 1.83 GHz (hand).
2. **Bias** (Lab 1): IREF = 50 uA, inversion level 64 (63.7 after rounding; V_DSsat 0.286 V under the
   tail's V_DS of 0.397 V at tt), so W/L = IREF / (i_f I_SQ) gives a 4 um / 1 um mirror; the tail is
   25 fingers of the same (100 um): I_tail = 1.25 mA, core current 1.30 mA (hand). IREF charges the mirror
   and tail gates in 10.9 ns at tt (hand, `bias_settle`; start-up from the IREF step). At slow_lv the
   tail's drain sits at 0.362 V, under its V_DSsat of 0.387 V (hand, `tail_vds` and `vdsat`); the bench's
   core current there is the lowest of the five corners, 1.271 mA on the schematic.
3. **Loop gain:** gm = Ic / phi_t = 24.16 mS per device at 27 C (Ic = 0.625 mA); gm Rp = 17.7 to 18.9
   over the band at 27 C, 9.75 to 10.4 at 125 C and 30.6 to 32.7 at -40 C (hand, `loop_gain` with the
   coil's Rp at the corner's temperature), far above eq. 2.4 (gm >= 2/Rp) and eq. 2.8 (>= 4/Rp) of
   Moreira 2021, section 2.5. The kit's npn13G2 gives 20.74 mS at this current at tt (its emitter and
   base resistance; 11 to 16 % under Ic / phi_t at the five corners, `pair_op`). The bench's gm is net of
   the core's own losses (banks, bias resistors): the bench reads 0.70 to 0.79 of Ic / phi_t Rp (bench
   over hand in the milestone, every corner, both views) and so 0.83 to 0.89 of the kit's gm Rp.
4. **Coverage:** the MIM caps move +-10 % over the corners (cap_wcs / cap_bcs), so at one code f moves
   about 4 to 5 % (hand, code 37 with half the fine bank on: 1.8200 GHz at tt, 73.4 MHz down at slow,
   83.1 MHz up at fast), plus the band (60 MHz) and the layout's wiring. The coarse bank spans that with
   room: unit cell 4.2 um x 4.2 um cmim (27.1 fF), switch 14 um / 0.13 um (Lab 3 sizes both). On, a unit
   adds 13.6 fF in series, off 4.2 fF at tt (its switch node 12.2 fF to VSS: the kit's off C of the
   switch, 9.5 fF, and the rhigh's end cap), so dC = 9.35 fF (Lab 3's `hand_figures`); the coarse LSB is
   10.4 MHz at code 0 and 5.1 MHz at code 63 at tt, and 63 LSBs span 421 MHz at tt with half the fine
   bank on (hand, Lab 2's `step` and `tank_c`). Bench, AC: the word runs 1.6430 to 2.1699 GHz at tt on the
   schematic.
   The layout's wiring adds about 160 fF to each of P and N (the buses, the rims of the bottom plates
   under them): the extraction gives 161.61 fF on P and 162.85 fF on N, 23.48 fF of it between P and N
   (bench, `pex/pex.out`). The hand's post-layout view takes Lab 3's figures (`C_WIRE_GND`, `C_WIRE_PN`,
   from the extraction of an earlier build of the same layout; measured on an earlier commit, not rerun):
   143 fF from each of P and N to ground and 24 fF between them, 95.5 fF across the tank (the coupling
   whole, the two sides to ground in series), and 5.15 fF (coarse) and 1.15 fF (fine) at each switch
   node (`C_NODE_WIRE`, fitted to the extracted netlist's AC tuning sweep at tt). This run's extraction
   gives 138.1 fF (P) and 139.4 fF (N) to ground, 4 to 5 fF under `C_WIRE_GND`. With Lab 3's figures the
   hand's band edges and the bench's agree within 0.4 % at every corner in both views (bench over hand
   0.9964 to 1.0026, the milestone).
   At the schematic's codes in use the extracted layout resonates 3.5 to 5.4 % lower (bench, AC): 14 to
   15 coarse codes. The benches use codes 37 / 24 / 53 at tt / slow / fast on the schematic (24 and 53 at
   slow_lv and fast_hv) and 22 / 9 / 39 after extraction (9 and 39). The word keeps room at both ends in
   both views: the nearest end is 9 codes away (code 9, extracted, slow and slow_lv). Lab 3's
   `fixed_cap` chose the fixed caps for that: 12.7 um, the side on the grid whose hand coverage spare is
   at least 5 MHz at every corner in both views (6.52 MHz at worst, fast after extraction) and whose hand
   codes (38 / 26 / 52 on the schematic, 22 / 11 / 37 with the wiring) keep the most room from both ends.
   Bench: the worst spare is 5.63 MHz (fast_hv after extraction, 1.7900 to 1.8656 GHz), over the 3 MHz
   that 5 % margin asks.
5. **Fine step:** df = f/2 dC/C with C = 1/(omega^2 L) and f^3 growth over the fine range. A 2.4 um
   cmim (9.02 fF) with a 1.3 um switch gives dC = 2.20 fF at tt: 1.40 MHz at 1.80 GHz and 1.54 MHz at
   1.86 GHz (hand, `hand_figures`), and 1.81 MHz at the top of the slow corner's fine range
   (1.01 x 1.86 GHz, caps +10 %) against the 1.86 MHz that `STEP_ROOM` (0.93 of the 2 MHz row) allows
   (2.45 um would give 1.93 MHz). Mismatch (cmim 1 %/sqrt(area) gives about 0.4 % per unit) takes the
   rest. Bench: 1.859 MHz at most, at slow on the schematic (Monte Carlo, 40 samples): 7 % under the row.
6. **Coarse LSB below (fine range - 60 MHz):** 63 units give 76 to 109 MHz of fine range over the
   corners (bench, transient: 79.9 / 94.2 / 109.0 MHz at fast / tt / slow on the schematic, 79.5 and
   108.9 MHz at fast_hv and slow_lv; 75.7 / 88.8 / 102.2 MHz after extraction, 75.7 and 102.0 MHz; smallest
   at fast, caps -10 %), and the coarse LSB at the codes in use is 4.8 to 7.6 MHz (bench, AC, fine bank
   off). So the fine range covers the band plus one coarse LSB wherever the band falls; what is left is
   the spare at the worse band edge.
7. **Bias resistors and settling.** Off, a unit loads the tank through its rhigh, divided down by its
   cap and the node's: every unit off costs 6.9 % (coarse) and 1.1 % (fine) of the coil's conductance at
   27 C (Lab 3's `hand_figures`, tt; if the caps were shorts, 14.4 % and 4.8 %, 19.2 % together). The
   hand amplitude takes that loss with the switches' (`bank_g`). The switch nodes settle after the
   supply step with tau = R (C_unit + C_node): with one pair of large resistors per bit, the MSB's nodes
   took over 100 ns and the amplitude and frequency crept for hundreds of ns (measured on an earlier
   commit; not rerun). So every unit cell has its own resistors (166 kOhm coarse, 503 kOhm fine) and
   every bit settles with the unit's tau, 6.5 and 9.3 ns (hand). The resistors take 0.0259 mm2 of the
   0.3010 mm2 cell, 8.6 % (bench: every rhigh's bounding box in the layout, the datasheet).
8. **Start-up** is then set by the mirror and the switch nodes: 12.5 to 15.9 ns (bench: 13.11 ns at tt,
   15.90 ns at slow_lv on the schematic, the worst of both views).

### Benches (benches/, ngspice 45 in batch, each in its own run folder with the kit's .spiceinit)

Measured figures in this list: `make all` on 0b91a15 (`build/ref/sim_pre.json`, `sim_post.json`,
`datasheet.md`), unless marked.

Every bench runs at a corner of the spec: its kit sections, its temperature and its supply. The benches
drive the supply pin, IREF's source and every bank gate line that is on at the corner's `vdd` (1.08 V at
slow_lv, 1.32 V at fast_hv, 1.2 V elsewhere), and render the coil (`benches/coil.inc`) with its series
loss at the corner's temperature (Lab 2's `coil_pi`).

- `tune_ac.cir`: the **tuning sweep**. Small-signal resonance of core plus coil: Y = 1/(V(P)-V(N))
  under a differential AC current at three points around each code's hand estimate; Im Y = 0 from a fit
  in omega^2. The coarse sweep takes every coarse code with the fine bank all off and all on (128 codes a
  corner), the fine sweep every fine count at the corner's coarse code. `.option noopiter`: at the slow
  corner the direct Newton step fails at every code and gmin stepping follows anyway.
- **Coarse code per corner**: the coarse sweep times the large-signal shift (transient over AC frequency,
  +0.57 to +0.67 % on the schematic, +0.72 to +0.88 % after extraction) picks the coarse code whose fine
  range leaves the most band to spare at its worse edge. The shift is first guessed (`core.SHIFT_GUESS`,
  `SHIFT_GUESS_POST`), then measured at the codes in use; where the measured shift picks another code,
  the benches at the code run again there, unless the first pick leaves within 1 MHz of the best spare
  (`core.repick`, `HOLD`: after extraction codes 38 and 39 at fast are within 0.2 MHz, and the shift
  measured at each picks the other); where none can be measured (a core that does not oscillate or has not
  settled), the first pick stands. In `make all` on 0b91a15 the guesses were +0.7 % and +0.85 %: the
  measured shift moved slow and slow_lv from code 25 to 24 on the schematic and fast and fast_hv from 38
  to 39 after extraction, and the benches ran again there. Since f5c86c0 the guesses are +0.63 % and
  +0.9 % with the hold: `make all` on f5c86c0 (clean clone, `taskset -c 2-7`, other runs beside it: 2368 s
  wall, exit 0) picked the same codes at once, with no second round, and gave the published datasheet
  table and milestone table line for line.
- `tran.cir`: start-up transient (supply and IREF step, 80 ns, largest step 4 ps; frequency over 40
  periods from 50 ns): frequency, amplitude, time to 90 %, core current (VDD pin plus IREF), peak Vce
  at each pair device's own nodes. **Supply pushing** (stretch row, schematic, every corner): the same
  transient at the corner's coarse code, fine bank off, at the corner's VDD -5 % and +5 %: df/dVDD in
  MHz/V (-1.425 at tt, -1.667 at slow, -3.425 at fast, -7.407 at slow_lv, -4.939 at fast_hv); a test
  holds it to an independent bench (the AC resonance at the same two supplies: same sign, the ratio
  between 0.55 and 1.8). The datasheet plots the tuning curves (the coarse AC sweep, every corner, pre
  and post) and the start-up waveform (tt). At each corner's **codes in use** (its coarse code with the
  fine bank all off and all on: the coverage figure) and, on the schematic at tt, at fine count 1 (one
  fine step in transient, held within 10 % of the AC step: 1.611 MHz against 1.568 MHz). **Settling:**
  the bench also gives the amplitude in each half of its window (50 to 65 ns, 65 to 80 ns). A run whose
  envelope moves by more than 0.5 % between the two (`core.GROW_MAX`; the reference's runs move at most
  0.03 %, post-layout at slow_lv with the fine bank on) has not settled: its start-up, amplitude,
  current and frequency are not measured, a miss. So a core that starts after the run's end reads as a
  miss, never as started: the planted slow start (the tail gate charged through 60 kOhm,
  `tests/cases/slow_start.patch`) read t90 = 70.8 ns on this bench while its envelope still grew 20 %
  (235.5 to 282.8 mV), and reached 90 % only at 128.9 ns when run to 200 ns (measured on an earlier
  commit, c4dd263; not rerun). The window stays 80 ns: the test costs four measures and no simulated
  time. Running to 110 ns instead, to place a t90 past 100 ns, would add 30 ns (37 %) of simulated time
  to every start-up transient (the largest share of CI's CPU time); the settle test is stricter than that
  (a core still settling between 80 and 100 ns fails it).
- `ac_loop.cir`: loop gain gm Rp, gm = -2 Re(Y_diff) of the core at the code's own resonance, Rp the
  coil model's parallel loss at that frequency and the corner's temperature (Lab 2's `rp_at`,
  `core.loop_values`).
- `mc_ac.cir`: fixed-seed mismatch Monte Carlo (the kit's `*_mismatch` sections, `setseed` before a
  `reset` loop; seeds 11 to 14, 10 samples each): all 63 fine steps at tt and at the view's corner with
  the largest step, 40 samples, in both views (`make all`; CI's short form: "What CI runs and what make
  all runs"). On 0b91a15 the largest-step corner was slow in both views: 1.537 to 1.859 MHz on the
  schematic, 1.393 to 1.711 MHz after extraction.
- `mc_tran.cir`: the same samples at tt, amplitude and core current at both codes in use (largest
  step 16 ps: amplitude and current only); each sample and mean -+ 3 sigma are held to their rows. On
  0b91a15, fine bank on: amplitude mean - 3 sigma 507.9 mV on the schematic and 477.2 mV after
  extraction; core current mean + 3 sigma 1.3765 mA and 1.3613 mA with the fine bank off.
- `isf.cir`, `noise.cir`: phase noise at 1 MHz (stretch row) at tt on the schematic: ISF by charge
  injection in transient (8 points a period) with the core's .noise current and the coil's 4kT/Rp:
  -116.7 dBc/Hz on 0b91a15.

Corners (`specs/dco.toml`), each with the kit's sections, a temperature and a supply `vdd`:

| corner | sections | temperature | vdd |
|---|---|---|---|
| tt | mos_tt, hbt_typ, cap_typ, res_typ, dio_tt | 27 C | 1.2 V |
| slow | mos_ss, hbt_wcs, cap_wcs, res_wcs, dio_ss | 125 C | 1.2 V |
| fast | mos_ff, hbt_bcs, cap_bcs, res_bcs, dio_ff | -40 C | 1.2 V |
| slow_lv | slow's | 125 C | 1.08 V |
| fast_hv | fast's | -40 C | 1.32 V |

The binding rows, pushing and vce_peak hold at all five.

## Layout and sign-off (dotank/flow.py steps layout, drc, lvs, devices, post)

1. **Layout** (`layout/dco_core.py`, KLayout Python from the SG13_dev PCells, own wiring; GDS goes to
   `build/`, never committed). The tank axis runs along the cell, P above and N below as mirror
   images: two TopMetal1 buses, `[coarse bank: bit 5 .. bit 0] [cfp | pair over bias | cfn] [F_0 ..
   F_62]`. Every unit cell is one tile: cp under the P bus, cn under the N bus, the switch on the axis
   under the two caps' Metal5 bottom plates (drain stacked straight up into cp's plate, source into
   cn's), rp and rn straight out from the buses to a VSS bus at the top and bottom edge. A VSS tie line
   (Metal1 over substrate ties every 12 um) runs beside each bus, within the latch-up distance (LU.b,
   20 um) of every switch; Metal2 straps at both ends join the tie lines and the VSS buses. The pair:
   q2 is q1 turned 180 degrees, so each device reaches P above and N below (q1's collector and q2's base
   to P). Gate lines (Metal3) go straight down to pins on the bottom edge (a Metal2 bar joins the tiles
   of a coarse bit). Cell 810.67 um x 371.3 um (0.3010 mm2: the layout's bounding box, `make all` on
   0b91a15); the bias resistors (every rhigh's bounding box) take 0.0259 mm2 of it, 8.6 %. The datasheet
   shows it. Every KLayout run (layout, DRC, LVS, extraction) gets a temp folder of its
   own (`TMPDIR`): the kit's PCell library writes and removes fixed-name files in the temp folder, and
   two runs at once raced there.
2. **DRC** with the kit's `run_drc.py` in one process (`--mp=1`), which runs three of its decks: the main
   deck (`ihp-sg13g2.drc`, every table: FEOL, BEOL, forbidden layers, off-grid and angle, pins, the
   recommended rules), the antenna deck (`antenna.drc`, `--antenna`: the kit runs it only when asked; the
   run fails unless its antenna log is there) and the extra rules (`sg13g2_maximal.drc`, its log likewise);
   not the density deck (`--no_density`: density and fill only on a finished tile). Split into parts
   (`--mp=3`) the kit reports the same 893 rule categories at 150 s of CPU on dco_core against 28 s in one
   process (each part reads the layout again; `run_drc.py` with `--mp=3` and with `--mp=1` under
   `/usr/bin/time`, user plus system time, on cores 4-7, on the layout of `make all` on c4dd263, whose own
   DRC reports the 893 categories too; measured on an earlier commit, not rerun); cases run their DRCs
   side by side instead. `make all` on 0b91a15: 0 violations (the DRC step's `seconds` in `report.json`:
   38.6 s). **Supply nets**
   (`dotank/supplynet.py`, run where LVS runs: its inputs are the layout and the LVS run's
   `<cell>.lvsdb`): each supply is one net in metal alone, without the substrate (Metal1 to TopMetal2 and
   their vias; each contact on its Metal1, nothing under it), holding its labels, every device terminal
   the kit's LVS extraction puts on it (the terminal's contacts, vias or plate, reached along the deck's
   own connections; body terminals, in the substrate or a well, left to LVS) and, VSS, every substrate
   tie; and the device terminals on it in the LVS layout netlist, per model and terminal, are the
   schematic CDL's (as that LVS run read it). LVS joins VSS through the substrate ties, so a VSS trunk cut
   between two parts that both hold ties passes LVS; a VDD trunk cut whose far part holds a label but no
   device passes a check of labelled nets; this check fails both. A missing supply label, a missing or
   unreadable lvsdb, or VSS and VDD labels on one metal net fail it, with a one-line reason
   (`tests/test_supplynet.py` draws and runs each, about 35 s on 2 cores: 34.8 s, `taskset -c 4,5
   .venv/bin/python -m pytest -q tests/test_supplynet.py` on c4dd263; measured on an earlier commit, not
   rerun). `make all` on 0b91a15: VSS one metal net holding its 508 tie contacts and 256 device terminals,
   LVS layout/schematic terminals 702/702; VDD one metal net, 1/1 (pass).
3. **LVS** with the kit's `run_lvs.py --run_mode=deep` and the deck's strict port check (never
   `--ignore_top_ports_mismatch`; the deck's log must say "strict port mode"), verdict read from the deck's
   log and run_lvs.py's summary; own cells are flattened in the CDL, and a subcircuit call left in the
   layout netlist fails it. `make all` on 0b91a15: match (12.5 s).
   A sign-off check that cannot run or be read (a missing report, log or netlist, a garbled report, an
   exit code that disagrees with the report, no single verdict) raises `signoff.SignoffError` (one line:
   the problem and the run folder), never reads as clean or a match; `tests/test_signoff.py` holds a
   synthetic run folder for each.
   `tests/test_lvs_damage.py` holds LVS alone to small damage, on copies of a reference layout and CDL it
   draws itself (one DRC, six LVS runs side by side, the supply-net check on each LVS run's lvsdb, which
   passes every one; about 45 s on 2 cores: 41.9 s, `taskset -c 4,5 .venv/bin/python -m pytest -q
   tests/test_lvs_damage.py` on c4dd263, each LVS 2.6 to 3.1 s in the deck's log, the DRC 25 s; measured
   on an earlier commit, not rerun). The IREF
   mirror Mmref (sg13_lv_nmos W=4u L=1u) one grid step off the schematic: its Activ 5 nm wider in the
   layout, on the edge where its gate runs into the gate bar (DRC as in step 2: 0 violations; LVS:
   mismatch, one unmatched device pair, MREF drawn W 4.005 um against 4 um), and its L 1.005 um in the CDL
   (LVS: mismatch, L 1.005 against 1 um drawn); the kit compares MOS W and L exactly. C_4 and C_0 swapped
   in the CDL's body, the .SUBCKT line kept (16 coarse switches against one; not P and N, which the core's
   symmetry maps onto each other): the comparer pairs the nets by what they connect, layout C_4 with
   schematic C_0 and back, and only the strict port check fails the run (mismatch; the same damage run
   through `run_lvs.py --run_mode=deep --ignore_top_ports_mismatch` on that test run's copies, c4dd263,
   says "Netlists match"; measured on an earlier commit, not rerun). Inside a tolerance the deck states (EnDiode in `custom_devices.lvs`: A and P
   within 1 % relative): Dbf_0.da's A and P +0.5 % match, +1.5 % mismatch (one unmatched pair, BF_0.DA).
   The undamaged copies match.
4. **Devices** (fault cases only): the benches on the devices and connections the LVS run extracted
   (`cdl.lvs_to_spice`), no parasitics. A connectivity fault (an open switch, a short) shows there as it
   would after extraction, without the extraction's cost.
5. **R and C extraction** and the same benches on the extracted netlist (`dotank/pex.py`), at every
   corner with the kit's one typical RC technology. An extraction that writes no netlist fails every
   post-layout row at every corner the case asks, with the extractor's first error as the reason (the
   datasheet prints "not measured"); the flow goes on. Route: klayout-pex 0.6.12 2.5D `--mode RC --blackbox
   true --reduce floating` on a copy of the layout in which each npn13G2 is cut down to its terminal
   metals with a port label per terminal (kpex's tech has no emitter-window layer and refuses the HBT;
   Magic mis-extracts it); the HBTs are put back on those port nodes, and the device list is checked
   against the kit LVS extraction of the untouched layout.
   - kpex hands each capacitance to the nearest node of its net's resistor network by clipping it to
     the Voronoi cell of every candidate node, O(k^2) in the nodes near it; on dco_core's buses (a node
     per MIM and TopVia1 cut) one run had not finished after 20 CPU-minutes (measured on an earlier
     commit, before the tiling; not rerun). `dotank/kpex_tiled.py` runs
     kpex with that step tiled where more than 12 nodes are candidates: 1 um tiles (edge pieces), each
     to the node nearest its centre, which is kpex's rule to within a tile.
   - **Lateral coupling at the kit's coefficient.** The kit gives the coupling of two facing edges on a
     layer as c L / (s + o) (its Magic technology for SG13G2, section extract, `defaultsidewall`: c and o
     per metal, a fit to field solves of such a pair). kpex 0.6.12 emits each pair from both of its edges
     at a quarter each (its own comment: half for "non-bidirectional", half again because "the
     coefficient is the value for both edges"), so the pair came out at half its coefficient: 5 of 5 line
     pairs on Metal5 and TopMetal1 read exactly 0.5000 of it. The wrapper scales each part by 2
     (`LATERAL`). On dco_core the P-N coupling of the full extracted netlist went from 14.27 fF to 21.08 fF
     and the wiring on P from 120.08 fF to 128.16 fF (`make all` on c4dd263 against e822251, the
     extraction's summary line, on the 5-bit layout; measured on an earlier commit, not rerun). On the
     6-bit layout the summary line reads 161.61 fF on P and 162.85 fF on N, 23.48 fF of it between P and N
     (`make all` on 0b91a15, `pex/pex.out`: 27844 resistors, 59837 caps).
   - **Self-test** (`tests/test_pex_selftest.py`, about 40 s on 2 cores): small layouts the project draws
     (`tests/cases/pex/selftest.py`, `selftest_cmim.py`) through the route's own kpex call, each figure
     held within 0.1 % to the closed form of the kit's coefficients, read at test time from the kit's
     Magic technology (section extract: `defaultareacap`, `defaultperimeter`, `defaultoverlap`,
     `defaultsidewall`, `resist`, `contact`): a 20 um plate on each of Metal1 to TopMetal2 over the
     substrate, a TopMetal1 plate on a Metal5 plate of the same footprint, 100 um line pairs on Metal5 and
     on TopMetal1 at 6.5 and 7.0 um (the tank buses face each other at 6.5 to 7.2 um), a chain of 8 Via4
     cuts and 7 links, and a 10 um cap_cmim of the kit's PCells (the device as drawn; its 64 Vmim cuts at
     2.2 ohm each between the top plate and TopMetal1). Every figure met it (the lateral pairs only with
     the correction; plain kpex misses each by -50.000 %, which a test asserts).
   - **One netlist from two runs.** KLayout hands kpex the shapes near a shape in an order that changes
     from run to run (it follows the LVS database's layers); where two shapes of one net overlap, the
     first takes the shared area, and the tiles are laid per piece, so 17 areas of dco_core went to other
     nodes from run to run (single caps up to 70 %). The wrapper sorts those lists (`fix_neighbour_order`);
     `tests/test_pex_repeat.py` runs it twice (and once with the lists reversed) on a layout with more
     than 12 candidate nodes and holds the netlists byte for byte (but the date in kpex's header). That
     holds where KLayout's LVS numbers the anonymous nets alike in both runs (it did in every dco_core run
     seen); kpex numbers its anonymous nets in no fixed order, so `dotank.pex.canonical_nets` renumbers
     them by what they connect, and the unit cells of one coarse bit (which connect alike) by their place
     in the layout (kpex's LVS database).
   For simulation these steps follow, each with a stated physical reason:
   - each cap_cmim top plate is tied to its terminal (`dotank/plates.py`): kpex tiles the MIM plate
     (13.4 ohm/sq) and hangs the terminal on one node of it; in silicon the current rises through the
     PCell's TopVia1 array over the whole plate. The TopVia1 resistors stay, in parallel;
   - the fingers of each MOS become one multi-finger device whose finger terminals are tied, so the
     contact straps stay in parallel (`dotank/fingers.py`);
   - the RC network is reduced (`dotank/reduce.py`): same-net caps dropped; couplings under 0.05 fF
     between two nets summed into one cap between a node of each (never grounded: grounding them, half
     at each end, had taken 8.4 of the 14.27 fF P-N coupling off the differential path, 5.89 fF left,
     `make all` on c4dd263; measured on an earlier commit, not rerun);
     the quiet nets (every pin but P and N: supplies, IREF with the tail gate's large cap on
     it, the bank gate lines, all held by a source) collapsed onto their pin with their caps to ground;
     then nodes with at most 6 resistors and RC under 2 ps eliminated (star-mesh, their grounded and
     coupling caps moved to the neighbours by conductance share). A test holds the reference's reduced
     P-N capacitance to the full netlist's within 0.5 % (`make all` on 0b91a15: 23.478 fF in both, by
     `dotank.reduce.coupling`; the reduction leaves 2410 of 15018 nodes, `pex/pex.out`).
   The full netlist stays beside it (`*_rc_full.spice`).
6. **Checker** (`dotank/checker.py`): every figure against the table per view and corner, the
   datasheet, and the open-figures list (printed by every test run). A figure is met only where it was
   measured and met: a measure that is missing, NaN or unparsed, a run that ngspice failed (a non-zero
   exit code, an aborted analysis, any error line but a measure that found nothing), a run that did not
   settle, or a Monte Carlo short of a seed, a sample or a code is a miss of its row at that corner and
   view, printed as "not measured: <what>". Every worst-of (over the codes in use, the Monte Carlo
   samples and their 3-sigma edges) names the item it comes from (`at`), and the datasheet's spans print
   "not measured" rather than let min() or max() drop a NaN. A view whose benches cannot run at all (a
   tuning sweep without its rows, a failed extraction, no layout) misses every row at every corner the
   case asks, with the reason; a DRC or LVS run that cannot finish or be read fails its check. The flow
   never stops on them.

## Planted faults (tests/cases/*.patch, tests/cases/lab5/*.patch)

Every planted fault is a patch (a unified diff) on a copy of a source, never a switch in the product:
`layout/dco_core.py`, `dotank/` and `labs/` hold none (a test greps for one). Each patch's first lines say
it is a deliberate test bug, what it breaks and which checks it must fail; a patch that no longer applies
stops its case and fails CI. The same fixed list runs on every run. The counts below were measured on
c4dd263, on the 5-bit layout, from the patched copies, outside the Lab 5 checker: each patched script
drawn by `dotank.layoutflow.layout`, then `dotank.signoff.drc`, or `signoff.lvs` and
`dotank.supplynet.check`, and for the VSS trunk cut `.venv-pex/bin/python -m dotank.pex` on its layout
(measured on an earlier commit; not rerun: the 6-bit layout holds 508 tie contacts, not 356, so its
VSS counts differ):

- **Layout faults** (`tests/cases/lab5/*.patch`, on `layout/dco_core.py`): `tests/test_labs.py` applies each
  to a copy of the reference script and grades the copy through the Lab 5 checker, as a student's script
  is graded, on the checks its `MUST_FAIL:` line names (the reference passes them): opened MSB switch
  (LVS), shorted pair base nets (LVS), cut switch spacing (DRC: M1.b 7), the IREF mirror 0.5 um wider in
  layout only (LVS: one device-size miss; a test holds the two layout netlists to that one difference), a
  VSS trunk cut between the coarse bank and the core (the supply-net check: VSS in two metal nets, 204 of
  its 356 tie contacts off the pin's net; LVS matches through the substrate), F_62's P-side bank cap with
  its plates swapped (LVS, one cap_cmim turned), the bias cell's ptap1 left out, the coarse switch with a
  fifth finger and the fine rhigh 1 um longer in layout only, the IREF label on the VSS strap (each LVS), P
  shorted to N by a TopMetal1 strap (LVS), a TopMetal1 pair 0.5 um apart and a Metal5 pair 0.1 um apart
  beside the cell (DRC: TM1.b 1, M5.b 1), F_0's fine unit without its antenna diode (DRC: Ant.b at Metal3 to
  TopMetal2, 1 each), the VDD trunk above the decoupling cap cut with its label only on the far stub (the
  supply-net check: no cap_cmim terminal on VDD in the LVS layout netlist against the schematic's one; LVS:
  no VDD port on the cap's net) and the same cut with a VDD label on both sides (the supply-net check: VDD
  in two metal nets; LVS matches). Two more known-bad scripts draw nothing (one raises, one writes no GDS).
- **The same patches through the flow's views** (`tests/cases/lab5/*.toml`, `patch = ...`), where the brief
  asks a row of them: opened MSB switch (coverage at the fast corner, which needs the MSB: devices view),
  shorted base nets (start-up: devices view, tt), P shorted to N (start-up and amplitude: devices view, tt),
  the VSS trunk cut (every post-layout row at tt: the extraction stops on the same split, 280 device
  terminals off VSS's resistor network, and each row misses with that reason).
- **Schematic faults** (`tests/cases/*.patch`, on the case's copy of the generated netlist
  `build/<case>/netlist/dco_core.spice`): the tail at half width (amplitude, tt) and the slow start (the
  tail gate charged through 60 kOhm: start-up, tt).

A case runs only the steps its checks need and fails a row only on a measured miss (a run that failed,
such as an extraction that wrote no netlist, is a miss of every row it was to measure); it prints only
those: for corners or views it left out it prints nothing "not measured", and its verdict table says "not
run" there. A malformed case, an unknown block, key or patch target, a netlist patch with layout steps, a
layout patch without the layout step, or a step without the step it needs is refused in one line.

## Labs (labs/)

Each lab is a folder with a README that teaches, `reference.py` (the solution, and the very source the
block is built from), `student.py` (the same functions with TODOs; it fails its checker as shipped) and
`checker.py` (pytest; each test is one named check). A checker grades a submission given by path and
runs only what that lab needs (kit simulations in `build/labs/lab<N>/<submission>/`, never beside the
student's file):

```sh
make check-lab LAB=1 SUBMISSION=labs/lab1_bias/student.py
.venv/bin/python -m pytest labs/lab2_tank/checker.py --submission path/to/mine.py     # the same
```

A missing or broken submission or an unknown lab stops it with one line. `tests/test_labs.py` proves in
CI that each reference passes every check, each student start fails, and each known-bad submission in
`tests/cases/lab<N>/` (its `MUST_FAIL`) fails the check it names. To keep CI in its budget a known-bad
submission is graded on the checks it names only (`pytest -k`), and Lab 5's start on `lvs` and `supply` (its DRC, a
full deck run, is the student's to run); each checker run starts in an emptied folder of its own.
`make check-lab` sets up the venvs its lab needs: `.venv`, and for Lab 5 `.venv-pex` too (its
extraction runs there; the checker fails the post rows in one line naming the missing venv and `make
venv`). Lab 5's checker prints a line per step as it starts (`[lab5 mm:ss] what runs`), and a layout
script that raises or writes no GDS fails every check that needs the layout in one line with the
script's own error.
A check fails in one line: what was measured, against what, by how much, naming the corner, code or point
that misses; an answer of the wrong type (a string, None, a list of the wrong length) names the function
and what it returned, and a NaN or missing figure is a miss, never a pass. The checkers' judgements are
plain functions that `tests/test_lab_checks.py` holds on synthetic figures (no simulation): each item
alone just past and just inside its limit, on each side, and each worst-of in both orders.

- **Lab 1, bias** (`labs/lab1_bias/`): UICM parameters of sg13_lv_nmos extracted from the kit at every
  corner of the spec (`python -m labs.lab1_bias.reference` writes `uicm.json`; a test holds it to a fresh
  extraction; the checker grades the fit at tt, slow and fast); the tail sized from them (1.25 mA); the
  mirror's mismatch by a short Monte Carlo; the pair's gm against the tank loss. Checks: `uicm_fit`,
  `tail_sizes`, `tail_current`, `mirror_sigma`, `current_row`, `amplitude` and `core_current` (dco_core
  built with the submission's bias, start-up transient at tt), `pair_gm`, `loop_gain`. Known-bad: slope
  factor forced to 1, tail at half width, IREF in uA read as A, the tail current given as text.
- **Lab 2, tank** (`labs/lab2_tank/`): the coil pi-model from (L, Q at 27 C, f0, C_sub, the winding's
  metal), its Q and Rp at each corner's temperature, the coil's L sized at the hottest corner
  (`size_coil`: 5.5 nH), Rp = Q omega L, the tank capacitance per code. Checks: `coil_model` (the
  submission's model in ngspice: L, Rp at f0, the shunt C from its self-resonance), `rp`,
  `tank_resonance` (the word's two ends and its middle at tt, slow and fast, against the AC tuning
  sweep within 2 %; the reference reads -1.58 % at slow to +0.51 % at fast: the Lab 2 checker on
  7b7de23; on 0b91a15, within 1 %, it failed at slow). The transformer
  resonator of Moreira 2021 (section 3.2, eq. 3.1, on the example of section 5.3, Table 5.5) is printed
  beside our coil, not graded. Known-bad: Rp with f for omega, Q at the band's edge, C_sub left out.
- **Lab 3, banks** (`labs/lab3_banks/`): the binary coarse and unary fine banks and the fixed caps sized
  from the tank and the corner spread (`python -m labs.lab3_banks.reference` writes the kit data
  `kit.json`: cap scale, switch off C and on R per corner; a test holds it to the kit;
  `dotank/design.py` takes the fixed caps and banks from `fixed_cap` and `size_banks`). Rules: the fine
  unit the largest whose step at the slow corner stays under 93 % of the row; each switch the smallest
  whose bank, every unit on, costs at most its share of the coil's conductance at the sizing corner
  (slow_lv: 125 C, gates at 1.08 V); the coarse unit the smallest that takes the fast corner 3 % under
  the band; the fixed caps the side (12 to 18 um) whose hand coverage spare is at least 5 MHz at every
  corner in both views, with the most coarse codes free at both ends of the word. Hand figures: Con,
  Coff, ratio, Q on and off, loss share, tau, the fine step at the band's edges. The checker builds the
  submission's banks into the core: `bank_sizes`, `coverage`, `fine_steps` (all 63, each > 0 and within
  the row), `coarse_monotonic`, `coarse_overlap`, `bank_loss` (loop gain and amplitude at slow_lv, fine
  bank on), `step_estimate`. Known-bad: MSB at half size, MSB at twice its size, fine switch at a tenth,
  one fine unit missing, a fine unit twice the size.
- **Lab 4, benches** (`labs/lab4_benches/`): the benches as ngspice control decks; the reference is the
  project's own `benches/*.cir` (read, not copied). The harness runs a deck on the reference block at tt
  at the code that centres the band (a 50 ns transient, window from 25 ns; identical runs are cached under
  `build/labs/lab4/cache/`, so the reference's runs happen once). Checks against the reference bench:
  `tuning` and `frequency` 0.2 %, `amplitude` 3 %, `startup` 10 %, `core_current` 1 % (IREF is 3.8 % of
  it: 50 uA of 1.32 mA), `pushing` 10 %, `loop_gain` 5 %. Known-bad: amplitude peak to peak, frequency
  on both crossings, start-up to 10 %, core current at the centre tap (no IREF, wrong sign), loop gain
  with f for omega, pushing from one supply step.
- **Lab 5, layout and sign-off** (`labs/lab5_layout/`): the reference is `layout/dco_core.py` itself
  (`reference.py` links to it); a submission is a KLayout Python script. The checker draws it, runs the
  kit's DRC (every table and the antenna rules), LVS against dco_core's schematic and the supply-net
  check, and once those pass R and C extraction and the post-layout rows at every corner of the spec; a
  layout identical to the reference's takes the reference's results (`build/ref`) at the corners that
  run holds. Checks: `drc`, `lvs`, `supply`, `post_row[...]`. The start is the reference cell with the
  banks unwired (the TopMetal1 buses and Metal3 gate lines taken out): DRC 286 violations (M3.c1 203,
  Pin.f_M3 65, V3.c1 16, Pin.g 2), LVS mismatch, and the supply check fails (the decoupling cap's bottom
  plate off VSS: cap_cmim.mim_btm 0/1) (`make check-lab LAB=5 SUBMISSION=labs/lab5_layout/student.py` on
  0b91a15). The planted layout faults (`tests/cases/lab5/*.patch`, above) are its known-bad cases, each a
  patch on a copy of the reference graded by this checker.

## The first milestone (specs/MILESTONE.md)

`make all` writes it (`dotank/milestone.py`): for every binding row the hand figure (`dotank/hand.py`,
from the references of Labs 1 to 3) beside the benches' at every corner of the run in each view, the
view's worst corner marked *, the ratio and the decision. A row is confirmed when both views meet the
limit and the hand figure meets it too at every corner. In `make all` on 0b91a15 every binding row is
confirmed (coverage, fine step, core current, amplitude, start-up, loop gain), at all five corners in
both views. A limit never changes: the spec loader refuses a row with any field but its own (id, kind,
text, spec, unit, direction, corners; limit, views, mc).
`tests/test_hand.py` holds every datasheet figure to its hand figure in both views at the corners of
CI's short form (tt, slow_lv, fast_hv): frequency edges within 1 %, amplitude within 15 %, core current
within 3 %, loop gain within 35 % and under the hand's, largest fine step within 5 %, start-up within a
factor 1.25. The hand start-up is the time IREF takes to charge the mirror and tail gates (2/3 Cox W L
to V_GS) plus the linear envelope's growth from kT/C at (gm Rp - 2) / (4 Rp C); the hand loop gain is
Ic / phi_t times Rp at the corner's temperature (the kit's gm, printed beside, is 11 to 16 % lower:
Lab 1's `pair_op` against `pair_gm` at the five corners, hand on 0b91a15). The post-layout hand figures
add Lab 3's wiring: 143 fF from each of P and N to ground and 24 fF between them, 95.5 fF across the
tank, and 5.15 fF (coarse) and 1.15 fF (fine) at each switch node (hand item 4; `make all` on 0b91a15
extracts 161.61 fF on P and 162.85 fF on N, 23.48 fF of it P-N). In `make all` on 0b91a15, bench over
hand at every corner in both views: frequency edges 0.9964 to 1.0026 (within 0.4 %), amplitude 0.928 to
1.109, loop gain 0.702 to 0.792, core current 0.994 to 1.013, largest fine step 0.985 to 1.023, start-up
0.971 to 1.077. The amplitude's widest ratios are at slow_lv after extraction (0.928) and at fast_hv on
the schematic (1.109).

The datasheet also prints, per view and corner, the coil Q (at f0, at the corner's temperature) at which
the amplitude row would be met exactly: on 0b91a15 5.92 (fast_hv) to 7.23 (slow_lv) on the schematic and
6.63 to 7.55 after extraction, against the coil's 8.74 at 125 C, 12.00 at 27 C and 16.10 at -40 C. The
least room is at slow_lv after extraction: 7.55 against 8.74.

## Layout of the repository

`dotank/` the engine (generator, sizes, hand figures, milestone, spec loader, benches, core benches,
checker, flow, layout steps, extraction), `labs/` the labs, `benches/` ngspice decks, `layout/` KLayout
Python, `specs/` the specification table (one file) and the milestone, `tests/` pytest (`tests/cases`:
inputs the project writes itself, among them the known-bad submissions), `datasheet/` the published
datasheets.
