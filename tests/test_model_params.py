# ----------------------------------------------------------------------------
# test_model_params.py  known-answer tests of the model's block figures
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
import measure  # noqa: E402
import model_params  # noqa: E402
import netlist  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_params"
VDD = 1.2
H = 125e-9
SLOPE = 0.85e6
STEP = 0.1e-9


def read(name):
    return (CASES / name).read_text()


def lagging_triangle(lag_rise, lag_fall=None, slope=SLOPE, half=H, reversals=5, inverted=False,
                     kick=0.0, kick_at=0.0):
    """outp and q of the integrator reversed every `half` from t = half/2.
    After each reversal the slope builds up as 1 - exp(-t/lag), so the ramp
    loses lag*(1 - exp(-half/lag)) against an ideal one: that is its t_rec.
    A kick of `kick` volts in the new direction, 1 ns long and centred
    `kick_at` after each reversal, gains kick/slope back."""
    lag_fall = lag_rise if lag_fall is None else lag_fall
    edges = [half / 2 + index * half for index in range(reversals)]
    stop = edges[-1] + 10e-9
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    outp, q = [], []
    for time in times:
        before = [edge for edge in edges if edge <= time]
        start = before[-1] if before else 0.0
        rising = len(before) % 2 == 0
        level = 0.6
        # the level at each reversal: every earlier leg run in full
        marks = [0.0] + before
        for number, (begin, end) in enumerate(zip(marks, marks[1:])):
            lag = lag_rise if number % 2 == 0 else lag_fall
            span = end - begin
            sign = 1.0 if number % 2 == 0 else -1.0
            level += sign * slope * (span - lag * (1 - math.exp(-span / lag)))
        lag = lag_rise if rising else lag_fall
        span = time - start
        level += (1.0 if rising else -1.0) * slope * (span - lag * (1 - math.exp(-span / lag)))
        for number, edge in enumerate(edges):
            share = min(max((time - edge - kick_at) / 1e-9 + 0.5, 0.0), 1.0)
            level += (1.0 if number % 2 else -1.0) * kick * share
        outp.append(level)
        high = rising != inverted
        # q passes vdd/2 on the sample at each reversal, so its crossing falls there exactly
        q.append(VDD / 2 if any(abs(time - edge) < STEP / 2 for edge in edges) else VDD if high else 0.0)
    return times, outp, q


def expected_lag(lag, half=H):
    return lag * (1 - math.exp(-half / lag))


# ---------------------------------------------------------------- t_rec
def test_known_lag_and_slope_are_returned():
    times, outp, q = lagging_triangle(6e-9)
    t_rec, slope, step = model_params.recovery(times, outp, q, VDD, H)
    assert t_rec == pytest.approx(expected_lag(6e-9), rel=0.01)
    assert slope == pytest.approx(SLOPE, rel=0.002)
    assert step == pytest.approx(SLOPE * (H - expected_lag(6e-9)), rel=0.002)


def test_twice_the_lag_shows_as_twice_the_t_rec():
    times, outp, q = lagging_triangle(12e-9)
    t_rec, _, _ = model_params.recovery(times, outp, q, VDD, H)
    # the slope is 1.5% short of settled where the fit begins
    assert t_rec == pytest.approx(expected_lag(12e-9), rel=0.02)
    assert t_rec > 1.8 * expected_lag(6e-9)


def test_t_rec_does_not_scale_with_the_slope():
    times, outp, q = lagging_triangle(6e-9, slope=2 * SLOPE)
    t_rec, slope, _ = model_params.recovery(times, outp, q, VDD, H)
    assert t_rec == pytest.approx(expected_lag(6e-9), rel=0.01)
    assert slope == pytest.approx(2 * SLOPE, rel=0.002)


def test_unequal_halves_are_averaged_in_either_order():
    for rise, fall in ((4e-9, 8e-9), (8e-9, 4e-9)):
        times, outp, q = lagging_triangle(rise, fall)
        t_rec, _, _ = model_params.recovery(times, outp, q, VDD, H)
        assert t_rec == pytest.approx((expected_lag(4e-9) + expected_lag(8e-9)) / 2, rel=0.01)


def test_a_kick_counts_whole_wherever_q_crosses_in_it():
    kick = 1.5e-3
    for kick_at in (-0.4e-9, 0.0, 0.4e-9):
        times, outp, q = lagging_triangle(6e-9, kick=kick, kick_at=kick_at)
        t_rec, slope, _ = model_params.recovery(times, outp, q, VDD, H)
        assert t_rec == pytest.approx(expected_lag(6e-9) - kick / SLOPE, rel=0.01)
        assert slope == pytest.approx(SLOPE, rel=0.002)


def test_q_against_outp_fails():
    times, outp, q = lagging_triangle(6e-9, inverted=True)
    with pytest.raises(measure.MeasureError, match="against q"):
        model_params.recovery(times, outp, q, VDD, H)


def test_too_few_reversals_fail():
    times, outp, q = lagging_triangle(6e-9, reversals=2)
    with pytest.raises(measure.MeasureError, match="reversals"):
        model_params.recovery(times, outp, q, VDD, H)


def test_reversals_off_the_asked_spacing_fail():
    times, outp, q = lagging_triangle(6e-9)
    with pytest.raises(measure.MeasureError, match="apart"):
        model_params.recovery(times, outp, q, VDD, 2 * H)


def test_garbled_record_fails():
    times, outp, q = lagging_triangle(6e-9)
    outp[len(outp) // 2] = float("nan")
    with pytest.raises(measure.MeasureError):
        model_params.recovery(times, outp, q, VDD, H)
    with pytest.raises(measure.MeasureError):
        model_params.recovery(times, outp[:-1], q, VDD, H)


def test_threshold_step_reads_tap_hi_before_q_falls():
    times, _, q = lagging_triangle(6e-9)
    # vth follows q at once: tap_hi while q is high
    vth = [0.616 if level > VDD / 2 else 0.5165 for level in q]
    assert model_params.threshold_step(times, vth, q, VDD) == pytest.approx(0.0995)
    with pytest.raises(measure.MeasureError, match="higher"):
        model_params.threshold_step(times, [1.1325 - level for level in vth], q, VDD)


def test_bench_drives_first_reversal_at_half_h():
    assert model_params.reversal_times(H)[:3] == pytest.approx([H / 2, 1.5 * H, 2.5 * H])
    high = model_params.drive_pwl(H, VDD, True)
    low = model_params.drive_pwl(H, VDD, False)
    assert high.startswith("pwl(0 1.2 ") and low.startswith("pwl(0 0 ")


# ---------------------------------------------------------------- line and capacitance
def test_line_fit_returns_slope_intercept_and_worst_residual():
    slope, intercept, residual = measure.line_fit([0, 1, 2, 3], [1.0, 3.0, 5.0, 7.0])
    assert (slope, intercept) == pytest.approx((2.0, 1.0))
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_worst_residual_is_picked_in_either_order_and_keeps_its_sign():
    # each set of bumps is orthogonal to 1 and x, so the fit leaves it whole
    xs = [0, 1, 2, 3]
    for bumps, worst in (((0.5, 0.5, -2.5, 1.5), -2.5), ((1.5, -2.5, 0.5, 0.5), -2.5),
                         ((-0.5, -0.5, 2.5, -1.5), 2.5), ((-1.5, 2.5, -0.5, -0.5), 2.5)):
        ys = [4.0 + 0.03 * x + bump for x, bump in zip(xs, bumps)]
        slope, intercept, residual = measure.line_fit(xs, ys)
        assert (slope, intercept) == pytest.approx((0.03, 4.0))
        assert residual == pytest.approx(worst)


def test_line_fit_refuses_one_x():
    with pytest.raises(measure.MeasureError):
        measure.line_fit([5, 5, 5], [1, 2, 3])
    with pytest.raises(measure.MeasureError):
        measure.line_fit([1, 2], [1.0])


def test_capacitance_from_a_known_current():
    current = complex(1e-9, 2 * math.pi * 1e6 * 4.3e-12)
    assert model_params.transcapacitance(1e6, current) == pytest.approx(4.3e-12)
    assert model_params.transcapacitance(2e6, current) == pytest.approx(2.15e-12)


def test_capacitance_referred_to_the_bottom_plates():
    # 50 pF through 100 ohm at 1 MHz: the plates lag the drive by 1.8 deg
    drive = 1 / complex(1, 2 * math.pi * 1e6 * 100 * 50e-12)
    current = complex(0, 2 * math.pi * 1e6 * 7.8e-12) * drive
    assert model_params.transcapacitance(1e6, current) == pytest.approx(7.8e-12 * 0.99901, rel=1e-5)
    referred = current / model_params.bottom_drive(drive)
    assert model_params.transcapacitance(1e6, referred) == pytest.approx(7.8e-12, rel=1e-9)


@pytest.mark.parametrize("drive", [complex(0.5, 0.0), complex(1.0, -0.3), complex(0.0, 0.0)])
def test_bottom_plates_off_the_drive_fail(drive):
    with pytest.raises(measure.MeasureError, match="bottom plates"):
        model_params.bottom_drive(drive)


def test_reversed_or_resistive_current_fails():
    with pytest.raises(measure.MeasureError, match="lead"):
        model_params.transcapacitance(1e6, complex(0, -2.7e-5))
    with pytest.raises(measure.MeasureError, match="resistive"):
        model_params.transcapacitance(1e6, complex(1e-5, 2.7e-5))


def known_array(fixed=4.15e-12, parasitic=0.1e-12, unit=28.7e-15):
    """C(k) at the bench's codes for banks of 2^i units, each a little off
    its weight (+0.5% for bit 0, -0.4% for bit 6), as drawn banks are."""
    trims = (1.005, 0.999, 1.002, 0.998, 1.001, 1.003, 0.996)
    banks = [unit * (1 << bit) * trims[bit] for bit in range(7)]

    def at(code):
        return fixed + parasitic + sum(bank for bit, bank in enumerate(banks) if code >> bit & 1)

    return {code: at(code) for code in model_params.CAP_CODES}, banks


def test_bench_measures_each_bank_and_the_full_code():
    assert model_params.CAP_CODES == (0, 1, 2, 4, 8, 16, 32, 64, 127)


def test_banks_from_a_known_array():
    by_code, banks = known_array()
    terms = model_params.bank_terms(by_code, 4.15e-12)
    assert terms["c0"] == 4.15e-12
    assert terms["cp"] == pytest.approx(0.1e-12)
    assert terms["banks"] == pytest.approx(banks, rel=1e-9)
    # bit 6 is 0.4% under 64 units, which a line through C(k) would spread over every code
    assert terms["banks"][6] == pytest.approx(64 * 28.7e-15 * 0.996, rel=1e-9)
    assert terms["sum_error"] == pytest.approx(0.0, abs=1e-6)


def test_full_code_off_the_bank_sum_fails():
    by_code, banks = known_array()
    by_code[127] += 0.4 * banks[0]
    assert model_params.bank_terms(by_code, 4.15e-12)["sum_error"] == pytest.approx(0.4, rel=1e-6)
    for sign in (1, -1):
        by_code, banks = known_array()
        by_code[127] += sign * 0.6 * banks[0]
        with pytest.raises(measure.MeasureError, match="bank sum"):
            model_params.bank_terms(by_code, 4.15e-12)


@pytest.mark.parametrize("code", [0, 8, 127])
def test_array_without_a_code_fails(code):
    by_code, _ = known_array()
    del by_code[code]
    with pytest.raises(measure.MeasureError, match=f"code {code}"):
        model_params.bank_terms(by_code, 4.15e-12)


def test_bank_that_does_not_add_fails():
    by_code, _ = known_array()
    by_code[16] = by_code[0] - 1e-15
    with pytest.raises(measure.MeasureError, match="bank 4"):
        model_params.bank_terms(by_code, 4.15e-12)


def test_garbled_array_fails():
    by_code, _ = known_array()
    by_code[4] = float("nan")
    with pytest.raises(measure.MeasureError, match="finite"):
        model_params.bank_terms(by_code, 4.15e-12)
    by_code, _ = known_array()
    with pytest.raises(measure.MeasureError, match="fixed"):
        model_params.bank_terms(by_code, 3.8e-12)
    with pytest.raises(measure.MeasureError, match="fixed"):
        model_params.bank_terms(by_code, 0.0)


def test_parasitic_may_come_out_a_little_negative():
    by_code, _ = known_array(parasitic=-11e-18)
    assert model_params.bank_terms(by_code, 4.15e-12)["cp"] == pytest.approx(-11e-18, rel=1e-3)


# ---------------------------------------------------------------- string
def test_string_agreement_and_disagreement():
    assert model_params.string_check(0.1, 5e-6, 20e3) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError, match="differs"):
        model_params.string_check(0.101, 5e-6, 20e3)
    with pytest.raises(measure.MeasureError):
        model_params.string_check(0.1, -5e-6, 20e3)


def test_section_resistance_counts_the_bypass():
    assert model_params.section_resistance(19.5e3, 0.05, -0.0025) == pytest.approx(19.5e3 / 0.9975)
    with pytest.raises(measure.MeasureError, match="bypasses"):
        model_params.section_resistance(19.5e3, 0.05, -0.2)
    with pytest.raises(measure.MeasureError, match="not a resistance"):
        model_params.section_resistance(-19.5e3, 0.05, -0.0025)


# ---------------------------------------------------------------- delay at a slope
def test_delay_at_a_slope_in_either_order():
    for by_slope in ({0.64e6: 4.2e-9, 1.16e6: 3.9e-9}, {1.16e6: 3.9e-9, 0.64e6: 4.2e-9}):
        assert model_params.delay_at(by_slope, 0.9e6) == pytest.approx(4.05e-9)
        assert model_params.delay_at(by_slope, 0.64e6) == pytest.approx(4.2e-9)
    with pytest.raises(measure.MeasureError):
        model_params.delay_at({0.64e6: 4.2e-9}, 0.9e6)


def test_expected_half_period():
    t_d = {0.5e6: 4e-9, 1.0e6: 4e-9}
    assert model_params.expected_half(0.1, 5e-6, 6e-12, t_d) == pytest.approx(
        0.1 * 6e-12 / 5e-6 + 8e-9 + model_params.LAG_GUESS)


def test_expected_half_period_with_one_slope():
    # the range ends measure t_d at one slope, which then holds at every slope
    assert model_params.expected_half(0.1, 5e-6, 6e-12, {0.8e6: 4e-9}) == pytest.approx(
        0.1 * 6e-12 / 5e-6 + 8e-9 + model_params.LAG_GUESS)


def test_slope_error_from_slope():
    # S 1% above I/C: g = 1 - 1/1.01
    assert model_params.slope_error(5e-6, 5e-12, 1.01e6) == pytest.approx(1 - 1 / 1.01)
    # S below I/C gives a negative error, not its size
    assert model_params.slope_error(5e-6, 5e-12, 0.99e6) == pytest.approx(1 - 1 / 0.99)
    assert model_params.slope_error(5e-6, 5e-12, 0.99e6) < 0


@pytest.mark.parametrize("current, capacitance, slope", [(0, 5e-12, 1e6), (5e-6, -5e-12, 1e6), (5e-6, 5e-12, 0)])
def test_slope_error_needs_positive_figures(current, capacitance, slope):
    with pytest.raises(measure.MeasureError):
        model_params.slope_error(current, capacitance, slope)


def test_threshold_loss():
    # a switched step of 99.5 mV against 5 uA * 20 kohm
    assert model_params.threshold_loss(0.0995, 5e-6, 20e3) == pytest.approx(0.005)
    assert model_params.threshold_loss(0.1005, 5e-6, 20e3) == pytest.approx(-0.005)
    with pytest.raises(measure.MeasureError):
        model_params.threshold_loss(0.0995, 0.0, 20e3)


# ---------------------------------------------------------------- drift coefficients
def test_quadratic_through_the_reference():
    # R_t of +40 ppm/K and +0.48 ppm/K^2 at -67 K and +98 K from 27 C
    first, second = 40e-6, 0.48e-6
    points = [(x, first * x + second * x * x) for x in (-67.0, 98.0)]
    assert model_params.quadratic(points) == pytest.approx((first, second), rel=1e-9)
    assert model_params.quadratic(points[::-1]) == pytest.approx((first, second), rel=1e-9)


def test_quadratic_keeps_the_sign_of_each_term():
    points = [(x, -0.3 * x + 10.0 * x * x) for x in (-0.12, 0.12)]
    assert model_params.quadratic(points) == pytest.approx((-0.3, 10.0))
    points = [(x, 0.3 * x - 10.0 * x * x) for x in (-0.12, 0.12)]
    assert model_params.quadratic(points) == pytest.approx((0.3, -10.0))


@pytest.mark.parametrize("points", [
    [(-67.0, 0.001)],
    [(-67.0, 0.001), (98.0, 0.002), (10.0, 0.0)],
    [(0.0, 0.001), (98.0, 0.002)],
    [(98.0, 0.001), (98.0, 0.002)],
    [(-67.0, float("nan")), (98.0, 0.002)],
])
def test_quadratic_refuses_a_bad_set(points):
    with pytest.raises(measure.MeasureError):
        model_params.quadratic(points)


def drift_figures(laws):
    """{point: {figure: value}} for {figure: (reference value, relative,
    TC1, TC2, VC1, VC2)}, at the reference and the range ends."""
    temp, vdd = model_params.REFERENCE
    by_point = {}
    for point in model_params.range_points():
        dt, dv = point[0] - temp, point[1] - vdd
        values = {}
        for figure, (base, relative, tc1, tc2, vc1, vc2) in laws.items():
            moved = tc1 * dt + tc2 * dt * dt + vc1 * dv + vc2 * dv * dv
            values[figure] = base * (1 + moved) if relative else base + moved
        by_point[point] = values
    return by_point


LAWS = {
    "R_T": (19.6e3, True, 40e-6, 0.48e-6, 0.0, 0.0),
    "C_127": (7.8e-12, True, 3.3e-6, 0.0, 0.05e-2, -0.1e-2),
    "I_RAMP": (5.09e-6, True, 28e-6, -0.36e-6, 0.05, -0.10),
    "I_THR": (5.09e-6, True, 27e-6, -0.37e-6, 0.05, -0.11),
    "T_D_MID": (3.4e-9, True, -720e-6, 2.4e-6, -0.28, 0.58),
    "T_REC_0": (7.8e-9, True, 110e-6, 1.2e-6, -0.32, -0.40),
    "T_REC_127": (6.6e-9, True, 290e-6, 0.5e-6, -0.26, -0.82),
    "G_0": (0.0095, False, -0.05e-6, 0.24e-8, 0.004, -0.08),
    "G_127": (0.0103, False, 0.33e-6, 0.63e-8, 0.006, -0.04),
    "DV_LOSS_0": (0.0040, False, 0.037e-6, 0.0, 0.0007, -0.02),
    "DV_LOSS_127": (0.0027, False, 0.049e-6, 0.0002e-6, 0.0003, 0.0),
}


def test_drift_coefficients_of_known_laws():
    found = model_params.drift_coefficients(drift_figures(LAWS))
    terms = {term: figure for term, figure, _ in model_params.DRIFT_TERMS}
    assert sorted(terms.values()) == sorted(LAWS)
    for term, figure in terms.items():
        _, _, tc1, tc2, vc1, vc2 = LAWS[figure]
        for order, value in zip(("TC1", "TC2", "VC1", "VC2"), (tc1, tc2, vc1, vc2)):
            assert found[f"{term}_{order}"] == pytest.approx(value, rel=1e-6, abs=1e-15), f"{term}_{order}"


def test_absolute_shares_are_not_scaled_by_their_value():
    # g from 1.0% to 1.5% at 125 C is +0.5% of slope, whatever g was
    laws = dict(LAWS, G_0=(0.01, False, 0.005 / 98, 0.0, 0.0, 0.0))
    found = model_params.drift_coefficients(drift_figures(laws))
    assert found["G_0_TC1"] * 98 == pytest.approx(0.005, rel=1e-6)
    assert found["G_0_TC2"] == pytest.approx(0.0, abs=1e-15)


def test_drift_without_a_range_end_fails():
    by_point = drift_figures(LAWS)
    del by_point[(125.0, 1.2)]
    with pytest.raises(measure.MeasureError, match="125 C, 1.2 V"):
        model_params.drift_coefficients(by_point)


def test_drift_without_a_figure_fails():
    by_point = drift_figures(LAWS)
    del by_point[(27.0, 1.08)]["T_REC_127"]
    with pytest.raises(measure.MeasureError, match="T_REC_127"):
        model_params.drift_coefficients(by_point)


def test_garbled_drift_figure_fails():
    by_point = drift_figures(LAWS)
    by_point[(-40.0, 1.2)]["R_T"] = float("inf")
    with pytest.raises(measure.MeasureError, match="finite"):
        model_params.drift_coefficients(by_point)
    by_point = drift_figures(LAWS)
    for values in by_point.values():
        values["I_THR"] = 0.0
    with pytest.raises(measure.MeasureError, match="reference"):
        model_params.drift_coefficients(by_point)


def test_range_points_are_the_reference_and_both_ends():
    assert model_params.range_points() == [(27.0, 1.2), (-40.0, 1.2), (125.0, 1.2), (27.0, 1.08), (27.0, 1.32)]


# ---------------------------------------------------------------- reading
def test_operating_point_is_read():
    values = model_params.read_figures(read("bias_op.log"), ("i_ramp", "i_thr", "vcmi"))
    assert values["i_ramp"] == pytest.approx(5.0869858785e-06)
    assert values["vcmi"] == pytest.approx(0.66624520126)


def test_garbled_or_missing_values_fail():
    with pytest.raises(measure.MeasureError, match="i_thr"):
        model_params.read_figures(read("bias_op_garbled.log"), ("i_ramp", "i_thr"))
    with pytest.raises(measure.MeasureError, match="tap_lo"):
        model_params.read_figures(read("bias_op_garbled.log"), ("tap_lo",))
    with pytest.raises(measure.MeasureError, match="vcmi"):
        model_params.read_figures(read("bias_op_short.log"), ("vcmo", "vcmi"))


def test_levels_out_of_order_fail():
    output = read("bias_op.log").replace("run_level = 1.1999998568e+00", "run_level = 1.0e-03")
    with pytest.raises(measure.MeasureError, match="run is low"):
        model_params.read_levels(output, VDD, "27 C, 1.2 V")
    values = model_params.read_levels(read("bias_op.log"), VDD, "27 C, 1.2 V")
    assert values["tap_hi"] == pytest.approx(0.6163405109)


def test_reset_levels_need_reset():
    output = "sum_level = 0.65\nout_level = 0.56\nrunr_level = 1.2\n"
    with pytest.raises(measure.MeasureError, match="reset"):
        model_params.reset_levels(output, VDD)
    held = model_params.reset_levels(output.replace("runr_level = 1.2", "runr_level = 0"), VDD)
    assert held == {"outp": 0.56, "outn": 0.56, "sp": 0.65, "sn": 0.65}


# ---------------------------------------------------------------- netlists
def test_fixed_capacitor_size_is_read_from_the_netlist():
    assert model_params.fixed_cap_size((ROOT / "ip" / "pc_cap.spice").read_text()) == ("52.6u", "52.6u")
    assert model_params.fixed_cap_size(read("pc_cap_split.spice")) == ("40u", "41.5u")
    with pytest.raises(netlist.NetlistError, match="no xc0"):
        model_params.fixed_cap_size(read("pc_cap_nofixed.spice"))
    with pytest.raises(netlist.NetlistError, match="not found"):
        model_params.fixed_cap_size(read("pc_top_nolatch.spice"))


def test_latch_inputs_move_to_the_bench():
    cells = (ROOT / "ip" / "pc_latch.spice").read_text()
    lines = model_params.open_top((ROOT / "ip" / "pc_top.spice").read_text(), cells)
    latch = [line.split() for line in lines if line.split()[-1] == "pc_latch"]
    assert latch == [["xlatch", "vdd", "0", "en", "run_drive", "s_drive", "r_drive", "q", "qb", "qs", "qbs", "clk",
                      "ena", "runr", "pc_latch"]]
    comparator = [line for line in lines if line.startswith("xcmp ")]
    assert comparator == ["xcmp vdd 0 ena outp vth icmp up dn pc_cmp"]
    assert "xwoutp outp 0 cparasitic c=10f" in lines


def test_top_without_one_whole_latch_fails():
    cells = (ROOT / "ip" / "pc_latch.spice").read_text()
    with pytest.raises(netlist.NetlistError, match="latches"):
        model_params.open_top(read("pc_top_nolatch.spice"), cells)
    with pytest.raises(netlist.NetlistError, match="nets"):
        model_params.open_top(read("pc_top_short_latch.spice"), cells)
    with pytest.raises(netlist.NetlistError):
        model_params.open_top((ROOT / "ip" / "pc_top.spice").read_text(), read("pc_cap_split.spice"))
