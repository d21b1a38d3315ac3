import math

import numpy as np
import pytest

from measure.transfer import MeasurementError
from model.parameters import (
    ThresholdSearch,
    band_power,
    decision,
    equation_residues,
    equipartition_noise,
    noise_shares,
    ota_gain,
    parameter_lines,
    plate_capacitances,
    read_capacitance,
    read_raw,
    read_sweep,
    stage_switches,
    summing_capacitances,
)


# CAPACITANCE
def plate_rows(cross=0.35):
    rows = {}
    for plate, own_p, own_n in (("cs", 505.0, 506.0), ("cf", 507.0, 508.0), ("csh", 505.5, 505.5), ("pn", 63.0, 63.1), ("pnw", 31.5, 31.6)):
        rows[f"{plate}_p"] = (own_p, cross)
        rows[f"{plate}_n"] = (cross, own_n)
    return rows


def test_plate_capacitance_is_own_less_cross():
    values = plate_capacitances(plate_rows(cross=0.35))
    assert values["cf_p"] == pytest.approx((507.0 - 0.35) * 1e-15)
    assert values["cf_n"] == pytest.approx((508.0 - 0.35) * 1e-15)
    assert values["pnw_n"] == pytest.approx((31.6 - 0.35) * 1e-15)


def test_plate_capacitance_refuses_cross_above_own():
    rows = plate_rows()
    rows["cs_n"] = (600.0, 506.0)
    with pytest.raises(MeasurementError):
        plate_capacitances(rows)


def test_plate_capacitance_refuses_a_missing_plate():
    rows = plate_rows()
    del rows["csh_n"]
    with pytest.raises(MeasurementError):
        plate_capacitances(rows)


def test_summing_capacitance_is_the_rest():
    plates = plate_capacitances(plate_rows(cross=0.0))
    values = summing_capacitances(plates, 1912.0, 1913.0)
    assert values["cp_p"] == pytest.approx((1912.0 - (505.0 + 507.0 + 505.5 + 63.0 + 31.5)) * 1e-15)
    assert values["cp_n"] == pytest.approx((1913.0 - (506.0 + 508.0 + 505.5 + 63.1 + 31.6)) * 1e-15)
    with pytest.raises(MeasurementError):
        summing_capacitances(plates, 1500.0, 1913.0)


def test_read_capacitance(tmp_path):
    path = tmp_path / "capacitance.txt"
    path.write_text("operating_point output_cm_mv 6.1 output_dm_mv 0.02\n"
                    "drive sump_ff sumn_ff\ncs_p 504.9 0.34\ncs_n 0.34 505.0\nsumming_differential 1912.5 1917.2\n")
    rows, totals, operating = read_capacitance(path)
    assert rows["cs_p"] == (504.9, 0.34)
    assert totals == (1912.5, 1917.2)
    assert operating["output_dm_mv"] == 0.02


@pytest.mark.parametrize("text", [
    "operating_point output_cm_mv 6.1\ncs_p 504.9 0.34\n",
    "operating_point output_cm_mv 6.1\ncs_p 504.9 \nsumming_differential 1912.5 1917.2\n",
    "operating_point output_cm_mv 6.1\ncs_p 504.9 nan\nsumming_differential 1912.5 1917.2\n",
    "operating_point output_cm_mv 6.1\ncs_p abc 0.3\nsumming_differential 1912.5 1917.2\n",
])
def test_read_capacitance_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "capacitance.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_capacitance(path)


# OTA GAIN
def inverting_sweep(gain, cubic, offset, points=401):
    """An OTA whose input is x(V) = offset - V / gain - cubic V^3, so its secant gain is 1 / (1 / gain + cubic V^2)."""
    output = np.linspace(-0.45, 0.45, points)
    return offset - output / gain - cubic * output ** 3, output


def test_ota_gain_recovers_offset_secant_and_incremental_gain():
    gain, cubic, offset = 20000.0, 2e-4, 3e-3
    input_dm, output_dm = inverting_sweep(gain, cubic, offset)
    found_offset, secant, incremental = ota_gain(input_dm, output_dm)
    assert found_offset == pytest.approx(offset, abs=1e-9)
    points = np.linspace(-0.4, 0.4, 9)
    assert secant == pytest.approx(1 / (1 / gain + cubic * points ** 2), rel=2e-3)
    assert incremental == pytest.approx(1 / (1 / gain + 3 * cubic * points ** 2), rel=2e-3)
    assert secant[0] < secant[4] and incremental[0] < secant[0]


def test_ota_gain_in_either_order_of_points():
    input_dm, output_dm = inverting_sweep(5000.0, 0.0, -1e-3)
    forward = ota_gain(input_dm, output_dm)
    backward = ota_gain(input_dm[::-1], output_dm[::-1])
    assert forward[1] == pytest.approx(backward[1])
    assert forward[1] == pytest.approx(np.full(9, 5000.0), rel=1e-6)


def test_ota_gain_refuses_a_non_inverting_sweep():
    input_dm, output_dm = inverting_sweep(20000.0, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        ota_gain(-input_dm, output_dm)


def test_ota_gain_refuses_a_short_swing():
    input_dm, output_dm = inverting_sweep(20000.0, 0.0, 0.0)
    inside = np.abs(output_dm) < 0.3
    with pytest.raises(MeasurementError):
        ota_gain(input_dm[inside], output_dm[inside])


def test_ota_gain_refuses_too_few_or_broken_points():
    input_dm, output_dm = inverting_sweep(20000.0, 0.0, 0.0, points=10)
    with pytest.raises(MeasurementError):
        ota_gain(input_dm, output_dm)
    input_dm, output_dm = inverting_sweep(20000.0, 0.0, 0.0)
    output_dm[7] = np.nan
    with pytest.raises(MeasurementError):
        ota_gain(input_dm, output_dm)


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep set_dm input_dm output_dm\n1 2 3 4\n5 6 7 8\n")
    assert read_sweep(path, ("set_dm", "input_dm", "output_dm"))[1, 3] == 8
    path.write_text(" v-sweep set_dm output_dm\n1 2 3\n")
    with pytest.raises(MeasurementError):
        read_sweep(path, ("set_dm", "input_dm", "output_dm"))
    path.write_text(" v-sweep set_dm input_dm output_dm\n1 2 3\n")
    with pytest.raises(MeasurementError):
        read_sweep(path, ("set_dm", "input_dm", "output_dm"))


# NOISE
def test_band_power_of_one_pole():
    # S0 / (1 + (f / fp)^2) integrates to S0 fp (atan(high / fp) - atan(low / fp))
    frequency = np.logspace(0, 10, 201)
    density = 1e-16 / (1 + (frequency / 1e6) ** 2)
    expected = 1e-16 * 1e6 * (math.atan(1e4) - math.atan(1e-6))
    assert band_power(frequency, density, 1.0, 1e10) == pytest.approx(expected, rel=2e-3)
    assert math.sqrt(band_power(frequency, density, 1.0, 1e10)) == pytest.approx(math.sqrt(1e-16 * 1e6 * math.pi / 2), rel=2e-3)


def test_band_power_of_flicker_and_part_of_a_band():
    frequency = np.logspace(2, 8, 61)
    density = 1e-12 / frequency
    assert band_power(frequency, density, 1e3, 1e6) == pytest.approx(1e-12 * math.log(1e3), rel=1e-9)
    assert band_power(frequency, np.full(61, 1e-16), 1.5e3, 2.5e3) == pytest.approx(1e-13, rel=1e-9)


def test_band_power_refuses_a_sweep_short_of_the_band():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError):
        band_power(frequency, np.full(61, 1e-16), 1e3, 1e10)
    with pytest.raises(MeasurementError):
        band_power(frequency, -np.full(61, 1e-16), 1e3, 1e9)
    with pytest.raises(MeasurementError):
        band_power(frequency[::-1], np.full(61, 1e-16), 1e3, 1e9)


def noise_table(frequency):
    white = np.full(frequency.size, 2e-9)
    shot = 1e-6 / frequency
    names = ["frequency", "onoise_spectrum",
             "onoise_n.xcore.xm1.nsg13_lv_pmos", "onoise_n.xcore.xm1.nsg13_lv_pmos_idid",
             "onoise_n.xcore.xm1.nsg13_lv_pmos_flicker", "onoise_n.xcore.xm1.nsg13_lv_pmos_flicker",
             "onoise_n.xcore.xm1.nsg13_lv_pmos_igs",
             "onoise_n.xnext_p.xmn_sample.nsg13_lv_nmos", "onoise_n.xnext_p.xmn_sample.nsg13_lv_nmos_idid",
             "onoise_n.xcore.x91.nr1", "onoise_n.xcore.x91.nr1_body thermal noise", "onoise_n.xcore.x91.nr1_end 1 resistance thermal noise"]
    flicker = 3e-9 / np.sqrt(frequency)
    device = np.sqrt(white ** 2 + 2 * flicker ** 2 + shot ** 2)
    resistor = np.sqrt(0.8e-9 ** 2 + 0.6e-9 ** 2) + 0 * frequency
    total = np.sqrt(device ** 2 + 1e-18 + resistor ** 2)
    columns = [frequency, total, device, white, flicker, flicker, shot, np.full(frequency.size, 1e-9),
               np.full(frequency.size, 1e-9), resistor, np.full(frequency.size, 0.8e-9), np.full(frequency.size, 0.6e-9)]
    return names, np.column_stack(columns), white, flicker


def test_noise_shares_leave_out_instances_and_sources():
    frequency = np.logspace(3, 10, 8)
    names, data, white, flicker = noise_table(frequency)
    counted, left_out, shares = noise_shares(names, data, "onoise_spectrum", ("xnext_p",), ("_igs",))
    assert counted == pytest.approx(white ** 2 + 2 * flicker ** 2 + 1e-18)
    assert left_out == pytest.approx(1e-18 + (1e-6 / frequency) ** 2)
    assert shares["xcore.x91"] == pytest.approx(np.full(8, 1e-18))
    assert set(shares) == {"xcore.xm1", "xcore.x91"}


def test_noise_shares_count_everything_by_default():
    frequency = np.logspace(3, 10, 8)
    names, data, _, _ = noise_table(frequency)
    counted, left_out, _ = noise_shares(names, data, "onoise_spectrum")
    assert counted == pytest.approx(data[:, 1] ** 2)
    assert not np.any(left_out)


def test_noise_shares_refuse_sources_that_miss_the_total():
    frequency = np.logspace(3, 10, 8)
    names, data, _, _ = noise_table(frequency)
    data[:, 1] *= 1.1
    with pytest.raises(MeasurementError):
        noise_shares(names, data, "onoise_spectrum")
    names, data, _, _ = noise_table(frequency)
    data[:, 3] *= 2
    with pytest.raises(MeasurementError):
        noise_shares(names, data, "onoise_spectrum")


def test_noise_shares_refuse_data_without_devices():
    frequency = np.logspace(3, 10, 8)
    with pytest.raises(MeasurementError):
        noise_shares(["frequency", "onoise_spectrum"], np.column_stack([frequency, frequency]), "onoise_spectrum")


def raw_text(names, rows):
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_read_raw_keeps_names_with_spaces(tmp_path):
    path = tmp_path / "noise.raw"
    names = ["frequency", "onoise_spectrum", "onoise_n.x1.nr1_body thermal noise"]
    path.write_text(raw_text(names, [(1e3, 2e-9, 1e-9), (1e4, 3e-9, 1.5e-9)]))
    read_names, data = read_raw(path)
    assert read_names == names
    assert data[1, 2] == pytest.approx(1.5e-9)


def test_read_raw_refuses_truncated_files(tmp_path):
    path = tmp_path / "noise.raw"
    text = raw_text(["frequency", "onoise_spectrum"], [(1e3, 2e-9), (1e4, 3e-9)])
    path.write_text(text[: text.rindex("\t")])
    with pytest.raises(MeasurementError):
        read_raw(path)
    path.write_text("not a rawfile\n")
    with pytest.raises(MeasurementError):
        read_raw(path)


def test_equipartition_noise():
    # sqrt(2 k T C) / Cf for two 2 pF summing nodes at 300 K over 0.5 pF
    assert equipartition_noise(2e-12, 0.5e-12, 300.0) == pytest.approx(257.4e-6, rel=1e-3)
    with pytest.raises(MeasurementError):
        equipartition_noise(2e-12, 0.0, 300.0)


# THRESHOLD SEARCH
def search_for(threshold, nominal, flip=False):
    search = ThresholdSearch(nominal)
    trials = 0
    while search.searching:
        search.record((search.level() > threshold) != flip)
        trials += 1
        assert trials < 30
    return search, trials


@pytest.mark.parametrize("threshold", [0.1250, 0.1281, 0.1190, 0.1279])
def test_threshold_search_inside_the_first_bracket(threshold):
    search, trials = search_for(threshold, 0.125)
    assert search.threshold() == pytest.approx(threshold, abs=0.15e-3)
    assert trials == 6
    assert not search.widened


def test_threshold_search_from_a_moved_centre():
    search = ThresholdSearch(0.375, centre=0.3885)
    trials = 0
    while search.searching:
        search.record(search.level() > 0.3902)
        trials += 1
    assert search.threshold() == pytest.approx(0.3902, abs=0.15e-3)
    assert trials == 6
    assert not search.widened


def test_threshold_search_near_a_bound_checks_beyond_it():
    search, trials = search_for(0.1329, 0.125)
    assert search.widened
    assert search.threshold() == pytest.approx(0.1329, abs=0.15e-3)


@pytest.mark.parametrize("threshold", [-0.3380, -0.4100])
def test_threshold_search_widens_once(threshold):
    search, _ = search_for(threshold, -0.375)
    assert search.widened
    assert search.threshold() == pytest.approx(threshold, abs=0.15e-3)


def test_threshold_search_fails_outside_the_wide_bracket():
    search, _ = search_for(0.2, 0.125)
    with pytest.raises(MeasurementError):
        search.threshold()


def test_threshold_search_fails_for_a_swapped_comparator():
    search, _ = search_for(0.127, 0.125, flip=True)
    with pytest.raises(MeasurementError):
        search.threshold()


def test_decision_levels():
    assert decision(1.19, 0.01, 1.2) is True
    assert decision(0.01, 1.19, 1.2) is False
    for high, low in ((1.19, 1.19), (0.01, 0.01), (0.6, 0.01), (1.19, 0.5)):
        with pytest.raises(MeasurementError):
            decision(high, low, 1.2)


# FILES
def test_parameter_lines_refuse_non_finite_values():
    assert parameter_lines({"vref": 0.5, "ota_points": 9}) == "vref 0.5\nota_points 9\n"
    with pytest.raises(MeasurementError):
        parameter_lines({"cs": float("nan")})


def test_stage_switches_take_the_stage_sizes(tmp_path):
    path = stage_switches(tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith(".subckt stage_switches cs_p dac_pos vrefp")
    assert sum(line.startswith(("xdac_", "xshift_", "xpn_", "xwide_")) for line in lines) == 48
    assert any(line.startswith("xw_voutp voutp vss cparasitic") for line in lines)
    assert not any(line.startswith("xw_t0") for line in lines)
    assert lines[-1].startswith("xswitches cs_p dac_pos vrefp") and lines[-1].endswith("vdd 0 stage_switches")


def test_stage_switches_refuse_a_stage_without_them(tmp_path):
    stage = tmp_path / "stage.spice"
    stage.write_text(".subckt stage a b\n* SUB-DAC SWITCHES\nxdac_pos_pn a b c d sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(Exception):
        stage_switches(tmp_path, stage)


# STAGE GAIN
def ideal_values(gain):
    unit = 31.25e-15
    values = {"cs": 16 * unit, "cf": 16 * unit, "csh": 16 * unit, "cpn_normal": 2 * unit, "cpn_wide": unit, "cp": 300e-15, "ota_points": 3}
    for k, point in enumerate((-0.4, 0.0, 0.4)):
        values[f"ota_vout_{k}"] = point
        values[f"ota_gain_{k}"] = gain
    return values


def test_equation_residues_with_ideal_ratios():
    vin = np.array([0.365, -0.365, 0.135, -0.135, 0.45])
    dac = np.array([1, -1, 1, -1, 1])
    shift = np.array([0, 0, 0, 0, 1])
    pn = np.array([1, -1, -1, 1, -1])
    ideal = 2 * vin - (dac + shift) * 0.5 + pn * 0.5 / 8
    assert equation_residues(vin, dac, shift, pn, 0.5, ideal_values(1e15)) == pytest.approx(ideal, abs=1e-12)
    # b = 16 / (16 + 16 + 16 + 3 + 9.6) at A = 1000
    feedback = 16 / (51 + 300 / 31.25)
    residues = equation_residues(vin, dac, shift, pn, 0.5, ideal_values(1000.0))
    assert residues == pytest.approx(ideal / (1 + 1 / (1000.0 * feedback)), rel=1e-9)


def test_equation_residues_take_the_gain_at_the_residue():
    values = ideal_values(1000.0)
    values["ota_gain_0"] = values["ota_gain_2"] = 500.0
    feedback = 16 / (51 + 300 / 31.25)
    residue = equation_residues(np.array([0.2]), np.array([0]), np.array([0]), np.array([0]), 0.5, values)[0]
    gain = 1000.0 - 500.0 * residue / 0.4
    assert residue == pytest.approx(0.4 / (1 + 1 / (gain * feedback)), rel=1e-9)
