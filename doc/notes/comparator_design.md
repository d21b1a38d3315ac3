# Comparator design

Each of the four comparators subtracts its threshold on capacitors ahead of a StrongARM, so every input pair decides at balance with both gates near vcm. A 152 fF threshold capacitor per side has its top plate on a StrongARM gate and its bottom plate (the plate) switched between a ladder tap and the input. In phi2 the gates are reset to vcm while the plates sit on tapp and tapn. In phi1 the plates follow vinp and vinn, so at the end of phi1 the gate difference is (vinp - vinn) - (tapp - tapn), scaled by 0.92. Every side of every comparator is then within a few mV of vcm at its own threshold, so the capacitor ratio plays no part in the threshold.

We reset the gates to vcm because it is already at every comparator and gives the NMOS pair 0.45 V or more of VGS at 1.08 V. The gates swing from 0.1 to 1.1 V away from the threshold, which the reset switches and the pair tolerate.

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | in | stage input, one 0.22 pF plate load a side in phi1 |
| tapp, tapn | in | ladder taps, one 0.35 pF plate load a side at the start of phi2 |
| vcm | in | gate reset level |
| phi1, phi1_b | in | plates follow the input |
| phi2, phi2_b | in | gates reset, plates on the taps |
| strobe | in | StrongARM evaluates while high and not ready |
| clear | in | clears out, out_b and ready |
| out | out | 1 when (vinp - vinn) > (tapp - tapn) at the end of phi1 |
| out_b | out | 1 for the opposite decision |
| ready | out | 1 once out or out_b is set |
| vdd, vss | supply | |

out and out_b are both low from clear until the decision, and exactly one of them is high while ready is high. They hold until the next clear.

## Operation

- phi2 high: the gates are reset to vcm and the plates sit on the taps. The tap switches follow phi2 through two inverters.
- phi2 falls (+50.5 ns): the gates float, then the tap switches open.
- phi1 rises (+51.5 ns): the plates follow the input through 1u/2u transmission gates.
- phi1 falls (+0.5 ns): the plates float and hold the input on 200 fF each. This is the comparator's own sampling instant, 0.5 ns after the MDAC's.
- strobe rises (+0.7 ns): the StrongARM evaluates. The kickback only moves the floating plates and gates, about 110 mV in common mode, and never reaches the input or the taps.
- The first side to fall sets its SR latch through a NOR buffer, which also locks the other side out. ready rises and pulls the StrongARM back to reset, so the gates are isolated at the next phi2 with the StrongARM in the same state as at the strobe.

## Sizing

| devices | size | reason |
|---|---|---|
| input pair | 8 um / 0.3 um | 2.5 mV Pelgrom sigma a device (3.9 mV um), gm/ID 10 at L 0.3 um (mos_typ) |
| latch NMOS, PMOS | 2 / 0.2 um, 2 / 0.15 um | offset divided by the pair gain, common-mode dip held near vdd/2 |
| threshold capacitor | 10 x 10 um, 152 fF | 8% loss against 14 fF of gate load |
| plate capacitor | 11.5 x 11.5 um, 200 fF | takes up kickback and switch charge while the plates float |
| input switches | 1 / 2 um | 13 kohm at vcm (mos_ss), 2.8 ns with the 0.22 pF plate |
| tap switches | 2 / 4 um | 10 kohm at 0.54 V (mos_ss), 13 time constants in phi2 |
| gate reset | 0.5 / 1 um | 25 kohm at vcm (mos_ss), 11 time constants in phi2 |

The measured threshold sigma is 4.4 to 4.7 mV against 3.9 mV from the input pair alone, so the latch adds about 2.3 mV in quadrature.

## Results

comparator_threshold finds each threshold by bisection to 1 mV through the bench source impedance, with the four comparators and the ladder on one input as in the stage. Errors are from the nominal +-125 and +-375 mV.

| run | vth_m3_mv | vth_m1_mv | vth_p1_mv | vth_p3_mv | decision_ns |
|---|---|---|---|---|---|
| typ, 30 samples, sigma | 4.57 | 4.58 | 4.40 | 4.65 | |
| typ, 30 samples, mean | 1.63 | 1.33 | -1.33 | -2.13 | 1.61 to 1.83 |
| typ | 2.5 | 0.5 | -0.5 | -2.5 | 1.65 |
| slow_hot | 1.5 | 0.5 | -0.5 | -1.5 | 2.21 |
| slow_cold | 1.5 | 0.5 | -0.5 | -1.5 | 2.28 |
| fast_cold | 3.5 | 1.5 | -1.5 | -3.5 | 1.39 |

decision_ns is the slowest trial within 0.5 to 1.5 mV of the threshold, from the sampling edge to ready. design/tables/strongarm_delay.csv has the decision time against 0.1 to 100 mV of overdrive at the four corners, with 2.09 ns at 1 mV at slow_hot and 2.32 ns at 0.1 mV at slow_cold.

The systematic error comes from two sources. The bench reference drivers drop 0.6 mV each on 10 ohm, which narrows the +-3Vref/4 thresholds by 0.8 mV. The input switches inject unequal charge when the plates sit at vcm +-187.5 mV, which moves the +-3Vref/4 thresholds inward by a further 0.7 to 2.7 mV (slow_hot to fast_cold) and the +-Vref/4 thresholds by up to 1.2 mV.

A bench trial starts from the operating point in phi2. A separate two-conversion run at slow_hot, with the previous input at +-0.5 V, left the taps within 25 uV, the gates within 40 uV and the thresholds unchanged at 1 mV resolution.

## Limits

- The plates track the input with a time constant of about 1.1 ns at typ and 2.8 ns at slow_hot. A 1 MHz full-scale tone moves up to 3 mV/ns, so in use the thresholds lag by up to 3 mV at typ and 9 mV at slow_hot, on top of 1.5 mV from the 0.5 ns sampling skew. The static benches do not show this.
- One sample of comparator_threshold takes 34 s of CPU run alone and 43 s a sample in the 30-sample run with two jobs, against a 20 s target (see the note on the comparator threshold bench's CPU time).
