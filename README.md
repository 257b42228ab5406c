# dotank

A reference digitally controlled LC oscillator (DCO) on IHP SG13G2 that anyone can re-prove, and
(in later releases) graded Python design labs that teach it. The user's brief is
`../shared/reference/brief.md`; the thesis it builds on is indexed in `../shared/reference/INDEX.md`.

## The two commands

```sh
make all    # main job: the reference spine DCO core through every bench and sign-off step to its datasheet
make test   # the tests (what CI runs): the same flow plus every planted fault, held against the spec table
```

Both set up what they need on a fresh machine: `.venv` (Python 3.11: hdl21, ihp-hdl21, pytest, from
`env/requirements-hdl.txt`) and `.venv-pex` (Python 3.12: klayout-pex, from `env/requirements-pex.txt`).
They need the tools of the `chip` machine on PATH (ngspice 45, KLayout 0.30) and the kit under
`PDK_ROOT` (default `/opt/pdk`, with `ihp-sg13g2`). Without the kit every kit test reports `nokit` and fails.
`make test` takes about 15 minutes on 8 cores (about 75 CPU-minutes). Run one of the two at a time in a
checkout: each case has one build folder (`build/<case>`), shared by no other case but by a second run.

## What the flow does (dotank/flow.py)

1. **Generator** (`dotank/gen.py`, Hdl21 + ihp-hdl21): one Hdl21 module writes both the simulation
   netlist and the LVS schematic (CDL, `dotank/cdl.py`). Sizes live in one place, `dotank/design.py`.
   `ptap1` is not in ihp-hdl21; it is declared as an Hdl21 `ExternalModule` in `gen.py`. No plain
   SPICE is hand-written for the cell.
2. **Specification table** `specs/dco.toml`: the brief's six binding rows and three stretch rows,
   the corners, the revision slot of each row, and the open-figures list. `dotank/spec.py` refuses a
   malformed table with a one-line error naming the row.
3. **Benches** (`benches/`, batch ngspice 45 decks; each run in its own folder with the kit's
   `.spiceinit` and one thread): `tran.cir` (start-up: frequency, differential peak amplitude, time to
   90 % amplitude, core current, peak Vce at each pair device's own collector and emitter nodes, in
   either view) at every code of the spine word; `ac_loop.cir` (loop gain
   gm*Rp, gm = -2 Re(Y_diff) of the core at P-N, Rp = Q omega L of the coil, thesis 2.5 eq. 2.4).
   The coil is a stated pi-model (`benches/coil.inc`: L = 3.0 nH differential with centre tap,
   series loss for Q = 12 at 1.83 GHz, shunt C per side), outside the LVS cell.
   Corners (spec file): tt (mos_tt, hbt_typ, cap_typ, res_typ, 27 C), slow (mos_ss, hbt_wcs,
   cap_wcs, res_wcs, 125 C), fast (mos_ff, hbt_bcs, cap_bcs, res_bcs, -40 C).
   `mc_fine.cir`: short fixed-seed mismatch Monte Carlo at tt (the kit's `*_mismatch` sections,
   seeds 7 and 8, 4 samples each), coarse bit on: the fine step per sample, and the amplitude and
   core current of each sample, which are held to their rows like the corner figures (the tail
   mirror's ratio is what matching sets there: 4 um2 reference device, sigma about 2 %).
4. **Layout** (`layout/`, KLayout Python from the SG13_dev PCells, wired by own code). GDS goes to
   `build/` and is never committed.
5. **DRC** with the kit's `run_drc.py` (full deck, no density: density only on a finished tile).
6. **LVS** with the kit's `run_lvs.py --run_mode=deep`, verdict read from its report.
7. **R and C extraction** and the same benches on the extracted netlist (`dotank/pex.py`). Route:
   klayout-pex 0.6.12 2.5D `--mode RC --blackbox true --reduce floating` on a copy of the layout in
   which each npn13G2 is cut down to its terminal metals with a port label per terminal (kpex's tech
   has no emitter-window layer and refuses the HBT; Magic mis-extracts it); the HBTs are put back on
   those port nodes, and the device list is checked against the kit LVS extraction of the untouched
   layout. For simulation three steps follow, each with a stated physical reason:
   - each cap_cmim top plate is tied to its terminal (`dotank/plates.py`): kpex tiles the MIM plate
     (13.4 ohm/sq) and hangs the terminal on one node of it, so the whole tank current would cross the
     plate sideways; in silicon it rises through the PCell's TopVia1 array over the whole plate (the
     kit model's own 55 mOhm stands for that path). The TopVia1 resistors stay, in parallel. Measured
     on the reference at slow: passive core loss at P-N 6.4 kOhm before, 11.3 kOhm after (schematic 21 kOhm);
   - the fingers of each MOS become one multi-finger device whose finger terminals are tied, so the
     56 tail and 64 switch contact straps stay in parallel (`dotank/fingers.py`; hanging the merged
     device on one finger's strap had cost 7 % of the core current and 10 % of the amplitude);
   - the RC network is reduced (`dotank/reduce.py`: same-net caps dropped, couplings under 0.05 fF
     grounded, nodes with RC under 0.5 ps eliminated by star-mesh).
   The full netlist stays beside it (`*_rc_full.spice`). Monte Carlo and the phase-noise ISF run on the
   schematic view only (they would take most of the CI budget on the extracted netlist).
8. **Checker** (`dotank/checker.py`): every figure against the table per view and corner, the
   datasheet `datasheet/dco_core_spine.md`, and the open-figures list (printed by every test run).
9. **Planted faults** in `tests/cases/*.toml`, each a known-bad submission that must fail the checks it names
   (and the reference must pass): tail at half width (amplitude), opened MSB switch in layout (LVS and
   the MSB's frequency step: coverage itself is on the open-figures list), shorted pair base nets in
   layout (LVS and start-up), cut switch spacing (DRC). A case fails a row only on a measured miss.

## Layout of the repository

`dotank/` package (generator, spec loader, benches runner, checker, flow), `benches/` ngspice decks,
`layout/` KLayout Python, `specs/` the specification table (one file), `tests/` pytest
(`tests/cases`: inputs the project writes itself, among them the known-bad submissions;
`tests/fixtures`: files from elsewhere), `datasheet/` the committed datasheet.
