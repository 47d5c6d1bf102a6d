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
