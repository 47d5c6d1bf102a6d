# Design notes

Each entry is a failure met while designing, with its cause and the fix. Runs named here are hand runs of the
decks in `benches/` unless a sign-off run is named.

## Filter

- **DC operating point hung with unused array bits floating.** With one switch per bit, a bit that was off left
  its bottom plate on an off switch only, and ngspice's gmin stepping ran for minutes or failed. Each bit now has
  a small shorting switch that ties the bottom plate to the top plate when the bit is off, so no node floats and
  an unused bit puts no load on the OTA output.
- **Notches 30.5 to 39.9 dB deep.** The lead array Cl across Rb puts s·Cl/Rc into the numerator, which
  fills each notch. Cx, an array of Cu/4 units on the lead code (half of Cl, so calibration scales it too), runs
  from the opposite input into the first integrator's summing node and takes the term out again. At tt the
  notches are 47.6, 50.3 and 64.3 dB deep, with 0.13 dB of ripple and 52.4 dB at 1.3125 fc in the 4 MHz
  band (the `calibrate` bench).
- **Lead array too small.** With the lead capacitors in Cu/8 units, the 4 MHz band still peaked by 0.6 dB at the
  largest code (31) with the first OTAs, at tt. The lead array now uses Cu/2 units, and codes of 10 to 12 flatten
  the passband.

- **Codes of biquad 1 past 127 at the low end of the count window.** A code is written as N0 × 200 / (Nt + 0.5),
  so the window of 150 to 265 needs every N0 at 127.5 × 150.5 / 200 = 95.9 codes or less. C1 of biquad 1 had
  N0 = 96.9 (4 MHz band) and 98.5 (1 MHz band), so counts below 152 and 155 set `cal_fail`. Scaling Rb alone
  with C1, or Ra and Rc alone, would keep the poles but break the lead's cancellation by 8 %, because Cl and Cx
  share one code and the cancellation needs Cx / Cl = Rb / Rc. Biquad 1's Ra, Rb and Rc are now 12 units
  instead of 11, with Rd at 7 units, C1 at (11/12)² and the lead at 11/12 of their 11-unit values: every
  product in H stays, and so does Cx / Cl = Rb / Rc. `make nominal` gave N0 = 81.5 and 83.0 for that C1, and
  90.8 at most for any array (C2 of biquad 1, 1 MHz band). The first integrator's output swing rises by 12/11.
  At tt the notch of biquad 1 is 50.1 dB (48.7 dB before, `notch`). The controller's testbench now requires
  the stock table to calibrate at every count from 150 to 265; with the old table it printed `failures = 12`
  (counts 150 to 154), with the new one 0. The planted fault `ctrl_table_overflow` puts the old 98.5 back.
- **Lead chosen where the ripple is not the one the controller writes.** `make nominal` chose the lead at the
  design codes before it fitted the scale, and the ripple of the 1 MHz band moves with the rounding of every
  code as much as with the lead: it picked lead 1 there (0.144 dB against 0.167 dB with lead 2), but at the
  codes written at tt `calibrate` gave 0.311 dB, and the same AC deck at those codes gave 0.136 dB with lead 2
  and 0.169 dB with lead 3. At the table's own codes, one code more or less on biquad 2 or 3 moved it by as
  much: the new table, whose codes written at tt differ from those by one code on four arrays, gives 0.287 dB
  with lead 2. The script now fits the scale with the middle lead, chooses the lead at the codes
  that the controller writes at a count of 200 from that scale, and fits the scale again with it. It keeps 12
  in the 4 MHz band and 2 in the 1 MHz band (11 and 1.875 for biquad 1).
- **Lead code of the 1 MHz band moves in whole steps of a third to a half.** Scaled with the count, the lead
  N0 of 2 becomes 2.66 codes at Nt = 150 and 1.51 at 265, so it is written as 3 below a count of 160 and 2
  above; biquad 1's 1.875 becomes 2 and then 1 from a count of 250. At tt, one code from the best (1 or 3
  against 2) cost 0.03 to 0.18 dB of ripple at the codes above, the Q error that the lead corrects, and a
  rounding of up to half a code costs, by linear interpolation, about half of that. The model's sweep over the window gives 0.37 dB of ripple at
  worst in the 1 MHz band (count 254), and the `ripple_1m` row gives the corners (counts 166 and 237). A finer
  lead unit was not built.

## OTA

- **Noise 12.8 nV/√Hz in the first cut.** The loads and CMFB injectors had as much gm as the input pair. The pair
  was widened, the loads made long, and the injectors trimmed, for 6.2 nV/√Hz at tt.
- **DC gain 53 dB.** NMOS output resistance near 0.4 V is low. The first stage is cascoded on both sides.
- **NMOS cascode in triode at fast, 85 °C.** The first-stage output sat at 0.30 V. The second-stage NMOS uses
  L = 0.15 µm, whose higher Vgs lifts that node to 0.37 V.
- **PMOS side squeezed at both extremes.** The pair bodies go to vdd, which raises Vsg more at fast than at slow.
- **Mirror error of 17 %.** Unequal finger widths. Every mirror now uses equal fingers.
- **PMOS cascode pole cost 24° of margin.** The cascode went from 160/0.3 µm to 80/0.15 µm.
- **Margin 35 to 43° at slow.** The nulling resistor put its zero below crossover. The zero now sits near the
  second pole.
- **Common-mode loop misread, then at 12 to 38° margin.** Breaking only at the sense left the input common-mode
  path closed. Measured with the break at a 20 Ω resistor between each output stage and its pin, the margin was
  low because the output-stage PMOS coupled into the shared bias. The output stage now has its own bias diode with
  1 pF to vdd, and the injectors carry 20 µA.
- **Common-mode offset 6 mV.** A drain-voltage mismatch in the CMFB mirror. The load-to-master ratio is 30.
- **Outputs stuck low for over 10 µs at start-up.** A 1.5 MΩ filter in the slow CMFB path drove 12 pF of load
  gates. It is 200 kΩ.
- **Outputs bounced between the rails at slow, 1.08 V.** The tail leaves about 40 mV of input common-mode headroom
  there, so any overshoot turns the pairs off. With the 200 kΩ filter the approach is monotonic, clean from 160 to
  260 kΩ.
- **Output-stage bias NMOS in triode at fast.** Widened from 2.5 to 10 µm.
- **q3 unity-gain frequency 280 MHz at fast.** Larger output stage.
- **Bias block 1.5 to 2 % off.** Its resistor went from 5.5 to 18 kΩ.

## Supply rejection and headroom

- **Supply rejection 30.2 dB in the 1 MHz band.** Ripple reached the summing nodes through the ON array switches,
  whose gates the code drivers took from vdd, and through the input pairs, whose bodies sat on vdd. The code
  drivers now run from a rail fed from vdd through 100 kΩ with about 20 pF of thick-oxide NMOS, and the pair
  bodies from a well node fed through 200 kΩ with 4 pF. The `psrr` deck prints each band and the worse of the
  two. Every attempt below was judged on the 12 mismatch samples at tt unless it says sample 6, which is the
  worst sample of the first row, run by hand from that sample's sign-off deck in the 1 MHz band only.

  | Attempt | Worst, 1 MHz band | Worst, 4 MHz band | Kept |
  |---|---|---|---|
  | Quiet driver rail and quiet well, slow common-mode path 50 kΩ | 43.4 dB, sample 6 | 60.4 dB | until the crossing below |
  | Pair bodies on the tail instead of the quiet well | 43.4 dB, sample 7 | 59.9 dB | no |
  | Tail and its mirrors 1 µm long at the same density | not run: headroom at slow −94.7 mV | | no |
  | Tail and its mirrors 1 µm long at a fifth of the density, sample 6 | 42.4 dB (headroom at slow 46.7 mV) | | no |
  | Well resistor 400 kΩ, sample 6 | 43.5 dB | | no |
  | Slow common-mode path 25 kΩ instead of 50 kΩ, sample 6 | 47.0 dB | | no |
  | Slow common-mode path 100 kΩ (the design as it stands) | 41.0 dB, sample 11 | 56.4 dB | yes |

  Split by supply on sample 6, the OTAs give 42.3 dB, the code drivers 59.6 dB and everything else 118 dB. Within
  the OTAs the tail source alone gives 44.8 dB, the common-mode injectors 51.7 dB, the well 70.9 dB and the
  output stage 77.7 dB. The filter's output common mode moves by about 0.15 V for each volt of ripple, and mismatch turns
  that into the differential output. The longer tail halved its output conductance at tt (62 to 31 µS) but left
  that common mode where it was, so the tail current is not the whole path and the mechanism is still open.
  The 25 kΩ common-mode filter adds 3.4 dB of loop gain at 1 MHz, but `benches/hand/ota_cmfb_loop.sp` run at ss,
  1.08 V and −40 °C gives biquad 3's common-mode loop 40.9° of margin (45.9° at 50 kΩ), and 43.2° at 33 kΩ. It
  was dropped because the stability rows ask for 45°. The row's limit of 40 dB is met and the aim of 46 dB is not.
- **Supply rejection of 37.1 dB over 50 seeds.** `make psrr-mismatch` (the `psrr` bench at tt over seeds 1
  to 50) gave 37.1 dB at its worst seed and 32.7 dB at mean − 3σ, and `make psrr-passband` (the 12 samples of
  the row swept over each passband) gave 31.6 dB at 4 MHz in the 4 MHz band, both on the design before biquad
  1's resistors went to 12 units. Sample 7 was run by hand from its sign-off deck in the 1 MHz band, with each
  block and each OTA device group on its own supply source. The six OTAs give 44.2 dB and the code drivers
  57.1 dB; biquad 2's first OTA alone gives 39.6 dB. Every tail source passes 74 to 84 µA for each volt of
  ripple at 1 MHz: its 62 µS output conductance, plus its gate lagging vdd by 7 mV/V, which rises to 28 mV/V at
  4 MHz. At 1 MHz the common-mode loop returns about 30 µA/V through each injector and 35 µA/V through each load,
  and every OTA output moves 0.22 V/V. The injectors are 5 µm² devices, and their mismatch turns 1 to 3 % of
  their share into a differential current. Taking out their threshold mismatch alone (by `alter`) raises sample
  7 from 42.4 to 48.8 dB; taking it out of any other OTA group moves sample 7 by 0.2 dB or less. What remains
  comes in comparable parts from the length mismatch of the short devices (52 dB), from the resistor strings of
  the 1 MHz band (55 dB), and from the capacitors and other resistors (52 dB). The attempts, on the same 12
  samples at tt with an ideal part where a device was added:

  | Attempt, 12 samples at tt | 1 MHz band, mean − 3σ | 4 MHz band over 1–4 MHz, worst | CM margin at slow | Kept |
  |---|---|---|---|---|
  | Design before | 30.0 dB | 31.6 dB | 49.3° | |
  | 0.2 pF from vdd to nb | 34.6 dB | 35.9 dB | 49.35° | yes |
  | 0.12 pF from vdd to nb | 36.5 dB | 34.3 dB | | no |
  | Injectors 10/1 µm, MC5 5/1 µm | 39.5 dB | 33.5 dB | 41.4° | no |
  | Both of the above | 38.3 dB | 38.4 dB | 41.4° | no |
  | 0.2 pF with 40 µA references | 34.7 dB | 39.5 dB | | no |

  Each OTA now has CFF, a 0.2 pF MIM capacitor from vdd to the load gates. Above the slow path's pole the loads
  then sink the tail's supply current, so the injectors carry less of it, and the DC point does not move. The
  stability bench gave 52.6° at slow and 56.0° at fast for the common-mode loops, headroom was unchanged, and
  latched start-up took 2.56 µs at slow. Longer injectors reach 39.5 dB at 3σ at 1 MHz but leave the
  common-mode loop at 41° at slow, and a 40 µA reference gains 3 dB only in the 4 MHz band for 0.18 mA. With
  the capacitor and biquad 1's new resistors, `make psrr-mismatch` gives 43.3 dB at its worst seed (25), 52.2 dB
  mean, σ 5.9 dB and 34.4 dB at mean − 3σ in the 1 MHz band (4 MHz band: 60.9 dB worst, 55.6 dB at 3σ), and
  `make psrr-passband` gives 32.3 dB at 4 MHz in the 4 MHz band (sample 8) and 44.7 dB over the 1 MHz band. The
  aim of 40 dB at 3σ is not met. A further gain needs better-matched injectors with their
  common-mode pole held, or a tail that follows vdd better.
- **Common-mode margin of 44.6° at ss with bcs passives.** The stability bench at that crossing (1.08 V, −40 °C)
  gave one common-mode loop 44.6°, against 49.0° at slow, because the smaller capacitors raise its crossover.
  The slow common-mode path now has 100 kΩ (194 µm of rppd) in place of 50 kΩ, which keeps its pole further below
  the fast path's crossover. The crossing gives 47.9° and slow 52.7°, while supply rejection falls to 41.0 dB at
  its worst sample (12 samples at tt, 1 MHz band) and start-up from the supply at slow takes 2.50 µs.
- **Pair bodies on the tail took the cascodes out of saturation at fast.** With the bodies on the tail the pair's
  Vsg falls most at ff and 85 °C, and the PMOS cascodes ended 27 mV inside triode there (48 mV least margin at
  slow). A well held near vdd raises Vsg more at fast than at slow, which this stack needs, so the pair bodies
  stay on the quiet well. The cascode gate stays where it is, since at fast the cascodes are the least margin
  (51.3 mV) and a lower gate would take them under 50 mV.
- **Headroom deck could pass on a renamed device.** ngspice keeps the old value when a device vector is missing.
  The deck now writes a sentinel before each read and prints no figure when any device is missing, so the row
  is not measured and fails. The cascode gate's current sink MS is read too.

## Calibration front end

- **Count deck of eight minutes.** The two dividers held 600 unit resistors, and every unit is a kit rppd
  device, so the count spent most of its time evaluating them. The dividers now use 150 units each (4 µA, 8 mV
  across the 1 kΩ vref source, vcm 0.395 V), which halves the resistor count of the front end.
- **Comparator input in triode.** The first stage's NMOS loads were strongly inverted and held the input device
  in triode, adding about 1 pF to the ramp. Weak-inversion loads (80/5 µm) fixed it.
- **Comparator delay of 75 to 300 ns.** A mirror-loaded first stage and a gain stage far from its trip point.
  Resistors across the mirrors, a second differential stage and an output stage that trips about 0.7 mV early
  bring it to 27 to 30 ns.
- **V-to-I margin of 17 to 33°.** The amplifier's mirror pole and the stacked mirror units sat near crossover.
  The crossover is now 115 to 200 kHz, for 50 to 63°.
- **vfb 60 mV high at fast.** A mirror-type boost device leaked 350 nA into the mirror gate. The boost is a
  switched thick-oxide device, and it senses a replica unit's current because sensing vfb overshot to 1.05 V.
- **Ramp output at another Vsd than the reference side.** Up to 0.6 V apart. The output unit has a cascode whose
  gate comes from a replica hung off vref. At slow the cascodes were then in triode, so the pair became a stack of
  four and the cascodes were widened.
- **Amplifier offset σ of 0.68 mV.** Weakly inverted loads. Strongly inverted 1/10 µm loads give 0.49 mV.
- **Typical count of 205.** The mirror delivered 0.292 µA instead of 0.3 µA and the comparator added 27 ns, so the
  ramp took 6.40 µs against 6.19 µs from α·N·R_t·C_t (the front end's first ramp deck at tt, since replaced by `benches/ramp.tcl`). C_t went from 94 to 92 units,
  for a ramp of about 200.6 periods.
- **Count spread of 0.34 % at tt (about 1.0 % at 3σ against a 0.8 % share).** Runs with the kit's mismatch
  left on for one group of devices at a time (20 seeds each, `scripts/calfe_mismatch.tcl` on copies of the
  netlists, six for the resistors) put most of it in the ramp mirror's output side: 0.29 % of ramp current from
  the output units alone, 0.06 % from the reference units, 0.06 % from the amplifier and its bias, and 0.07 % from the unit resistors.
  The comparator's trip point adds 0.13 % of the count. The output side now has two units against twenty
  reference units, so the ratio stays exact in repeated units; the replica sense mirror has four fingers and the
  boost device is twice as wide, for the halved unit current and the doubled gate. The amplifier pair went from
  10/10 to 20/10 µm a device. `make calfe-mismatch` (50 seeds at tt) now gives a count σ of 0.315 %, 0.94 % at
  3σ, and an amplifier offset σ of 0.50 mV, so the share is still missed. Each output unit now carries half the
  current, its gm/Id rises, and most of the gain from the doubled area is lost.
- **Larger mirror units cost loop gain and settling.** Units of 10/20 µm a device (400 µm² a unit, one output
  unit against ten) brought the ramp-current σ to 0.16 %, about 0.63 % at 3σ on the count. The V-to-I loop then
  had 48 dB of DC gain at tt and 39 dB at fast instead of 60 and 51 dB (vfb 2.6 mV low at tt), and in the ramp
  deck with the release 12 µs after `cal_en` the cold start still ran 18 % short at tt, where the two-unit mirror
  settles fully. Units of 5/20 µm lowered the gate node by 130 mV and gave 47 dB. Neither was kept; the mismatch
  share stays open until the loop is reworked for the larger gate.
- **Count share still missed with C_t of 89 units.** `make calfe-mismatch` (`scripts/calfe_mismatch.tcl 50`,
  seeds 1 to 50 at tt on the schematic) was run again after the change of C_t below. C_t does not enter this
  count, which is the trip voltage over the ramp current, so the figures stay where the two-unit mirror left them.
  No further change was tried in this round.

  | Figure, 50 seeds at tt | Result | Budget |
  |---|---|---|
  | Count σ | 0.317 % | |
  | Count 3σ | 0.952 % | 0.8 % |
  | V-to-I offset σ (vfb against vref) | 0.499 mV | 0.5 mV |
  | V-to-I offset mean | −0.71 mV | |
- **Filter common mode jumped 70 to 94 mV when `cal_en` fell.** The front end's clamp, an NMOS from `ib` to vss
  on en_b, pulled the bias block's seventh output to 0 V. Its cascode sink left saturation and the cascode gate
  `iin`, shared by every OTA's bias output, moved by about 80 mV. Every OTA output common mode followed and took
  about 0.5 µs to return within 1 mV. The clamp is now a follower from vdd on en_b, the same 1/0.5 µm device. It
  holds `ib` at 0.66, 0.49 and 0.83 V at tt, slow and fast: 50 to 75 mV under its level with the front end on,
  and at least 0.2 V above where the sink loses 1 % of its current. It draws the sink's 10 µA after calibration.
  With `cal_en` toggled under the running filter (hand deck, schematic front end), the common modes moved 78 to
  85 mV at tt with the clamp; with the follower they move 0.34, 0.31 and 0.46 mV at tt, slow and fast. A 4/2 µm
  follower, closer to the on level, moved them 0.47 mV at tt and was not kept. In the `system` bench the common
  modes are now within 0.38 mV of their settled values from 0.3 µs after `cal_done` at every corner, against
  4.5 mV before at tt. The layout changes in one strip net (`ib vdd` in place of `ib vss`), with one more vdd
  track in that row (118,990 to 119,210 µm²).

## Controller

- **Ramp released before the V-to-I loop settled.** `cal_en` rose at the end of start-up and `cal_rst` fell
  2 µs later, while the amplifier's tail slewed the 1200 µm² of mirror gates on node g; at ss with bcs passives,
  1.08 V and −40 °C the count was 175 and the cutoff 6.7 to 7.9 % off. `cal_en` now rises on the first start-up
  cycle, 383 periods before the release. The ramp bench at slow gives the same ramp time within 0.001 % for the
  controller's release and a release from a settled loop.

- **Common mode moved up to 20 mV after `cal_done`.** With the front end's bias held (Calibration front end),
  `system` still gave 9.05, 20.42 and 10.19 mV against the row `cm_excursion`'s 10 mV at tt, slow and fast.
  Two events shared the `cal_done` edge. The ramp's reset, raised on the edge where `cal_en` fell, dragged vth
  down by 170 to 190 mV through the comparator, and vref and vcm followed by a few millivolts for about 0.3 µs
  (hand decks on the extracted block). The new codes switched every array at once, and each driver puts its
  switches' channel charge on both halves of an array, so it lands in common mode: 10.6 mV within 5 ns at slow.
  Three attempts:

  | Attempt | `system`, cm_excursion_mv at tt / slow / fast | Cost | Kept |
  |---|---|---|---|
  | Front end off on the edge that takes the count, codes still at `cal_done` | 3.04 / 14.26 / 8.40 | none | as part of the next |
  | The same, and the codes 4 cycles (125 ns) before `cal_done` | 0.19 / 0.40 / 0.19 | `cal_done` 125 ns later | yes |
  | Front end off at the count, 25 kΩ rppd in series with each of the 78 code-gate drivers, codes at `cal_done` | not run / 5.86 / 8.51 | 78 resistors, start-up at slow 2.02 to 2.89 µs | no |

  The controller now turns the front end off (`cal_en` low, `cal_rst` high) on the edge that takes the count,
  6.75 µs before the new codes, and applies the codes 4 cycles before it raises `cal_done`. From the records of
  the first attempt the excursion counted from 1, 2, 4 and 8 cycles after the code edge was 1.37, 0.65, 0.40 and
  0.31 mV at slow. Four cycles keep a count of 265 ending by about 27.6 µs, ahead of the count deck's read-out at
  27.75 µs. The code kick itself is unchanged and comes again at every band change, which the `band` row judges.
  With 100 kΩ in place of 25 kΩ the common modes of biquads 2 and 3 fell by up to 397 mV at the code change and
  were still 29 mV off after 0.5 µs. The controller's testbench now checks the new sequence: the front end off
  216 + 4 periods before `cal_done` for a count inside the window, and the new codes out exactly 4 periods before
  it.
- **d_cosim hung on the 91-bit output vector.** ngspice's Icarus bridge holds each port in one 32-bit word, and
  its bit loop never ends once a bit at position 27 or above changes. The wrapper has one input vector and five
  output vectors of at most 21 bits, with the flat node order unchanged.
- **False unknown outputs in the reset test.** Icarus 13 answers `$isunknown` wrongly on a concatenation of
  variable-indexed array words. The bench copies the words to a local variable first.
- **Array parameters.** Icarus has no unpacked array parameters and asserts on variable indexing of a packed 2-D
  parameter. The nominal table is one flat 240-bit parameter, sliced with `+:`.
- **`>` in ngspice control lines.** It is read as an output redirect. The decks use `gt`.
- **Flow routing took 4.5 minutes.** The platform's tracks miss the cells' grid. With tracks of 0.48 and 0.42 µm
  and a 0.3 layer adjustment the whole flow takes about 4 minutes on two cores.

## Benches

- **Noise bench read half the noise.** Its source drove each input by ±1, so the differential input was twice
  the source that `.noise` refers to. The inputs now take ±0.5 of one source, and a test checks the procedure on
  two 100 Ω resistors (1.820 nV/√Hz) and on a half-gain divider. At tt it reads 55.4 nV/√Hz, the estimate of the
  plan, so the stretch row is unmet.
- **Operating point lost with brace expressions in `.nodeset`.** Hints written as `{2*vref/3}` (or even
  `{0.4}`) left the filter's operating point to fail dynamic and true gmin stepping, although a small deck takes
  them. The hints stay numbers at 0.40 V. The inputs follow 2·vref/3, and the notch deck converges at vref of
  0.58 and 0.62 V.
- **Five minutes for each filter operating point.** Gmin stepping failed and source stepping took over. With
  `rshunt=1e12` (1 pA per volt at each node, far below any bias current here) the same operating point converges
  by dynamic gmin stepping in 26 s.
- **Count deck three times slower with a clocked flip-flop on `cmp`.** The kit flip-flop that loads `cmp`
  switched internally on every 32 MHz edge, 15,000 time points for 6 µs against 5,800. Its clock is held low, so
  its master latch is transparent and `cmp` still sees the D input's load.

- **Command benches wrote their records into the project root.** ngspice ran from the caller's folder. The decks
  now run from their own run folder, where the kit's `.spiceinit` is copied.
- **Filter operating point took minutes or failed.** Newton started every node at 0 V. Every integrator node
  gets a `.nodeset` at the 0.40 V common mode (`benches/common/nodeset.spice`).
- **Whole-circuit run over 30 minutes at tt.** Sparse 1.3 on about 10,000 unknowns. KLU is 1.6 times faster on
  the filter transient (12 µs start-up run, 48 s against 30 s), and the record was cut from 40 to 36 µs with the
  clock stopped at 30.5 µs.
- **Whole-circuit run of 20 minutes at tt, half of it on clock edges.** ngspice's `rusage` on the first 8 µs
  gives 624 s of analysis, 7,483 time points (29 for each clock period) and 76 % of the time in loading the
  matrix. Each corner of the 1 ns clock edges is a breakpoint, and the steps restart small after each. A trial
  with the clock made in XSPICE's digital domain (`d_osc` gated by `d_and`) took 351 s and 3,188 points for the
  same 8 µs, but the Icarus bridge reported 189 time reversals, because the analog solver went back past events
  already sent to Icarus. A controller that sees time run backwards cannot be trusted, so the clock stays an
  analog source through the input bridge, and the run stays near 20 minutes.
- **Every count twice as long with the extracted front end.** Magic's netlist of `calfe` holds 7,421
  capacitors, 5,381 of them couplings under 0.1 fF (194 fF of the 3,365 fF), and 246 shorted dummies (160 rppd,
  74 MIM, 12 MOS). A count deck that took about 7 minutes with the schematic front end takes about 15 on the
  extracted one. A trial without the couplings under 0.1 fF ran the first 10 µs of the count in 217 s against
  280 s, with the same time points, so they explain only a quarter of it. The whole-circuit run at tt did not
  finish within 40 minutes. The time-outs of `calibrate`, `im3`, `noise` and `system` were raised to what these
  runs take on a loaded machine.
- **CI of 86 minutes on 8 cores, against an aim of 30.** In the run quoted in the README, the whole circuit took
  41 to 44 minutes a corner, `calibrate` 22 to 24 minutes at the corners and 14 to 17 for each of its ten
  samples, `im3` 23 minutes and `noise` 12. Sign-off started the three whole-circuit runs about 35 minutes in,
  after the runs of `calibrate` and `im3`, although they come first in the configuration, and they set the end. Nineteen counts run on the extracted front end
  (one in each run of `calibrate`, `im3` and `noise`), about 15 minutes each, and the mismatch samples now skip the 1 MHz band, the nominal codes
  and the drift, which their row does not judge. A netlist of our own with the couplings under 0.1 fF and the
  shorted dummies left out would save about a quarter of each count; the clock edges cost half of the
  whole-circuit run (above).
- **CI of 25 minutes.** The clock as a triangle (Run time of the count, below) halved the count and the
  whole circuit, and the filter decks stopped parsing their netlist again for each case (Run time of the filter
  decks). `.ci/run` on a clean clone of c14d69f took 1,475 s on 8 cores: the whole circuit 744 to 756 s a corner,
  started 9 minutes in, `im3` 455 to 471 s, `calibrate` 317 to 432 s a corner and 182 to 243 s a sample, and
  the figures of the rows as before within 0.15 dB. The same run's `stability` took 168 to 192 s against 465 to
  582 s in the 86-minute run with the same deck, so part of the gain is the machine that ran it. The time-outs
  are now about two and a half times each bench's longest run there.
- **Notch missed at a crossing by the bench's windows.** At ss transistors with bcs passives the notch deck
  printed 32.6 dB. Its windows were set around the tt notches, and with nominal codes the bcs passives move the
  notches 22 % up, out of the window, so the deck read the window's edge. The windows now reach 30 % either side,
  and the same crossing gives 47.1 dB.
- **Stability deck had no operating point at fast, and measured loops across a shorted resistor.** The deck
  put each loop-break source across the OTA's 20 Ω output resistor, which shorted it, and the V-to-I loop ran
  from an ideal 10 µA sink. At fast gmin and source stepping both failed and the transient fallback ran for the
  whole hour. The stability bench is now a Tcl command bench (`benches/stability.tcl`). It solves the whole
  circuit without breaks, then seeds the broken copy with that operating point through `.nodeset`. Each
  differential loop is broken in series at its OTA's output pins, and each common-mode loop inside a copy of the
  OTA between the output-stage resistor and the pin, so every break has a node of its own. The V-to-I loop of a
  second front end is broken between the mirror output and the amplifier input, and is biased from the bias
  block's spare output ib8. Every loop uses one double-injection template, and the differential and common-mode
  loops of an OTA share one pair of sweeps. That halved the run (7.8 to 3.5 minutes at tt) and moved no margin by
  more than 0.03°, since the circuit is symmetric. The first cut of the bench named the spare output `xdut.ib8`,
  a net that does not exist because the whole circuit ties ib8 to vss, so the bench now includes a copy of the
  top level with ib8 on a net of its own.

  | Corner | Least differential margin | Least common-mode margin | V-to-I margin | Wall time |
  |---|---|---|---|---|
  | tt | 58.68° (q1, xa2, 71.9 MHz) | 63.73° (q1, xa1, 13.6 MHz) | 64.32° (203 kHz) | 3 min 30 s |
  | slow | 61.52° (q1, xa2, 77.1 MHz) | 60.40° (q1, xa1, 11.3 MHz) | 56.34° (282 kHz) | 3 min 33 s |
  | fast | 56.33° (q1, xa2, 69.0 MHz) | 63.49° (q1, xa1, 15.4 MHz) | 69.12° (158 kHz) | 5 min 58 s |

  Each row is one run of `signoff sim signoff/cretau.toml stability --corner CORNER` on the schematic, with
  other simulations sharing the machine. A rerun at tt after the bench's last change gave the same figures in
  4 min 43 s. Every margin meets the 45° limit.
- **Ramp-node leakage read at 56 mV at tt.** In the ramp bench's leakage deck the operating point failed at tt
  on the extracted block, and the transient operating point that ngspice fell back to dropped the `.ic`, so the
  ramp sat at 56 mV and the bench printed a drift of −0.19 % of the ramp slope that was no leakage. The fast
  corner, where the row is judged, had converged and read 0.017 %. Hints at the idle levels of g, pb, en_b and
  nb let the operating point hold the `.ic` at tt (0.016 %, run by hand on the extracted deck). Setting
  `rshunt=1e12` instead also converged, but its 4 µs transient had not finished after 7 minutes, against about
  one minute without it. The bench now prints the ramp's start and fails when it is more than 1 mV from 2·vref/3.
- **Ramp bench over its 10 minutes.** In a full sign-off run the three corners run at once, and slow and fast
  were still in the leakage deck at 10 minutes. Alone, each corner took 7.6 (tt), 8.5 (slow) and 8.5 (fast)
  minutes with one other simulation beside it, so the bench now has 14 minutes.
- **Ramp bench on the typical schematic fails its operating points (open).** Run without sign-off
  (`tclsh benches/ramp.tcl`, tt schematic), both the ramp deck and the leakage deck fail gmin and source
  stepping and fall back to the transient op. With the 139 fF ramp estimate, `cmp` then rose when `cal_en` rose
  and stayed high, so the ramp time read −11.9 µs; with 169 fF the same deck gave 6.2900 µs, and with the old
  10 fF it gave 6.0779 µs but the leakage deck started at 49 mV, which the bench now refuses. The idle-level hints
  that mend the extracted leakage deck did not mend the schematic ramp deck and were not kept there. The
  extracted block converges by dynamic gmin stepping in every ramp deck at every corner. Not mended yet.
- **Filter operating point lost at slow and fast with the retrimmed codes.** The first `.ci/run` after the
  codes were trimmed again (on f3fa55f) failed `calibrate` and `model` at slow and fast: the filter's AC deck
  failed dynamic gmin, true gmin and source stepping after the band was switched, and the transient operating
  point stopped on a time step too small. The same deck at tt needed 2,600 lines of stepping, where the old
  codes converged at once; only the codes differ (the operating point of the filter hardly depends on them,
  since the arrays are capacitors). Seeding every node from an operating point found with the old codes
  converged, and so did a 10 GΩ or 100 GΩ shunt from every node in place of sign-off's 1 TΩ, at tt, slow and
  fast, all four responses in about a minute. The AC deck now sets 10 GΩ: 40 pA at the common mode, which moved
  the calibrated cutoff at tt by 0.002 %.
- **Stability bench 40 % longer with the drawn front end in the V-to-I loop.** The second front end, now the
  extracted block with 7,400 capacitors, sat in the filter's deck, and the bench took 244 to 277 s a corner
  against 166 to 193 s in the CI run of ed8f12e. The V-to-I loop now runs in a deck of its own, the front end on
  the bias block as in the count deck, seeded from its own operating point.
- **Ramp bench ran its leakage deck at every corner.** Its row is judged at fast only; the deck cost 77 s at tt.
  It now runs at fast, or when the bench runs by hand.
- **Stability measured at the nominal codes in the 4 MHz band only.** The controller writes codes of about
  0.84 N0 at slow and 1.20 N0 at fast, and the bench never measured the 1 MHz band, whose loops have the least
  margin. The bench now runs the count deck that `calibrate` runs and measures every loop at the codes written
  for each band. The plain circuit is solved at the 4 MHz band's codes, then moved to the 1 MHz band's codes and
  band by `alter` and solved again; each band's broken copy runs in a deck of its own, seeded from its own
  operating point, because the code drivers' nodes swing rail to rail between the two code sets. With KLU the
  1 MHz band's plain operating point failed gmin and source stepping at slow, after the alter and in a deck of
  its own, so the plain circuit runs with Sparse 1.3, which converges in both bands at tt, slow and fast, and the
  broken copies keep KLU and converge without stepping. The OTA sweeps now end at 1 GHz, since the 1 MHz band's
  crossovers reach 230 MHz at slow. The common-mode hints are numbers at 2·vref/3. When the count sets
  `cal_fail`, the bench says so and measures at the nominal codes that the controller keeps. In the CI run of
  86a468d:

  | Corner | Count | Least differential margin | Least common-mode margin | V-to-I margin | Count / ops / 4 MHz loops / 1 MHz loops |
  |---|---|---|---|---|---|
  | tt | 200 | 57.52° (1 MHz band, q1 xa2, 80.7 MHz) | 54.95° (1 MHz band, q2 xa1, 14.4 MHz) | 61.38° | 192 / 53 / 92 / 97 s |
  | slow | 237 | 63.36° (1 MHz band, q1 xa2, 86.8 MHz) | 52.12° (1 MHz band, q2 xa1, 12.1 MHz) | 51.31° | 191 / 62 / 103 / 102 s |
  | fast | 166 | 52.31° (1 MHz band, q1 xa2, 77.5 MHz) | 54.03° (1 MHz band, q2 xa1, 16.1 MHz) | 67.12° | 191 / 56 / 92 / 104 s |

  The count costs the bench about 190 s a corner in CI, over 40 % of its 440 to 464 s, and the 1 MHz band's
  loops about 100 s more, against about 110 s a corner before. Each AC sweep solves its operating point again
  (four Newton iterations from the seed) and loads the matrix at each of its 26 points; 5 points a decade in
  place of 10 would shorten the loops but moved margins by up to 1.2° (the CI tables taken
  at every other point), so the sweeps stay as they are. Every margin meets the 45° limit.
- **Operating-point hints at 0.40 V whatever vref was.** The filter decks took their `.nodeset` hints from
  `benches/common/nodeset.spice`, numbers at 0.40 V, since a brace expression there sends ngspice into a failing
  gmin stepping. Every filter deck now gets the hints as numbers at 2·vref/3 from the corner's vref
  (`bench::nodeset`): the Tcl benches write them, and the plain decks `psrr`, `notch` and `headroom` run through
  `benches/filter_deck.tcl`, which puts the hints in place of the include and passes on every figure the deck
  echoes. Two mismatch samples of `psrr` gave the same figures through the runner as the plain deck (54.149 and
  52.340 dB), and `headroom` at tt the same 54.63 mV.
- **No bench changed the band under a running filter.** A band change switches the resistor subbands and every
  code bit at once, and the code drivers' quiet rail dips. The `band` bench runs the whole circuit with the front
  end idle and 0.1 V differential at the input, switches from the 4 MHz band's nominal codes to the 1 MHz
  band's at 0.5 µs and back at 9 µs, and prints the time for the output and the six OTA output common modes to
  settle within 10 mV of their final values (the mean of the last microsecond before the next change). At tt the
  rail of biquad 1 falls 77 mV (4 to 1 MHz) and 132 mV (1 to 4 MHz) and is still 17 and 51 mV low 3 µs later,
  but the output settles in 2.22 µs and 0.44 µs, the common modes sooner; slow gives 2.64 µs and fast 1.82 µs
  (`signoff sim signoff/cretau.toml band`, about a minute a corner). The project row `band_settle` holds it to
  5 µs. The bench runs at the nominal codes of each band, not at a corner's written codes, to spare it a count.

## Layout

The front end is drawn by `layout/calfe.tcl` in Magic; `make layout` writes `build/layout/calfe.gds` and the LVS
netlist `build/layout/calfe_schematic.spice` (the leaves without their wire-load estimates), and
`signoff/calfe.toml` judges it. Every device comes from Magic's IHP generators, one generated cell per size,
placed by the script, and every wire is drawn by the script.

- C_t is 89 units in four rows of 23 places, joined on TopMetal1 and taken out on TopMetal2, inside a ring of
  dummy units whose plates are both on the bottom-plate sheet. The last place of the lower three rows is a
  dummy too. The divider capacitors (8 and 4 units) fill the row above, with a row of dummies above them, and
  leave over it on TopMetal2. All bottom plates are one Metal5 sheet, which meets vss only through the quiet
  return (below).
- R_t and the two dividers share one array of 20 rows of 25 units. Each row belongs to one string, and the row
  order is mirror-symmetric about the middle, so the five strings share a centroid. Units in a row are joined in
  a serpentine on Metal1, and the rows of a string run in alternate directions, so each link between rows stays
  on one side of the array. The comparator's 220 load units form a second array of 11 rows of 20. Each array has
  a row and a column of dummies all round, shorted to vss, and a substrate tap ring.
- The twenty reference units of the ramp mirror sit in three rows of eleven places, with the two output units
  centred in the outer rows and the replica unit centred in the middle row. The outer rows have two dummies at
  each end and the middle row one, so every row is centred on the output units' column. Each unit is one
  generated device of two 5/10 µm fingers whose shared strip is the stack's middle node. The layout script
  writes the centroids of the placed units to `build/layout/calfe_centroids.txt`: the twenty reference units
  and the two output units both lie at x = 145.98 µm, y = 309.50 µm, as does the replica unit. With rows of 9,
  11 and 9 places that all started at the same x, the reference units' centroid lay 9.1 µm from the outputs'.
- Transistors sit in rows, grouped by body net, each group in its own tap ring (an n-tap ring in one n-well for
  PMOS). Every source, drain and gate goes up on Metal2 to a Metal3 track of its net above the row. Nets that
  leave a row run on Metal4 verticals, taken at the net's own array point where it has one and otherwise just
  right of its last pin, and the ports are labelled at the top of theirs.
- The feedback node has a line of its own from the top of R_t to the pin `vfb`, which carries no current, and
  the V-to-I amplifier's input is the pin `fb`. The loop closes outside the block, in `spice/cretau.spice` and
  in each bench that holds the block, so `stability` opens it between the two pins of the extracted block.
- Returns and references. The bottom ends of R_t and of both dividers leave over the top of the divider array
  to one 1 µm Metal3 strap, the star point. A 1.5 µm Metal4 line takes their 11 µA from there to a 2 µm Metal3
  strap under the arrays, which joins the vss vertical. The C_t sheet and the reset switch's source are the
  quiet return: a 0.3 µm line from the star point that carries only the ramp current while the ramp runs.
  The V-to-I amplifier takes vref on a line of its own from the divider's vref bus, where no divider current
  flows, so the amplifier and the dividers see vref at one point.

![calfe layout](figures/calfe_layout.png)

*The drawn front end, from `doc/figures/calfe_layout.py` (`make doc/figures/calfe_layout.png`): C_t bottom
left, the divider array right, the comparator load array between the two NMOS rows, the mirror rows on top.*

| Check (`signoff run signoff/calfe.toml`, C_t of 89 units) | Result |
|---|---|
| DRC, KLayout deck, one thread | 0 errors |
| LVS | match, 122 devices and 63 nets after parallel devices are merged |
| Extraction | capacitance only, 3,387 fF of wiring |
| Area | 118,990 µm² |
| `strings` bench, unit counts read from the extracted block | R_t 200, dividers 50, 100, 50 and 100, comparator loads 120 and 100, as designed |
| Planted fault `tests/faults/calfe_ct_unit_off.patch` | caught by LVS (one cap_cmim top plate left unmatched) |
| Planted fault `tests/faults/calfe_rt_unit_short.patch` | LVS still matches; caught by row `rt_units` (199) |
| Verdict | SIGNOFF PASS, with the `tool:` row `calfe:lvs:strings` printed as a note |

| `ramp` bench on the extracted block | tt | slow | fast | Limit |
|---|---|---|---|---|
| Ramp time | 6.2568 µs | 7.4121 µs | 5.2101 µs | |
| Unit R·C over its typical value | 1.0000 | 1.1928 | 0.8242 | |
| `ramp_tracking` | +0.109 % | −0.577 % | +1.139 % | ±1.5 % |
| `ramp_settle_shift` | −0.001 % | 0.000 % | +0.012 % | ±0.2 % |
| `ramp_reset_leak` | 0.0020 % | 0.0009 % | 0.0173 % | 0.1 % at fast |

The three corners ran at once, with the `strings` bench and the two faults, in 5.7 minutes of one
`signoff run signoff/calfe.toml`. The unit's C is now taken between its plates only, with the fringe of the
strapped row (RV15, below), so the unit R·C ratios moved by about 0.1 %.

- **Unit capacitors open in LVS.** Magic cuts a via only where the painted area holds the cut and Magic's own
  border, which is 0.1 µm for TopVia1 and 0.5 µm for TopVia2, so the 0.42 µm and 0.9 µm squares gave no cuts. The
  script paints 0.64 and 1.92 µm squares.
- **Unit resistors were no devices.** Magic writes rppd without EXTBlock (111/0). `layout/extblock.py` adds it
  over the pSD of every resistor after Magic has written the GDS.
- **Minimum metal area (M1.d, M2.d, M3.d).** The lone bottom gate contacts of 0.13 to 0.5 µm gates and the
  intermediate pads of via stacks were too small. A Metal1 bar now joins the bottom contacts as well as the top
  ones, and stack pads are 0.4 µm.
- **Vias beside the source and drain strips (V1.c, V1.c1, M1.b).** With the bottom gate contacts turned off, the
  generator re-centres the device by 0.095 µm, so the vias at the computed strip ends hung off the Metal1. The
  bottom contacts were kept and joined instead.
- **GDS write failed on a second run.** `load calfe -force` read the cell saved by the previous run, whose
  generated children were not saved. The script deletes that file first and writes only the GDS.
- **Rows shorted to the divider array.** With the divider array right of the rows, row tracks that ran past it
  to verticals on the far right crossed its Metal3 and Metal4. The verticals now lie left of the array.
- **Comparator delay of 139 ns after extraction (27.6 ns on the schematic).** Every net that left a row ran to
  a vertical beyond the right edge, so the comparator's nodes carried up to 340 fF. The load array moved next to
  the comparator rows, verticals moved next to their pins, and the output stage went to 2 µA (which costs 4.6 ns
  on the schematic, now 32 ns). The extracted front end's delay is 42 ns at tt (the first ramp deck run by
  hand with the extracted netlist in place of the schematic).
- **Ramp node with 172 fF of wiring against a 10 fF estimate.** 132 fF of it is between the ramp and vss nets:
  Magic's extraction counts the fringe from each unit's TopMetal1 down to the Metal5 bottom plate, about 1.4 fF
  a unit (2.7 % of C_t). The schematic units do not carry it.
- **Ramp 3.4 % long on the extracted block (`ramp_tracking` missed at every corner).** The first full sign-off
  run, with C_t of 92 units, gave the ramp times below. The tracking errors at slow and fast are worked out from
  those ramp times and the unit R·C ratios that the bench printed for the same corners in the second attempt,
  because the bench ran out of time there before it printed them.

  | Attempt | tt | slow | fast |
  |---|---|---|---|
  | C_t of 92 units, ramp time | 6.4614 µs | 7.6557 µs | 5.3802 µs |
  | C_t of 92 units, tracking error | +3.38 % | +2.58 % | +4.58 % |
  | C_t of 89 units, ramp time | 6.2608 µs | 7.4168 µs | 5.2138 µs |
  | C_t of 89 units, tracking error | +0.17 % | −0.62 % | +1.35 % |

  Before choosing between fewer units and less fringe, rows of kit units were extracted alone with the same
  Magic commands as sign-off. One unit with no strap has 1.10 fF between its plates besides the device. Rows of
  10 and 20 units on the 2 µm TopMetal1 strap over a Metal5 sheet have 1.37 and 1.38 fF a unit, and a 1.64 µm
  strap gives 1.09 fF a unit but 2.4 fF more to the substrate over the row. So about four fifths of the fringe
  comes from the 5.3 µm TopMetal1 plate that the kit's generator draws over each unit, and only the last 0.3 fF
  from the strap. Less fringe by drawing would need a unit of our own in place of the kit's, so C_t went to 89
  units instead. The last unit of C_t rows 1 to 3 is now a dummy, its top plate joined to the vss column, and the
  schematic `calfe_ramp` has 89 units. The count at tt is 200.3 and the row is met at every corner, with 0.15 %
  to spare at fast. By the share of one unit (not run), 88 units would move every corner by about −1.1 % and put
  slow near −1.7 %.
- **Wire-load estimates of `calfe_ramp` far below the drawn block.** With 89 units and the old 10 fF estimate the
  schematic would count about 3 % low, under the whole circuit's 196 to 204. The estimate on the ramp node is now
  139 fF, the extracted load from ramp to vss, vdd and pb (couplings to the comparator's inner nodes, which follow
  the ramp, are left out), and the one on mo is 17 fF as extracted. LVS drops both. Since the units carry their
  plate fringe (next), the ramp's estimate is 81 fF.
- **The unit's fringe on one side of the ratio only (RV15).** C_t had gone from 92 to 89 units to take up the
  fringe that Magic extracts on the ramp node, while `ucap` carried none, so on silicon the filter's units would
  carry a fringe that the nominal codes never saw. `make unitcap` draws each unit cell alone and in a row of ten
  on a 2 µm TopMetal1 strap over a Metal5 sheet, as `caparray` draws C_t (pitch the unit plus 1.3 µm), and
  extracts them with the Magic commands of sign-off's own extraction script. `build/layout/unitcap.txt` gives,
  in fF a unit:

  | Cell | Between the plates, alone | Between the plates, row | Top plate to substrate, row | Bottom plate to substrate, row |
  |---|---|---|---|---|
  | Cu, 5.7 µm | 0.38 | 0.61 | 0.52 | 0.77 |
  | Cu/2, 4.0 µm | 0.26 | 0.43 | 0.39 | 0.52 |
  | Cu/4, 2.85 µm | 0.18 | 0.30 | 0.30 | 0.37 |
  | Cu/8, 2.0 µm | 0.12 | 0.23 | 0.24 | 0.27 |

  The 1.1 and 1.4 fF a unit of the earlier hand runs were the bottom net's whole load, the plate fringe with the
  bottom plate's own capacitance to the substrate, not the fringe between the plates. In C_t the bottom plates
  and the substrate are both vss, so the plate fringe and the top plate's fringe to the substrate both land on the
  ramp node (126 fF from ramp to vss, 1.42 fF a unit with the TopMetal2 run). In the filter the bottom plate sits
  on a switch or an integrator node, and only the plate fringe adds to the unit. Each `ucap` cell now carries
  the row's plate fringe between its plates, beside the device. The top plate's fringe to the substrate and the
  bottom plate's estimate (above the extracted figure) sit on nets that every unit of an array or of a bit
  shares, so `scripts/arrays.tcl` puts them there, one capacitor an array and one a bit. A first cut with both
  in every unit, about 5,000 more elements, made the whole-circuit run 7 % slower at tt (843 s against 788 s,
  side by side); lumped, the latch deck runs in its old time (96.5 s against 98.1 s, side by side). The `ramp` bench takes the unit's C between its plates only. The nominal codes were
  trimmed again with `make nominal`, and every entry fell by 1.3 to 1.8 %.

  C_t stays at 89 units. The ramp must last 200 periods at tt on its own (row `ramp_tracking`, and the count of
  196 to 204 in `function_tt`), and the 92 units of the first drawn block made it 6.46 µs, 3.4 % long,
  whatever the filter's unit carries. The codes trimmed at tt now see the fringe, so the calibrated cutoff is
  right by construction. What still differs between the two sides is the top plate's fringe to the substrate,
  0.52 fF a unit in C_t and none in the integrating units, about 1 % of C_t, which does not follow the MIM's
  ±9.7 % corner spread: about 0.1 % of cutoff at the slow and fast corners. Each row below is one
  `signoff sim signoff/cretau.toml calibrate --corner tt`, the first two with `--samples 0` on copies of the
  project:

  | Front end and arrays | Codes | Count | 4 MHz cutoff | 1 MHz cutoff |
  |---|---|---|---|---|
  | C_t 89 units, arrays without fringe (before) | trimmed without the fringe | 200 | 4.0088 MHz (+0.22 %) | 1.0024 MHz (+0.24 %) |
  | C_t 89 units, arrays with fringe | the same codes | 200 | 3.9477 MHz (−1.31 %) | 0.9870 MHz (−1.30 %) |
  | C_t 89 units, arrays with fringe (now) | trimmed again | 200 | 4.0134 MHz (+0.34 %) | 1.0058 MHz (+0.58 %) |

  The middle row is what silicon would have given with the old codes: −1.3 %, about half the review's estimate,
  because the plate fringe is 0.61 fF a unit and not 1.4.
- **Returns and the reference on thin wires (RV17).** About 11 µA of divider and R_t current returned on a
  0.3 µm Metal3 bus 302 µm long, past the C_t sheet and up the vss vertical to the reset switch, and the
  dividers took vref 185 µm from the amplifier's tap. The returns now meet at a star point and the amplifier
  has its own vref line (Layout, above). The drops that remain, worked out by hand from the drawn lengths and
  widths with the kit's typical sheet resistance (0.088 Ω a square for Metal2 to Metal5, 9 Ω a via cut, the
  unit resistor's own two Via1 cuts and Via2 counted at 13.5 Ω), at tt with 2.98 µA in R_t, 3.97 µA in each
  divider and 0.30 µA of ramp current:

  | Path | Current | Resistance | Drop | Effect on the ramp time |
  |---|---|---|---|---|
  | Top unit of R_t to where the feedback pin's line leaves | 2.98 µA | 23.9 Ω | 71 µV | +0.012 % |
  | Bottom unit of R_t to the star point | 2.98 µA | 37.0 Ω, and the strap | 114 µV | +0.019 % |
  | Bottom unit of divider b (vth to vss) to the star point | 3.97 µA | 40.0 Ω, and the strap | 162 µV | +0.014 % (a third of it reaches vth) |
  | Top unit of divider a against the amplifier's vref point | 3.97 µA | 20.6 Ω shared with c, 25.1 Ω its own | −18 µV | −0.003 % |
  | C_t sheet and reset switch to the star point while the ramp runs | 0.30 µA | 165 Ω | 49 µV | −0.012 % |

  The worst drop moves the ramp by 0.019 % and all of them together by +0.030 % (0.060 % if every one fell the
  same way), against the aim of 0.05 % and the review's estimate of +0.25 % for the old wiring. The extraction is
  capacitance only, so no run shows these; `ramp_tracking` at fast moved from +1.345 to +1.139 %, mostly from
  the unit's new reference.
- **V-to-I loop measured on the schematic leaves (RV22).** `stability` opened the loop in a second front end
  built from the leaves, with 10 and 20 fF on vfb and g where the drawn block has 249 and 551 fF. The block
  now brings the feedback node and the amplifier's input out to their own pins, and the bench opens the loop
  between them in the extracted block, with no leaves left in its netlist. In the CI run of 571b8da the margin
  is 61.38°, 51.31° and 67.11° at tt, slow and fast, against 63.9°, 55.1° and 69.1° on the leaves in the
  CI run of da16931.
- **Strings that LVS cannot count (RV18).** Sign-off's LVS merges series resistors and accepts sizes within 1 %,
  so R_t one unit off, or rows swapped between strings, still match. The `strings` bench of
  `signoff/calfe.toml` reads the extracted block (`tcl/strings.tcl`), walks each string from end to end through
  the nets that join exactly two units, and prints its unit count, with a row for each designed count. It
  fails on a short between strings, a branch, a unit of another size or a unit that belongs to no string. The
  planted fault `calfe_rt_unit_short` draws Metal1 across the first unit of R_t: LVS still matches, and row
  `rt_units` reads 199. The row `calfe:lvs:strings` in `signoff/pending` says why the bench stands in.
- **V-to-I amplifier's comments.** They gave a 0.9 µA tail. An operating point at tt gives 0.33 µA in the tail,
  0.18 µA of it from the cascode-bias branch and 0.15 µA for the pair, and the comments now say so.

## Crossings

The corners of the specification pair slow transistors with slow passives and fast with fast. Each block's
shortest bench was also run once, outside CI, where the ranges cross, from `tests/cases/crossings.toml` (and
`tests/cases/crossings_calfe.toml` for the front end's `ramp`), which add three corners: ss_bcs (ss, bcs
passives, 1.08 V, −40 °C), ff_wcs (ff, wcs passives, 1.32 V, 85 °C) and fast_low (ff, bcs, 1.08 V, 85 °C).
Slow and cold is the slow corner itself. Each entry is one run of
`signoff sim tests/cases/crossings.toml BENCH --corner CORNER --samples 0`.

| Bench | ss_bcs | ff_wcs | fast_low |
|---|---|---|---|
| calibrate: count, error 4 / 1 MHz, drift 4 / 1 MHz (a) | 163, 0.56 / 0.14 %, 1.11 / 1.13 % | 242, 1.03 / 0.21 %, 1.59 / 1.22 % | 166, 1.00 / 1.21 %, 1.40 / 2.34 % |
| calibrate: attenuation, ripple 4 / 1 MHz (a) | 50.25 dB, 0.60 / 0.28 dB | 50.93 dB, 0.65 / 0.23 dB | 50.25 dB, 0.11 / 0.12 dB |
| latch: start-up from the supply (a) | 2.28 µs | 2.56 µs | 2.01 µs |
| notch: least depth, nominal codes (a) | 47.1 dB | 46.7 dB | 50.7 dB |
| ramp: tracking error, extracted front end | +0.63 % | −0.05 % | +1.19 % |
| stability: least differential, common-mode, V-to-I margin | 55.4°, 47.9°, 60.3° | 64.5°, 61.2°, 65.2° | 57.3°, 51.0°, 69.3° (b) |
| headroom: least vds − vdsat | 52.2 mV | **17.1 mV** | **25.8 mV** |

(a) Run before the front end was extracted into the filter benches and before the slow common-mode path went to
100 kΩ, on the schematic front end. (b) With the 50 kΩ path; the run with 100 kΩ did not finish within the
bench's 15 minutes on a loaded machine. Every other stability entry has the 100 kΩ path.

The count of 163 at ss_bcs is the case that found RV1 (175 and 6.74 / 7.92 % before `cal_en` moved to the first
start-up cycle). The common-mode margin at ss_bcs was 44.6° with the 50 kΩ path, which led to the 100 kΩ path.

Two crossings miss the project row `ota_headroom` (at least 50 mV) and are listed in `signoff/pending`. The
filter still calibrates and meets its rows there, with the 50 kΩ path. A rerun of the headroom deck at all six
corners (tt, slow, fast, ss_bcs, ff_wcs, fast_low; `xq1.xa1` shown, the other OTAs within 2 mV) splits the
misses into two causes:

| Corner | xm1 | xm1c | xm3c | xm3 | Least |
|---|---|---|---|---|---|
| tt | 54.8 | 63.1 | 152 | 89.7 | 54.6 (xm2) |
| slow | 52.9 | 80.2 | 255 | 125 | 52.6 (xm1) |
| fast | 52.6 | 53.4 | 56.0 | 54.1 | 51.3 (xm2c) |
| ss_bcs | 52.8 | 80.6 | 289 | 88.6 | 52.2 (xm2) |
| ff_wcs | 52.7 | 53.0 | **17.1** | 94.6 | **17.1** (xm4c) |
| fast_low | 49.8 | **27.0** | 55.9 | 51.6 | **25.8** (xm2c) |

- ff_wcs differs from fast only in its passives. The NMOS cascode gate `nbc` is a diode on RBC1 + RBC2 (rppd)
  fed from the bias current, so it rises with the wcs sheet resistance while the folding node is held by the
  second stage's Vgs: 40 mV moves from the cascode to the sink (17 / 95 mV against 56 / 54 mV at fast). No
  fixed RBC serves both, since fast has 110 mV of slack over the pair and ff_wcs 112 mV. The repair is a gate
  bias that tracks the transistors, not rppd: a triode NMOS (gate on `nbc`) in place of RBC2. Three trials, run
  on the headroom deck at all six corners with the netlist edited in the build tree and then put back, none
  kept (least margin, mV, tt / slow / fast / ss_bcs / ff_wcs / fast_low):

  | Trial | tt | slow | fast | ss_bcs | ff_wcs | fast_low |
  |---|---|---|---|---|---|---|
  | 1: 0.5/2 µm | 55.0 | 52.8 | −75.3 | 52.7 | −76.2 | −75.5 |
  | 2: 1.5/1 µm | 16.6 | 25.8 | 8.8 | 23.9 | 10.9 | 9.9 |
  | 3: 0.6/1 µm | 54.6 | 52.4 | 21.1 | 52.3 | 19.8 | 18.7 |
  | 4: 0.9/1 µm | 54.4 | 52.2 | 51.1 | 52.0 | 52.0 | 25.8 |

  Each trial gives fast and ff_wcs within 2 mV of each other, so the dependence on the passives is gone.
  Trial 1 set `nbc` too high and trial 2 too low; trial 3 still left the cascode at ff with 20 mV against the
  sink's 90. Trial 4 holds 50 mV at every corner but fast_low, whose miss is the PMOS side (below). It went
  into the three schematics and was taken out again: `signoff sim signoff/cretau.toml psrr --corner tt` gave
  37.7 dB at sample 11 in the 1 MHz band, against 41.0 dB before and the 40 dB row, while stability at fast
  moved by under 1.5°. The triode device's resistance falls as `nbc` rises, so the bias branch passes more of
  the supply's ripple to the cascode gates than the rppd did. A bias that tracks the transistors without that
  path is still to be found.
- fast_low differs from fast only in its supply (1.08 V against 1.32 V). The PMOS side has 77 mV of slack in
  all over xm1 and xm1c against 106 mV at fast, and needs 100 mV. The pair's source sits at the input common
  mode (2·vref/3) plus the pair's |Vgs|, which also sets the tail's room, and the cascode gate `pcg` follows
  the tail through the diode XMR, so the pair's vds is |Vgs(XMR)| − |Vgs(XM1C)| and the cascode takes what is
  left above x1 (the second stage's Vgs). Three trials, with the same six-corner headroom runs on the build
  netlists of all three OTAs, put back after each (least margin, mV; then xm1 / xm1c of `xq1.xa1` at fast_low):

  | Trial | tt | slow | fast | ss_bcs | ff_wcs | fast_low | xm1 / xm1c at fast_low |
  |---|---|---|---|---|---|---|---|
  | none | 54.6 | 52.6 | 51.3 | 52.2 | 17.1 | 25.8 | 49.8 / 27.0 |
  | 1: cascodes 320 µm (from 160) | 40.0 | 58.6 | 26.8 | 60.1 | 17.1 | 1.4 | 79.8 / 2.6 |
  | 2: pair 200 µm (from 320) | 48.3 | 40.0 | 45.6 | 41.4 | 16.9 | 43.8 | 43.8 / 48.7 |
  | 3: pair 240 µm, cascodes 320 µm, XMR 0.6 µm | 40.3 | 36.0 | 41.8 | 35.7 | 17.0 | 40.3 | 40.3 / 52.2 |

  Trial 1 lowers the cascodes' vdsat but mostly moves room from the cascode to the pair (5 mV gained in all).
  Trial 2 raises the pair's |Vgs| and gains 15.5 mV on the PMOS side at fast_low, but the tail at slow then
  falls to 40 mV: the tail at ss, 1.08 V and −40 °C and the stack at ff, 1.08 V and 85 °C share the one node,
  and together they are about 10 mV short. Trial 3 shows that rebalancing the pair and cascode does not change
  the sum. None is kept. Closing it needs lower vdsat in the tail and the stack together (wider tail and
  bias mirror at the same current), or an input common mode that follows the PMOS threshold; neither is built.

## Run time of the count

The count deck saved every node of the extracted front end. A 4 µs profile at tt (ngspice `rusage`) gave
79.5 s, of which 46 s device load and 15.6 s factorisation, and 287 MB. Saving only the read-out nodes gave
76.6 s and 72 MB; the count itself is unchanged (200, done at 26.16 µs, noise bench at tt). Dropping couplings
under 0.1 fF gave 57.0 s (factorisation 5.6 s) and is not taken, since the simulated netlist is sign-off's
extraction.

The time step, not the front end, set the rest. ngspice cuts its step to a tenth at every corner of a
source and then doubles it, and the 32 MHz pulse clock has four corners a period (1 ns edges): 26 time
points a period. The clock now comes as a triangle between 0 and vdd whose peak and trough are the edges;
its bridge gives 1 at the peak, 0 at the trough and unknown between, and the controller's d_cosim wrapper
holds its clock through the unknown. The wrapper also shows the count only once `cal_done` is set, since
the live count moved its bridge's nodes every cycle. That leaves 13 time points a period. A clock
generated inside the co-simulation (Icarus delays, or XSPICE `d_osc`) is not usable: the Icarus bridge
reports "time reversal" whenever ngspice rejects a step after a clock event.

| Count deck at tt, alone on the machine | Time points, first 4 µs | Analysis, 4 µs | Whole count | Count | Codes |
|---|---|---|---|---|---|
| pulse clock, live count | 3913 | 44.6 s | 302.6 s | 200 | as before |
| triangle clock, count shown at `cal_done` | 2075 | 26.1 s | 161.0 s | 200 | identical, both bands |

Through sign-off (`signoff sim signoff/cretau.toml noise --corner tt`) the count then took 191 s beside
other runs, `cal_done` at 26.158 µs, and the noise bench still printed 56.64 nV/√Hz.

The count deck then releases the reset at 0.25 µs instead of 1 µs (24 clock and ripple periods earlier, so
every phase stays as it was) and reads the written codes at 27.75 and 28.5 µs: a count of 265, the
largest accepted, ends by 27.4 µs. The deck runs 28.55 µs instead of 32.

## Run time of the filter decks

A filter deck spends little in its sweep: one AC case at tt took 2.1 s of sweep, about 21 s of operating
point (554 iterations: the direct Newton iteration fails after 100 and gmin stepping then converges) and
about 11 s of parsing the 307,000-line netlist. `calibration::responses` therefore moves from one case to
the next by `alter` on the code and band sources, which needs no new parse (the 1 MHz case matched the
alterparam-and-reset result within 1e-7 dB), and runs KLU with `noopiter`, straight to gmin stepping
(453 iterations). The calibrate bench at tt fell from 434 to about 240 s beside its ten samples. Its
figures were unchanged except one: the 4 MHz drift case at 85 °C, 0.164 % before and 0.183 % after,
with up to 0.02 dB between the two responses below 4.5 MHz; both are converged operating points.

## Model

- **Model cutoff 1.3 to 1.8 % below the transistors.** The first `model` runs gave `cutoff_error_pct` of 1.35 %
  at tt, 1.79 % at slow and 0.50 % at fast, with the model drooping 0.4 to 0.9 dB more than the transistors at 3
  to 4 MHz. The OTA parameter `fu` was the unity-gain frequency (302, 365 and 340 MHz for q1, q2 and q3), but a
  zero holds each OTA's gain above a single-pole roll-off between 10 and 300 MHz, so |A|·f in the band is only
  209, 232 and 246 MHz and the model's OTAs had about 40 % too much gain there. `fu` is now the gain-bandwidth
  |A|·f at 4 MHz (`blocks::ota_gain` with a band frequency). Then tt gave 0.23 %, slow 0.14 % and fast 0.32 %
  (`signoff sim signoff/cretau.toml model`). Moving `csum`, `tau`, `f2` or `a0` instead explained none of it.
- **Model count of 198 against the transistors' 200 at tt.** The ramp ratio came from the slope between 0.1
  and 0.3 V, but the ramp slows near the 0.395 V threshold, so the extracted block takes 6.227 µs to reach it
  against 6.160 µs at that slope. The ratio now comes from the mean slope from the release to the threshold, and
  the model counts 200 at tt.
- **Model filter kept its first figures.** In the controller's bench the model's cutoff never followed a band
  change, so the 1 MHz band read 4.0 MHz. Icarus 13 answered `$isunknown` wrongly on a concatenation of the
  filter's ports, as it does on array words (Controller, above), and the figures were never worked out again.
  The model copies the ports to one vector first. Its figures are also worked out once, 1 ps after the last
  input change, because a band change moves the controller's codes in the same time step and a change that came
  while the figures were being worked out would have been lost.
- **Sweeps read a parameter file that changed under them.** `model/params/tt.params` was rewritten during a
  sweep, so one sweep mixed two files. `scripts/model_sweeps.tcl` copies the file into its output folder first.
- **Controller bench of ten minutes.** Each working-out of the model filter's figures takes about 0.3 s of
  simulator time, and the filter worked them out on every band and code change of 168 calibrations. A bench
  may now hold the figures (`filter.hold`), and the controller's bench measures the cutoff in every third case
  of its sweep and checks every code in all of them, in 50 s.
- **CI of 31 minutes with the model.** `.ci/run` on a clean clone of da16931 took 1,859 s on 8 cores, against
  1,475 to 1,615 s before the model. The sign-off rows took 1,586 s, and the planted faults 194 s after them, of
  which the model bench at three corners (for the Cz fault) is most. Both configurations end SIGNOFF PASS. The
  30-minute aim is missed by about a minute, and nothing was cut to reach it in this round.
- **CI of 32 minutes with the stability bench at the written codes.** `.ci/run` on a clean clone of 86a468d took
  1,945 s on 8 cores: the sign-off rows 1,618 s and the four planted faults 244 s, where the faults' run of the
  model bench for the Cz fault ran its corners two at a time. The bench times add up to 12,345 s against about
  8,900 s in the run of 2d000a9: the stability bench went from 330 to 1,351 s (its own count and the 1 MHz band's
  loops), the band bench adds 266 s, and most other benches ran 10 to 20 % longer than in that run. The rows'
  runs add up to about 1,430 s of the 8 cores, so the rows cannot end much before 1,500 s however they are
  ordered. After that run the `im3` transient steps at 4 ns at most instead of 2 ns: at tt its IM3 moved from
  −96.82 to −96.81 dBc, and its transient took 167 s alone. `.ci/run` on a clean clone of c4c06e8, with that change and
  documents only, took 1,771 s: rows 1,488 s, faults 207 s, bench times 11,003 s, `im3` 352 s at its longest
  against 517 s, and IM3 within 0.02 dB of the run before. Both configurations end SIGNOFF PASS.
