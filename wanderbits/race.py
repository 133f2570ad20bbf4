"""Race cells: arm skews, arbiter offset and resolve time"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice

CELLS = ("wb_buf_1", "wb_launch_1", "wb_racestage_1", "wb_pufbit_1", "wb_pulselatch_1")
SCHEMATICS = spice.ROOT / "cells"
SELECTS = (0, 1)
ARMS = ("t", "b")

# The numerical floor rests on these two. In a trial on the schematics at tt (script not kept), an
# applied 0.02 ps read back within 0.0002 ps at the bit cell's pins, and arm differences of 0.39 to
# 0.53 ps (0.05 fF added on YB) lay within 0.0002 ps of a run with a 0.1 ps step and reltol=1e-7.
MAX_STEP = 0.5e-12
OPTIONS = "reltol=1e-5 noinit"

# launch edge (s): an ideal ramp into wb_buf_1 at LAUNCH, each edge in a run of its own
INPUT_RAMP = 50e-12
LAUNCH = 100e-12
SKEW_STOP = 0.8e-9

# arbiter trials (s): the two ramps straddle EDGE by half the trial skew each
EDGE = 100e-12
TRIAL_STOP = 3.5e-9
DECIDE = 3e-9
SETTLED = 0.1

# Bisection brackets (ps) in the order tried. The upper bound is one percent short of the lower one's
# magnitude, so that no step of any bracket lands on a skew of exactly zero. No step may come closer
# to zero than NEAREST either, since ngspice can merge breakpoints that lie closer together than its
# least step. An applied 0.001 ps still reads back as 0.001 ps at the pins.
BRACKETS = ((-1.0, 0.99), (-10.0, 9.9), (-100.0, 99.0))
RESOLUTION = 0.01
NEAREST = 0.001

# resolve trials: this pin skew (ps) either way, met to within RESOLVE_TOLERANCE
RESOLVE_SKEW = 1.0
RESOLVE_TOLERANCE = 0.005
RESOLVES = ("up", "down")

NODE = re.compile(r"^[A-Za-z][A-Za-z0-9_]*(\.[A-Za-z][A-Za-z0-9_]*)?$")
NETS = ("in", "a", "xt", "xb", "c", "yt", "yb", "zt", "zb", "r", "q")
INSTANCES = {"xdriver": "wb_buf_1", "xlaunch": "wb_launch_1", "xstage": "wb_racestage_1",
             "xnext": "wb_racestage_1", "xbit": "wb_pufbit_1", "xlatch": "wb_pulselatch_1"}


@dataclass(frozen=True)
class Bracket:
    low: float
    high: float
    steps: int

    @property
    def resolution(self):
        return (self.high - self.low) / 2**self.steps

    def skew(self, step):
        return self.low + step * self.resolution


@dataclass
class Skews:
    launch: dict  # (delay to XT, delay to XB) by (select of the stage it drives, case)
    stage: dict  # (T arm delay, B arm delay) by (select, case)
    slew: float  # XT falling, 10% to 90% of the supply

    @property
    def launch_skew(self):
        return max(abs(bottom - top) for top, bottom in self.launch.values())

    @property
    def stage_skew(self):
        return max(abs(bottom - top) for top, bottom in self.stage.values())

    @property
    def launch_difference(self):
        top, bottom = self.launch[(0, "rise")]
        return bottom - top

    def stage_difference(self, select):
        top, bottom = self.stage[(select, "rise")]
        return bottom - top


@dataclass
class Trial:
    name: str
    skew: float  # applied between the ramps (ps)
    pin: float  # B less T at the bit cell's pins (s)
    cross_t: float
    cross_b: float
    nt: float  # levels at the end of the trial
    nb: float
    r: float
    resolved: float = None  # the last moment NT and NB came within SETTLED of opposite rails

    @property
    def later(self):
        return max(self.cross_t, self.cross_b)


@dataclass
class Arbiter:
    point: float  # pin skew at which the decision flips (s)
    bracket: Bracket
    resolve: dict  # time to resolve (s) by direction
    trials: list


@dataclass
class Figures:
    skews: Skews
    arbiter: Arbiter


def number(value):
    return f"{value:.15g}"


def brackets():
    """Each bracket with the steps that close it to RESOLUTION; none may reach a skew near zero."""
    found = []
    for low, high in BRACKETS:
        steps = math.ceil(math.log2((high - low) / RESOLUTION) - 1e-9)
        bracket = Bracket(low, high, steps)
        closest = -low / bracket.resolution
        steps_near = [step for step in (math.floor(closest), math.ceil(closest)) if 0 <= step <= 2**steps]
        nearest = min((abs(bracket.skew(step)) for step in steps_near), default=math.inf)
        if nearest < NEAREST:
            raise spice.SpiceError(f"bracket {low:g} to {high:g} ps reaches {nearest:.2g} ps from zero")
        found.append(bracket)
    return found


def parse_load(text):
    """A NODE=FARADS capacitor for the arm delay run, for example xstage.mt=0.2f."""
    node, _, value = text.partition("=")
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}.get(value[-1:].lower(), 1)
    try:
        farads = float(value[:-1] if scale != 1 else value) * scale
    except ValueError:
        farads = math.nan
    if not NODE.match(node) or not (math.isfinite(farads) and farads > 0):
        raise ValueError(f"load {text!r} is not NODE=FARADS with a positive capacitance")
    return node.lower(), farads


def check_load(node, netlists):
    """The node must be a net of the arm delay run, or a net inside one of its instances."""
    if node in NETS:
        return
    instance, _, net = node.partition(".")
    if instance not in INSTANCES:
        raise ValueError(f"no net {node} in the arm delay run (nets {', '.join(NETS)} or INSTANCE.NET)")
    cell = INSTANCES[instance]
    if net not in cell_nets(cell, netlists):
        raise ValueError(f"{cell} has no net {net}, so {node} would be a new node")


def cell_nets(cell, netlists):
    """Ports and device nets of one cell's subcircuit, in lower case."""
    text = "\n".join(Path(path).read_text() for path in netlists)
    found = re.search(rf"^\s*\.subckt\s+{cell}\b([^\n]*)\n(.*?)^\s*\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if found is None:
        raise ValueError(f"no subcircuit {cell} in {', '.join(str(path) for path in netlists)}")
    nets = set(found.group(1).lower().split())

    # MOSFETs (also as subcircuits of the kit) take four nets, capacitors and resistors two
    for line in found.group(2).lower().splitlines():
        words = line.split()
        if words and words[0][0] in "xm":
            nets.update(words[1:5])
        elif words and words[0][0] in "cr":
            nets.update(words[1:3])
    return nets


# arm delays

SKEW_BODY = """
* supply, select of the stage under test and the launch edge
.options {options}
.param select=0 start=0 nt_start=1 nb_start=1
Vpwr vpwr 0 {{vdd}}
Vselect c 0 {{select*vdd}}
Vin in 0 PWL(0 {{start*vdd}} {launch} {{start*vdd}} {launch_end} {{(1 - start)*vdd}})

* launch driver, launch, stage under test, the stage ahead of the bit cell, bit cell, latch held closed
Xdriver in 0 0 vpwr vpwr a wb_buf_1
Xlaunch a 0 0 vpwr vpwr xb xt wb_launch_1
Xstage xb c xt 0 0 vpwr vpwr yb yt wb_racestage_1
Xnext yb 0 yt 0 0 vpwr vpwr zb zt wb_racestage_1
Xbit zb zt 0 0 vpwr vpwr r wb_pufbit_1
Xlatch r 0 vpwr 0 0 vpwr vpwr q wb_pulselatch_1
.nodeset v(xbit.nt)={{nt_start*vdd}} v(xbit.nb)={{nb_start*vdd}}
"""

# A falling A reaches the bit cell as its inputs fall, while it holds what the rising edge decided.
# Its two states load the stage ahead of it unequally, so the falling edge is run in each of them,
# set by the nodeset: r1 after T came first (NT low), r0 after B did (NB low).
CASES = ("rise", "fall_r1", "fall_r0")
CASE_LEVELS = {"rise": (0, 1, 1), "fall_r1": (1, 0, 1), "fall_r0": (1, 1, 0)}


def delay(name, start, finish, edge, out_edge, vdd):
    half = number(vdd / 2)
    return (f"meas tran {name} trig v({start}) val={half} {edge}=1 "
            f"targ v({finish}) val={half} {out_edge}=1")


def transient(stop):
    # run a little past the last measurement, which ngspice refuses at the very end
    return f"tran 1p {number(stop + 2 * MAX_STEP)} 0 {number(MAX_STEP)}"


def skew_parts(corner, load=None, gates=False):
    """Title, circuit and control of the arm delay runs: each case with C low, then with C high.

    With gates, each case also reads MT as YT crosses half the supply, for the hand check."""
    vdd = corner.vdd
    body = SKEW_BODY.format(options=OPTIONS, launch=number(LAUNCH), launch_end=number(LAUNCH + INPUT_RAMP))
    if load is not None:
        node, farads = load
        body += f"\n* added load\nCadded {node} 0 {number(farads)}\n"

    control = ["set numdgt=12"]
    for select in SELECTS:
        outputs = {"t": "yt", "b": "yb"} if select == 0 else {"t": "yb", "b": "yt"}
        for case in CASES:
            start, nt_start, nb_start = CASE_LEVELS[case]
            edge = case.split("_")[0]
            opposite = "fall" if edge == "rise" else "rise"
            control += [f"alterparam select = {select}", f"alterparam start = {start}",
                        f"alterparam nt_start = {nt_start}", f"alterparam nb_start = {nb_start}",
                        "reset", transient(SKEW_STOP)]
            control += [delay(f"launch_c{select}_{case}_{arm}", "a", f"x{arm}", edge, edge, vdd) for arm in ARMS]
            control += [delay(f"stage_c{select}_{case}_{arm}", f"x{arm}", outputs[arm], edge, opposite, vdd)
                        for arm in ARMS]

            # the bit cell's state as the edge leaves the launch
            control += [f"meas tran bit_c{select}_{case}_{node} find v(xbit.{node}) at={number(LAUNCH)}"
                        for node in ("nt", "nb")]
            if select == 0 and case == "fall_r1":
                control.append(f"meas tran launch_slew trig v(xt) val={number(0.9 * vdd)} fall=1 "
                               f"targ v(xt) val={number(0.1 * vdd)} fall=1")
            if gates:
                control.append(f"meas tran gate_c{select}_{case} find v(xstage.mt) "
                               f"when v(yt)={number(vdd / 2)} {opposite}=1")
            control.append("destroy all")
    title = f"wb_launch_1 and wb_racestage_1 arm delays, loaded as in the macro, {corner.name}"
    return title, body, "\n".join(control)


def skew_names():
    names = [f"launch_c{select}_{case}_{arm}" for select in SELECTS for case in CASES for arm in ARMS]
    names += [f"stage_c{select}_{case}_{arm}" for select in SELECTS for case in CASES for arm in ARMS]
    names += [f"bit_c{select}_{case}_{node}" for select in SELECTS for case in CASES for node in ("nt", "nb")]
    return names + ["launch_slew"]


def skews(values, vdd):
    """Arm delays of the launch and the stage from the run's log, with the bit cell in each case's state."""
    missing = [name for name in skew_names() if name not in values]
    if missing:
        raise spice.SpiceError(f"missing measurement(s): {', '.join(missing)}")
    window = SKEW_STOP - LAUNCH
    for name in skew_names():
        if not name.startswith("bit_") and not 0 < values[name] < window:
            raise spice.SpiceError(f"{name} is {values[name] * 1e12:.4g} ps, outside 0 to {window * 1e12:g} ps")

    # the bit cell must hold each case's state when the edge starts
    for select in SELECTS:
        for case in CASES:
            for node, level in zip(("nt", "nb"), CASE_LEVELS[case][1:]):
                value = values[f"bit_c{select}_{case}_{node}"]
                if abs(value - level * vdd) > SETTLED * vdd:
                    raise spice.SpiceError(
                        f"C={select}, {case}: {node.upper()} is at {value:.3f} V as the edge starts, "
                        f"not within {SETTLED:g} of the supply of {level * vdd:g} V"
                    )
    launch = {(select, case): tuple(values[f"launch_c{select}_{case}_{arm}"] for arm in ARMS)
              for select in SELECTS for case in CASES}
    stage = {(select, case): tuple(values[f"stage_c{select}_{case}_{arm}"] for arm in ARMS)
             for select in SELECTS for case in CASES}
    return Skews(launch, stage, values["launch_slew"])


# arbiter

ARBITER_BODY = """
* supply and the two arms' ramps, B later than T by the trial skew
.options {options}
.param low={low} resolution={resolution} step=0
.param skew={{(low + step*resolution)*1e-12}}
Vpwr vpwr 0 {{vdd}}
Vt t_in 0 PWL(0 {{vdd}} {{{edge} - skew/2}} {{vdd}} {{{edge} - skew/2 + {ramp}}} 0)
Vb b_in 0 PWL(0 {{vdd}} {{{edge} + skew/2}} {{vdd}} {{{edge} + skew/2 + {ramp}}} 0)

* the stage ahead of the bit cell, bit cell, latch held closed
Xnext b_in 0 t_in 0 0 vpwr vpwr zb zt wb_racestage_1
Xbit zb zt 0 0 vpwr vpwr r wb_pufbit_1
Xlatch r 0 vpwr 0 0 vpwr vpwr q wb_pulselatch_1

* decision margin, positive once NT and NB lie within {settled:g} of the supply of opposite rails
Bmargin margin 0 V = max(min(v(xbit.nb) - {high}, {low_level} - v(xbit.nt)),
+ min(v(xbit.nt) - {high}, {low_level} - v(xbit.nb)))
"""

TRIAL_FIELDS = ("pin", "cross_t", "cross_b", "nt", "nb", "r")


def trial_lines(prefix, suffix, vdd, echoes):
    """Control lines of one trial at the parameters already set; $decision is 1 when T came first."""
    half = number(vdd / 2)
    end = number(TRIAL_STOP)
    lines = [
        "reset",
        transient(TRIAL_STOP),
        f"meas tran pin trig v(zt) val={half} rise=1 targ v(zb) val={half} rise=1",
        f"meas tran cross_t when v(zt)={half} rise=1",
        f"meas tran cross_b when v(zb)={half} rise=1",
        f"meas tran nt find v(xbit.nt) at={end}",
        f"meas tran nb find v(xbit.nb) at={end}",
        f"meas tran r find v(r) at={end}",
        f"meas tran margin_end find v(margin) at={end}",
    ]
    lines += [f'echo "{prefix}_{name}{suffix} = {value}"' for name, value in echoes]
    for name in TRIAL_FIELDS:
        lines += [f"let {prefix}_{name}{suffix} = {name}", f"print {prefix}_{name}{suffix}"]

    # keep the pin skew in ps, which places the resolve trials
    lines += ["let pin_ps = pin*1e12", 'set pin_ps = "$&pin_ps"']

    # a trial that never settles prints no resolve time
    lines += [
        "if margin_end > 0",
        "meas tran resolved when v(margin)=0 cross=last",
        f"let {prefix}_resolved{suffix} = resolved",
        f"print {prefix}_resolved{suffix}",
        "end",
        f"if r > {half}",
        "set decision = 1",
        "else",
        "set decision = 0",
        "end",
    ]
    return lines


def bisection_trial(level, vdd):
    lines = ["alterparam step = $mid"]
    lines += trial_lines("arbiter", "_$n", vdd, [("level", level), ("step", "$mid")])
    return lines + ["let next = $n + 1", 'set n = "$&next"', "destroy all"]


def level_lines(level, bracket, vdd):
    """Both ends of one bracket, then its bisection when they decide opposite ways."""
    lines = [f"alterparam low = {number(bracket.low)}", f"alterparam resolution = {number(bracket.resolution)}",
             "set mid = 0", *bisection_trial(level, vdd), "set first = $decision"]
    if level == 0:
        lines.append("set pin_low = $pin_ps")
    lines += [f"set mid = {2**bracket.steps}", *bisection_trial(level, vdd)]
    if level == 0:
        lines.append("set pin_high = $pin_ps")
    lines += [
        "if $first eq 0",
        "if $decision eq 1",
        "set bracketed = 1",
        "set lo = 0",
        f"set hi = {2**bracket.steps}",
        f"repeat {bracket.steps}",
        "let middle = ($lo + $hi)/2",
        'set mid = "$&middle"',
        *bisection_trial(level, vdd),
        "if $decision eq 1",
        "set hi = $mid",
        "else",
        "set lo = $mid",
        "end",
        "end",
        "end",
        "end",
    ]
    return lines


def resolve_lines(vdd, first):
    """Two trials at RESOLVE_SKEW at the pins either way, each aimed by a trial of its own.

    The first bracket's ends place the aiming trial. Its pin skew, corrected with the slope between the
    ends, places the resolve trial. A single aim can miss by 0.01 ps when the stage ahead of the bit cell
    adds several ps to one arm, because the pin skew then lies well outside the ends."""
    low, high = first.low, first.high
    slope = f"{number(high - low)}/($pin_high - $pin_low)"
    lines = []
    for direction, sign in zip(RESOLVES, (1, -1)):
        target = number(sign * RESOLVE_SKEW)
        lines += [
            f"let shift = {number(low)} + ({target} - $pin_low)*{slope}",
            'set shift = "$&shift"',
            "alterparam low = $shift",
            "alterparam step = 0",
            *trial_lines("aim", f"_{direction}", vdd, [("skew", "$shift")]),
            "destroy all",
            f"let shift = $shift + ({target} - $pin_ps)*{slope}",
            'set shift = "$&shift"',
            "alterparam low = $shift",
            *trial_lines("resolve", f"_{direction}", vdd, [("skew", "$shift")]),
            "destroy all",
        ]
    return lines


def arbiter_parts(corner, ramp):
    """Title, circuit and control of the arbiter run: every bracket in turn, bisection and resolve trials."""
    vdd = corner.vdd
    levels = brackets()
    first = levels[0]
    body = ARBITER_BODY.format(
        options=OPTIONS, low=number(first.low), resolution=number(first.resolution), edge=number(EDGE),
        ramp=number(ramp), settled=SETTLED, high=number((1 - SETTLED) * vdd), low_level=number(SETTLED * vdd),
    )
    control = ["set numdgt=12", "set n = 0", "set bracketed = 0"]

    # widen the bracket while both of its ends decide alike
    for level, bracket in enumerate(levels):
        block = level_lines(level, bracket, vdd)
        if level == 0:
            control += block
        else:
            control += ["if $bracketed eq 0", *block, "end"]
    control += resolve_lines(vdd, first)
    title = f"wb_pufbit_1 decision against the skew of its inputs, {corner.name}"
    return title, body, "\n".join(control)


def trial(values, prefix, suffix, skew):
    names = [f"{prefix}_{name}{suffix}" for name in TRIAL_FIELDS]
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError(f"missing measurement(s): {', '.join(missing)}")
    fields = {name: values[f"{prefix}_{name}{suffix}"] for name in TRIAL_FIELDS}
    return Trial(f"{prefix}{suffix}", skew, resolved=values.get(f"{prefix}_resolved{suffix}"), **fields)


def decision(result, vdd):
    """1 when T came first, 0 when B did; a trial must have settled and left time enough to decide."""
    low, high = SETTLED * vdd, (1 - SETTLED) * vdd
    shown = f"{result.name} at {result.skew:+.4f} ps"
    if TRIAL_STOP - result.later < DECIDE * (1 - 1e-9):
        raise spice.SpiceError(
            f"{shown}: the later input crosses at {result.later * 1e9:.4f} ns, "
            f"less than {DECIDE * 1e9:g} ns before the end at {TRIAL_STOP * 1e9:g} ns"
        )
    if result.nt <= low and result.nb >= high and result.r >= high:
        found = 1
    elif result.nb <= low and result.nt >= high and result.r <= low:
        found = 0
    else:
        raise spice.SpiceError(
            f"{shown}: no decision after {(TRIAL_STOP - result.later) * 1e9:.2f} ns "
            f"(NT {result.nt:.3f} V, NB {result.nb:.3f} V, R {result.r:.3f} V)"
        )
    # With a skew of tens of ps the first input can settle both NAND outputs before the later one arrives
    if result.resolved is None or not 0 < result.resolved <= TRIAL_STOP:
        raise spice.SpiceError(f"{shown}: no time at which NT and NB came within {SETTLED:g} of their rails")
    return found


def arbiter_trials(values):
    """The bisection's trials in run order, each with the skew its bracket and step give."""
    levels = brackets()
    found = []
    index = 0
    while f"arbiter_level_{index}" in values:
        level, step = values[f"arbiter_level_{index}"], values.get(f"arbiter_step_{index}")
        known = level in range(len(levels)) and step is not None and step == int(step)
        if not known or not 0 <= step <= 2**levels[int(level)].steps:
            raise spice.SpiceError(f"trial {index} is at level {level:g} step {step}, which no bracket holds")
        bracket = levels[int(level)]
        found.append((int(level), trial(values, "arbiter", f"_{index}", bracket.skew(int(step)))))
        index += 1
    if not found:
        raise spice.SpiceError("missing measurement(s): arbiter_level_0")
    return found


def decision_point(found, vdd):
    """Pin skew at which the decision flips, from the trials of every bracket tried."""
    levels = brackets()
    decided = [(level, result, decision(result, vdd)) for level, result in found]

    # each bracket's ends come first; the last bracket tried must hold the point
    ends = {}
    for level, result, value in decided:
        ends.setdefault(level, []).append((result, value))
    for level in sorted(ends):
        bracket = levels[level]
        shown = f"bracket {bracket.low:g} to {bracket.high:g} ps"
        if len(ends[level]) < 2:
            raise spice.SpiceError(f"missing measurement(s): the ends of {shown}")
        (low, low_value), (high, high_value) = ends[level][:2]
        if not (math.isclose(low.skew, bracket.low, abs_tol=1e-9)
                and math.isclose(high.skew, bracket.high, abs_tol=1e-9)):
            raise spice.SpiceError(f"{shown} did not start at its ends")
        if low_value == 1 and high_value == 0:
            raise spice.SpiceError(
                f"T wins at {bracket.low:+g} ps and B at {bracket.high:+g} ps, the reverse of the inputs' order"
            )
        if low_value == high_value and level == len(levels) - 1:
            first = "T" if low_value else "B"
            raise spice.SpiceError(
                f"{first} wins at both {bracket.low:+g} and {bracket.high:+g} ps, so the decision point lies "
                f"outside the widest bracket"
            )
        if low_value == high_value and level + 1 not in ends:
            raise spice.SpiceError(f"{shown} did not close and none wider followed")
        if low_value != high_value and level + 1 in ends:
            raise spice.SpiceError(f"a wider bracket followed {shown}, which closed")
    bracket = levels[max(ends)]

    # order by applied skew: B must win below the point and T above, with the pin skew growing
    ordered = sorted(decided, key=lambda item: item[1].skew)
    for (_, before, first), (_, after, second) in zip(ordered, ordered[1:]):
        if first > second:
            raise spice.SpiceError(
                f"T wins at {before.skew:+.4f} ps but B at {after.skew:+.4f} ps, later by the applied skew"
            )
        if not before.pin < after.pin:
            raise spice.SpiceError(
                f"the pin skew is {before.pin * 1e12:+.5f} ps at {before.skew:+.4f} ps applied and "
                f"{after.pin * 1e12:+.5f} ps at {after.skew:+.4f} ps, so the applied skews did not reach "
                f"the pins apart"
            )
    below = max((result for _, result, value in decided if value == 0), key=lambda result: result.skew)
    above = min((result for _, result, value in decided if value == 1), key=lambda result: result.skew)
    width = above.pin - below.pin
    if width > RESOLUTION * 1e-12 * (1 + 1e-6):
        raise spice.SpiceError(
            f"the search closed only to {width * 1e12:.4f} ps at the pins "
            f"({below.pin * 1e12:+.4f} to {above.pin * 1e12:+.4f} ps)"
        )
    return (below.pin + above.pin) / 2, bracket


def resolve_times(values, vdd):
    """Time to resolve of each resolve trial, whose pin skew must lie within RESOLVE_TOLERANCE of its target."""
    times = {}
    for direction, sign in zip(RESOLVES, (1, -1)):
        name = f"resolve_skew_{direction}"
        if name not in values:
            raise spice.SpiceError(f"missing measurement(s): {name}")
        result = trial(values, "resolve", f"_{direction}", values[name])
        decision(result, vdd)
        target = sign * RESOLVE_SKEW
        if abs(result.pin * 1e12 - target) > RESOLVE_TOLERANCE:
            raise spice.SpiceError(
                f"resolve trial {direction} reached {result.pin * 1e12:+.4f} ps at the pins, "
                f"not {target:+g} within {RESOLVE_TOLERANCE:g} ps"
            )
        if result.resolved <= result.later:
            raise spice.SpiceError(f"resolve trial {direction} settled before its later input crossed half the supply")
        times[direction] = result.resolved - result.later
    return times


def arbiter(values, vdd):
    found = arbiter_trials(values)
    point, bracket = decision_point(found, vdd)
    return Arbiter(point, bracket, resolve_times(values, vdd), [result for _, result in found])


# bench

def assemble(parts, corner=None, cells=None, setup=None):
    """A whole deck: the kit's models and the schematics, or the header and netlist from signoff."""
    title, body, control = parts
    if setup is None:
        return spice.deck(title, corner, body, control, [Path(cells) / f"{name}.spice" for name in CELLS])
    return spice.signoff_deck(title, setup, body, control)


def measure(corner, folder, cells=SCHEMATICS, setup=None, load=None, note=print):
    """Arm delays in one ngspice run, then the arbiter's trials in another."""
    folder = Path(folder)
    netlists = [setup.netlist] if setup else [Path(cells) / f"{name}.spice" for name in CELLS]
    if load is not None:
        check_load(load[0], netlists)

    # both runs read the bit cell's NAND outputs by name
    absent = {"nt", "nb"} - cell_nets("wb_pufbit_1", netlists)
    if absent:
        raise spice.SpiceError(f"wb_pufbit_1 has no net {' or '.join(sorted(name.upper() for name in absent))}, "
                               f"which the bench reads")
    note(f"{corner.name}: arm delays in {folder / 'skews'}")
    output = spice.run(assemble(skew_parts(corner, load), corner, cells, setup), folder / "skews")
    found = skews(spice.read(output), corner.vdd)

    # drive the arbiter with ramps as long as a launch output's fall
    ramp = found.slew / (1 - 2 * SETTLED)
    note(f"{corner.name}: arbiter trials with {ramp * 1e12:.1f} ps ramps in {folder / 'arbiter'}")
    output = spice.run(assemble(arbiter_parts(corner, ramp), corner, cells, setup), folder / "arbiter")
    return Figures(found, arbiter(spice.read(output), corner.vdd))


def up(value, digits):
    """Magnitude rounded up at the last printed digit, so that a figure past its limit never prints inside it."""
    scale = 10**digits
    return math.ceil(round(abs(value) * scale, 6)) / scale


def signed(value, digits):
    return round(value, digits) + 0.0


def figure_lines(figures):
    skews, arbiter = figures.skews, figures.arbiter
    ps = 1e12
    return [
        f"launch_skew_ps = {up(skews.launch_skew * ps, 4):.4f}",
        f"stage_skew_ps = {up(skews.stage_skew * ps, 4):.4f}",
        f"arbiter_offset_ps = {up(arbiter.point * ps, 4):.4f}",
        f"resolve_ps = {up(max(arbiter.resolve.values()) * ps, 2):.2f}",
        f"launch_difference_ps = {signed(skews.launch_difference * ps, 4):.4f}",
        f"stage_difference_c0_ps = {signed(skews.stage_difference(0) * ps, 4):.4f}",
        f"stage_difference_c1_ps = {signed(skews.stage_difference(1) * ps, 4):.4f}",
        f"arbiter_point_ps = {signed(arbiter.point * ps, 4):.4f}",
    ]


def notes(figures, corner):
    """Lines for stderr: each arm difference, the bracket and the resolve trials."""
    skews, arbiter = figures.skews, figures.arbiter
    lines = []
    for (select, case), (top, bottom) in skews.launch.items():
        lines.append(f"{corner.name}: launch into C={select}, {case}: XT {top * 1e12:.4f} ps, "
                     f"XB {bottom * 1e12:.4f} ps")
    for (select, case), (top, bottom) in skews.stage.items():
        lines.append(f"{corner.name}: stage C={select}, {case}: T arm {top * 1e12:.4f} ps, "
                     f"B arm {bottom * 1e12:.4f} ps")
    bracket = arbiter.bracket
    lines.append(f"{corner.name}: {len(arbiter.trials)} arbiter trials, closed in the bracket "
                 f"{bracket.low:+g} to {bracket.high:+g} ps")
    for direction, moment in arbiter.resolve.items():
        lines.append(f"{corner.name}: resolve trial {direction}: {moment * 1e12:.1f} ps")
    return lines


def say(text, stream=None):
    stream = sys.stdout if stream is None else stream
    stream.write(text + "\n")
    stream.flush()


def signoff_main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(prog="benches/race.py")
    parser.add_argument("--load", help="a capacitor added in the arm delay run, NODE=FARADS (xstage.mt=0.2f)")
    args = parser.parse_args(argv)
    try:
        load = parse_load(args.load) if args.load else None
        setup = spice.signoff_setup(environment, CELLS, "race")
        figures = measure(setup.corner, setup.folder, setup=setup, load=load,
                          note=lambda text: say(text, sys.stderr))
    except (spice.SpiceError, ValueError) as error:
        say(f"race bench failed: {error}", sys.stderr)
        return 1

    # print the figures on stdout and notes on stderr
    for line in figure_lines(figures):
        print(line, flush=True)
    for line in notes(figures, setup.corner):
        say(line, sys.stderr)
    return 0


# hand check

EXTRACTED = spice.ROOT / "build" / "extracted"
RUNS = spice.RUNS / "race"
HAND_LOAD = 2e-15
HAND_BAND = (0.7, 1.4)
HAND_RUNS = ("bare", "loaded")

# The added delay is taken as the added charge over the current at the crossing. MT rises slowly
# through the pass gate, so XMN4's gate is well short of the supply as YT crosses half way, and with
# the gate at the supply the hand figure came out 1.6 to 1.9 times smaller than the bench's (a trial
# on the first drawing of the race stage, script not kept). The current is therefore taken with MT at its level at the crossing in each run, and the two averaged.
HAND_CURRENTS = """
* supply, YT held half way, MT and the stage's inputs at the gate level
.param gate=0
Vpwr vpwr 0 {vdd}
Vselect c 0 0
Vt t 0 {gate}
Vb b 0 {gate}
Vgate xstage.mt 0 {gate}
Vyt yt 0 {vdd/2}
Xstage b c t 0 0 vpwr vpwr yb yt wb_racestage_1
"""


@dataclass
class Comparison:
    select: int
    case: str
    vdd: float
    capacitance: float
    difference: tuple  # B less T without and with the load (s)
    gates: tuple  # MT as YT crosses half the supply, without and with the load (V)
    currents: tuple  # current that moves YT at those gate levels, with YT half way (A)

    @property
    def arm(self):
        """The arm that ends at YT."""
        return "t" if self.select == 0 else "b"

    @property
    def yt_edge(self):
        return "fall" if self.case.startswith("rise") else "rise"

    @property
    def slowed(self):
        """Added delay of the loaded arm, from the change of B less T."""
        change = self.difference[1] - self.difference[0]
        return change if self.arm == "b" else -change

    @property
    def current(self):
        return sum(self.currents) / 2

    @property
    def hand(self):
        return self.capacitance * (self.vdd / 2) / self.current

    @property
    def ratio(self):
        return self.slowed / self.hand

    @property
    def passed(self):
        return self.slowed > 0 and HAND_BAND[0] <= self.ratio <= HAND_BAND[1]


def hand_cases():
    return [(select, case) for select in SELECTS for case in CASES]


def current_parts(corner, gates):
    """Title, circuit and control of the operating points: two gate levels for each case."""
    control = ["set numdgt=12"]
    for select, case in hand_cases():
        sign = "-" if case.startswith("rise") else ""
        for run, level in zip(HAND_RUNS, gates[(select, case)]):
            name = f"current_c{select}_{case}_{run}"
            control += [f"alterparam gate = {number(level)}", "reset", "op", f"let {name} = {sign}i(vyt)",
                        f"print {name}"]
    title = f"wb_racestage_1 YT currents at the gate levels of the arm delay runs, {corner.name}"
    return title, HAND_CURRENTS, "\n".join(control)


def gate_levels(values, vdd):
    """MT as YT crosses half the supply, for each case; it must lie within the supply."""
    names = [f"gate_c{select}_{case}" for select, case in hand_cases()]
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError(f"missing measurement(s): {', '.join(missing)}")
    for name in names:
        if not 0 <= values[name] <= vdd:
            raise spice.SpiceError(f"{name} is {values[name]:.4g} V, outside 0 to {vdd:g} V")
    return {(select, case): values[f"gate_c{select}_{case}"] for select, case in hand_cases()}


def currents(values):
    """Current that moves YT for each case and run; it must move YT the way it switches."""
    names = [f"current_c{select}_{case}_{run}" for select, case in hand_cases() for run in HAND_RUNS]
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError(f"missing measurement(s): {', '.join(missing)}")
    for name in names:
        if not values[name] > 0:
            raise spice.SpiceError(f"{name} is {values[name] * 1e6:.4g} uA, so YT would not switch")
    return {(select, case): tuple(values[f"current_c{select}_{case}_{run}"] for run in HAND_RUNS)
            for select, case in hand_cases()}


def comparisons(bare, loaded, measured, vdd, capacitance):
    """Each case's bench and hand figures, from the logs of the two arm delay runs and the operating points."""
    runs = [(skews(values, vdd), gate_levels(values, vdd)) for values in (bare, loaded)]
    found = currents(measured)
    result = []
    for select, case in hand_cases():
        difference = tuple(arm_skews.stage[(select, case)][1] - arm_skews.stage[(select, case)][0]
                           for arm_skews, _ in runs)
        gates = tuple(levels[(select, case)] for _, levels in runs)
        result.append(Comparison(select, case, vdd, capacitance, difference, gates, found[(select, case)]))
    return result


def hand_check(corner, cells=EXTRACTED, runs=RUNS, capacitance=HAND_LOAD, note=print):
    """Arm delays without and with the added load on YT, then the currents at the gate levels they reached."""
    folder = Path(runs) / f"hand_{corner.name}"
    logs = []
    for run, load in zip(HAND_RUNS, (None, ("yt", capacitance))):
        note(f"{corner.name}: arm delays, {run}, in {folder / run}")
        output = spice.run(assemble(skew_parts(corner, load, gates=True), corner, cells), folder / run)
        logs.append(spice.read(output))
    levels = [gate_levels(values, corner.vdd) for values in logs]
    gates = {key: tuple(found[key] for found in levels) for key in hand_cases()}
    note(f"{corner.name}: YT currents in {folder / 'currents'}")
    output = spice.run(assemble(current_parts(corner, gates), corner, cells), folder / "currents")
    return comparisons(*logs, spice.read(output), corner.vdd, capacitance)


def hand_lines(name, found):
    lines = []
    for item in found:
        arm = item.arm.upper()
        verdict = "pass" if item.passed else "MISS"
        if item.slowed <= 0:
            verdict += f", the loaded {arm} arm is not the slower"
        elif not item.passed:
            verdict += f", outside {HAND_BAND[0]:g} to {HAND_BAND[1]:g}"
        lines += [
            f"{name}  C={item.select}, {item.case}: YT {item.yt_edge}s, MT at {item.gates[0]:.3f} and "
            f"{item.gates[1]:.3f} V, current {item.currents[0] * 1e6:.1f} and {item.currents[1] * 1e6:.1f} uA",
            f"{name}  C={item.select}, {item.case}: B less T {item.difference[0] * 1e12:+.4f} ps, "
            f"{item.difference[1] * 1e12:+.4f} ps loaded, {arm} arm slowed by {item.slowed * 1e12:.3f} ps, "
            f"hand {item.hand * 1e12:.3f} ps, ratio {item.ratio:.3f}, {verdict}",
        ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wanderbits.race")
    commands = parser.add_subparsers(dest="command", required=True)
    hand = commands.add_parser("hand", help="compare the arm delay added by a capacitor on YT with a hand figure")
    hand.add_argument("--corners", nargs="+", default=["tt_025C_1v80"], choices=list(spice.CORNERS))
    hand.add_argument("--cells", default=str(EXTRACTED), help="folder of the extracted netlists")
    hand.add_argument("--runs", default=str(RUNS), help="folder that holds the run folders")
    hand.add_argument("--capacitance", default=f"{HAND_LOAD * 1e15:g}f",
                      help="capacitor added on YT (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        _, capacitance = parse_load(f"yt={args.capacitance}")
    except ValueError:
        parser.error(f"--capacitance {args.capacitance} is not a positive capacitance")

    # run the corners one after another
    missed = False
    for name in args.corners:
        try:
            found = hand_check(spice.CORNERS[name], args.cells, args.runs, capacitance, note=say)
        except spice.SpiceError as error:
            say(f"{name}: hand check failed: {error}", sys.stderr)
            missed = True
            continue
        for line in hand_lines(name, found):
            say(line)
        misses = sum(not item.passed for item in found)
        missed = missed or misses > 0
        say(f"{name}: {len(found) - misses} of {len(found)} cases within {HAND_BAND[0]:g} to {HAND_BAND[1]:g}"
            f" with the loaded arm the slower, {'pass' if not misses else 'MISS'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
