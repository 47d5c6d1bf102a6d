# Cretau design

Cretau filters the baseband of a direct-conversion receiver. Three fully differential Tow-Thomas biquads in
cascade make a sixth-order elliptic low-pass, with pole Q of 0.61, 1.45 and 5.04 (highest last, so that the
first stages keep the large out-of-band blockers small before the peaking stage). Every resistor of a biquad is a
string of one unit rppd resistor `ures` (about 1 kΩ) and every capacitor a binary array of one unit cap_cmim
`ucap` (about 50 fF) or a binary fraction of it. The 1 MHz band uses resistor strings four times as long, so the
same capacitor codes serve both bands.

The absolute R·C of the kit moves by about ±20 % over process and another 2 % over temperature, so the cutoff is
set by a calibration at start-up. The front end times the ramp of a unit-cell RC against the 32 MHz clock and the
controller scales every stored capacitor code by the ratio of the designed count to the measured one. Because
the ramp is built from the same units as the filter, one count corrects the whole filter, the notch capacitors
Cz and the phase-lead arrays included. This is the one-shot ratio method of the thesis on a channel-select filter
for a digital TV tuner, Section 5.3, with the comparator threshold taken from the same reference as the ramp
current so that the reference drops out.

## Signal path

A biquad has two integrators. The first (C1) is lossless and takes the input through Rc and the output through
Ra. The second (C2) takes the first through Rb and has the damping resistor Rd across its capacitor. Cz feeds the
input into the second integrator's summing node, which puts the zeros on the jω axis:

    H(s) = −(Ra/Rc) · (1 + s²·Rb·Rc·C1·Cz) / (1 + s·Ra·Rb·C1/Rd + s²·Ra·Rb·C1·C2)

With Ra = Rb = Rc = R and C1 = C2 = C the pole sits at 1/RC, Q is Rd/R and the notch sits at 1/(R·√(C·Cz)).
Finite OTA bandwidth raises the effective Q of a biquad, so a phase-lead array Cl sits across Rb. Its own term in
the numerator would fill the notch, and Cx, an array of half its size from the opposite input into the first
summing node, takes that term out again. Cl and Cx run on the lead code, which the calibration scales with the
rest.

The OTAs are two-stage Miller amplifiers with a PMOS input pair at the 0.40 V common mode and a continuous-time
common-mode loop that acts on the output stage. Their current scales with the stage's Q (0.7, 0.8 and 1.2 mA a
pair of OTAs), and each output stage is sized for the load it drives.

## Calibration

The V-to-I amplifier forces vref across R_t = 200 Ru, and a 10:1 PMOS mirror charges C_t = 89 Cu from zero once
`cal_rst` is released. The comparator trips at vth = 2/3 vref, taken from the same unit resistors. The ramp lasts

    t = α · N · R_t · C_t = (2/3) · 10 · 200 Ru · 89 Cu

which is 200 periods of 32 MHz at the typical corner and independent of vref. Each drawn unit of C_t carries
1.4 fF of fringe on the ramp node where a filter unit carries 0.6 fF between its plates, and the mirror's
output and the comparator's delay add to the ramp, so 89 units make the 200 periods that the formula gives
with about 92. The nominal codes are trimmed with the filter's units carrying their own fringe, so the ratio
between ramp and filter holds at the typical corner by construction. The controller counts those
periods (Nt), adds half a count for the asynchronous start and stop, and writes every code as
`round(N0 × 200 / (Nt + 0.5))` from its nominal value N0, stored with three fractional bits. The nominal codes
were trimmed on the transistor filter at the typical corner (`make nominal`). A count outside 150..265, a
comparator that never trips before 320, or a code that would leave 1..127 (1..31 for the lead arrays) sets
`cal_fail` and keeps N0.

The sequence after reset is: `cal_en` at once, so that the V-to-I loop settles during 320 start-up cycles and 64
more with the ramp held, then the release of `cal_rst`, the count, with the front end off on the edge that takes it,
24 divisions (both bands in one pass), the new codes, and `cal_done` four cycles later, once the filter has
settled from the switching of its arrays. The whole sequence takes 27.3 µs at the longest count. `band` then selects one
of the two stored code sets with no clock.

## Cutoff budget

The cutoff error after calibration is the sum of the shares below. The estimates are those of the plan; the
measured figures come from the runs named beside them (front end extracted, filter schematic).

| Source | Estimate | Measured | Run |
|---|---|---|---|
| Count quantisation, ±0.5 count after the half-count correction | 0.35 % at Nt = 164 | 0.81 % (4 MHz) and 0.69 % (1 MHz) worst for both together, counts 150 to 265 | model sweep over the R·C spread, `make model-sweeps` |
| Code rounding, ±0.5 LSB, N0 with three fractional bits | 0.9 % | every code within 0.5 LSB of the exact value at every count | `ctrl_bench` |
| Front end, systematic over corners, with 30 mVpp of 32 MHz ripple | 1.0 % + 0.5 % | +1.14 % at fast, −0.58 % at slow | `ramp_tracking` of `signoff/calfe.toml` |
| Front end, mismatch at 3σ | 0.8 % | 0.952 % | `make calfe-mismatch`, 50 seeds at tt |
| Filter against its unit cells (switch Ron, array parasitics, OTA bandwidth) | 1.0 % | Ron 0.278 % of its string at slow | `switch_ron` |
| Sum, linear | 4.55 % | 3.18 % (0.81 + 1.14 + 0.952 + 0.278) | |
| Temperature drift after the one count | up to 2.1 % | 2.39 % (1 MHz band, codes of a count at 85 °C measured at −40 °C) | `calibrate` of `.ci/run` of 316f106, rows `cutoff_drift_4m`, `cutoff_drift_1m` |

The model's sweep moves R and C together over the whole count window with the OTAs fixed, so its figure holds
count quantisation, code rounding and the OTAs' bandwidth against a moved R·C in one number. The shares are worst
cases and do not occur together. The calibrated cutoff error that the transistors show is
1.17 % (4 MHz) and 1.29 % (1 MHz) at the fast corner, 0.82 % over ten mismatch samples at tt, and 2.39 % with the
codes held across the whole temperature range (`.ci/run` of 316f106). That drift is 0.29 points above the plan's
estimate, and its row's limit of 5 % is met. The drift is not corrected, because the clock is gone once the
count is done, so a receiver whose die warms by much after start-up needs a second count.

## Model

The real-number model in `model/` is the design's equations with parameters measured on the blocks. The front
end is the ramp time α·N·R_t·C_t divided by the measured ramp ratio, plus the comparator's delay, with the ramp
current settling from `cal_en` at the measured time constant. Each biquad is solved by nodal analysis on its
differential half circuit at s = j2πf, with every OTA a gain a0/((1 + s·a0/ωu)(1 + s/ω2)), every capacitor array
an admittance s·C(code)/(1 + s·τ) from its per-bit block run, the resistor strings with their switches, the
summing nodes' capacitance and the 100 Ω source. The finite-gain treatment follows the thesis on a channel-select
filter for a digital TV tuner, Section 4.2. The controller is the RTL, so the model's codes are the chip's.

The `model` bench measures those parameters at its corner, runs the model, and runs the transistor filter at the
codes that the model wrote. The two cutoffs agree within 0.17 to 0.26 % over tt, slow and fast (`.ci/run` of
316f106). The model then
carries what CI cannot afford: every code of every array, the whole count window and IM3 over codes
(`make model-sweeps`, results in the datasheet).
