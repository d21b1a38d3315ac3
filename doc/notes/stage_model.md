# Real-number stage model

The model (model/stage.sv, module `stage_model`) converts at each falling clk edge with

    Vres = a [ (1 + Cs/Cf) Vi - (Cs/Cf) D Vref - (Csh/Cf) S Vref + (Cpn_on/Cf) P Vref ] (1 + gain_error) + n
    a = 1 / (1 + 1/(A b)),   b = Cf / (Cs + Cf + Csh + Cpn + Cp)

Cpn counts all three PN units (cpn_normal + cpn_wide), and Cpn_on only those switched in: cpn_normal, plus cpn_wide when pn_wide = 1, none when pn_en = 0. A is interpolated linearly in the table A(Vout) and held at its end values outside it. The output is found by two iterations from the ideal value. The comparator bits t_i are Vi above each threshold, and D and S are decoded from them as the stage does.

n is Gaussian with sigma noise_residue_rms, from a xorshift64* generator and Box-Muller, so a seed fixes the record. The noise figure is an estimate from .noise and is labelled so in the parameter file.

## Timing

| time from the falling edge | model event |
|---|---|
| 0 | Vi, pn, pn_en and pn_wide sampled, t cleared |
| +5 ns | t decided, residue set |
| +50 ns (rising edge) | the backend samples the residue, the calibration reads t |
| +51 ns | residue shorted to 0 V, as the OTA outputs are in the track phase |

A backend or a reader on the wrong edge sees a cleared t or a zero residue.

## Backend

model/backend.sv (module `backend_model`) samples the residue at the rising edge and gives R = clamp(round(Vres 2048 / Vref), -2048, +2047) after LATENCY - 1 more edges (LATENCY = 3), so the calibration reads it LATENCY edges after sampling.

## Parameter file

The file named by +parameters=FILE has one `name value` pair a line in SI units. Blank lines and lines starting with # are skipped. A line with other fields, a value that is not a whole decimal number (an optional sign, digits with at most one point, an optional exponent, and nothing after it), a repeated name, or a missing name stops the run with $fatal. The reader first took any string of digits, points, signs and exponent letters and then read its leading number, so `0.5-12` read as 0.5 and `1.2.3` as 1.2; tests/test_model_reader.py now builds the reader alone in Verilator and holds it to both cases and eight more.

| name | unit | meaning |
|---|---|---|
| vref | V | reference |
| cs, cf, csh | F | sampling, feedback and shift capacitors, per side |
| cpn_normal, cpn_wide | F | the two Vref/8 units together, and the third unit |
| cp | F | the rest of the summing node |
| ota_points | | N, at least 2 |
| ota_vout_0 .. ota_vout_{N-1} | V | differential output, rising |
| ota_gain_0 .. ota_gain_{N-1} | V/V | OTA DC gain there |
| threshold_m3, threshold_m1, threshold_p1, threshold_p3 | V | differential input thresholds of t0..t3, rising |
| noise_residue_rms | V | residue noise, differential, an estimate |

Extra names are read and ignored. tests/cases/model_parameters_nominal.txt holds the nominal values: 0.5 pF for Cs, Cf and Csh, 62.5 fF and 31.25 fF of PN, 0.3 pF of Cp, A = 5000 flat over +-0.4 V, thresholds at +-0.125 and +-0.375 V and 0.38 mV of noise.

## Record top

model/record.sv (module `record`) drives the model, the backend and the calibration logic from an SV clock. `make model-binary` builds it into build/model/record once, under a lock, and renames the binary into place, so parallel callers are safe.

| plusarg | meaning |
|---|---|
| +parameters=FILE | parameter file |
| +seed=N | noise seed; it also sets the tone's starting phase, (7919 N) mod M |
| +gain_error=X | stage gain error, default 0 |
| +conversions=N | record length in record mode |
| +bin=k, +record=M, +amplitude_dbfs=A | coherent tone A sin(2 pi k n / M), full scale +-Vref |
| +out=FILE | words or points written |
| +summary=FILE | record mode: `gcal`, `true_gain`, `conversions` |
| +points=FILE | points mode: lines `vin pn` |

In record mode the calibration runs from reset with PN enabled at normal width, and the last M words of dout are written one a line. true_gain is the model's signal gain against the ideal 2, a (1 + Cs/Cf)(1 + gain_error) / 2 with a averaged over the record.

In points mode each line is one conversion with that input and PN bit, PN enabled at normal width, and the output line is `vin t0 t1 t2 t3 pn residue` with the residue in V. The noise is off, as in a transistor transient. A check on nine points over all five regions matched the equation above to within the printed digits.

## CPU

| run | CPU |
|---|---|
| build of build/model/record | 16 s, with two parallel callers building once in 11.6 s of wall time |
| 2^20 conversions | 1.1 s |
| 2^23 conversions | 9.9 s, about 1.2 us a conversion |
