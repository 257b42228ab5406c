# Lab 5: the layout of dco_core, and its sign-off

Labs 1 to 4 size and bench dco_core as a schematic. Here it becomes a layout built from the kit's SG13_dev
PCells, which must close sign-off and still meet its rows once its wiring is extracted. In this lab you:

1. wire the reference floorplan: the P and N buses on TopMetal1 and the gate lines on Metal3;
2. close DRC on the kit's deck (antenna rules included) and LVS against the schematic;
3. pass the supply-net check (each supply one net in metal alone);
4. read the binding rows after R and C extraction.

`reference.py` is a symlink to `layout/dco_core.py`: the layout the block is built from. It draws the
sizes in `dotank/design.py` (Labs 1 and 3), so the layout and the schematic hold the same devices.

Sections of Moreira 2021, "Low Power Digitally Controlled Oscillator for IoT Applications" (M.Sc. thesis, UFRGS): 2.4 (tank losses),
4.6 (the bank's layout: routing resistance against parasitic capacitance, and the number of bits). The
thesis's banks are MOS varactors; ours are cap_cmim with a switch (Lab 3).

## The submission

A KLayout Python script that draws cell `dco_core` and writes it as GDS:

```sh
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
  klayout -zz -r labs/lab5_layout/student.py -rd out=build/mine/dco_core.gds
```

- `-rd out=GDS` reaches the script as the global `out`.
- Without KLAYOUT_PATH at the kit's klayout folder SG13_dev is not loaded, and `Drawer` stops with one line.
- The pins are the schematic's: `VDD VSS P N IREF C_5 .. C_0 F_62 .. F_0`.
- Cells of your own (tiles) are fine. The reference has them. But a subcircuit call left in LVS's
  extracted netlist fails the `lvs` check (no black box of own cells).

## Wiring the banks (student.py)

**What the start gives.** `unwired()` builds the reference (`ref.build()`), then clears TopMetal1
and Metal3 from the top cell. Everything in the sub-cells stays: each tile (caps, switch with its drain
and source stacks up to the Metal5 plates, gate stack up to the tile's own Metal3 stub, rhigh, dantenna),
the pair (`dco_pair`, with its stacks up to TopMetal1) and the bias. In the top cell, the tie lines, the VSS
buses, the Metal2 straps, the coarse bits' Metal2 pin bars with their Via2 arrays, and every label and pin
box stay. Taken out:

- the P and N buses;
- the fixed caps' TopMetal1 (over each top plate, and where each bottom plate's stack lands in the
  opposite bus; the TopVia1 arrays stay);
- every gate line from its tile down to its pin;
- the IREF line, and the Metal3 of the IREF stack on the mirror's gate;
- the Metal3 of the decoupling cap's stack, which joins its bottom plate to the P-side tie line (VSS).
  `unwired()`'s docstring does not list this one, but it goes with the rest of the top cell's Metal3.

**What you write.** `wire_banks(ly, top)` draws these back on `top`. Use the reference's helpers
(`ref.Drawer(ly)`, `d.box`, `d.stack`, `d.array`, `ref.snap`). You can get the geometry in two ways. You
can recompute it as `build()` does (`YC`, `bus_far`, `ytie`, `yr0`, `ybus`, `ypin` from `design.CORE`). Or
you can read it back from the layout: the tile instances (`top.each_inst()`, cells `bank_coarse_unit` and
`bank_fine_unit`) and the pin boxes on `<layer>/2`, which stay.

- Buses: on each side, one TopMetal1 band over the coarse tiles and the core, and one over the fine tiles.
  Each band lies inside its caps' MIM row (`YC + 0.3` to `YC + l - 0.3` um, with l the bank's cap side),
  and N is the mirror of P.
- Gate lines: 0.3 um of Metal3 at each tile's gate-line x, from the pin row below the bottom VSS bus up
  over the tile's stub. F_k and C_0 (one tile) end on their Metal3 pin box. A coarse bit's lines land on
  its Metal2 bar through the Via2 arrays the start kept.
- IREF: the Metal3 of the mirror's gate stack, and its line down to the IREF pin box.
- The decoupling cap: the Metal3 of its stack. Without it the bottom plate floats and LVS fails (the
  supply check, which looks only at labelled nets and nets with ties, passes).

You may draw it otherwise (widths, routes); the checker then runs every step on your layout.

## The floorplan (layout/dco_core.py)

```
  [coarse: bit 5 .. bit 0]   [cfp | pair | cfn]   [fine: F_0 .. F_62]
  VSS bus (Metal1) ------------------------------------------------------ top edge
  rp rp rp ...  (rhigh)                 cdec (VDD)        rp rp rp ...
  tie line (Metal1 over ties) ---- jogs round cfp ------------------------
  P bus (TopMetal1) over cp row   cfp   q1  q2   cfn*     P bus over cp row
  sw sw sw ...  ---------------------- tank axis y = 0 ----- sw sw sw ...
  N bus (TopMetal1) over cn row   cfp*  q1  q2   cfn      N bus over cn row
  tie line ---------------------------- bias (mirror, tail) --------------
  rn rn rn ...                                            rn rn rn ...
  VSS bus ---------------------------------------------------------------
  pins C_5 .. C_0 (Metal2 bars)          IREF             F_0 .. F_62 (Metal3)
```
(* the other fixed cap's bottom plate, stacked into that bus)

- **Tank axis, P above, N below,** mirror images about y = 0: each tile's caps and resistors, and the
  pair and the fixed caps taken together. P and N then see the same capacitance to the substrate and to
  VSS, and the tank stays balanced.
- **The tank path on thick metal.** P and N run the length of the cell on TopMetal1, the thick top metal:
  series resistance in the tank path lowers the tank's Q (thesis 2.4). Each bus lies *inside* its caps'
  MIM rows. Over the MIM, TopMetal1 sees only its own top plate. Each cap's Metal5 bottom plate reaches
  beyond the MIM, and the bottom plate is the switch node. A bus over that rim, or over the switch node's
  Metal5 on either side, is a P-to-switch-node cap that the cap_cmim model does not hold. The buses are
  therefore two bands: the coarse row is 4.2 um, the fine row 2.4 um. A wider bus means less R and more C
  (Moreira 2021, section 4.6). The wiring still adds about 160 fF to each of P and N: 161.61 fF on P and
  162.85 fF on N, 23.48 fF of it between P and N (`make all` on 0b91a15, `build/ref/pex/pex.out`; `make
  check-lab LAB=5 SUBMISSION=labs/lab5_layout/reference.py` takes the reference's extraction from
  there). Lab 3 sizes the fixed caps (12.7 um) with that wiring in its post-layout view (`C_WIRE_GND`,
  `C_WIRE_PN`, `C_NODE_WIRE`), so the word keeps room at both ends after extraction (project README,
  hand item 4).
- **Unit tiles.** One tile per unit, 7.0 um (coarse) or 4.4 um (fine) wide. cp sits under the P bus and cn
  under the N bus. The switch sits on the axis under the two Metal5 bottom plates: the drain is stacked
  straight up into cp's plate and the source goes down into cn's. rp and rn run straight out to a VSS bus
  at the top and the bottom edge. A coarse bit is 2^b tiles, with each tile's own switch and resistors.
- **The core.** The fixed caps are anti-parallel. cfp's top plate sits under the P bus and its bottom
  plate goes up into the N bus; cfn is the mirror. Each port then holds one top plate and one bottom
  plate. The pair: q2 is q1 turned 180 degrees, so each device reaches P above and N below (q1's collector
  and q2's base to P), with the emitters linked on Metal2 on the axis. The bias (mirror and tail) sits
  under the N-side tie line, with its VSS bus on the tie line. The VDD decoupling cap sits over the P-side
  tie line.
- **Gate lines.** The gate lines are Metal3. Each goes straight down from its switch, across the rn row
  and the bottom VSS bus, to its pin on the bottom edge. A Metal2 bar joins the tiles of a coarse bit.
- **Antenna diodes.** Each fine gate stack has a dantenna (0.78 um x 0.78 um) under it. A fine switch's
  gate (1.3 um x 0.13 um) is too small for its gate line's metal under Ant.b (ratio 200 without a diode).
  Before the diodes, the reference drew 63 violations at each of Metal3 to TopMetal2 (measured on an
  earlier commit; not rerun). With a diode the limit is Ant.e (20000). The coarse gates are 14 um wide
  and need none. The diode is in the schematic too, so LVS matches it. The reference adds Metal1 over
  the diode's contacts, which the PCell's own Metal1 misses (M1.c1).
- **Substrate ties.** LU.b wants every n-diffusion within 20 um of a tie. A VSS tie line (Metal1 over
  substrate ties, at most 12 um apart: `TIE_EVERY`) runs beside each bus, within that distance of every
  switch. The bias has plain ties at both ends of its VSS bus, plus the ptap1 of the schematic. The other
  ties are plain (`tie()`: pSD Activ, contacts, Metal1), not ptap1: LVS counts a ptap1 as a device.
- **Pins and labels.** `Drawer.label`: text on `<layer>/25`, pin box on `<layer>/2`, over the net's metal
  (LVS and the supply check read them there). P and N on the buses at the pair, VDD on the decoupling
  cap (TopMetal1), VSS on the left Metal2 strap.
- **Supply nets in metal alone.** Metal2 straps at both ends join the tie lines and the VSS buses. LVS
  also joins VSS through the substrate (every tie touches it). So a VSS trunk cut between two parts that
  both hold ties still passes LVS, while in silicon the return current runs through the substrate. The
  supply-net check (`dotank/supplynet.py`) traces Metal1 to TopMetal2 and their vias, with contacts only
  on their Metal1. Each supply must be one net there holding its labels, every device terminal LVS puts
  on it and (VSS) every tie, and carry the schematic's device terminals.

## Running the checker

```sh
make check-lab LAB=5 SUBMISSION=labs/lab5_layout/student.py
.venv/bin/python -m pytest -q -p no:cacheprovider labs/lab5_layout/checker.py --submission path/to/mine.py -k lvs
```

- `make check-lab LAB=5` first sets up both venvs (`make venv`): `.venv` (Python 3.11, the checker) and
  `.venv-pex` (Python 3.12, klayout-pex: the extraction runs there). On a fresh clone `.venv-pex` took
  about half a minute to make (measured on an earlier commit; not rerun). Run pytest by hand only once
  `make venv` has made both: without `.venv-pex` every post row fails with one line,
  ``extraction: no venv <clone>/.venv-pex (klayout-pex, Python 3.12): make it with `make venv` ``.
- Each step prints one line as it starts, live, while pytest holds the checks' own output:
  `[lab5 mm:ss] what runs` (layout, DRC, LVS, supply nets, extraction, then each bench step on the
  extracted netlist). Then the checks' verdicts, each failure in one line, and the submission's figures
  (DRC counts per rule, the LVS verdict, the supply nets, each post row at each corner).
- With the reference, graded in full, the checker took 8:11 by pytest's summary line: `make check-lab
  LAB=5 SUBMISSION=labs/lab5_layout/reference.py` on 8963f4c, pinned to 4 cores with `taskset -c 4-7`,
  other jobs running on the machine. `build/ref` held no `report.json`, so every step ran. By the
  progress lines: layout 3 s, DRC 26 s, LVS 6 s, supply nets 1 s, extraction 3:12, the benches at tt,
  slow and fast 4:23 (measured on an earlier commit, on the 5-bit layout at three corners; not rerun:
  the checker now runs the benches at all five corners of the spec).
- The untouched `student.py` took 39.67 s by pytest's summary line (`make check-lab LAB=5
  SUBMISSION=labs/lab5_layout/student.py` on 0b91a15, pinned to cores 2 to 7 with `taskset -c 2-7` while
  a CI run used cores 0 and 1; by the progress lines: layout 4 s, DRC 24 s, LVS 6 s, then the supply
  nets): its post rows do not run.
- With `build/ref` from `make all` beside it, the reference is not graded in full: it took 6.33 s by
  pytest's summary line (`make check-lab LAB=5 SUBMISSION=labs/lab5_layout/reference.py` on 0b91a15,
  the same cores). By the progress lines: layout 3 s, then DRC, LVS, supply nets and the post rows from
  `build/ref`, at the corners that run holds (all five for `make all`; CI's short form holds tt, slow_lv
  and fast_hv).
- A script that raises, or runs but writes no GDS, fails every check that needs the layout with one
  line holding the script's own error, for example `layout: the script mine.py raised NameError: name
  'wire_bank' is not defined (/path/to/mine.py:57)` or `layout: the script mine.py wrote no GDS (its
  last output: ...)`. klayout's whole output is in `layout/layout.out`. Nothing else runs.
- Runs go to `build/labs/lab5/<submission name>/`: `layout/` (the GDS and klayout's log), `drc/`, `lvs/`,
  `netlist/` (the schematic CDL), `pex/` and `sim_post/`. Your file is not touched. A file that does not
  compile stops the checker with one line.
- If your GDS is identical to the reference's, the checker takes the reference's DRC, LVS, supply and post
  results from `build/ref` instead of running them again: identical by KLayout's `LayoutDiff` against
  `build/ref/layout/dco_core.gds`, with `build/ref/report.json` there (from `make all` or `make test`).
- The post rows run only once DRC, LVS and the supply check pass. Until then they fail with one line
  naming what fails, for example "post-layout rows not run: the layout fails LVS and the supply-net
  check".
- Extraction is the project's route (project README, "Layout and sign-off", step 5). klayout-pex 2.5D RC
  runs on a copy with each npn13G2 cut to its terminal metals, and the HBTs are put back on those nodes.
  Each cmim top plate is tied to its terminal, each MOS's fingers are merged, and the RC network is
  reduced. The benches then run at every corner of the spec (tt, slow, fast, slow_lv, fast_hv), without a
  Monte Carlo.
- One step by hand: `python -m dotank.signoff drc GDS` or `... lvs GDS CDL`, with the CDL from
  `make netlist` (`build/netlist/dco_core.cdl`).

## The checks (checker.py)

| check | holds | pass |
|---|---|---|
| `drc` | The kit's `run_drc.py --antenna --no_density --mp=1`, in one process: its main deck (`ihp-sg13g2.drc`, every table: FEOL, BEOL, forbidden layers, off-grid and angle, pins, the recommended rules), the antenna deck (`antenna.drc`) and the extra rules (`sg13g2_maximal.drc`); not the density deck (density and fill only on a finished tile). The run fails unless its antenna log is there. It fails in one line: the count, the first four rules with the most violations, and where the report is. | 0 violations |
| `lvs` | The kit's `run_lvs.py --run_mode=deep` against dco_core's CDL (own cells flattened): pins, nets and device sizes. It fails in one line: the verdict, the checker's notes, and where the kit's report is. | match, no subcircuit call |
| `supply` | VDD and VSS, each in metal alone (`supplynet.check`, on the layout and the LVS run's `.lvsdb`), with the device terminals LVS puts on it. It fails in one line naming each supply that fails, with its figures, and each supply not measured. | one net each, holding its labels, its device terminals and (VSS) every tie contact; the schematic's device terminals on it, per model and terminal |
| `post_row[coverage]` | At each corner's coarse code, fine bank all off and all on. | 1.80 to 1.86 GHz |
| `post_row[fine_step]` | Every fine step at the corner's coarse code. | each > 0 and 2 MHz or less |
| `post_row[core_current]` | VDD pin plus IREF, at the codes in use. | 1.5 mA or less |
| `post_row[amplitude]` | Peak differential amplitude, at the codes in use. | 300 mV or more |
| `post_row[startup]` | Time to 90 % of the amplitude. | 100 ns or less |
| `post_row[loop_gain]` | gm Rp at the code's resonance. | 2.5 or more |

Each post row is held at every corner of the spec on the extracted layout (`specs/dco.toml`: tt, slow,
fast, slow_lv, fast_hv). A layout identical to the reference's is held at the corners of the reference
run in `build/ref`.

## Reading the DRC report

- The kit writes `drc/*_full.lyrdb`, and a log per rule table (`*_metal1.log`, `*_antenna.log`, ...). Open
  the report over your GDS: `klayout GDS -m drc/dco_core_dco_core_full.lyrdb`. The marker browser lists
  the categories (rule names) with their counts, and a click on an item zooms onto the marker.
- The checker prints the same counts per rule, the most violations first, for example
  `DRC: 286 violations: M3.c1 203, Pin.f_M3 65, V3.c1 16, Pin.g 2` (the student start).
- The rule names tell the layer: M1.b and M1.c1 (Metal1), M5.b (Metal5), TM1.b (TopMetal1), V3.c1 (Via3),
  Ant.b and Ant.e (antenna), LU.b (latch-up), Pin.f_M3 and Pin.g (pins). Look up what each rule holds in
  the kit's rule documentation. Do not guess a value from the marker's size.
- A missing metal (as in the start) shows as enclosure and pin markers at every cut and pin that lost it.

## Reading the LVS report

- `run_lvs.py` exits 0 even on a mismatch. The checker takes the verdict from its log (`lvs/run_lvs.out`:
  "Netlists match" or "Netlists don't match"), never from the exit code.
- Open the report in KLayout's netlist browser over your GDS: `klayout GDS -mn lvs/dco_core.lvsdb`.
  The cross-reference shows dco_core's nets, devices and pins, layout beside schematic, with the
  mismatches marked. A click on a net highlights its shapes.
- **Device mismatch:** a device in one netlist and not the other (a missing ptap1, a fifth finger), or a
  matched device whose W or L differs (a property error: the mirror drawn wider).
- **Net mismatch:** nets joined in the layout (a short: P and N on one net, a pin label on the wrong net)
  or split (an open: a switch whose drain never reaches its cap). The layout's extracted netlist is
  `lvs/*_extracted.cir`.

## Known-bad layouts (tests/cases/lab5/)

Each is one planted fault: a patch (`tests/cases/lab5/<fault>.patch`, a unified diff whose first lines
say it is a deliberate test bug and which checks it must fail) on a copy of the reference script. The
reference itself holds no fault switch. `make test` applies each patch to a copy and grades the copy with
this checker, as a student's script is graded, on the checks its MUST_FAIL line names; the reference passes
them. A fault that a check does not catch yet can stay in as a listed miss: its patch carries a line
`MISSED: reason` beside `MUST_FAIL`. CI prints it under "listed misses" and does not fail on it; once the
check catches it, CI fails until the `MISSED` line is dropped. No Lab 5 case is a listed miss. Try one
yourself:

```sh
cp layout/dco_core.py /tmp/mine.py && patch /tmp/mine.py tests/cases/lab5/wide_mirror.patch
make check-lab LAB=5 SUBMISSION=/tmp/mine.py
```

*devices*: also found by the project flow (`make test`, the case files `tests/cases/lab5/*.toml` with the
same patch), which runs the benches on the devices and connections LVS extracts, without parasitics; in
this checker those layouts fail LVS, so their post rows are not run. Two more known-bad scripts draw no
layout at all (`typo_name.py` raises, `no_gds.py` writes no GDS): every check fails with the script's own
error in one line.

| fault | the layout | caught by |
|---|---|---|
| `open_msb_switch` | every MSB switch's drain stack without its Via2 | LVS; coverage at fast (*devices*: the fast corner needs the MSB) |
| `short_base` | a Metal4 path from q1's base stack to q2's (P to N) | LVS; start-up (*devices*, tt) |
| `cut_switch_spacing` | one MSB switch's gate bar grown to 0.10 um from its source/drain strips | DRC M1.b |
| `wide_mirror` | the IREF mirror 0.5 um wider, in layout only | LVS (one device-size property) |
| `cut_vss_trunk` | every Metal1 VSS run cut between the coarse bank and the core | supply check; every post row (the extraction stops: the bank's VSS terminals lie off VSS's resistor network); LVS matches through the substrate |
| `no_ptap` | the bias cell's ptap1 left out | LVS |
| `coarse_switch_finger` | the coarse switch with a fifth finger, in layout only | LVS |
| `long_fine_rhigh` | the fine rhigh 1 um longer, in layout only | LVS |
| `iref_on_vss` | the IREF label on the VSS strap | LVS |
| `short_pn_tm1` | a TopMetal1 strap from the P bus to the N bus | LVS; start-up and amplitude (*devices*, tt) |
| `cut_tm1_m5_spacing` | a TopMetal1 pair and a Metal5 pair beside the cell, each too close | DRC TM1.b 1, M5.b 1 |
| `no_antenna_diode` | F_0's fine unit without its antenna diode | DRC antenna: Ant.b at Metal3 to TopMetal2, 1 each |
| `swapped_cap_plates` | F_62's P-side bank cap drawn beside the bank with its plates swapped: its bottom plate (Metal5) to the P bus, its top plate (TopMetal1) to the switch node | LVS (one cap_cmim with its terminals turned; every device and size as in the schematic) |
| `cut_vdd_trunk` | the TopMetal1 strap from the decoupling cap's top plate to a stub cut, the VDD label only on the stub | supply check (no cap_cmim terminal on VDD in the LVS layout netlist, the schematic's 1); LVS (no VDD port on the cap's net) |
| `cut_vdd_trunk_labels` | the same cut, a VDD label on both sides | supply check (VDD in 2 metal nets); LVS matches (it drops the stub's deviceless net) |

The outcomes and counts in this table and the next two paragraphs were measured on an earlier commit;
not rerun.

With the trunk cut, VSS falls into 2 metal nets, 204 of its 356 tie contacts off the pin's net. The
project flow runs that case through extraction at tt: kpex stops with "The extracted netlist is
inconsistent with the LVS netlist" (280 device terminals not on the resistor network of VSS), and every
post row misses with that reason instead of the flow stopping. In this checker its post rows are not run
(the supply check fails first).

Two known-bad scripts (`tests/cases/lab5/*.py`) draw nothing: `typo_name.py` raises a NameError after
importing the reference's helpers, and `no_gds.py` runs but never calls its `main()` (its guard reads
`"main"`). Each fails `drc`, `lvs` and `supply` with the script's own line, in about 5 s: no DRC runs.

## Reference figures

Figures: `make check-lab LAB=5 SUBMISSION=labs/lab5_layout/reference.py` and `make check-lab LAB=5
SUBMISSION=labs/lab5_layout/student.py`, both on 0b91a15 (their summaries, "submission figures"). Run
the checker yourself to see them again. The reference's run took its DRC, LVS, supply and post results
from `build/ref`, which `make all` on 0b91a15 wrote.

| layout | DRC (with the antenna rules) | LVS | supply check | post rows |
|---|---|---|---|---|
| reference | 0 | match | VSS 1 metal net with its 508 tie contacts and 256 device terminals, LVS layout/schematic terminals 702/702; VDD 1 metal net, 1/1 | every row met at every corner (below) |
| student start | 286: M3.c1 203, Pin.f_M3 65, V3.c1 16, Pin.g 2 | mismatch | fails: VSS 1 metal net with its 508 tie contacts, but the decoupling cap's bottom plate off it (LVS layout/schematic terminals 701/702, cap_cmim.mim_btm 0/1) | not run ("the layout fails DRC and LVS and the supply-net check") |

The reference's post rows (extracted layout; coverage as coarse code: fine range in GHz):

| row | tt | slow | fast | slow_lv | fast_hv | row's limit |
|---|---|---|---|---|---|---|
| coverage | c22: 1.7858-1.8746 | c9: 1.7762-1.8784 | c39: 1.7901-1.8658 | c9: 1.7767-1.8787 | c39: 1.7900-1.8656 | 1.80 to 1.86 GHz |
| fine_step (MHz) | 1.220-1.473 | 1.393-1.711 | 1.061-1.236 | 1.404-1.692 | 1.061-1.237 | 2 MHz or less |
| core_current (mA) | 1.361 | 1.303 | 1.332 | 1.269 | 1.373 | 1.5 mA or less |
| amplitude (mV) | 477.2 | 356 | 659.5 | 341.9 | 686.3 | 300 mV or more |
| startup (ns) | 13.11 | 14.85 | 12.53 | 15.39 | 12.53 | 100 ns or less |
| loop_gain | 12.77 | 6.935 | 22.19 | 6.704 | 22.93 | 2.5 or more |

These are `make all`'s figures. They include its Monte Carlo after extraction (40 samples): at tt the
core current is the samples' mean + 3 sigma (1.361 mA) and the amplitude their mean - 3 sigma
(477.2 mV), and at tt and slow (the corner with the largest step) the fine step spans the samples'
steps as well as the nominal ones. The checker's own runs have no Monte Carlo. Without it the figures
are, at tt, 1.233-1.462 MHz, 1.313 mA and 497.1 mV, and at slow 1.407-1.697 MHz (`make all` on
0b91a15: its AC fine steps, and its transients at the codes in use). The least margin is at fast_hv's
coverage (5.6 MHz to spare at the band's top, 1.8656 GHz) and at slow_lv's amplitude (341.9 mV).

The large-signal shift on the extracted layout was +0.72 to +0.88 % (`make all` on 0b91a15). It moved
the fast and fast_hv codes from 38 to 39; the others stood. The word keeps room at both ends: the
lowest code in use is 9 (slow and slow_lv) and the highest 39 (fast and fast_hv), of 0 to 63.

- Cell: 810.67 um x 371.3 um (0.3010 mm2): the bounding box of the GDS the reference's run drew
  (`build/labs/lab5/reference/layout/dco_core.gds`).
- The start keeps its ties and straps, but its decoupling cap's stack lacks Metal3, so the cap's bottom
  plate is off VSS: it fails `supply` (the LVS layout netlist holds no cap_cmim bottom plate on VSS) and
  the rest. Its DRC markers sit where Metal3 was taken out (read from the markers' places in the student
  run's report, `drc/dco_core_dco_core_full.lyrdb`, on 0b91a15). M3.c1 203 is one per Via2 cut left
  bare: 186 under the coarse pin bars (the 62 tiles of bits 5 to 1, 3 each), 1 in the IREF stack and
  16 in the decoupling cap's stack. V3.c1 16 is that stack's Via3 cuts. Pin.f_M3 65 is the Metal3 pins,
  F_0 to F_62, C_0 and IREF, each without its Metal3.
