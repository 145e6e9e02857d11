import cmath
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GAIN = 1.08e9           # V/s, 1.08 mV/ps
VREF = 0.85


def log_of(samples, readings=()):
    lines = ["ngspice noise that is ignored", "held0 = 1.0"]
    lines += [f"sample {tag} {x!r} {v!r}" for tag, x, v in samples]
    lines += [f"reading {name} {value!r}" for name, value in readings]
    return "\n".join(lines)


def sweep(span, gain=GAIN, bumps=None, offset_v=0.0):
    bumps = bumps or {}
    points = []
    for step in range(-10, 11):
        x = step / 10 * span
        points.append(("skew", x, VREF + offset_v + gain * x + bumps.get(step, 0.0)))
    return points


# TRANSFER

def test_transfer_straight_line():
    result = figures.figures_for("transfer", log_of(sweep(200e-12), [("vref", VREF)]))
    assert result["gain_mv_per_ps"] == pytest.approx(1.08, rel=1e-9)
    assert result["residual_ps"] == pytest.approx(0.0, abs=1e-9)
    assert result["offset_ps"] == pytest.approx(0.0, abs=1e-9)


def test_transfer_residual_and_offset_known():
    # 2 ps above the line at +100 ps and 3 ps below it at -50 ps, 5 ps of offset
    bumps = {5: 2 * 1.08e-3, -5: -3 * 1.08e-3}
    result = figures.figures_for(
        "transfer", log_of(sweep(200e-12, bumps=bumps, offset_v=5 * 1.08e-3), [("vref", VREF)]))
    assert result["residual_ps"] == pytest.approx(3.0, rel=1e-6)
    assert result["offset_ps"] == pytest.approx(5.0, rel=1e-6)
    swapped = {5: -3 * 1.08e-3, -5: 2 * 1.08e-3}
    result = figures.figures_for("transfer", log_of(sweep(200e-12, bumps=swapped), [("vref", VREF)]))
    assert result["residual_ps"] == pytest.approx(3.0, rel=1e-6)


def test_transfer_calibrates_at_eighty_percent():
    # An error at the ends of the range must show as residual, not move the gain.
    bumps = {10: 4 * 1.08e-3, -10: 4 * 1.08e-3}
    result = figures.figures_for("transfer", log_of(sweep(50e-12, bumps=bumps), [("vref", VREF)]))
    assert result["gain_mv_per_ps"] == pytest.approx(1.08, rel=1e-9)
    assert result["residual_ps"] == pytest.approx(4.0, rel=1e-6)


def test_transfer_swapped_sign():
    result = figures.figures_for("transfer", log_of(sweep(200e-12, gain=-GAIN), [("vref", VREF)]))
    assert result["gain_mv_per_ps"] == pytest.approx(-1.08, rel=1e-9)


def test_transfer_missing_calibration_point():
    points = [p for p in sweep(200e-12) if abs(p[1] - 160e-12) > 1e-15]
    with pytest.raises(figures.FigureError):
        figures.figures_for("transfer", log_of(points, [("vref", VREF)]))


def test_transfer_missing_vref():
    with pytest.raises(figures.FigureError):
        figures.figures_for("transfer", log_of(sweep(200e-12)))


def test_garbled_sample_line():
    text = log_of(sweep(200e-12), [("vref", VREF)]) + "\nsample skew 1e-10"
    with pytest.raises(figures.FigureError):
        figures.figures_for("transfer", text)
    text = log_of(sweep(200e-12), [("vref", VREF)]) + "\nsample skew 1e-10 nan"
    with pytest.raises(figures.FigureError):
        figures.figures_for("transfer", text)


def test_repeated_skew_and_reading():
    points = sweep(200e-12) + [("skew", 0.0, VREF)]
    with pytest.raises(figures.FigureError):
        figures.figures_for("transfer", log_of(points, [("vref", VREF)]))
    with pytest.raises(figures.FigureError):
        figures.figures_for("transfer", log_of(sweep(200e-12), [("vref", VREF), ("vref", VREF)]))


# TOP

def span_samples(wide_gain, fine_gain):
    return [("wide", 150e-12, VREF + wide_gain * 150e-12), ("wide", -150e-12, VREF - wide_gain * 150e-12),
            ("fine", -40e-12, VREF - fine_gain * 40e-12), ("fine", 40e-12, VREF + fine_gain * 40e-12)]


def test_top_span_error_picks_worst_range():
    result = figures.figures_for("top", log_of(span_samples(1.1e9 * 1.05, 4.4e9 * 0.90)))
    assert result["span_error_pct"] == pytest.approx(10.0, rel=1e-6)
    result = figures.figures_for("top", log_of(span_samples(1.1e9 * 0.90, 4.4e9 * 1.05)))
    assert result["span_error_pct"] == pytest.approx(10.0, rel=1e-6)


def test_top_factor_two_and_sign():
    result = figures.figures_for("top", log_of(span_samples(2.2e9, 4.4e9)))
    assert result["span_error_pct"] == pytest.approx(100.0, rel=1e-6)
    result = figures.figures_for("top", log_of(span_samples(-1.1e9, -4.4e9)))
    assert result["span_error_pct"] == pytest.approx(200.0, rel=1e-6)
    assert result["gain_wide_mv_per_ps"] == pytest.approx(-1.1, rel=1e-6)


def test_top_needs_both_signs():
    samples = span_samples(1.1e9, 4.4e9)
    samples[1] = ("wide", 100e-12, VREF)
    with pytest.raises(figures.FigureError):
        figures.figures_for("top", log_of(samples))
    with pytest.raises(figures.FigureError):
        figures.figures_for("top", log_of(span_samples(1.1e9, 4.4e9)[:2]))


# OFFSET

def test_offset_known_and_sign():
    samples = [("skew", 0.0, VREF + 7 * 1.08e-3), ("skew", 160e-12, VREF + GAIN * 160e-12),
               ("skew", -160e-12, VREF - GAIN * 160e-12)]
    result = figures.figures_for("offset", log_of(samples, [("vref", VREF)]))
    assert result["offset_ps"] == pytest.approx(7.0, rel=1e-6)
    samples[0] = ("skew", 0.0, VREF - 7 * 1.08e-3)
    result = figures.figures_for("offset", log_of(samples, [("vref", VREF)]))
    assert result["offset_ps"] == pytest.approx(-7.0, rel=1e-6)


def test_offset_missing_zero():
    samples = [("skew", 160e-12, VREF + GAIN * 160e-12), ("skew", -160e-12, VREF - GAIN * 160e-12)]
    with pytest.raises(figures.FigureError):
        figures.figures_for("offset", log_of(samples, [("vref", VREF)]))


# RIPPLE

def ripple_samples(errors_ps):
    samples = [("cal", 160e-12, VREF + GAIN * 160e-12), ("cal", -160e-12, VREF - GAIN * 160e-12)]
    samples += [("ripple", 150e-12, VREF + GAIN * (150e-12 + e * 1e-12)) for e in errors_ps]
    return samples


def test_ripple_spread_in_ps():
    result = figures.figures_for("ripple", log_of(ripple_samples([0, 1.5, -2.5, 0.5])))
    assert result["error_pp_ps"] == pytest.approx(4.0, rel=1e-6)
    result = figures.figures_for("ripple", log_of(ripple_samples([0.5, -2.5, 1.5, 0])))
    assert result["error_pp_ps"] == pytest.approx(4.0, rel=1e-6)


def test_ripple_missing_calibration():
    with pytest.raises(figures.FigureError):
        figures.figures_for("ripple", log_of(ripple_samples([0, 1])[1:]))


# HOLD

def test_hold_settle():
    readings = [("opened", 1e-7), ("v_40ns", 1.0585), ("v_final", 1.0600)]
    result = figures.figures_for("hold", log_of([], readings))
    assert result["settle_mv"] == pytest.approx(1.5, rel=1e-6)
    assert "droop_mv" not in result


def test_hold_missing_reading():
    with pytest.raises(figures.FigureError):
        figures.figures_for("hold", log_of([], [("opened", 1e-7), ("v_40ns", 1.0)]))


def test_droop_either_direction():
    for start, later in ((1.0600, 1.0588), (1.0588, 1.0600)):
        readings = [("opened", 1e-7), ("v_start", start), ("v_1us", later)]
        result = figures.figures_for("droop", log_of([], readings))
        assert result["droop_mv"] == pytest.approx(1.2, rel=1e-6)


def test_droop_missing_or_garbled_reading():
    with pytest.raises(figures.FigureError):
        figures.figures_for("droop", log_of([], [("opened", 1e-7), ("v_start", 1.0)]))
    with pytest.raises(figures.FigureError):
        figures.figures_for("droop", "reading opened 1e-7\nreading v_start 1.0\nreading v_1us 1.0x\n")


def kept_log(first, high, low):
    return log_of([], [("opened", 1e-7), ("v_40ns", first), ("v_held_max", high), ("v_held_min", low)])


def test_kept_shift_either_direction():
    for first, high, low in ((1.0600, 1.0642, 1.0590), (1.0600, 1.0610, 1.0558)):
        result = figures.figures_for("kept", kept_log(first, high, low))
        assert result["shift_mv"] == pytest.approx(4.2, rel=1e-6)


def test_kept_shift_is_the_larger_side():
    result = figures.figures_for("kept", kept_log(0.7000, 0.7010, 0.6970))
    assert result["shift_mv"] == pytest.approx(3.0, rel=1e-6)
    result = figures.figures_for("kept", kept_log(0.7000, 0.7030, 0.6990))
    assert result["shift_mv"] == pytest.approx(3.0, rel=1e-6)


def test_kept_first_value_just_outside_the_extremes():
    result = figures.figures_for("kept", kept_log(0.669638, 0.669636, 0.669474))
    assert result["shift_mv"] == pytest.approx(0.164, rel=1e-6)


def test_kept_refuses_missing_or_inconsistent_readings():
    with pytest.raises(figures.FigureError):
        figures.figures_for("kept", log_of([], [("opened", 1e-7), ("v_40ns", 1.0), ("v_held_max", 1.0)]))
    with pytest.raises(figures.FigureError):
        figures.figures_for("kept", kept_log(1.0, 0.998, 0.999))
    with pytest.raises(figures.FigureError):
        figures.figures_for("kept", "reading opened 1e-7\nreading v_40ns 1.0\n"
                                    "reading v_held_max 1.0o\nreading v_held_min 0.99\n")


# POWER-UP

def powerup_log(levels, held=0.0, finel=1.8, order=1):
    cycles = list(range(2, 2 + 13 * len(levels), 13))
    samples = [("powerup", cycle, level) for cycle, level in zip(cycles, levels)][::order]
    readings = [("held_at_ramp", held), ("finel_at_ramp", finel), ("vddd_at_ramp", 1.8)]
    return log_of(samples, readings)


def test_powerup_first_valid_cycle():
    levels = [0.70, 0.95, 0.9644, 0.9641, 0.9638, 0.9640]
    result = figures.figures_for("powerup", powerup_log(levels))
    assert result["cycles_to_valid"] == 28
    assert result["hold_latch_set"] == 0.0 and result["range_latch_set"] == 1.0


def test_powerup_late_excursion_counts():
    # A sample that strays after settling moves the figure to the sample after it.
    levels = [0.9640, 0.9640, 0.9660, 0.9641, 0.9640]
    result = figures.figures_for("powerup", powerup_log(levels, held=1.8, finel=0.0))
    assert result["cycles_to_valid"] == 41
    assert result["hold_latch_set"] == 1.0 and result["range_latch_set"] == 0.0


def test_powerup_order_of_lines_does_not_matter():
    levels = [0.70, 0.95, 0.9644, 0.9641, 0.9638, 0.9640]
    result = figures.figures_for("powerup", powerup_log(levels, order=-1))
    assert result["cycles_to_valid"] == 28


def test_powerup_unsettled_or_missing():
    with pytest.raises(figures.FigureError):
        figures.figures_for("powerup", powerup_log([0.90, 0.93, 0.95, 0.96]))
    with pytest.raises(figures.FigureError):
        figures.figures_for("powerup", powerup_log([0.96, 0.96]))
    with pytest.raises(figures.FigureError):
        figures.figures_for("powerup", powerup_log([0.96] * 4).replace("reading vddd_at_ramp 1.8", ""))
    with pytest.raises(figures.FigureError):
        figures.figures_for("powerup", powerup_log([0.96] * 4) + "\nsample powerup 80 0.9x6")


# POWER

def test_power_both_rails():
    readings = [("i_vddd", -5e-4), ("i_vdda", -2.5e-4), ("v_vddd", 1.8), ("v_vdda", 1.7), ("v_finel", 1.8)]
    result = figures.figures_for("power", log_of([], readings))
    assert result["total_mw"] == pytest.approx(0.9 + 0.425, rel=1e-9)
    assert result["fine_latched"] == pytest.approx(1.0)


def test_power_missing_rail():
    with pytest.raises(figures.FigureError):
        figures.figures_for("power", log_of([], [("i_vddd", -5e-4), ("v_vddd", 1.8)]))


# SAMPLER

def test_sampler_on_resistance_worst_point():
    samples = [("reset", 0.55, 1.5e-3), ("reset", 0.86, 2.5e-5), ("reset", 1.15, 5e-4),
               ("hold", 1.15, 1e-5), ("hold", 0.55, 2e-5)]
    readings = [("step_v", 0.01), ("vref_level", 0.85)]
    result = figures.figures_for("sampler", log_of(samples, readings))
    assert result["ron_reset_ohm"] == pytest.approx(600.0)
    assert result["ron_hold_ohm"] == pytest.approx(1000.0)
    samples[0], samples[2] = ("reset", 0.55, 5e-4), ("reset", 1.15, 1.5e-3)
    result = figures.figures_for("sampler", log_of(samples, readings))
    assert result["ron_reset_ohm"] == pytest.approx(600.0)


def test_sampler_refuses_bad_points():
    readings = [("step_v", 0.01), ("vref_level", 0.85)]
    samples = [("reset", 0.55, 0.0), ("hold", 0.55, 1e-5)]
    with pytest.raises(figures.FigureError):
        figures.figures_for("sampler", log_of(samples, readings))
    samples = [("reset", 0.85, 1e-3), ("hold", 0.55, 1e-5)]
    with pytest.raises(figures.FigureError):
        figures.figures_for("sampler", log_of(samples, readings))
    with pytest.raises(figures.FigureError):
        figures.figures_for("sampler", log_of([("reset", 0.6, 1e-3), ("hold", 0.55, 1e-5)], readings[:1]))


# STABILITY

def two_pole_table(path, columns=3, p1=1e3, p2=50e6):
    gain = math.sqrt(2) * math.sqrt(1 + (p2 / p1) ** 2)
    lines = []
    for index in range(161):
        f = 10 ** (1 + index / 20)
        t = gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
        fields = [f, t.real, t.imag] if columns == 3 else [f, t.real, f, t.imag]
        lines.append(" ".join(f"{value:.12e}" for value in fields))
    path.write_text("\n".join(lines) + "\n")
    return 135 - math.degrees(math.atan(p2 / p1))


def test_phase_margin_two_pole(tmp_path):
    expected = two_pole_table(tmp_path / "loopgain.txt")
    result = figures.stability(tmp_path / "loopgain.txt")
    assert result["phase_margin_deg"] == pytest.approx(expected, abs=0.5)
    assert result["ugb_mhz"] == pytest.approx(50.0, rel=0.02)
    expected = two_pole_table(tmp_path / "four.txt", columns=4, p2=5e6)
    assert figures.stability(tmp_path / "four.txt")["phase_margin_deg"] == pytest.approx(expected, abs=0.5)


def test_phase_margin_third_pole_lowers_margin(tmp_path):
    rows = []
    for index in range(161):
        f = 10 ** (1 + index / 20)
        t = 1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 100e6) ** 2)
        rows.append((f, t))
    result = figures.phase_margin(rows)
    crossing = result["ugb_mhz"] * 1e6
    exact = 180 + math.degrees(cmath.phase(1e4 / ((1 + 1j * crossing / 1e3) * (1 + 1j * crossing / 100e6) ** 2)))
    assert result["phase_margin_deg"] == pytest.approx(exact, abs=0.5)
    assert result["phase_margin_deg"] < 80


def test_phase_margin_refuses_bad_tables(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.phase_margin([(1e3, 0.5 + 0j), (1e4, 0.1 + 0j), (1e5, 0.01 + 0j)])
    with pytest.raises(figures.FigureError):
        figures.phase_margin([(1e3, 10 + 0j), (1e4, 5 + 0j), (1e5, 2 + 0j)])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 10 0\n1e4 five 0\n")
    with pytest.raises(figures.FigureError):
        figures.stability(garbled)


# COMMAND LINE

def test_command_line_exit_codes(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_of(sweep(200e-12), [("vref", VREF)]))
    assert figures.main(["figures.py", "transfer", str(log)]) == 0
    assert "gain_mv_per_ps = 1.08" in capsys.readouterr().out
    assert figures.main(["figures.py", "transfer", str(tmp_path / "missing.log")]) == 1
    assert figures.main(["figures.py", "nobench", str(log)]) == 1


def test_recorded_ngspice_log():
    # A whole ngspice log of the top bench from an early first cut: the figure
    # script must read its sample lines among ngspice's own output.
    text = (CASES / "top_tt_first_cut.log").read_text()
    samples, _ = figures.parse(text)
    assert sorted(samples) == ["fine", "wide"]
    result = figures.figures_for("top", text)
    assert math.isfinite(result["span_error_pct"])


# PFD

def pfd_log(pulse=175e-12, skew_error=None, trk_held=0.0, release=2.2e-9, finel_rise=102.2e-9):
    skew_error = skew_error or {}
    samples = []
    for skew in (-200e-12, -5e-12, 0.0, 5e-12, 200e-12):
        up = pulse + max(skew, 0) + skew_error.get(skew, 0.0)
        dn = pulse - min(skew, 0)
        samples += [("up", skew, up), ("dn", skew, dn)]
    readings = [("half", 0.9), ("ref_rise", 56e-9), ("trk_fall", 56.9e-9), ("rst_rise", 58.1e-9),
                ("trk_rise", 58.2e-9), ("rst_fall", 59e-9), ("trk_held_max", trk_held),
                ("release_ref", 76e-9), ("release_trk", 76e-9 + release), ("finel_rise", finel_rise),
                ("rst_after_fine", 102.1e-9), ("rst_end_after_fine", 103e-9),
                ("finel_min_after", 1.8), ("supply_current", -192e-6)]
    return log_of(samples, readings)


def test_pfd_known_answers():
    result = figures.figures_for("pfd", pfd_log())
    assert result["reset_pulse_ps"] == pytest.approx(175.0)
    assert result["width_error_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["trk_fall_ns"] == pytest.approx(0.9)
    assert result["rst_rise_ns"] == pytest.approx(2.1)
    assert result["rst_fall_ns"] == pytest.approx(3.0)
    assert result["hold_ok"] == 1.0 and result["fine_ok"] == 1.0
    assert result["vddd_power_mw"] == pytest.approx(0.3456)


def test_pfd_width_error_worst_and_sign():
    result = figures.figures_for("pfd", pfd_log(skew_error={-5e-12: 0.4e-12, 200e-12: -1.5e-12}))
    assert result["width_error_ps"] == pytest.approx(1.5)
    result = figures.figures_for("pfd", pfd_log(skew_error={-5e-12: -1.5e-12, 200e-12: 0.4e-12}))
    assert result["width_error_ps"] == pytest.approx(1.5)
    # up and dn swapped reads as twice the skew
    text = pfd_log().replace("sample up", "sample xx").replace("sample dn", "sample up").replace("sample xx", "sample dn")
    assert figures.figures_for("pfd", text)["width_error_ps"] == pytest.approx(400.0)


def test_pfd_zero_width_signed():
    assert figures.figures_for("pfd", pfd_log())["zero_width_ps"] == pytest.approx(0.0, abs=1e-6)
    result = figures.figures_for("pfd", pfd_log(skew_error={0.0: 0.7e-12, 5e-12: 3e-12}))
    assert result["zero_width_ps"] == pytest.approx(0.7)
    assert figures.figures_for("pfd", pfd_log(skew_error={0.0: -1.4e-12}))["zero_width_ps"] == pytest.approx(-1.4)
    # a longer dn pulse reads negative
    text = pfd_log(skew_error={0.0: 0.7e-12})
    text = text.replace("sample up", "sample xx").replace("sample dn", "sample up").replace("sample xx", "sample dn")
    assert figures.figures_for("pfd", text)["zero_width_ps"] == pytest.approx(-0.7)


def test_pfd_hold_and_fine_failures():
    assert figures.figures_for("pfd", pfd_log(trk_held=1.8))["hold_ok"] == 0.0
    assert figures.figures_for("pfd", pfd_log(release=2.4e-9))["hold_ok"] == 0.0
    assert figures.figures_for("pfd", pfd_log(finel_rise=101.0e-9))["fine_ok"] == 0.0


def test_pfd_missing_zero_skew_or_reading():
    text = "\n".join(line for line in pfd_log().splitlines() if " 0.0 " not in line)
    with pytest.raises(figures.FigureError):
        figures.figures_for("pfd", text)
    text = "\n".join(line for line in pfd_log().splitlines() if "trk_rise" not in line)
    with pytest.raises(figures.FigureError):
        figures.figures_for("pfd", text)


# PUMP

def pump_readings(iu=700e-6, mismatch=0.0, zero_ps=0.0, supply_ps_per_v=0.0, down_late_ps=0.0,
                  memory=0.0, swing=0.0, ripple=0.0, kick=0.0):
    """Readings of an ideal pump with the given errors; charges in C, currents in A."""
    readings = []
    for name, legs, full_scale in (("wide", 1, 200e-12), ("fine", 4, 50e-12)):
        up = iu * legs
        down = up * (1 - mismatch)
        for inst, rail in (("n", 1.8), ("l", 1.7), ("h", 1.9)):
            zero = (zero_ps + supply_ps_per_v * (rail - 1.8)) * 1e-12 * up
            readings.append((f"q_zero_{name}_{inst}", zero))
            for width in (150, 350):
                readings.append((f"q_up{width}_{name}_{inst}", up * width * 1e-12))
                late = down_late_ps if inst == "h" else 0.0
                readings.append((f"q_dn{width}_{name}_{inst}", -down * (width + late) * 1e-12))
            readings.append((f"i_up_mid_{name}_{inst}", up))
            readings.append((f"i_dn_mid_{name}_{inst}", -down))
        readings.append((f"q_after_plus_{name}_n", memory * up * full_scale))
        readings.append((f"q_after_minus_{name}_n", 0.0))
        readings.append((f"i_up_low_{name}_n", up * (1 + swing)))
        readings.append((f"i_up_high_{name}_n", up))
        readings.append((f"i_dn_low_{name}_n", -down))
        readings.append((f"i_dn_high_{name}_n", -down))
        for tone in ("fast", "slow"):
            readings.append((f"ripple_{tone}_max_{name}", up * (1 + ripple / 2)))
            readings.append((f"ripple_{tone}_min_{name}", up * (1 - ripple / 2)))
            readings.append((f"ripple_{tone}_avg_{name}", up))
        for line in ("ibp", "ibpc", "ibn", "ibnc"):
            readings.append((f"{line}_rest_{name}", 0.9))
            readings.append((f"{line}_max_{name}", 0.9 + (kick if line == "ibpc" else 0.0)))
            readings.append((f"{line}_min_{name}", 0.9))
    return readings


def test_pump_ideal():
    result = figures.figures_for("pump", log_of([], pump_readings()))
    for name in ("zero_charge_ps", "supply_charge_ps_per_v", "ontime_diff_ps", "updn_mismatch_pct",
                 "swing_change_pct", "up_ripple_pct", "memory_pct", "kick_mv"):
        assert result[name] == pytest.approx(0.0, abs=1e-9)
    assert result["ontime_up150_wide_n_ps"] == pytest.approx(150.0)
    assert result["ontime_dn350_fine_l_ps"] == pytest.approx(350.0)


def test_pump_known_errors():
    readings = pump_readings(mismatch=0.02, zero_ps=-1.5, supply_ps_per_v=10.0, down_late_ps=3.0,
                             memory=0.004, swing=0.012, ripple=0.005, kick=2.5e-3)
    result = figures.figures_for("pump", log_of([], readings))
    assert result["zero_charge_ps"] == pytest.approx(1.5)
    assert result["zero_charge_wide_ps"] == pytest.approx(-1.5)
    assert result["supply_charge_ps_per_v"] == pytest.approx(10.0)
    assert result["ontime_diff_ps"] == pytest.approx(3.0)
    assert result["updn_mismatch_pct"] == pytest.approx(200 * 0.02 / 1.98)
    assert result["swing_change_pct"] == pytest.approx(1.2)
    assert result["up_ripple_pct"] == pytest.approx(0.5)
    assert result["memory_pct"] == pytest.approx(0.4)
    assert result["kick_mv"] == pytest.approx(2.5)


def test_pump_sign_of_supply_slope_and_memory():
    result = figures.figures_for("pump", log_of([], pump_readings(supply_ps_per_v=-10.0, memory=-0.004)))
    assert result["supply_charge_wide_ps_per_v"] == pytest.approx(-10.0)
    assert result["supply_charge_ps_per_v"] == pytest.approx(10.0)
    assert result["memory_pct"] == pytest.approx(0.4)


def test_pump_worst_range_in_both_orders():
    readings = dict(pump_readings())
    readings["i_dn_mid_wide_n"] = -0.99 * readings["i_up_mid_wide_n"]
    readings["i_dn_mid_fine_n"] = -0.98 * readings["i_up_mid_fine_n"]
    first = figures.figures_for("pump", log_of([], readings.items()))["updn_mismatch_pct"]
    readings["i_dn_mid_wide_n"] = -0.98 * readings["i_up_mid_wide_n"]
    readings["i_dn_mid_fine_n"] = -0.99 * readings["i_up_mid_fine_n"]
    second = figures.figures_for("pump", log_of([], readings.items()))["updn_mismatch_pct"]
    assert first == pytest.approx(second) == pytest.approx(200 * 0.02 / 1.98)


def test_pump_kick_is_judged_with_four_legs():
    readings = dict(pump_readings())
    readings["ibn_min_wide"] = 0.9 - 3e-3
    readings["ibp_min_fine"] = 0.9 - 1e-3
    result = figures.figures_for("pump", log_of([], readings.items()))
    assert result["kick_wide_mv"] == pytest.approx(3.0)
    assert result["kick_mv"] == pytest.approx(1.0)


def test_pump_refuses_bad_logs():
    readings = pump_readings()
    with pytest.raises(figures.FigureError):
        figures.figures_for("pump", log_of([], [r for r in readings if r[0] != "q_zero_fine_h"]))
    swapped = [(name, -value) if name.startswith("i_up_mid") else (name, value) for name, value in readings]
    with pytest.raises(figures.FigureError):
        figures.figures_for("pump", log_of([], swapped))
    with pytest.raises(figures.FigureError):
        figures.figures_for("pump", log_of([], readings) + "\nreading i_up_low_wide_n nan")
    with pytest.raises(figures.FigureError):
        figures.figures_for("pump", log_of([], readings) + "\nreading kick")


def test_pump_refuses_a_lost_pulse():
    readings = dict(pump_readings())
    readings["q_up150_fine_l"] = 0.4 * readings["q_up150_fine_l"]
    with pytest.raises(figures.FigureError, match="150 ps up pulse"):
        figures.figures_for("pump", log_of([], readings.items()))
    readings = dict(pump_readings())
    readings["q_dn150_wide_n"] = 1e-17
    with pytest.raises(figures.FigureError, match="150 ps down pulse"):
        figures.figures_for("pump", log_of([], readings.items()))
    readings = dict(pump_readings())
    readings["q_dn350_wide_h"] = 0.6 * readings["q_dn350_wide_h"]
    assert figures.figures_for("pump", log_of([], readings.items()))["ontime_diff_ps"] == pytest.approx(140.0)


def test_pfd_match_zero_width_signed():
    for up, down, expected in ((150.7e-12, 150.0e-12, 0.7), (150.0e-12, 151.4e-12, -1.4)):
        text = log_of([("up", 0.0, up), ("dn", 0.0, down)])
        assert figures.figures_for("pfd_match", text)["zero_width_ps"] == pytest.approx(expected)


def test_pfd_match_missing_or_garbled():
    with pytest.raises(figures.FigureError):
        figures.figures_for("pfd_match", log_of([("up", 0.0, 150e-12)]))
    with pytest.raises(figures.FigureError):
        figures.figures_for("pfd_match", log_of([("up", 5e-12, 150e-12), ("dn", 5e-12, 150e-12)]))
    with pytest.raises(figures.FigureError):
        figures.figures_for("pfd_match", "sample up 0 1.5e-10\nsample dn 0 1.5e-1O\n")


def pump_dc_readings(up=0.7e-3, down=0.7e-3, fine=4.0, swing=0.0):
    readings = []
    for code, scale in (("w", 1.0), ("f", fine)):
        for side, mid in (("up", up), ("dn", down)):
            readings += [(f"i_mid_{side}{code}", mid * scale),
                         (f"i_max_{side}{code}", mid * scale * (1 + swing / 2)),
                         (f"i_min_{side}{code}", mid * scale * (1 - swing / 2))]
    return readings


def test_pump_dc_ideal_and_known():
    result = figures.figures_for("pump_dc", log_of([], pump_dc_readings()))
    assert result["dc_match_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["dc_swing_pct"] == pytest.approx(0.0, abs=1e-9)
    result = figures.figures_for("pump_dc", log_of([], pump_dc_readings(down=0.693e-3, swing=0.04)))
    assert result["dc_match_pct"] == pytest.approx(100 * 0.007 / 0.6965)
    assert result["dc_swing_pct"] == pytest.approx(2.0)


def test_pump_dc_worst_range_in_both_orders():
    def scaled(wide, fine):
        readings = dict(pump_dc_readings())
        for code, factor in (("w", wide), ("f", fine)):
            for stem in ("mid", "max", "min"):
                readings[f"i_{stem}_dn{code}"] *= factor
        return figures.figures_for("pump_dc", log_of([], readings.items()))["dc_match_pct"]
    assert scaled(0.99, 0.98) == pytest.approx(scaled(0.98, 0.99)) == pytest.approx(200 * 0.02 / 1.98)


def test_pump_dc_refuses_bad_logs():
    readings = pump_dc_readings()
    with pytest.raises(figures.FigureError):
        figures.figures_for("pump_dc", log_of([], [r for r in readings if r[0] != "i_mid_dnf"]))
    flipped = [(name, -value) if name.endswith("dnw") else (name, value) for name, value in readings]
    with pytest.raises(figures.FigureError):
        figures.figures_for("pump_dc", log_of([], flipped))
    with pytest.raises(figures.FigureError):
        figures.figures_for("pump_dc", log_of([], readings) + "\nreading i_max_upw")
