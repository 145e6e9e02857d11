#!/usr/bin/env python3

import math
import os
import sys

# Nominal span gains of the whole-circuit bench, in V/s (1.1 and 4.4 mV/ps)
NOMINAL_GAIN = {"wide": 1.1e9, "fine": 4.4e9}
CALIBRATION_SHARE = 0.8
SETTLED_V = 0.5e-3       # power-up: held output within this of its final value


class FigureError(Exception):
    pass


# READINGS
# A deck prints `sample TAG SKEW VOLTS` for each held output it reads and
# `reading NAME VALUE` for anything else; all other lines are ignored.

def parse(text):
    """Returns (samples, readings): samples maps tag to [(skew, volts)]."""
    samples, readings = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("sample", "reading"):
            continue
        try:
            if words[0] == "sample":
                if len(words) != 4:
                    raise ValueError
                values = (float(words[2]), float(words[3]))
                samples.setdefault(words[1], []).append(values)
            else:
                if len(words) != 3:
                    raise ValueError
                if words[1] in readings:
                    raise FigureError(f"line {number}: reading {words[1]} given twice")
                readings[words[1]] = float(words[2])
        except ValueError:
            raise FigureError(f"line {number}: cannot read '{line.strip()}'") from None
    for values in samples.values():
        for pair in values:
            if not all(math.isfinite(v) for v in pair):
                raise FigureError(f"non-finite sample {pair}")
    for name, value in readings.items():
        if not math.isfinite(value):
            raise FigureError(f"non-finite reading {name}")
    return samples, readings


def need(mapping, key, what):
    if key not in mapping:
        raise FigureError(f"no {what} '{key}' in the log")
    return mapping[key]


def at_skew(points, skew):
    """The one sample taken at a skew (to 0.01 ps)."""
    found = [volts for x, volts in points if abs(x - skew) < 1e-14]
    if len(found) != 1:
        raise FigureError(f"expected one sample at {skew * 1e12:g} ps, found {len(found)}")
    return found[0]


def two_point(points, low, high):
    """Gain in V/s and the midpoint line through the samples at low and high skew."""
    v_low, v_high = at_skew(points, low), at_skew(points, high)
    gain = (v_high - v_low) / (high - low)
    if gain == 0:
        raise FigureError("zero gain between the calibration samples")
    return gain, v_low - gain * low


def unique_skews(points):
    skews = [x for x, _ in points]
    if len(set(round(x * 1e14) for x in skews)) != len(skews):
        raise FigureError("two samples at the same skew")
    return skews


# FIGURES BY BENCH

def transfer(samples, readings):
    points = need(samples, "skew", "sample tag")
    skews = unique_skews(points)
    if len(points) < 5:
        raise FigureError("fewer than five skews in the sweep")
    span = max(abs(x) for x in skews)
    gain, intercept = two_point(points, -CALIBRATION_SHARE * span, CALIBRATION_SHARE * span)
    residual = max(abs(volts - (intercept + gain * x)) for x, volts in points) / abs(gain)
    vref = need(readings, "vref", "reading")
    zero = at_skew(points, 0.0)
    return {"gain_mv_per_ps": gain * 1e-9,
            "residual_ps": residual * 1e12,
            "offset_ps": (zero - vref) / gain * 1e12}


def top(samples, readings):
    worst = 0.0
    figures = {}
    for tag, nominal in NOMINAL_GAIN.items():
        points = need(samples, tag, "sample tag")
        unique_skews(points)
        if len(points) != 2 or not (min(x for x, _ in points) < 0 < max(x for x, _ in points)):
            raise FigureError(f"{tag}: need one sample of each sign")
        (x_a, v_a), (x_b, v_b) = sorted(points)
        gain = (v_b - v_a) / (x_b - x_a)
        figures[f"gain_{tag}_mv_per_ps"] = gain * 1e-9
        worst = max(worst, abs(gain / nominal - 1) * 100)
    figures["span_error_pct"] = worst
    return figures


def offset(samples, readings):
    points = need(samples, "skew", "sample tag")
    unique_skews(points)
    calibration = max(abs(x) for x, _ in points)
    gain, _ = two_point(points, -calibration, calibration)
    zero = at_skew(points, 0.0)
    vref = need(readings, "vref", "reading")
    return {"offset_ps": (zero - vref) / gain * 1e12, "gain_mv_per_ps": gain * 1e-9}


def ripple(samples, readings):
    calibration = need(samples, "cal", "sample tag")
    unique_skews(calibration)
    if len(calibration) != 2:
        raise FigureError("need exactly two calibration samples")
    span = max(abs(x) for x, _ in calibration)
    gain, _ = two_point(calibration, -span, span)
    held = [volts for _, volts in need(samples, "ripple", "sample tag")]
    if len(held) < 2:
        raise FigureError("fewer than two samples under ripple")
    return {"error_pp_ps": (max(held) - min(held)) / abs(gain) * 1e12,
            "gain_mv_per_ps": gain * 1e-9}


def hold(samples, readings):
    settled = need(readings, "v_40ns", "reading")
    final = need(readings, "v_final", "reading")
    need(readings, "opened", "reading")
    return {"settle_mv": abs(settled - final) * 1e3}


def droop(samples, readings):
    start = need(readings, "v_start", "reading")
    later = need(readings, "v_1us", "reading")
    need(readings, "opened", "reading")
    return {"droop_mv": abs(later - start) * 1e3}


def kept(samples, readings):
    """Largest distance of the held output from its 40 ns value, either way."""
    need(readings, "opened", "reading")
    first = need(readings, "v_40ns", "reading")
    high = need(readings, "v_held_max", "reading")
    low = need(readings, "v_held_min", "reading")
    # The 40 ns value is interpolated and may lie a few uV outside the
    # extremes, which ngspice takes from its time points.
    if low > high:
        raise FigureError(f"lowest value {low} above highest {high}")
    return {"shift_mv": max(abs(high - first), abs(first - low)) * 1e3}


def power(samples, readings):
    total = 0.0
    for rail in ("vddd", "vdda"):
        current = need(readings, f"i_{rail}", "reading")
        volts = need(readings, f"v_{rail}", "reading")
        if volts <= 0:
            raise FigureError(f"rail {rail} at {volts} V")
        # A supply source that delivers power carries a negative current.
        total += -current * volts
    figures = {"total_mw": total * 1e3}
    if "v_finel" in readings:
        figures["fine_latched"] = readings["v_finel"] / need(readings, "v_vddd", "reading")
    return figures


def powerup(samples, readings):
    """Cycles from the first clock edge until the held output stays within
    SETTLED_V of the last sample, and the latch states at the end of the ramp."""
    points = sorted(need(samples, "powerup", "sample tag"))
    unique_skews(points)
    if len(points) < 3:
        raise FigureError("fewer than three samples after power-up")
    final = points[-1][1]
    if abs(points[-2][1] - final) > SETTLED_V:
        raise FigureError("the held output had not settled by the end of the run")
    valid = len(points) - 1
    while valid > 0 and abs(points[valid - 1][1] - final) <= SETTLED_V:
        valid -= 1
    half = need(readings, "vddd_at_ramp", "reading") / 2
    if half <= 0:
        raise FigureError("vddd is not up at the end of the ramp")
    return {"cycles_to_valid": points[valid][0],
            "hold_latch_set": float(need(readings, "held_at_ramp", "reading") > half),
            "range_latch_set": float(need(readings, "finel_at_ramp", "reading") > half)}


def sampler(samples, readings):
    """Reset: vx swept against vref; hold: a fixed step at a swept common level."""
    step = need(readings, "step_v", "reading")
    vref = need(readings, "vref_level", "reading")
    if step <= 0:
        raise FigureError("the test step must be positive")
    figures = {}
    for tag in ("reset", "hold"):
        points = need(samples, tag, "sample tag")
        unique_skews(points)
        worst = 0.0
        for level, current in points:
            drop = abs(level - vref) if tag == "reset" else step
            if drop < 1e-3:
                raise FigureError(f"reset point at {level} V is too close to vref")
            if current == 0:
                raise FigureError(f"{tag} switch conducts nothing at {level} V")
            worst = max(worst, drop / abs(current))
        figures[f"ron_{tag}_ohm"] = worst
    return figures


def stability(path):
    """Phase margin from a loop-gain table: frequency, real, imaginary (wrdata layout)."""
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise FigureError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            if len(values) == 3:
                frequency, real, imaginary = values
            elif len(values) == 4:
                frequency, real, _, imaginary = values
            else:
                raise FigureError(f"{path}:{number}: expected 3 or 4 columns")
            rows.append((frequency, complex(real, imaginary)))
    return phase_margin(rows)


def phase_margin(rows):
    if len(rows) < 3:
        raise FigureError("loop gain has fewer than three points")
    if abs(rows[0][1]) <= 1:
        raise FigureError("loop gain is below 1 at the lowest frequency")
    phases, previous = [], None
    for _, value in rows:
        phase = math.degrees(math.atan2(value.imag, value.real))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    for index in range(1, len(rows)):
        (f_a, t_a), (f_b, t_b) = rows[index - 1], rows[index]
        if abs(t_a) > 1 >= abs(t_b):
            share = math.log(abs(t_a)) / (math.log(abs(t_a)) - math.log(abs(t_b)))
            crossing = math.exp(math.log(f_a) + share * (math.log(f_b) - math.log(f_a)))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return {"phase_margin_deg": 180 + phase, "ugb_mhz": crossing / 1e6}
    raise FigureError("loop gain never falls through 1")


def pulse_widths(samples, least):
    """up and dn widths keyed by skew in units of 0.01 ps, with a zero-skew pair."""
    up = dict((round(x * 1e14), width) for x, width in need(samples, "up", "sample tag"))
    down = dict((round(x * 1e14), width) for x, width in need(samples, "dn", "sample tag"))
    unique_skews(samples["up"])
    unique_skews(samples["dn"])
    if set(up) != set(down) or len(up) < least:
        raise FigureError(f"up and dn widths must cover the same skews, {least} at least")
    if 0 not in up:
        raise FigureError("no pulse width at zero skew")
    return up, down


def pfd_match(samples, readings):
    up, down = pulse_widths(samples, 1)
    return {"zero_width_ps": (up[0] - down[0]) * 1e12}


def pfd(samples, readings):
    half = need(readings, "half", "reading")
    up, down = pulse_widths(samples, 3)
    error = max(abs(up[key] - down[key] - key * 1e-14) for key in up)
    ref = need(readings, "ref_rise", "reading")
    figures = {"reset_pulse_ps": up[0] * 1e12, "width_error_ps": error * 1e12,
               "zero_width_ps": (up[0] - down[0]) * 1e12}
    for phase in ("trk_fall", "rst_rise", "trk_rise", "rst_fall"):
        figures[f"{phase}_ns"] = (need(readings, phase, "reading") - ref) * 1e9
    release = need(readings, "release_trk", "reading") - need(readings, "release_ref", "reading")
    held_low = need(readings, "trk_held_max", "reading") < 0.1 * half
    figures["hold_ok"] = float(held_low and 2.1e-9 < release < 2.3e-9)
    latched = need(readings, "finel_rise", "reading")
    window = (need(readings, "rst_after_fine", "reading"), need(readings, "rst_end_after_fine", "reading"))
    stays = need(readings, "finel_min_after", "reading") > half
    figures["fine_ok"] = float(window[0] < latched < window[1] and stays)
    figures["vddd_power_mw"] = -need(readings, "supply_current", "reading") * 2 * half * 1e3
    return figures


PUMP_RANGES = {"wide": 200e-12, "fine": 50e-12}    # full-scale skew of each range
PUMP_RAILS = (1.7, 1.9)
PUMP_LINES = ("ibp", "ibpc", "ibn", "ibnc")
PUMP_FIGURES = (("zero_charge", "ps"), ("supply_charge", "ps_per_v"), ("ontime_diff", "ps"),
                ("updn_mismatch", "pct"), ("swing_change", "pct"), ("up_ripple", "pct"),
                ("memory", "pct"))


def pump(samples, readings):
    """Charges in C and currents in A from the vx sources of pumps n (corner rail), l and h."""
    def read(name):
        return need(readings, name, "reading")

    figures = {}
    for name, full_scale in PUMP_RANGES.items():
        up, down = {}, {}
        for inst in ("n", "l", "h"):
            up[inst] = read(f"i_up_mid_{name}_{inst}")
            # The vx source takes up current in and gives dn current out.
            down[inst] = -read(f"i_dn_mid_{name}_{inst}")
            if up[inst] <= 0 or down[inst] <= 0:
                raise FigureError(f"{name} range, pump {inst}: up or dn current has the wrong sign")
        unit = up["n"]

        zero = read(f"q_zero_{name}_n") / unit
        slope = (read(f"q_zero_{name}_h") / up["h"] - read(f"q_zero_{name}_l") / up["l"])
        slope /= PUMP_RAILS[1] - PUMP_RAILS[0]
        figures[f"zero_charge_{name}_ps"] = zero * 1e12
        figures[f"supply_charge_{name}_ps_per_v"] = slope * 1e12

        difference = 0.0
        for inst in ("n", "l", "h"):
            for width in (150, 350):
                on_up = read(f"q_up{width}_{name}_{inst}") / up[inst]
                on_down = -read(f"q_dn{width}_{name}_{inst}") / down[inst]
                # A pulse that the drive chain swallows leaves the zero-skew, memory and kick
                # cases with nothing to measure, so they would read as met.
                for side, on in (("up", on_up), ("down", on_down)):
                    if on < width * 1e-12 / 2:
                        raise FigureError(f"{name} range, pump {inst}: the {width} ps {side} pulse "
                                          f"was on for {on * 1e12:.3g} ps, under half its width")
                figures[f"ontime_up{width}_{name}_{inst}_ps"] = on_up * 1e12
                figures[f"ontime_dn{width}_{name}_{inst}_ps"] = on_down * 1e12
                if inst != "n":
                    difference = max(difference, abs(on_up - on_down))
        figures[f"ontime_diff_{name}_ps"] = difference * 1e12

        mismatch = abs(up["n"] - down["n"]) / ((up["n"] + down["n"]) / 2)
        figures[f"updn_mismatch_{name}_pct"] = mismatch * 100

        swing = 0.0
        for direction, mid in (("up", up["n"]), ("dn", -down["n"])):
            for level in ("low", "high"):
                swing = max(swing, abs(read(f"i_{direction}_{level}_{name}_n") / mid - 1))
        figures[f"swing_change_{name}_pct"] = swing * 100

        ripple = 0.0
        for tone in ("fast", "slow"):
            mean = read(f"ripple_{tone}_avg_{name}")
            if mean <= 0:
                raise FigureError(f"{name} range: no up current under the {tone} tone")
            spread = read(f"ripple_{tone}_max_{name}") - read(f"ripple_{tone}_min_{name}")
            if spread < 0:
                raise FigureError(f"{name} range: {tone} tone maximum below its minimum")
            ripple = max(ripple, spread / mean)
        figures[f"up_ripple_{name}_pct"] = ripple * 100

        memory = read(f"q_after_plus_{name}_n") - read(f"q_after_minus_{name}_n")
        figures[f"memory_{name}_pct"] = abs(memory) / (unit * full_scale) * 100

        kick = 0.0
        for line in PUMP_LINES:
            rest = read(f"{line}_rest_{name}")
            kick = max(kick, abs(read(f"{line}_max_{name}") - rest),
                       abs(read(f"{line}_min_{name}") - rest))
        figures[f"kick_{name}_mv"] = kick * 1e3

    # Worst of the two ranges; the kick is judged with four legs active, in the fine range.
    for stem, unit_name in PUMP_FIGURES:
        values = [abs(figures[f"{stem}_{name}_{unit_name}"]) for name in PUMP_RANGES]
        figures[f"{stem}_{unit_name}"] = max(values)
    figures["kick_mv"] = figures["kick_fine_mv"]
    return figures


def pump_dc(samples, readings):
    """DC currents in A of pumps held on up or down, with vx swept over 0.59 to 1.11 V."""
    figures = {}
    for name, code in (("wide", "w"), ("fine", "f")):
        mids = {}
        swing = 0.0
        for side in ("up", "dn"):
            mid = need(readings, f"i_mid_{side}{code}", "reading")
            high = need(readings, f"i_max_{side}{code}", "reading")
            low = need(readings, f"i_min_{side}{code}", "reading")
            if mid <= 0:
                raise FigureError(f"{name} range: {side} current has the wrong sign")
            if not low <= mid <= high:
                raise FigureError(f"{name} range: {side} current at vref outside its sweep")
            mids[side] = mid
            swing = max(swing, high / mid - 1, 1 - low / mid)
        figures[f"dc_match_{name}_pct"] = abs(mids["up"] - mids["dn"]) / ((mids["up"] + mids["dn"]) / 2) * 100
        figures[f"dc_swing_{name}_pct"] = swing * 100
    for stem in ("dc_match", "dc_swing"):
        figures[f"{stem}_pct"] = max(figures[f"{stem}_{name}_pct"] for name in ("wide", "fine"))
    return figures


BENCHES = {"transfer": transfer, "top": top, "offset": offset, "ripple": ripple,
           "hold": hold, "droop": droop, "kept": kept, "power": power, "powerup": powerup, "sampler": sampler,
           "pfd": pfd, "pfd_match": pfd_match, "pump": pump, "pump_dc": pump_dc}


def figures_for(bench, text):
    if bench not in BENCHES:
        raise FigureError(f"unknown bench {bench}")
    samples, readings = parse(text)
    return BENCHES[bench](samples, readings)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: figures.py BENCH [LOG]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if bench == "stability":
            result = stability(argv[2] if len(argv) == 3 else os.path.join(folder, "loopgain.txt"))
        else:
            path = argv[2] if len(argv) == 3 else os.path.join(folder, "run.log")
            with open(path) as log:
                result = figures_for(bench, log.read())
    except (FigureError, OSError) as error:
        print(f"figures.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
