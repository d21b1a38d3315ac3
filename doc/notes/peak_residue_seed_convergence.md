# peak_residue on another seed

**What failed.** On a seed other than CI's, one of six peak_residue samples at slow_cold stopped with 'timestep too small' at vdd_stage in its bisection trials, on the stage before the comparator plates moved onto the bootstrap's plate switches.

**What we ran.** The stage of commit 47c9d7b with the model deck fixes after it (boosted plate switches of 6 um, the strobe 1.2 ns after phi1_b, phi1 two gates after phi1e, and breakpoints every 0.2 ns from 1 to 7 ns after each falling clock edge and from 0.6 to 3 ns after each rising one), outside CI:

- `signoff sim signoff/stage.toml peak_residue --corner slow_cold --samples 6 --seed 7 -j 3`
- `signoff sim signoff/stage.toml peak_residue --corner fast_cold --samples 6 --seed 7 -j 3`

Every one of the twelve samples converged, and no run log holds 'timestep too small'.

| corner | peak_residue_vref over 6 samples | pn_wide_peak over 6 samples | conversions a sample | CPU for 6 samples, 3 at once |
|---|---|---|---|---|
| slow_cold | 0.657 to 0.677 | 0.279 to 0.735 | 21 to 29 | 22.6 min |
| fast_cold | 0.672 to 0.741 | 0.724 to 0.756 | 25 to 29 | 23.8 min |

The threshold errors read -17.5 to +16.5 mV. The +-3Vref/4 thresholds sit outward by 7 to 17 mV (the note on the plate switch pedestal), so their searches often widen past the first +-8 mV, which is why a sample takes up to 29 conversions.

**Still open.** On two slow_cold samples (70002 and 70006) the wide-PN conversion, 1 mV outside the worst comparator's bracket, decided on the other side of that threshold than the trials had, so it converted in the neighbouring region and its wide peak reads 0.28 and 0.30 Vref in place of about 0.72. The normal-width peak of those samples is measured and their wide figure understates the peak. The stretch row pn_wide_peak takes the largest over the samples, which other samples set, and the case is listed in signoff/pending.
