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
in both views, no sign-off check missed), else 1 and make reports the error. The verdict line says "no
release" while the open-figures list holds an entry: the spec table's `[[open]]` entries (rows not yet met
or cells not yet measured, `specs/dco.toml`) and what the brief asks for that is not built at all
(`specs/unbuilt.toml`: the flash TDC, its checks and faults, Lab 6, the second coarse band). A binding
row on the list is not met, so `make all` exits 1 while one stands there: today the post-layout Monte
Carlo of the fine-step, amplitude and core-current rows runs 8 samples at tt, not the rows' 40 (their
figures meet the limits; the datasheet prints "MC short"). CI (`tests/conftest.py`) prints the list at
the end of every run, and the labs' listed misses (known-bad submissions a check does not catch yet).
`make all` writes `build/ref/datasheet.md` and the layout picture and publishes both to `datasheet/`;
the datasheet and the milestone name the run that made them (command and commit). `make test` writes
under `build/` only; a test fails when the committed datasheet differs from the run's beyond the
run-to-run tolerance (0.2 %). Run one of the two at a time in a checkout: each case has one build folder
(`build/<case>`). The layout steps run in a thread beside the pre-layout benches. The ngspice runs of all
cases share one pool of workers sized from the cores the process may use (`os.sched_getaffinity`), one
thread per ngspice run.

`make all` on 2107a03 in a clean clone with fresh venvs, on all 8 cores with the machine otherwise idle:
6:40 wall, 2294 s of user CPU, flow exit 1 (make: Error 2), verdict "NOT MET; no release: the
open-figures list holds 13 entries". Every figure meets its limit in both views; the fine-step,
core-current and amplitude rows stand open for their post-layout Monte Carlo (8 samples at tt against the
rows' 40). It published `datasheet/` and `specs/MILESTONE.md` (commit 413233f). Before it, `make all` on
e822251 ran twice, each in a clean clone on 3 cores (`taskset -c 2-4` and `5-7`, side by side, a CI run on
two more cores): 17:04 and 17:11 wall, 2834 s and 2769 s of user CPU; the two gave the same extracted
netlists (kpex's but for its date line; the full and the reduced byte for byte) and the same datasheet
table and milestone. On c4dd263 (one run, 4 cores): 16:46 wall, 3393 s of user CPU.

`make test` as CI runs it (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone with
`../shared` beside it, venvs included): on issue 16's work alone (3f7063c with the views fix be59cfd
picked onto it, 9d7cc1a in the scratch clone; not on main) 752 tests passed in 40:48 (41:58 wall, 4780 s of user CPU) while two `make all` runs and other work shared
the machine's other six cores. On 1531966 (issue 17's head before the fixed caps went to 19.64 um) 768
passed and 2 failed in 34:43: the slow corner's post-layout code was 0, the end of the word, and the
hand's high edge there 2.06 % off the bench (the reason for 2107a03). On 413233f 770 passed in 30:07
(30:53 wall, 3460 s of user CPU; a lab-figures run shared three other cores part of the time). The run
of the final head is in its closing note (`issues stops`).

## The block: dco_core

One Hdl21 generator (`dotank/gen.py`, with ihp-hdl21) writes the core, both its simulation netlist and
its LVS schematic (flat CDL, `dotank/cdl.py`). Sizes live in one place, `dotank/design.py`, which takes the
coil from Lab 2's reference and IREF, the mirror, the tail and the pair from Lab 1's (the tail sized by
the UICM from the committed kit extraction `labs/lab1_bias/uicm.json`): 5 binary
coarse bits (bit b is 2^b unit cells), 63 unary fine units, pins `VDD VSS P N IREF C[4:0] F[62:0]`
(netlisted `C_4 .. C_0`, `F_62 .. F_0`; the fine word is thermometer-coded, its binary-to-thermometer
decoder is digital and outside the core).

A unit cell (coarse or fine) is a cap_cmim from each tank port to its switch node, an sg13_lv_nmos
switch between the two switch nodes and an rhigh from each switch node to VSS (the switch's drain/source
bias); a coarse bit is 2^b coarse unit cells with their gates tied (each with its own switch, 12 um in 4
fingers, as drawn). Each fine unit also has a dantenna (0.78 um x 0.78 um n+ diode to the substrate) on
its gate: the fine switch's gate (0.17 um2) is too small for its gate line's metal under the kit's antenna
rules (Ant.b, ratio 200 without a diode; with one the limit is Ant.e, 20000). Before the diodes came
(ce7fd42) the reference drew 63 Ant.b violations at each of Metal3 to TopMetal2 (measured on an earlier
commit; not rerun). The cross-coupled npn13G2 pair (Nx = 4) sits on an sg13_lv_nmos tail mirrored from
IREF; two anti-parallel cap_cmim form the fixed tank cap. The spiral is outside the LVS cell: benches
attach a stated coil pi-model at P/N (`benches/coil.inc`: L = 4.0 nH differential with centre tap,
series loss for Q = 12 at 1.83 GHz, 50 fF to substrate per side).

### Hand analysis (Labs 1 and 2, dotank/hand.py; specs/MILESTONE.md; tests/test_hand.py)

The numbers were chosen by hand first, then confirmed by the benches. That analysis is code: Lab 1's
reference (`labs/lab1_bias/reference.py`: UICM, tail, mirror mismatch, pair gm) and Lab 2's
(`labs/lab2_tank/reference.py`: coil, Rp, tank capacitance per code from the kit's model constants,
cmim and rhigh with its end caps, and the switch's off capacitance measured from the kit), and
`dotank/hand.py` puts them together into one hand figure per binding row (the first milestone).

Figures in this list, on 2107a03: the hand figures from the labs' references by `.venv/bin/python -c`
(Lab 2's `rp_at`, `c_at`, `cmim`, `rhigh`, `tank_c` and `f_of`, the 3.0 nH case with `L_diff=3e-9`; Lab 1's
`tail_current`, `core_current`, `amplitude`, `pair_gm`, `vdsat`, `tail_vds`, `bias_settle` and `pair_op` for
the kit's gm, at each corner of the spec; Lab 3's `hand_figures` on its `kit.json`, whose cap scale and
switch off C also serve `tank_c` at the corners), for example
`.venv/bin/python -c "from labs.lab2_tank import reference as t; print(t.rp_at(1.80e9), t.rp_at(1.86e9))"`;
the figures marked "bench" from `make all` on 2107a03 (`build/ref/sim_pre.json`, `sim_post.json`,
`report.json`, `datasheet.md`, `pex/pex.out`). A figure of an earlier run names it (e822251, c4dd263).

1. **Coil, L = 4.0 nH (not 3.0).** The amplitude is current-limited: the pair steers the tail current
   I fully, so the differential amplitude is (2/pi) I Rp (the fundamental of thesis 2.5 eq. 2.7's
   I_tail Rp), with Rp = Q omega L (thesis 2.4 eq. 2.2-2.3). The core current row allows 1.5 mA and
   needs 5 % margin over mismatch (mean + 3 sigma <= 1.425 mA), so the tail can carry about 1.2 mA.
   At 3.0 nH, Rp is 400 to 428 ohm over the band and (2/pi) I Rp = 306 to 327 mV: no margin over
   300 mV before any bank loss. At 4.0 nH Rp is 534 to 570 ohm and the hand amplitude 408 to 436 mV.
   Q stays the stated 12; the tank then needs about 1.9 pF at 1.83 GHz.
2. **Bias** (Lab 1): IREF = 50 uA, inversion level 64 (V_DSsat about 0.29 V under the tail's 0.40 V at
   tt), so W/L = IREF / (i_f I_SQ) gives a 4 um / 1 um mirror; the tail is 24 fingers of the same:
   I_tail = 1.20 mA, core current 1.25 mA. The ratio is 24 rather than 56 so that IREF charges the mirror
   and tail gates in about 10 ns (10.5 ns at tt; start-up from the IREF step).
3. **Loop gain:** gm = Ic / phi_t = 23 mS per device at 27 C; gm Rp = 12.4 to 13.2 (9.3 to 10.0 at
   125 C), far above thesis eq. 2.4 (gm >= 2/Rp) and eq. 2.8 (>= 4/Rp). The kit's npn13G2 gives 19.9 mS
   at this current at tt (its emitter and base resistance; 12 to 15 % under Ic / phi_t at the three
   corners), and the bench's gm is net of the core's own losses (banks, bias resistors): the bench reads
   0.74 to 0.77 of Ic / phi_t Rp and 0.85 to 0.91 of the kit's gm Rp (bench: the loop-gain bench's gm at
   both codes in use, every corner, both views, over the hand's).
4. **Coverage:** the MIM caps move +-10 % over the corners (cap_wcs / cap_bcs), so at one code f moves
   about 4 to 5 % (at code 16 with half the fine bank on: 78.2 MHz down at slow, 89.5 MHz up at
   fast), plus the band (60 MHz). The coarse bank must span that with room: unit cell 5.2 um x 5.2 um
   cmim (41 fF), switch 12 um / 0.13 um (Lab 3 sizes both). On, a unit adds 20.7 fF in series, off
   4.3 fF at tt (its switch node 10.9 fF to VSS: the kit's off C of the switch and the rhigh's end cap),
   so dC = 16.4 fF (Lab 3's hand figures) and the coarse LSB is 7 to 9 MHz near the band; 31 LSBs span
   about 254 MHz at tt with half the fine bank on (Lab 2's `tank_c`).
   The layout's wiring then adds about 130 fF to each of P and N (the buses, the rims of the bottom plates
   under them; bench, `make all` on 2107a03: the extraction gives 128.05 fF on P and 128.62 fF on N,
   21.04 fF of it between P and N; on c4dd263, before the extraction took lateral coupling at the kit's
   coefficient, 120.1 and 121.0 fF). Since 2107a03 the hand figures take the extraction's split
   (`dotank/hand.py`, `C_WIRE_GND`, `C_WIRE_PN`): 107 fF from each of P and N to ground and 21 fF between
   P and N, 74.5 fF across the tank (the coupling whole, the two sides to ground in series). Before, they
   took 120 fF a side to ground, 60 fF across. With that, at slow after extraction, the bench's top edge
   was 2.06 % under the hand's (`make all` on e822251; the test allows 2 %). On 2107a03 the hand's edges
   and the bench's agree within 1.6 % at every corner in both views (the top edge at slow after
   extraction: 1.59 %).
   At the schematic's codes in use the extracted layout resonates 1.9 to 3.4 % lower (bench, AC; 2.0 to
   3.4 % on e822251, 1.4 to 2.4 % on c4dd263). That is 6 to 7 coarse codes (bench: codes 18 / 8 / 30 at
   tt / slow / fast on the schematic, 11 / 1 / 24 after extraction).
   With 20 um fixed caps the schematic used codes 15 / 5 / 27 and the extracted layout 10 / 0 / 23, the
   slow corner at the word's end (measured on an earlier commit, before ea82938, with the extraction
   before e822251; not rerun). From ea82938 the fixed caps were 19.75 um (30 fF less across P-N, 2
   codes). On e822251 the schematic used codes 17 / 7 / 29 and the extracted layout 10 / 0 / 23 (12 / 2 /
   25 on c4dd263): after extraction the slow corner was at the word's end again (`make all` on e822251).
   Code 0 was the best code there, not a clipped pick: its transient reached 1.8773 GHz with the fine
   bank off, 17 MHz over the band's top, and code 1 would have left 8.2 MHz (AC times the measured
   shift). But no code was left above it.
   The fixed caps are now 19.64 um (2107a03): 13 fF less across P-N than at 19.75 um, 43 fF less than at
   20 um (Lab 2's `cmim`, tt). The 13 fF are 0.80 of the coarse unit's dC at tt. The benches moved by
   0.80 to 0.83 of a coarse LSB on the schematic and by 0.88 to 0.94 after extraction (AC, every code,
   `make all` on 2107a03 against e822251): one code at each corner, in both views. The word now keeps
   room at both ends in both views (`make all` on 2107a03): codes 8 to 30 on the schematic, 1 to 24
   after extraction. The slow corner's code after extraction (1) and the fast corner's on the schematic
   (30) are each one code from an end. At slow after extraction the word's highest frequency is
   1.8750 GHz (word 0_0, AC); at code 1 the transient reaches 1.8762 GHz with the fine bank off, 16 MHz
   over the band's top, and code 0 is left above it. At fast on the schematic the transient at code 30
   reaches 1.7911 GHz with the fine bank on, 8.9 MHz under the band's bottom, and code 31 is left below
   it.
5. **Fine step:** df = f/2 dC/C with C = 1/(omega^2 L) and f^3 growth over the fine range. A 2.65 um
   cmim (11.0 fF) with a 1.3 um switch gives dC of about 2.9 fF: about 1.35 to 1.5 MHz at tt, up to
   about 1.75 MHz at the top of the slow corner's fine range (caps +10 %), 12 % under the 2 MHz limit
   with room for mismatch (cmim mismatch 1 %/sqrt(area) gives 0.4 % per unit). Bench: 1.76 MHz at
   most at slow on the schematic (Monte Carlo, 40 samples).
6. **Coarse LSB below (fine range - 60 MHz):** 63 units give 73 to 103 MHz of fine range over the
   corners (bench, transient: 79 / 91 / 103 MHz at fast / tt / slow on the schematic, 73 / 85 / 96 MHz
   after extraction; 79 / 91 / 104 MHz on the schematic on e822251, 72 / 84 / 96 MHz after extraction on
   c4dd263; smallest at fast, caps -10 %), so the fine range covers the band plus one coarse LSB
   wherever the band falls; what is left is the margin at the worse band edge.
7. **Bias resistors and settling.** Off, a unit loads the tank through its rhigh, divided down by its
   cap and the node's: every unit off costs 3.2 % (coarse) and 1.0 % (fine) of the coil's conductance
   (Lab 3's hand figures, tt; if the caps were shorts, 5.2 % and 3.5 %, 8.6 % together).
   But the switch nodes settle after the supply step with tau = R (C_unit + C_node): with one pair of
   large resistors per bit, the MSB's nodes took over 100 ns and the amplitude and frequency crept for
   hundreds of ns (measured on an earlier commit; not rerun). So every unit cell has its own resistors
   (166 kOhm coarse, 503 kOhm fine) and every bit settles with the unit's tau, about 9 and 10 ns.
8. **Start-up** is then set by the mirror and the switch nodes, about 15 ns (bench: 14.7 ns at tt,
   18.1 ns at slow, the worst of both views).

### Benches (benches/, ngspice 45 in batch, each in its own run folder with the kit's .spiceinit)

Measured figures in this list: `make all` on 2107a03 (`build/ref/sim_pre.json`, `sim_post.json`), unless
marked.

- `tune_ac.cir`: the **tuning sweep**. Small-signal resonance of core plus coil: Y = 1/(V(P)-V(N))
  under a differential AC current at three points around each code's hand estimate; Im Y = 0 from a fit
  in omega^2. The coarse sweep takes every coarse code with the fine bank all off and all on (64 codes a
  corner), the fine sweep every fine count at the corner's coarse code. `.option noopiter`: at the slow
  corner the direct Newton step fails at every code and gmin stepping follows anyway.
- **Coarse code per corner**: the coarse sweep times the large-signal shift (transient over AC frequency,
  +0.40 to +0.42 % on the schematic, +0.50 to +0.52 % after extraction, as on e822251; +0.44 to
  +0.47 % after extraction on c4dd263) picks the coarse code whose fine range leaves the most band to
  spare at its worse edge. The shift is first guessed (+0.4 %), then measured at the codes in use;
  where the measured shift picks another code, the benches at the code run again there; where none can
  be measured (a core that does not oscillate or has not settled), the first pick stands.
- `tran.cir`: start-up transient (supply and IREF step, 80 ns, largest step 4 ps; frequency over 40
  periods from 50 ns): frequency, amplitude, time to 90 %, core current (VDD pin plus IREF), peak Vce
  at each pair device's own nodes. **Supply pushing** (stretch row, schematic, every corner): the same
  transient at the corner's coarse code, fine bank off, at VDD -5 % and +5 %: df/dVDD in MHz/V; a test
  holds it to an independent bench (the AC resonance at the same two supplies: same sign, within a
  factor 1.5). The datasheet plots the tuning curves (the coarse AC sweep, every corner, pre and post)
  and the start-up waveform (tt). At each corner's **codes in use** (its coarse code with the fine
  bank all off and all on: the coverage figure) and, on the schematic at tt, at fine count 1 (one fine
  step in transient, held within 10 % of the AC step). **Settling:** the bench also gives the amplitude in
  each half of its window (50 to 65 ns, 65 to 80 ns). A run whose envelope moves by more than 0.5 %
  between the two (`core.GROW_MAX`; the reference's runs at the codes in use move at most 0.06 %,
  post-layout at slow with the fine bank on; 0.07 % on c4dd263) has not settled: its start-up,
  amplitude, current and frequency are not measured, a miss. So a core that starts after the run's
  end reads as a miss, never as started: the planted slow start (the tail gate charged through
  60 kOhm, `tests/cases/slow_start.patch`) reads t90 = 70.8 ns on this bench while its envelope still
  grows 20 % (235.5 to 282.8 mV), and reaches 90 % only at 128.9 ns when run to 200 ns (rerun on
  c4dd263: the patch on a copy of that `make all`'s netlist, `tran.cir` through
  `dotank.benches.run_bench` at tt, coarse code 17, fine bank off, to 80 ns and to 200 ns). The window
  stays 80 ns: the test costs four measures and no simulated time. Running to 110 ns instead, to place
  a t90 past 100 ns, would add 30 ns (37 %) of simulated time to every start-up transient (the largest
  share of CI's CPU time); the settle test is stricter than that (a core still settling between 80 and
  100 ns fails it).
- `ac_loop.cir`: loop gain gm Rp, gm = -2 Re(Y_diff) of the core at the code's own resonance, Rp the
  coil model's parallel loss at that frequency (`design.coil_rp_at`).
- `mc_ac.cir`: fixed-seed mismatch Monte Carlo (the kit's `*_mismatch` sections, `setseed` before a
  `reset` loop; seeds 11 to 14, 10 samples each): all 63 fine steps at tt and at the corner with the
  largest step, 40 samples. After extraction a short one: seed 11, 8 samples, at tt.
- `mc_tran.cir`: the same samples at tt, amplitude and core current at both codes in use (largest
  step 16 ps: amplitude and current only); each sample and mean -+ 3 sigma are held to their rows.
- `isf.cir`, `noise.cir`: phase noise at 1 MHz (stretch row) at tt on the schematic: ISF by charge
  injection in transient (8 points a period) with the core's .noise current and the coil's 4kT/Rp.

Corners (specs/dco.toml): tt (mos_tt, hbt_typ, cap_typ, res_typ, 27 C), slow (mos_ss, hbt_wcs, cap_wcs,
res_wcs, 125 C), fast (mos_ff, hbt_bcs, cap_bcs, res_bcs, -40 C).

## Layout and sign-off (dotank/flow.py steps layout, drc, lvs, devices, post)

1. **Layout** (`layout/dco_core.py`, KLayout Python from the SG13_dev PCells, own wiring; GDS goes to
   `build/`, never committed). The tank axis runs along the cell, P above and N below as mirror
   images: two TopMetal1 buses, `[coarse bank: bit 4 .. bit 0] [cfp | pair over bias | cfn] [F_0 ..
   F_62]`. Every unit cell is one tile: cp under the P bus, cn under the N bus, the switch on the axis
   under the two caps' Metal5 bottom plates (drain stacked straight up into cp's plate, source into
   cn's), rp and rn straight out from the buses to a VSS bus at the top and bottom edge. A VSS tie line
   (Metal1 over substrate ties every 12 um) runs beside each bus, within the latch-up distance (LU.b,
   20 um) of every switch; Metal2 straps at both ends join the tie lines and the VSS buses. The pair:
   q2 is q1 turned 180 degrees, so each device reaches P above and N below (q1's collector and q2's base
   to P). Gate lines (Metal3) go straight down to pins on the bottom edge (a Metal2 bar joins the tiles
   of a coarse bit). Cell 598 um x 373 um (0.223 mm2: the layout's bounding box, `make all` on 2107a03);
   the datasheet shows it. Every KLayout run (layout, DRC, LVS, extraction) gets a temp folder of its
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
   DRC reports the 893 categories too); cases run their DRCs side by side instead. **Supply nets**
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
   .venv/bin/python -m pytest -q tests/test_supplynet.py` on c4dd263).
3. **LVS** with the kit's `run_lvs.py --run_mode=deep` and the deck's strict port check (never
   `--ignore_top_ports_mismatch`; the deck's log must say "strict port mode"), verdict read from the deck's
   log and run_lvs.py's summary; own cells are flattened in the CDL, and a subcircuit call left in the
   layout netlist fails it.
   A sign-off check that cannot run or be read (a missing report, log or netlist, a garbled report, an
   exit code that disagrees with the report, no single verdict) raises `signoff.SignoffError` (one line:
   the problem and the run folder), never reads as clean or a match; `tests/test_signoff.py` holds a
   synthetic run folder for each.
   `tests/test_lvs_damage.py` holds LVS alone to small damage, on copies of a reference layout and CDL it
   draws itself (one DRC, six LVS runs side by side, the supply-net check on each LVS run's lvsdb, which
   passes every one; about 45 s on 2 cores: 41.9 s, `taskset -c 4,5 .venv/bin/python -m pytest -q
   tests/test_lvs_damage.py` on c4dd263, each LVS 2.6 to 3.1 s in the deck's log, the DRC 25 s). The IREF
   mirror Mmref (sg13_lv_nmos W=4u L=1u) one grid step off the schematic: its Activ 5 nm wider in the
   layout, on the edge where its gate runs into the gate bar (DRC as in step 2: 0 violations; LVS:
   mismatch, one unmatched device pair, MREF drawn W 4.005 um against 4 um), and its L 1.005 um in the CDL
   (LVS: mismatch, L 1.005 against 1 um drawn); the kit compares MOS W and L exactly. C_4 and C_0 swapped
   in the CDL's body, the .SUBCKT line kept (16 coarse switches against one; not P and N, which the core's
   symmetry maps onto each other): the comparer pairs the nets by what they connect, layout C_4 with
   schematic C_0 and back, and only the strict port check fails the run (mismatch; the same damage run
   through `run_lvs.py --run_mode=deep --ignore_top_ports_mismatch` on that test run's copies, c4dd263,
   says "Netlists match"). Inside a tolerance the deck states (EnDiode in `custom_devices.lvs`: A and P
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
     extraction's summary line). With the fixed caps 19.64 um they are 21.04 fF and 128.05 fF (`make all`
     on 2107a03).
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
     `make all` on c4dd263);
     the quiet nets (every pin but P and N: supplies, IREF with the tail gate's large cap on
     it, the bank gate lines, all held by a source) collapsed onto their pin with their caps to ground;
     then nodes with at most 6 resistors and RC under 2 ps eliminated (star-mesh, their grounded and
     coupling caps moved to the neighbours by conductance share). A test holds the reference's reduced
     P-N capacitance to the full netlist's within 0.5 % (`make all` on 2107a03: 21.0372 fF in both).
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
stops its case and fails CI. The same fixed list runs on every run. The counts below were rerun on
c4dd263 from the patched copies, outside the Lab 5 checker: each patched script drawn by
`dotank.layoutflow.layout`, then `dotank.signoff.drc`, or `signoff.lvs` and `dotank.supplynet.check`, and
for the VSS trunk cut `.venv-pex/bin/python -m dotank.pex` on its layout:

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

- **Lab 1, bias** (`labs/lab1_bias/`): UICM parameters of sg13_lv_nmos extracted from the kit at tt,
  slow and fast (`python -m labs.lab1_bias.reference` writes `uicm.json`; a test holds it to a fresh
  extraction); the tail sized from them; the mirror's mismatch by a short Monte Carlo; the pair's gm
  against the tank loss. Checks: `uicm_fit`, `tail_sizes`, `tail_current`, `mirror_sigma`,
  `current_row`, `amplitude` and `core_current` (dco_core built with the submission's bias, start-up
  transient at tt), `pair_gm`, `loop_gain`. Known-bad: slope factor forced to 1, tail at half width,
  IREF in uA read as A, the tail current given as text.
- **Lab 2, tank** (`labs/lab2_tank/`): the coil pi-model from (L, Q, f0, C_sub), Rp = Q omega L, the
  tank capacitance per code. Checks: `coil_model` (the submission's model in ngspice: L, Rp at f0, the
  shunt C from its self-resonance), `rp`, `tank_resonance` (three codes, every corner, against the AC
  tuning sweep within 1 %). The transformer resonator of the thesis (3.2, eq. 3.1, on the example of
  5.3, Table 5.5, read from `../shared/reference`) is printed beside our coil, not graded. Known-bad: Rp
  with f for omega, Q at the band's edge, C_sub left out.

- **Lab 3, banks** (`labs/lab3_banks/`): the binary coarse and unary fine banks sized from the tank
  and the corner spread (`python -m labs.lab3_banks.reference` writes the kit data `kit.json`: cap scale,
  switch off C and on R per corner; a test holds it to the kit; `dotank/design.py` takes the banks from
  `size_banks`). Rules: the fine unit the largest whose step at the slow corner stays under 90 % of the
  row; each switch the smallest whose bank, every unit on, costs at most its share of the coil's
  conductance; the coarse unit the smallest that takes the fast corner 1.2 % under the band. Hand
  figures: Con, Coff, ratio, Q on and off, loss share, the fine step at the band's edges. The checker
  builds the submission's banks into the core: `bank_sizes`, `coverage`, `fine_steps` (all 63, each
  > 0 and within the row), `coarse_monotonic`, `bank_loss` (loop gain and amplitude at slow, fine bank
  on), `step_estimate`. Known-bad: MSB at half size, fine switch at a tenth, one fine unit missing, a
  fine unit twice the size.
- **Lab 4, benches** (`labs/lab4_benches/`): the benches as ngspice control decks; the reference is the
  project's own `benches/*.cir` (read, not copied). The harness runs a deck on the reference block at tt
  at the code that centres the band (a 50 ns transient, window from 25 ns; identical runs are cached under
  `build/labs/lab4/cache/`, so the reference's runs happen once). Checks against the reference bench:
  `tuning` and `frequency` 0.2 %, `amplitude` 3 %, `startup` 10 %, `core_current` 1 % (IREF is 4 % of it:
  50 uA of 1.25 mA), `pushing` 10 %, `loop_gain` 5 %. Known-bad: amplitude peak to peak, frequency on both
  crossings, start-up to 10 %, core current at the centre tap (no IREF, wrong sign), loop gain with f for
  omega, pushing from one supply step.

- **Lab 5, layout and sign-off** (`labs/lab5_layout/`): the reference is `layout/dco_core.py` itself
  (`reference.py` links to it); a submission is a KLayout Python script. The checker draws it, runs the
  kit's DRC (every table and the antenna rules), LVS against dco_core's schematic and the supply-net
  check, and once those pass R and C extraction and the post-layout rows at every corner; a layout
  identical to the reference's takes the reference's results (`build/ref`). Checks: `drc`, `lvs`,
  `supply`, `post_row[...]`. The start is the reference cell with the banks unwired (the TopMetal1 buses
  and Metal3 gate lines taken out): DRC 190 violations (M3.c1 107, Pin.f_M3 65, V3.c1 16, Pin.g 2), LVS
  mismatch, and the supply check fails (the decoupling cap's bottom plate off VSS: cap_cmim.mim_btm 0/1).
  Rerun on c4dd263 outside the checker: `student.py` drawn by `dotank.layoutflow.layout`, then
  `dotank.signoff.drc`, `signoff.lvs` and `dotank.supplynet.check`. The planted layout faults
  (`tests/cases/lab5/*.patch`, above) are its known-bad cases, each a patch on a copy of the reference
  graded by this checker.

## The first milestone (specs/MILESTONE.md)

`make all` writes it (`dotank/milestone.py`): for every binding row the hand figure (`dotank/hand.py`,
from the labs' references) beside the benches' at the worst corner of each view, the ratio and the
decision. In `make all` on 2107a03 (as on e822251 and c4dd263) the coverage, start-up and loop-gain
rows are confirmed; the fine-step, core-current and amplitude rows stay open: their figures meet the
limits in both views, but the post-layout Monte Carlo is short of the rows' 40 samples. A limit never
changes: the spec loader refuses a row with any field but its own (id, kind, text, spec, unit,
direction, corners; limit, views, mc).
`tests/test_hand.py` holds every datasheet figure to its hand figure in both views and at every corner
(amplitude within 25 %, frequency edges within 2 %, loop gain within 30 %, core current within 5 %, fine
step within 15 %, start-up within a factor 1.5; the bench's amplitude and loop gain must lie below the
hand's, which has no bank losses). The hand start-up is the time IREF takes to charge the mirror and
tail gates (2/3 Cox W L to V_GS) plus the linear envelope's growth from kT/C at (gm Rp - 2) / (4 Rp C);
the hand loop gain is Ic / phi_t times Rp (the kit's gm, printed beside, is 12 to 15 % lower: Ic / phi_t
reads 14 to 18 % high; Lab 1's `pair_op` against `pair_gm` at the three corners, on 2107a03). The
post-layout hand figures add the extraction's wiring: 107 fF from each of P and N to ground and 21 fF
between them, 74.5 fF across the tank (hand item 4, since 2107a03; `make all` on 2107a03 extracts
128.05 fF on P and 128.62 fF on N, 21.04 fF of it P-N). Before 2107a03 they added 120 fF a side to
ground. In `make all` on 2107a03, bench over hand at every corner in both views: frequency edges within
1.6 % (post-layout slow, top edge), amplitude 0.82 to 0.95, loop gain 0.72 to 0.77, core current 1.00
to 1.03, largest fine step 0.89 to 1.01, start-up 0.99 to 1.09.

## Layout of the repository

`dotank/` the engine (generator, sizes, hand figures, milestone, spec loader, benches, core benches,
checker, flow, layout steps, extraction), `labs/` the labs, `benches/` ngspice decks, `layout/` KLayout
Python, `specs/` the specification table (one file) and the milestone, `tests/` pytest (`tests/cases`:
inputs the project writes itself, among them the known-bad submissions), `datasheet/` the published
datasheets.
