# Cretau

Cretau is a self-calibrating receive channel filter for a direct-conversion radio on IHP SG13G2. It is a
sixth-order elliptic low-pass with a 4 MHz and a 1 MHz band, built from three fully differential Tow-Thomas
biquads, and it runs from the 1.2 V supply of the packet logic. At start-up a single count of an RC ramp against
the 32 MHz clock sets every capacitor code, the notch and phase-lead capacitors included, to N0 × 200/(Nt + 0.5),
so that the cutoff holds within 5 % of its programmed value after one count.

```
 vref ─┬─► calfe: V-to-I amp + rppd R_t ─► 10:1 PMOS mirror ─► cap_cmim C_t ─► comparator ── cmp ──┐
       └─► dividers: vth = vcm = 2 vref/3 = 0.40 V                                                  │
                                                                                                    ▼
 clk 32 MHz, rst_n ─────────────────────────────────────────────────────────► cretau_ctrl (SystemVerilog)
                                                                               │ cal_en, cal_rst
                                                                               │ band, 9 codes x 7 b, 3 x 5 b
 inp/inn ─► biquad 1 (Q 0.61) ─► biquad 2 (Q 1.45) ─► biquad 3 (Q 5.04) ─► outp/outn
            each: 2 OTAs, rppd arrays Ra Rb Rc Rd (2 subbands), cap_cmim arrays C1 C2 Cz, phase lead
```

## Results

Figures from the sign-off runs of `.ci/run` (`signoff run signoff/cretau.toml` and `signoff run
signoff/calfe.toml` in `.ci/run` of 316f106, 1,915 s on 8 cores; both end SIGNOFF PASS), at the corners tt (1.2 V, 27 °C), slow (ss, 1.08 V, −40 °C,
resistors and capacitors wcs) and fast (ff, 1.32 V, 85 °C, bcs). The calibration front end is simulated from its
extracted layout in every bench that holds it. The OTAs, arrays and bias are schematics with estimated wire loads,
and the stability bench opens the V-to-I loop between two pins of the drawn block. The worst over corners and samples is given.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Cutoff error after calibration, 4 MHz band | ≤ 5 % | 1.17 % (0.22 % tt, 0.74 % slow) | fast | met |
| Cutoff error after calibration, 1 MHz band | ≤ 5 % | 1.29 % (0.42 % tt, 0.31 % slow) | fast | met |
| Same, 4 MHz band, 10 mismatch samples | ≤ 5 % | 0.82 % | tt, sample 10 | met |
| Cutoff error before calibration, 4 / 1 MHz | printed | 22.3 / 22.0 % | fast | stretch |
| Attenuation at 1.3125 fc, 4 MHz band | ≥ 30 dB | 47.9 dB (50.9 dB tt, 50.1 dB slow) | fast | met |
| Passband ripple, 4 MHz band | ≤ 1.0 dB | 0.40 dB | slow | met |
| Passband ripple, 1 MHz band | ≤ 1.0 dB | 0.27 dB | tt | met |
| IM3, 1.9 + 2.1 MHz at 0.25 Vppd each | ≤ −55 dBc | −96.0 dBc (−96.8 dBc tt) | fast | met |
| Supply rejection at 1 MHz, 12 samples | ≥ 40 dB | 44.6 dB (1 MHz band; 60.9 dB in the 4 MHz band) | tt, sample 8 | met |
| Supply current | ≤ 8 mA | 5.73 mA (5.01 slow, 6.33 fast) | tt | met |
| Input-referred noise at 1 MHz (.noise) | < 40 nV/√Hz | 61.1 nV/√Hz (57.1 tt) | fast | stretch, missed |
| Model cutoff against transistors | ≤ 2 % | 0.26 % (0.19 % slow, 0.17 % fast) | tt | met |
| Calibration count, whole circuit | 196..204 | 200 (237 slow, 166 fast) | tt | met |
| Whole circuit, 5.25 MHz tone below its input | ≥ 30 dB | 46.5 dB (50.3 dB tt) | slow | met |
| Start-up, OTA common modes within 10 mV of their final values | ≤ 10 µs | 1.98 µs (1.41 µs tt); settled offset from vcm 6.1 mV (fast) | slow | met |
| Phase margin, OTA differential loops, both bands at the written codes | ≥ 45° | 52.3° (57.5° tt, 63.4° slow) | fast, 1 MHz band | met |
| Phase margin, common-mode loops, both bands at the written codes | ≥ 45° | 52.1° (55.0° tt, 54.0° fast) | slow, 1 MHz band | met |
| Phase margin, V-to-I loop (drawn block) | ≥ 45° | 51.3° (61.4° tt, 67.1° fast) | slow | met |
| Controller bench, reset test | 0 failures, 0 unknown | 0, 0 | | met |
| Controller layout: violations, setup, hold | 0, ≥ 0, ≥ 0 ns | 0, 1.69 ns, 0.12 ns | slow and fast | met |

The project adds rows of its own for the review's cases:

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Notch depth of each biquad, nominal codes | ≥ 40 dB | 50.1 dB (biquad 1; 53.5 and 70.7 dB) | tt | met |
| Array switch Ron over its string | ≤ 0.3 % | 0.278 % | slow | met |
| Cutoff error with the codes held at the other temperature end, 4 / 1 MHz | ≤ 5 % | 1.63 / 2.39 % | fast / fast | met |
| Start-up with every OTA output at the supply | ≤ 10 µs | 2.56 µs | slow | met |
| Least vds − vdsat over the OTA devices | ≥ 50 mV | 51.3 mV (54.6 tt, 52.6 slow) | fast | met |
| Band change both ways under a running filter, output and common modes within 10 mV | ≤ 5 µs | 2.58 µs (2.17 µs tt, 1.78 µs fast) | slow | met |
| OTA output common modes after `cal_done`, largest distance from their settled values | ≤ 10 mV | 0.40 mV (0.19 mV tt and fast) | slow | met |
| cal_fail after the count, calibrate and whole circuit | 0 | 0 | every corner | met |
| Whole circuit, 3.25 MHz gain | −1..1 dB | −0.31 dB (0.02 dB tt) | slow | met |
| Whole circuit, 5.25 MHz below the 3.25 MHz gain | ≥ 30 dB | 46.2 dB | slow | met |
| Model: cutoff error after its own calibration, 4 / 1 MHz | ≤ 5 % | 2.01 / 1.99 % (0.05 / 0.26 % tt) | fast | met |

The drawn calibration front end (`signoff run signoff/calfe.toml`, SIGNOFF PASS) is clean in KLayout's DRC and
in LVS, 119,210 µm², with 3,421 fF of extracted wiring. Its own benches on the extracted block:

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Ramp tracking against 6.25 µs × (Ru·Cu)typ / (Ru·Cu)corner | ±1.5 % | +0.11 % | −0.58 % | +1.14 % |
| Ramp shift, controller's release against a settled loop | ±0.2 % | −0.001 % | 0.000 % | +0.012 % |
| Ramp-node leakage over the ramp current | ≤ 0.1 % | | | 0.017 % |
| Unit counts of R_t, dividers a to d, comparator loads | as designed | 200, 50, 100, 50, 100, 120, 100 | | |

Six planted faults are caught: an array switch drawn at minimum length (`switch_ron` misses at slow), one C_t
unit left off its strap (LVS), one unit of R_t shorted in the layout (LVS still matches; the `strings` bench
counts 199 units), the Cz array of biquads 1 and 2 built from whole units where half units are meant
(the model's calibrated cutoff misses by far, `model_cutoff_4m`), a controller that leaves out the half count
(`ctrl_bench` finds the codes off), and a nominal table whose C1 code overflows at the low end of the count
window (`ctrl_bench` finds `cal_fail` inside the window). Every open item, with its reason, is in
`signoff/pending`: the front end's mismatch share, the OTA headroom at two crossings of the corners
(`doc/design_notes.md`, Crossings), supply rejection at 3σ under its 40 dB aim (34.4 dB over 50 seeds at tt,
outside CI), and a `tool:` row: sign-off's LVS cannot count the units of a resistor string, so the `strings`
bench stands in. CI took 1,915 s at 316f106, against an aim of 30 minutes (Building and testing).

The datasheet, `doc/datasheet.md`, gives every row with its least, typical and greatest figure, the main curves,
the calibration sequence, the model and its sweeps, and the known issues. The design and its cutoff budget are
explained in `doc/design.md`, each design failure met on the way is in `doc/design_notes.md`, and the review
findings with the runs that cover them are in `doc/design_review.rst`.

![Calibrated response](doc/figures/response.png)

The calibrated response in both bands at tt, slow and fast, from the `calibrate` bench of the sign-off run quoted
above, drawn by `scripts/plot_response.tcl` with gnuplot.

![Front-end layout](doc/figures/calfe_layout.png)

The drawn front end, from `make doc/figures/calfe_layout.png` on the layout of this revision.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V | Shared with the packet logic |
| `inp`, `inn` | in | common mode 0.40 V | Filter input, from the mixer |
| `outp`, `outn` | out | common mode 0.40 V | Filter output, 2 pF a side |
| `vref` | in | 0.600 V | Sets the calibration current, the threshold and vcm |
| `ibias` | in | 10 µA into the pin | Bias of every OTA and of the front end |
| `clk` | in | 32 MHz | Needed only until `cal_done` |
| `rst_n` | in | | Asynchronous assert, synchronous release; the count starts 12 µs after release |
| `band` | in | 0: 4 MHz, 1: 1 MHz | Selects subbands and the stored code set, with no clock needed |
| `cal_done`, `cal_fail`, `count[8:0]` | out | | Calibration status |

## Building and testing

On a fresh machine with the tools below, these two commands build everything from source and run the tests:

```
make
make test
```

`make` netlists the xschem leaves, compiles the controller for ngspice's d_cosim, draws the calibration front
end with Magic (`make layout`) and runs the whole-circuit bench at the typical corner. `make test` runs the Tcl
measurement tests, the model's tests and the controller's Icarus benches, which must end with no failure and no
unknown output. Other targets:

| Target | What it does |
|---|---|
| `make model-params` | Runs the `model` bench at tt and writes `model/params/tt.params`, the parameters of the controller's bench and of the sweeps |
| `make model-sweeps` | The model over every code of every array, the whole count window and IM3 over codes, into `build/model/` (about 22 minutes) |
| `make calfe-mismatch` | The front end's 50-seed mismatch count at tt |
| `make psrr-mismatch` | The `psrr` bench over 50 fixed seeds at tt, with worst, mean and 3σ of each band, into `build/psrr/mismatch.md` (about 15 minutes on three cores) |
| `make psrr-passband` | The supply rejection of the row's 12 samples swept over each passband, least figure of each, into `build/psrr/passband.md` (about 4 minutes) |
| `make nominal` | Trims the nominal codes at tt and rewrites `rtl/cretau_codes.svh` and `benches/common/nominal.spice` |
| `make arrays` | Rewrites the array schematics from `scripts/arrays.tcl` |
| `make unitcap` | Draws each unit capacitor alone and in a strapped row and extracts it as sign-off does, into `build/layout/unitcap.txt`, the source of the fringe estimates in the `ucap` cells |

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Icarus Verilog, the
OpenROAD flow scripts in `$FLOW_HOME`, Magic, Netgen and KLayout (with its Python) for the drawn front end, tclsh
with tcllib, gnuplot for the figures, and `signoff`, the sign-off command. `.ci/run` builds, runs `make test` and
then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. Only a last line of SIGNOFF
PASS is signed off. SIGNOFF OPEN means every failure is on the pending list, which holds every row, cell and
planted fault not met or not built yet, each with its reason. The quoted run (`.ci/run` on a clean clone of 316f106, with an
empty HOME) took 32 minutes (1,915 s) on 8 cores, over the aim of 30: the sign-off rows of the filter 1,571 s and
its four planted faults 255 s after them; the front end's configuration ran beside it. Its bench times add up to
about 184 minutes of one core. Runs of c4c06e8 and 8a360c7, the same benches with
the filter responses at 60 points a decade, took 1,771 and 2,028 s, so the time spreads by minutes between runs. A 2-core machine should need
about 95 minutes; that is an estimate, not a run.

## Testbenches

| Bench | What it checks | Corners and samples | Wall time in CI (316f106) | Run |
|---|---|---|---|---|
| `system` | Whole circuit: supply ramp, start-up against each common mode's final value, count, common modes after `cal_done`, 3.25 and 5.25 MHz tones, idle current | tt, slow, fast | 785 to 815 s a corner | CI |
| `calibrate` | One count with 30 mVpp of 32 MHz ripple, then the filter's AC in both bands at the written and nominal codes, and at the other temperature end | tt, slow, fast; 10 samples (4 MHz band) | 361 to 388 s a corner, 184 to 287 s a sample | CI |
| `im3` | One count, then a 1.9 + 2.1 MHz two-tone transient | tt, slow, fast | 346 to 384 s | CI |
| `noise` | One count, then `.noise` at 1 MHz | tt, slow, fast | 185 to 208 s | CI |
| `psrr` | 1 MHz on vdd, both bands, nominal codes (`benches/psrr.sp` through `benches/filter_deck.tcl`) | tt, 12 samples | 47 to 61 s a sample | CI |
| `stability` | One count, then every OTA's differential and common-mode loop in both bands at the written codes, and the V-to-I loop opened between two pins of the drawn front end | tt, slow, fast | 423 to 437 s | CI |
| `model` | Block runs at the corner, the model in Icarus, the transistor filter at the model's codes | tt, slow, fast | 124 to 135 s | CI |
| `notch` | Notch depth of each biquad (through `benches/filter_deck.tcl`) | tt | 169 s | CI |
| `switch_ron` | Ron of every resistor array switch over its string | slow | 1 s | CI |
| `latch` | Start-up from every OTA output at the supply | tt, slow, fast | 107 to 151 s | CI |
| `band` | Band change both ways under a running filter: settling of the output and of every OTA output common mode | tt, slow, fast | 72 to 147 s | CI |
| `headroom` | Least vds − vdsat over the OTA devices (through `benches/filter_deck.tcl`) | tt, slow, fast | 27 to 32 s | CI |
| `ctrl_bench` | The controller with the model around it: 168 calibrations over the R·C spread and the failure paths, every code against the formula, every count of the window calibrated with the stock table, the model's cutoff in 49 of them | none | 52 s | CI, `make test` |
| `ctrl_reset` | No unknown output after reset | none | under 1 s | CI, `make test` |
| `ctrl_flow` | OpenROAD flow of the controller, slack at slow and fast | none | 237 s | CI |
| `ramp` (`signoff/calfe.toml`) | Ramp of the drawn front end against its corner's R·C, settle shift, and at fast its leakage | tt, slow, fast | 277 to 279 s | CI |
| `strings` (`signoff/calfe.toml`) | Unit counts of R_t, the dividers and the comparator loads in the extracted front end | tt | under 10 s | CI |
| `psrr_sweep` | Supply rejection against frequency, for the datasheet and `make psrr-passband` | tt, 12 samples | | by hand, `tests/cases/curves.toml` |
| crossings | Each block's shortest bench where the corner ranges cross | ss_bcs, ff_wcs, fast_low | | by hand, `tests/cases/crossings.toml` |

The decks in `benches/hand/` are run by hand while designing and no row names them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics: unit cells, arrays, OTAs, bias, front-end leaves |
| `layout/` | Magic Tcl scripts that draw the calibration front end and the unit capacitors' extraction rows |
| `spice/` | Hand-written levels above the leaves: biquads, filter, front end, top |
| `rtl/` | Controller and its d_cosim wrapper |
| `model/` | Real-number SystemVerilog model, its bench tops and the typical corner's parameters |
| `benches/` | ngspice decks and Tcl command benches |
| `benches/hand/` | Decks run by hand, which no sign-off row names |
| `tcl/` | Measurements and deck helpers used by the benches |
| `tests/` | tcltest and Icarus tests |
| `flow/` | OpenROAD flow set-up for the controller |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes and the design review |
