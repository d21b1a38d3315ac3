# stage_sine read no input slope

**What failed.** The first stage_sine runs (slow_cold, on the commit that added the bench) gave no figures. Every `meas tran slope_k deriv input_difference when v(xstage.phi1e)=...` stopped with "function 'deriv' currently not supported", so every conversion kept the value 999 and the post script refused the record. The bench had not been run to its end before it was committed.

**Cause.** ngspice 45 takes `deriv` in a measure only with `at=`; the `when` form is not supported.

**Fix.** The deck takes the slope as a vector, `let input_slope = deriv(input_difference)`, and reads it where phi1e falls with `meas tran slope_k find input_slope when ...`, by interpolation as before. The next slow_cold run on the same stage measured all 17 conversions.
