# hohshiftmdac datasheet

hohshiftmdac is the calibrated first stage of a 10 MS/s pipelined ADC for a wearable ultrasound receiver, on IHP SG13G2 with sg13_lv devices. It is a fully differential 1.5-bit flip-around MDAC. Two extra comparators at +-3Vref/4 switch a Vref/2 shift into the sub-DAC, so the residue stays inside +-Vref/2 over the whole input range and a PN dither of +-Vref/8 fits at the residue. A background LMS correlates the dither to find the stage gain g_cal, and the calibration logic removes the shift (D_comp) and the dither from the output word.

The analog stage is transistors: the MDAC core (OTA and capacitor array) is drawn and extracted, and every other block is a schematic with estimated wire loads. The calibration logic is synthesisable SystemVerilog that goes through the kit's stock OpenROAD flow. A real-number SystemVerilog model of the stage, with parameters measured on the transistors at each corner and an ideal 12-bit backend, carries the long records.

## Operating conditions

| quantity | value |
|---|---|
| sample rate | 10 MS/s, clk high is the track phase |
| reference | Vref = vrefp - vrefn = 0.5 V (0.85 V and 0.35 V), vcm = 0.6 V, from the bench |
| full scale | +-Vref differential (1 Vpp); the stage converts up to +-1.25 Vref |
| supply | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| corners signed off | typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 70 C, wcs passives), slow_cold (ss, 1.08 V, 0 C, wcs), fast_cold (ff, 1.32 V, 0 C, bcs) |

## Transfer

With Vi the differential input, D and S the sub-DAC and shift codes and P the PN bit (+-1):

    Vres = 2 Vi - (D + S) Vref + P Vref/8      (3Vref/16 with pn_wide, none with pn_en low)
    Dout = (g_cal R - w P + 2048 (D + S)) / 2  (w = 256, 384 with pn_wide, 0 with PN off)

R is the backend word with LSB Vref/2048 over +-Vref. Dout saturates at -2048 and +2047 and raises overrange.

| region | input | D | S | residue without PN |
|---|---|---|---|---|
| 1 | Vi < -3Vref/4 | -1 | -1 | 0 to +Vref/2 |
| 2 | -3Vref/4 to -Vref/4 | -1 | 0 | -Vref/2 to +Vref/2 |
| 3 | -Vref/4 to +Vref/4 | 0 | 0 | -Vref/2 to +Vref/2 |
| 4 | +Vref/4 to +3Vref/4 | +1 | 0 | -Vref/2 to +Vref/2 |
| 5 | Vi > +3Vref/4 | +1 | +1 | -Vref/2 to 0 |

## Ports

### Analog stage

| port | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | vcm +- Vref/2 | differential input, sampled at the falling clk edge |
| clk | in | 0 / vdd | 10 MHz, high is the track phase |
| vrefp, vrefn, vcm | in | 0.85, 0.35, 0.6 V | reference; the ladder draws 62.5 uA |
| pn, pn_en, pn_wide | in | logic | PN bit, PN on, 3Vref/16 mode, registered at the falling clk edge |
| voutp, voutn | out | vcm +- 0.16 V | residue, held until phi2e falls |
| phi2e | out | logic | the next stage samples the residue on its falling edge |
| t0, t1, t2, t3 | out | logic | thermometer of the -3Vref/4, -Vref/4, +Vref/4 and +3Vref/4 comparators |
| vdd, vss | supply | 1.08 to 1.32 V | |

### Calibration logic

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | the stage's clk; the rising edge launches pn and reads t and r |
| reset_n | in | 1 | asynchronous reset, active low |
| t | in | 4 | the stage's thermometer |
| r | in | 12, signed | backend word, 3 cycles after its conversion |
| pn_enable, pn_wide_mode | in | 1 each | PN on and wide mode, synchronised by two flip-flops |
| pn, pn_en, pn_wide | out | 1 each | to the stage, launched on the rising edge |
| dout | out | 12, signed | corrected word |
| overrange | out | 1 | dout saturated |
| g_cal | out | 24 | inverse stage gain, 1.0 is 0x800000 |

## Timing

| time from the falling clk edge | event |
|---|---|
| 0 | sampling instant: phi1e falls, pn, pn_en and pn_wide are latched, the comparator latches are cleared |
| +0.5 ns | phi1 falls, the bootstrapped switches open |
| about +1 ns | strobe rises |
| under +2.5 ns | comparators decided (slow_hot) |
| +3.5 ns | phi2 rises, each switch group closes once its decision is ready |
| +50 ns | rising clk edge: phi2e falls and the next stage samples the residue; the calibration reads t and launches the next pn |
| +50.5 ns | phi2 falls; phi1 and phi1e rise 1 ns later |

## Results

FIGURES

## Noise

NOISE

## Calibration

GCAL

## Area

AREA

## Plots

PLOTS
