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

RESULTS_TABLE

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

`make` netlists the xschem leaves, compiles the controller for ngspice's d_cosim and runs the whole-circuit
bench at the typical corner. `make test` runs the Tcl measurement tests and the controller's Icarus tests.
`make nominal` trims the nominal codes at the typical corner and rewrites `rtl/cretau_codes.svh` and
`benches/common/nominal.spice`, and `make arrays` rewrites the array schematics from `scripts/arrays.tcl`.

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Icarus Verilog, the
OpenROAD flow scripts in `$FLOW_HOME`, tclsh with tcllib, and `signoff`, the sign-off command. `.ci/run` builds,
runs `make test` and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list, which
holds every row, cell and planted fault not met or not built yet, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics: unit cells, arrays, OTAs, bias, front-end leaves |
| `spice/` | Hand-written levels above the leaves: biquads, filter, front end, top |
| `rtl/` | Controller and its d_cosim wrapper |
| `benches/` | ngspice decks and Tcl command benches |
| `tcl/` | Measurements and deck helpers used by the benches |
| `tests/` | tcltest and Icarus tests |
| `flow/` | OpenROAD flow set-up for the controller |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes and the design review |
