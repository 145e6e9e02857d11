#!/usr/bin/env python3

import pathlib
import sys

EDGE = 50e-12           # 0-100% edge of every bench logic source
RAMP = 5e-9             # supply ramp from zero
START = 400e-9          # first ref edge; the pump bias lines settle in about 0.4 us
HOLD_CYCLES = 12        # one held sample covers 12 cycles (47 ns at 250 MHz)
# A full-scale step on the held output settles within about 0.05 mV in 9
# cycles at the slow corner, and a step of a few tens of mV within about
# 0.1 mV in 7 (design note "Hold windows of the sampled decks"), so transfer,
# offset and ripple keep shorter windows.
WINDOW = 9
SHORT_WINDOW = 7
READ_EARLY = 0.2e-9     # read vout this long before the release edge
MAX_STEP = 100e-12      # largest time step; the 10 ps print step would otherwise cap it
# The droop deck reads a difference of two held values, which a 500 ps cap
# leaves within 0.01 mV with 11 to 13% fewer time points (design note
# "Whole-circuit runs capped at a 10 ps step", section "Droop deck at a 500 ps
# step cap").
DROOP_STEP = 500e-12
# With ngspice's default truncation tolerance (trtol 7) a pump pulse's charge
# came out up to 20 mV wrong. Decks that read the pump's charge use 2, within
# 0.8 mV of 1; the power-up deck, which judges charge to 0.5 mV, uses 1. The
# hold, droop and power decks keep the default, and so do the 500 MHz stretch
# runs, where the pfd's reset leaves no room for a pulse.
TRTOL = 2
POWERUP_START = 2e-9    # first ref edge of the power-up run, during the supply ramp
KEPT_CHANGE = 20        # later cycles of the kept-sample bench at the kept skew

# Clock, hold and fine waveforms are PWL sources whose times are expressions
# in tclk, so one deck serves every corner and both clock rates.
HERE = pathlib.Path(__file__).resolve().parent

# DECK PIECES

def seconds(value):
    return f"{value:.6g}"


def edge_time(cycle, offset, start=START):
    """Time of a ref edge plus an offset (an expression or a number), as a PWL field."""
    return f"{{{seconds(start)}+{cycle}*tclk+{offset}}}"


def meas_source(skews, level="vdd", start=START):
    """PWL for meas: cycle k rises at edge k plus skews[k], 50% duty."""
    fields = ["0 0"]
    for cycle, skew in enumerate(skews):
        rise = f"({skew})-{seconds(EDGE / 2)}"
        fall = f"({skew})+tclk/2-{seconds(EDGE / 2)}"
        fields.append(f"{edge_time(cycle, rise, start)} 0")
        fields.append(f"{edge_time(cycle, rise + '+' + seconds(EDGE), start)} {{{level}}}")
        fields.append(f"{edge_time(cycle, fall, start)} {{{level}}}")
        fields.append(f"{edge_time(cycle, fall + '+' + seconds(EDGE), start)} 0")
    return pwl_lines("Vmeas meas_src 0", fields)


def level_source(name, node, changes, level="vdd"):
    """PWL that moves a logic input at given times: changes is [(time expr, 0 or 1)]."""
    fields = ["0 0"]
    state = 0
    for when, value in changes:
        if value == state:
            continue
        start = f"{{{when}}}"
        end = f"{{{when}+{seconds(EDGE)}}}"
        fields.append(f"{start} {{{level}*{state}}}")
        fields.append(f"{end} {{{level}*{value}}}")
        state = value
    return pwl_lines(f"{name} {node} 0", fields)


def pwl_lines(head, fields):
    lines = [f"{head} pwl("]
    for index in range(0, len(fields), 4):
        lines.append("+ " + " ".join(fields[index:index + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def window_of(sample):
    """A sample is its cycle, kept HOLD_CYCLES, or a (cycle, window) pair."""
    return sample if isinstance(sample, tuple) else (sample, HOLD_CYCLES)


def hold_changes(samples, start=START):
    """Hold rises half a cycle before each sample cycle and falls half a cycle before release."""
    changes = []
    for cycle, window in map(window_of, samples):
        changes.append((f"{seconds(start)}+{cycle}*tclk-tclk/2", 1))
        changes.append((f"{seconds(start)}+{cycle + window}*tclk-tclk/2", 0))
    return changes


def read_lines(reads):
    """reads is [(tag, skew expression for the record, sample)], with the sample as in window_of."""
    lines = []
    for index, (tag, skew, sample) in enumerate(reads):
        cycle, window = window_of(sample)
        lines.append(f"let t = start + {cycle + window}*tc - {seconds(READ_EARLY)}")
        lines.append(f"meas tran held{index} find v(vout) at=$&t")
        lines.append(f"let x = {skew}")
        lines.append(f'echo "sample {tag} $&x $&held{index}"')
    return lines


def sampled_stimulus(skews, samples, start=START):
    """meas, hold and the transient for a run that holds the given sample cycles."""
    return (meas_source(skews, start=start) + "\n"
            + level_source("Vhold", "hold_src", hold_changes(samples, start)) + "\n"
            + tran(len(skews), start) + "\n")


# The vref pin is read at the time of the last held sample.
READ_VREF = ["meas tran vrefpin find v(vref) at=$&t", 'echo "reading vref $&vrefpin"']


def header(title, fine_line, ripple=False, start=START):
    supply = ("Vddd vddd_ramp 0 pwl(0 0 {ramp} {{vdd}})\n"
              "Vripple vddd vddd_ramp sin(0 25m {{fripple}} 0 0 0)"
              if ripple else "Vddd vddd 0 pwl(0 0 {ramp} {{vdd}})").format(ramp=seconds(RAMP))
    return f"""{title}
* Generated by benches/make_decks.py; edit that script, not this deck.
.include spice/ankjit.spice
.csparam tc = {{tclk}}
.csparam start = {seconds(start)}

* SUPPLIES AND REFERENCES
{supply}
Vdda vdda 0 pwl(0 0 {seconds(RAMP)} {{vdda}})
Vvref vref_src 0 pwl(0 0 {seconds(RAMP)} 0.85)
Rvref vref_src vref 50
Iref iref 0 pwl(0 0 {seconds(RAMP)} 20u)

* CLOCKS AND CONTROLS
Vref ref_src 0 pulse(0 {{vdd}} {seconds(start - EDGE / 2)} {seconds(EDGE)} {seconds(EDGE)} {{tclk/2-{seconds(EDGE)}}} {{tclk}})
Rref ref_src ref 50
Rmeas meas_src meas 50
Rhold hold_src hold 50
{fine_line}
Rfine fine_src fine 50

* MACRO AND ADC LOAD
XDUT ref meas hold fine vref iref vout vddd vdda 0 ankjit
CADC vout 0 2p

* Gear integration: the trapezoidal rule rang on the pump's switched nodes and
* moved held values by up to 47 mV with the step size. KLU takes about 13% less
* CPU than the default sparse solver for the same held values.
.option method=gear klu
"""


def tran(cycles, start=START):
    return f".tran 10p {{{seconds(start)}+{cycles}*tclk}} 0 {seconds(MAX_STEP)}"


def control(lines, tight=True, trtol=TRTOL):
    setup = ["if tc > 3e-9", f"option trtol={trtol}", "end"] if tight else []
    return ".control\n" + "\n".join(setup + ["run"] + lines) + "\n.endc\n.end\n"


# BENCHES

def sampled_run(order, lead, skew_of, windows):
    """Skews cycle by cycle: lead cycles, then per sample one sampled cycle
    followed by its window of cycles that repeat its skew, and one released
    cycle, so each sample comes after a run at the previous sample's skew."""
    skews = [skew_of(order[0])] * lead
    samples = []
    for value, window in zip(order, windows):
        samples.append((len(skews), window))
        skews.extend([skew_of(value)] * (window + 1))
    return skews, samples


def top():
    # Wide +150 after -150, wide -150 after +150, then fine raised during
    # the up pulse of a +150 cycle and the next cycle held at -40, then +40.
    wide, fine = "150e-12", "40e-12"
    skews = [wide if cycle % 2 == 0 else f"-{wide}" for cycle in range(33)]
    skews.append(wide)                                # cycle 33, fine rises here
    samples = [8, 21]
    skews.append(f"-{fine}")                          # cycle 34, first fine cycle
    for cycle in range(35, 62):
        skews.append(fine if cycle % 2 == 0 else f"-{fine}")
    samples += [34, 48]
    fine_changes = [(f"{seconds(START)}+33*tclk+100e-12", 1)]
    reads = [("wide", wide, 8), ("wide", f"-{wide}", 21),
             ("fine", f"-{fine}", 34), ("fine", fine, 48)]
    text = header("Ankjit whole-circuit function bench",
                  level_source("Vfine", "fine_src", fine_changes))
    text += sampled_stimulus(skews, samples)
    return text + control(read_lines(reads))


def transfer():
    fractions = [0.0]
    for step in range(10, 0, -1):
        fractions += [-step / 10, step / 10]
    span = "(2e-10-1.5e-10*fine)"
    skews, samples = sampled_run(fractions, 4, lambda f: f"{f}*{span}", [WINDOW] * len(fractions))
    reads = [("skew", f"{f}*range", cycle) for f, cycle in zip(fractions, samples)]
    text = header("Ankjit transfer bench", "Vfine fine_src 0 pwl(0 0 {ramp} {{vdd*fine}})"
                  .format(ramp=seconds(RAMP)))
    text = text.replace(".csparam start", f".csparam range = {{{span}}}\n.csparam start")
    text += sampled_stimulus(skews, samples)
    return text + control(read_lines(reads) + READ_VREF)


def offset():
    # The zero-skew sample follows the lead at zero skew, so its step is small.
    order = [0.0, 160e-12, -160e-12]
    skews, samples = sampled_run(order, 4, lambda s: f"{s:g}", [SHORT_WINDOW, WINDOW, WINDOW])
    reads = [("skew", f"{s:g}", cycle) for s, cycle in zip(order, samples)]
    # The wide range is the condition of this row, so the deck ties fine low.
    text = header("Ankjit offset bench", "Vfine fine_src 0 0")
    text += sampled_stimulus(skews, samples)
    return text + control(read_lines(reads) + READ_VREF)


def ripple():
    # Ripple samples 8 cycles apart land on well spread ripple phases at both
    # 10 and 120 MHz. They step the held output by a few mV, so they come
    # first, after the lead, and the calibration samples last.
    skews = ["skew"] * 4
    samples, reads = [], []
    plan = ([("ripple", "skew", SHORT_WINDOW)] * 8
            + [("cal", "160e-12", WINDOW), ("cal", "-160e-12", WINDOW)])
    record = {"160e-12": "160e-12", "-160e-12": "-160e-12", "skew": "skew_set"}
    for tag, skew, window in plan:
        sample = (len(skews), window)
        samples.append(sample)
        reads.append((tag, record[skew], sample))
        skews.append(skew)
        skews.extend(["skew"] * window)
    # The wide range is the condition of this row, so the deck ties fine low.
    text = header("Ankjit supply ripple bench", "Vfine fine_src 0 0", ripple=True)
    text = text.replace(".csparam start", ".csparam skew_set = {skew}\n.csparam start")
    text += sampled_stimulus(skews, samples)
    return text + control(read_lines(reads))


def kept_sample(title, length, reads, max_step=MAX_STEP, lead="-skew", change=0, spans=()):
    """Four lead cycles, then the +skew sample is kept to the end while the
    clocks run on, change more cycles at the lead's skew and then -skew.
    reads is [(name, delay after the hold switch opens)], and spans
    [(name, from, to)] gives the highest and lowest vout between two such
    delays as NAME_max and NAME_min."""
    cycles = int(length / 2e-9) + 8
    skews = [lead] * 4 + ["skew"] + [lead] * change + ["-skew"] * (cycles - change)
    changes = [(f"{seconds(START)}+4*tclk-tclk/2", 1)]
    text = header(title, "Vfine fine_src 0 0")
    text += meas_source(skews) + "\n"
    text += level_source("Vhold", "hold_src", changes) + "\n"
    text += f".tran 10p {{{seconds(START)}+4*tclk+{seconds(length)}}} 0 {seconds(max_step)}\n"
    lines = ["let t = start + 4*tc",
             "meas tran opened when v(xdut.trk)=0.9 fall=1 from=$&t",
             'echo "reading opened $&opened"']
    for name, delay in reads:
        lines += [f"let t = opened + {seconds(delay)}",
                  f"meas tran {name} find v(vout) at=$&t",
                  f'echo "reading {name} $&{name}"']
    for name, begin, end in spans:
        lines += [f"let t = opened + {seconds(begin)}",
                  f"let t2 = opened + {seconds(end)}"]
        for extreme in ("max", "min"):
            lines += [f"meas tran {name}_{extreme} {extreme} v(vout) from=$&t to=$&t2",
                      f'echo "reading {name}_{extreme} $&{name}_{extreme}"']
    return text + control(lines, tight=False)


def hold():
    # Ends about 100 ns after the sample; droop has its own deck.
    return kept_sample("Ankjit held output bench", 100e-9,
                       [("v_40ns", 40e-9), ("v_final", 95e-9)])


def droop():
    return kept_sample("Ankjit held output droop bench", 1.1e-6,
                       [("v_start", 50e-9), ("v_1us", 1050e-9)], DROOP_STEP)


def kept():
    # The later cycles repeat the kept skew for 80 ns, past the 40 ns reading,
    # and then run at the other end of the range, so anything that follows
    # their skew shows at vout after the first reading.
    return kept_sample("Ankjit kept sample under moving skew bench", 1.1e-6,
                       [("v_40ns", 40e-9)], DROOP_STEP, lead="skew", change=KEPT_CHANGE,
                       spans=[("v_held", 40e-9, 1040e-9)])


def power():
    # Power is specified in the fine range at zero skew: the deck ties fine
    # high and drives meas with ref's own timing.
    cycles = 30
    text = header("Ankjit power bench", "Vfine fine_src 0 pwl(0 0 {ramp} {{vdd}})"
                  .format(ramp=seconds(RAMP)))
    text += meas_source(["0"] * cycles) + "\n"
    text += "Vhold hold_src 0 0\n"
    text += tran(cycles) + "\n"
    lines = [
        "let from = start + 20*tc",
        "let to = start + 30*tc",
        "meas tran iddd avg i(vddd) from=$&from to=$&to",
        "meas tran idda avg i(vdda) from=$&from to=$&to",
        "meas tran vdddavg avg v(vddd) from=$&from to=$&to",
        "meas tran vddaavg avg v(vdda) from=$&from to=$&to",
        "meas tran finelatched find v(xdut.finel) at=$&to",
        'echo "reading i_vddd $&iddd"',
        'echo "reading i_vdda $&idda"',
        'echo "reading v_vddd $&vdddavg"',
        'echo "reading v_vdda $&vddaavg"',
        'echo "reading v_finel $&finelatched"',
    ]
    return text + control(lines, tight=False)


def capture():
    # Skews beyond the range, each held after a run at zero skew. Leads larger
    # than the capture range fall inside rst and read as positive full scale.
    order = [-250e-12, -350e-12, -450e-12, -600e-12, -750e-12, -900e-12, -1100e-12,
             250e-12, 500e-12]
    skews = ["0"] * 4
    samples, reads = [], []
    for skew in order:
        samples.append(len(skews))
        reads.append(("capture", f"{skew:g}", len(skews)))
        skews.append(f"{skew:g}")
        skews.extend(["0"] * HOLD_CYCLES)
    text = header("Ankjit capture range run", "Vfine fine_src 0 0")
    text += sampled_stimulus(skews, samples)
    return text + control(read_lines(reads))


def powerup():
    # Clocks run from the middle of the supply ramp at +100 ps, wide range, and
    # a sample is kept every HOLD_CYCLES + 1 cycles; each is read at the end of
    # its hold window.
    cycles = 220
    spacing = HOLD_CYCLES + 1
    samples = list(range(2, cycles - HOLD_CYCLES, spacing))
    skews = ["100e-12"] * cycles
    text = header("Ankjit power-up bench", "Vfine fine_src 0 0", start=POWERUP_START)
    text += sampled_stimulus(skews, samples, start=POWERUP_START)
    lines = [f"let t = {seconds(RAMP)}",
             "meas tran heldramp find v(xdut.xpfd.held) at=$&t",
             "meas tran finelramp find v(xdut.finel) at=$&t",
             "meas tran vdddramp find v(vddd) at=$&t",
             'echo "reading held_at_ramp $&heldramp"',
             'echo "reading finel_at_ramp $&finelramp"',
             'echo "reading vddd_at_ramp $&vdddramp"']
    reads = [("powerup", str(cycle), cycle) for cycle in samples]
    return text + control(lines + read_lines(reads), trtol=1)


BENCHES = {"top": top, "transfer": transfer, "offset": offset,
           "ripple": ripple, "hold": hold, "droop": droop, "kept": kept, "power": power, "powerup": powerup,
           "capture": capture}


def main(argv):
    names = argv[1:] or list(BENCHES)
    for name in names:
        if name not in BENCHES:
            sys.exit(f"make_decks: unknown bench {name}")
        (HERE / f"{name}.sp").write_text(BENCHES[name]())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
