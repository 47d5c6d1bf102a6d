# Design notes

Each entry is a failure met while designing, with its cause and the fix. Runs named here are hand runs of the
decks in `benches/` unless a sign-off run is named.

## Filter

- **DC operating point hung with unused array bits floating.** With one switch per bit, a bit that was off left
  its bottom plate on an off switch only, and ngspice's gmin stepping ran for minutes or failed. Each bit now has
  a small shorting switch that ties the bottom plate to the top plate when the bit is off, so no node floats and
  an unused bit puts no load on the OTA output.
- **Lead array too small.** With the lead capacitors in Cu/8 units, the 4 MHz band still peaked by 0.6 dB at the
  largest code (31) with the first OTAs, at tt. The lead array now uses Cu/2 units, and codes of 10 to 12 flatten
  the passband.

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
  ramp took 6.40 µs against 6.19 µs from α·N·R_t·C_t (`benches/calfe_ramp.sp` at tt). C_t went from 94 to 92 units,
  for a ramp of about 200.6 periods.

## Controller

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

- **Command benches wrote their records into the project root.** ngspice ran from the caller's folder. The decks
  now run from their own run folder, where the kit's `.spiceinit` is copied.
- **Filter operating point took minutes or failed.** Newton started every node at 0 V. Every integrator node
  gets a `.nodeset` at the 0.40 V common mode (`benches/common/nodeset.spice`).
- **Whole-circuit run over 30 minutes at tt.** Sparse 1.3 on about 10,000 unknowns. KLU is 1.6 times faster on
  the filter transient (12 µs start-up run, 48 s against 30 s), and the record was cut from 40 to 36 µs with the
  clock stopped at 30.5 µs.
- **Stability deck has no operating point at fast.** With the loop-break sources and a second front end for the
  V-to-I loop, gmin and source stepping both fail at the fast corner, and the transient operating point that
  ngspice falls back to did not finish within the bench's hour. The deck without the second front end converges
  but lands on vcm = 0.80 V, so the fault is not in the second front end alone. Not mended yet; the rows are
  listed at that corner.
