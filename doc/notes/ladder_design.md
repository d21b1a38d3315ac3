# Ladder design

The ladder is eight equal segments of rppd from vrefp to vrefn. Each segment is two identical units of 2 x 3.6 um (500 ohm at 260 ohm/sq), so every segment has the same geometry and the 16 units match as one array. The ladder is 8 kohm and draws 62.5 uA at Vref = 0.5 V.

| port | level | used by |
|---|---|---|
| vrefp, vrefn | 0.85, 0.35 V | reference inputs |
| tap_p3 | vcm + 187.5 mV | tapp of t3, tapn of t0 |
| tap_p1 | vcm + 62.5 mV | tapp of t2, tapn of t1 |
| tap_m1 | vcm - 62.5 mV | tapp of t1, tapn of t2 |
| tap_m3 | vcm - 187.5 mV | tapp of t0, tapn of t3 |
| vss | 0 V | rppd body and decoupling |

The inner nodes tap_p2, tap_0 and tap_m2 (vcm + 125, vcm, vcm - 125 mV) stay inside the cell.

Each port tap has 1.9 pF of cap_cmim (36 x 36 um) to vss. The comparators meet the taps only in phi2, so StrongARM kickback never reaches them. What does reach them is the charge of the comparator plates at the start of phi2, when two plates a tap move from the input to the tap. With the previous input at full scale this pulls tap_p3 down by 19 mV and tap_p1 by 9 mV at slow_hot. The tap time constant is about 5 ns (1.9 kohm Thevenin at tap_p1 with 2.4 pF), and every tap is back within 25 uV of its DC value when phi2 ends.

We ran .noise on the ladder once at typ. It gives 36 uV rms at tap_p1 up to 100 MHz, so the rppd units make noise in ngspice. That is small against the 4.5 mV threshold sigma.

In the bench the references come through 10 ohm each. The 62.5 uA ladder current drops 0.6 mV on each, which narrows tap_p3 - tap_m3 by 0.8 mV.
