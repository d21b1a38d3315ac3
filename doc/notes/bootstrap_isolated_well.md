# Isolated well for the sampling switches

We tried the six switches of each bootstrap (xmn_sample, xmn_feedback, xmn_plate0 to 3) in an isolated p-well, the kit's isolbox (`.subckt isolbox isosub NWell bn` in diodes.lib, which cornerDIO.lib includes). It meets the project's 1.32 V row in bootstrap_stress, but it is not adopted: the kit's isolbox model stops the whole-stage transient at the reltol of 1e-3 that stage_ramp runs at.

## The design tried

- The well (isosub) was the bottom plate of the boost capacitor, its n-well on vdd and bn on vss, 13 um by 10 um. The bottom plate follows vin through the input transmission gate in track and is pulled to vss in hold while the gate falls with it, so no extra device switches the well.
- As the gate falls through vin + Vt the gate-well voltage is then the boost, not vin + Vt.
- No junction in the well was forward biased by more than 2.9 mV (well_forward_mv over every corner). A well tied to vin instead puts up to 0.55 V forward on the drain junction while the bottom plate sits on a reference in phase 2: 39 nA for a 10 um switch at typ and 70 C in the kit's model, 210 nA at 0.6 V (scratch DC run), and the model leaves out the vertical NPN, which that bias would turn on.

## Figures

bootstrap_stress with the well, the split clock drive of the fourth attempt and the hold keeper (notes on the clock pins' own kicks and on the gate below ground in hold), `signoff sim signoff/stage.toml bootstrap_stress --corner CORNER -j 1` (the 1.32 V column from `--corner slow_cold --at vdd=1.32`):

| figure | typ | slow_hot | slow_cold | slow_cold, 1.32 V | fast_cold |
|---|---|---|---|---|---|
| terminal_v_max (V) | 1.2000 | 1.0800 | 1.1511 | 1.3200 | 1.3200 |
| terminal_channel_v_max (V) | 1.1952 | 1.0769 | 1.1511 | 1.3147 | 1.3137 |
| ron_low_ohm, ron_ohm, ron_overrange_ohm | 135, 140, 140 | 193, 201, 202 | 148, 155, 155 | 112, 115, 115 | 109, 112, 112 |
| well_forward_mv | 2.4 | 2.0 | 2.1 | 2.9 | 2.2 |

With the body on the input, the switch resistance hardly moves with the input (148 to 155 ohm at slow_cold over 0.35 to 0.9 V).

## What failed

`signoff sim signoff/stage.toml stage_ramp --corner fast_cold -j 1` stopped at 652.8 ns with 'Timestep too small ... trouble with xnext_p.xwell.xdpwdnw ... dinner', where the next stage's bootstrap starts to track. At typ one run stopped the same way at 853.5 ns and a second, with 1 fF on each plate pin, passed (0.435 LSB, 0.121 mV, 0.635 mW). Copies of the fast_cold deck run with ngspice directly:

| change to the stopped fast_cold deck | result |
|---|---|
| none, reltol 1e-4 in place of the deck's 1e-3 | passes, 199 s of CPU against 108 s |
| isolbox removed, switches still on the bottom plate | passes at 1e-3 |
| next stage's bootstraps without the isolbox | stops at 701.5 ns in the stage's own bootstrap |
| 0.21 pF on each plate pin of the next stage | stops at 301.5 ns |
| isolbox's n-well on the well itself, so its junction is never biased | stops at 1.25 us (typ and fast_cold) |
| copy of the isolbox model with nbv 1 in place of 0.1 | passes at 1e-3 |
| copy of the isolbox model without its series resistances | passes at 1e-3 |

**Cause.** In the kit's model the well diodes carry a series resistance (10 to 500 kohm, with high-injection knees of 1 nA to 3 uA) together with a breakdown of slope nbv = 0.1. Each series resistance makes an internal node with no capacitance, and the solver does not converge on it in a fast step at reltol 1e-3. The model is fitted for reverse bias and is the kit's, so we do not change it.

**Decision.** Not adopted. The whole-stage benches (stage_ramp, peak_residue, stage_sine) run at reltol 1e-3, and at 1e-4 stage_ramp takes 1.8 times the CPU and peak_residue's 20 samples would take about 70 CPU-minutes more, beyond CI's budget. The switches stay on vss (note on the fourth attempt). The well becomes worth taking again if the kit's isolbox model converges at 1e-3 or the stage benches move to 1e-4.
