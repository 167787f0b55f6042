"""Hand design of the rppd-loaded tia for one turn count, from the gm/ID tables at the typical member; each study
of the sizing takes it as its first trial, so that no study starts from the record that it replaces."""

import dataclasses
import math

import numpy as np

from cicala import descent, gmid

TYPICAL = "tt"
DEVICE = "sg13_lv_nmos"
# the tables' middle finger width and their least length, the fastest device
FINGER_WIDTH_UM = 2.0
LENGTH_UM = 0.13
# The rppd load sets the core's current from VDD - VGS, so the fast high-supply members draw about 1.3 times
# the typical current (9.38 against 7.57 mA on the 16,030 um2 record, main at 7d27ecf); the typical current is
# the held supply current over that.
CURRENT_SPREAD = 1.3
# the post-stage's gain, from the plan's budget
POST_GAIN = 1.7
# M3's drain sits this far under VDD at the typical member
POST_DROP_V = 0.35
# widths of the resistors, each long enough for the kit's least body over the range's resistances
RESISTOR_WIDTH_UM = {"rl": 4.0, "rf": 1.0, "rd": 4.0}
# passes of the core's operating point, each with the input capacitance of the last
PASSES = 4
# the gate voltages that the core may sit at
GATE_V = (0.4, 1.0)


class HandError(Exception):
    pass


@dataclasses.dataclass
class Hand:
    sizes: dict
    steps: list  # what each step chose, for the report


def _grid(value, low, high, step=None):
    return descent.Axis("", low, high, step).snap(value)


def _held(evaluator, figure):
    return float(evaluator.member_bounds[figure][evaluator.names.index(TYPICAL)])


def core(evaluator, table):
    """M1, M3, RL, RF and RD: M1 at the densest current that still gives the core the gain that the held
    transimpedance and bandwidth ask of a feedback stage, Zt BW = A / (2 pi C), with half of the current in
    each stage and the post-stage at its budgeted gain."""
    inputs = evaluator.inputs
    vdd = evaluator.members[evaluator.names.index(TYPICAL)].vdd
    current = _held(evaluator, "op.idd_ma") * 1e-3 / CURRENT_SPREAD
    first = post = current / 2
    stage = 10 ** (_held(evaluator, "ac.zt_db") / 20) / POST_GAIN
    bandwidth = _held(evaluator, "ac.bw_ghz") * 1e9

    gate = table.vgs_v[(table.vgs_v >= GATE_V[0]) & (table.vgs_v <= GATE_V[1])]
    ratio = np.array([table.lookup("gm_id", LENGTH_UM, vgs, FINGER_WIDTH_UM, vgs_v=vgs) for vgs in gate])
    steps = []
    capacitance = inputs.photodiode_ff * 1e-15
    for _ in range(PASSES):
        gain = 2 * math.pi * capacitance * stage * bandwidth
        able = np.flatnonzero(ratio * (vdd - gate) >= gain)
        if not len(able):
            raise HandError(f"no VGS from {GATE_V[0]:g} to {GATE_V[1]:g} V gives the core a gain of {gain:.2f}")
        index = int(able[-1])
        vgs = float(gate[index])
        width_m = first / table.lookup("id_w", LENGTH_UM, vgs, FINGER_WIDTH_UM, vgs_v=vgs)
        cgg = table.lookup("cgg_w", LENGTH_UM, vgs, FINGER_WIDTH_UM, vgs_v=vgs) * width_m
        cgd = table.lookup("cgd_w", LENGTH_UM, vgs, FINGER_WIDTH_UM, vgs_v=vgs) * width_m
        # the Miller part of Cgd, which the gate's own Cgg holds once
        capacitance = inputs.photodiode_ff * 1e-15 + cgg + gain * cgd
    steps.append(f"M1 at VGS {vgs:.2f} V and {first * 1e3:.2f} mA for a core gain of {gain:.2f} with "
                 f"{capacitance * 1e15:.0f} fF at IN ({PASSES} passes)")

    transconductance = float(ratio[index]) * first
    load = (vdd - vgs) / first
    feedback = stage * (1 + gain) / gain + 1 / transconductance
    drain = vdd - POST_DROP_V
    width3_m = post / table.lookup("id_w", LENGTH_UM, drain, FINGER_WIDTH_UM, vgs_v=vgs)
    transconductance3 = table.lookup("gm_id", LENGTH_UM, drain, FINGER_WIDTH_UM, vgs_v=vgs) * post
    drain_load = min(POST_GAIN / transconductance3, POST_DROP_V / post)
    steps.append(f"RL {load:.0f} Ohm and RF {feedback:.0f} Ohm for {stage:.0f} Ohm in the core, M3 "
                 f"{width3_m * 1e6:.0f} um at {post * 1e3:.2f} mA and RD {drain_load:.0f} Ohm for a gain of "
                 f"{transconductance3 * drain_load:.2f}")

    ranges, grid = inputs.ranges, inputs.steps
    sizes = {}
    for prefix, width in (("m1", width_m), ("m3", width3_m)):
        sizes.update({f"{prefix}_finger_width_um": FINGER_WIDTH_UM,
                      f"{prefix}_fingers": _grid(width * 1e6 / FINGER_WIDTH_UM, *ranges[f"{prefix}_fingers"]),
                      f"{prefix}_length_um": LENGTH_UM})
    for prefix, ohms in (("rl", load), ("rf", feedback), ("rd", drain_load)):
        sizes[f"{prefix}_ohms"] = _grid(ohms, *ranges[f"{prefix}_ohms"], grid["ohms"])
        sizes[f"{prefix}_width_um"] = _grid(RESISTOR_WIDTH_UM[prefix], *ranges[f"{prefix}_width_um"],
                                            grid["resistor_width_um"])
    return sizes, steps


def spiral(evaluator, sizes, turns):
    """The spiral of this turn count whose inductance gives the held bandwidth at the typical member within the
    held peaking: the least d_out of the range that reaches it, or the d_out of the greatest bandwidth where none
    does. Its track and space are the range's least, which give the most inductance for the area; the search
    widens them where the resistance or the resonance asks for it."""
    inputs = evaluator.inputs
    ranges, grid = inputs.ranges, inputs.steps
    track = {key: ranges[key][0] for key in ("spiral_width_um", "spiral_space_um")}
    typical = evaluator.names.index(TYPICAL)
    target, peaking = _held(evaluator, "ac.bw_ghz"), _held(evaluator, "ac.peaking_db")
    low, high = ranges["spiral_outer_um"]
    step = max(grid["spiral_outer_um"], round((high - low) / 70 / grid["spiral_outer_um"]) * grid["spiral_outer_um"])
    best = None
    for outer in np.arange(low, high + step / 2, step):
        trial = dict(sizes, spiral_turns=turns, spiral_outer_um=_grid(outer, low, high, grid["spiral_outer_um"]),
                     **track)
        found = evaluator(trial)
        if found.error is not None:
            continue
        bandwidth = float(found.figures["bw_ghz"][typical])
        if found.figures["peaking_db"][typical] > peaking:
            continue
        if bandwidth >= target:
            return trial, f"{turns} turns of {track['spiral_width_um']:g} um at {track['spiral_space_um']:g} um, " \
                          f"d_out {trial['spiral_outer_um']:g} um for {bandwidth:.2f} GHz at {TYPICAL}"
        if best is None or bandwidth > best[1]:
            best = (trial, bandwidth)
    if best is None:
        raise HandError(f"no spiral of {turns} turns of {track['spiral_width_um']:g} um at "
                        f"{track['spiral_space_um']:g} um in the range can be drawn and modelled within the peaking")
    trial, bandwidth = best
    return trial, f"{turns} turns of {track['spiral_width_um']:g} um at {track['spiral_space_um']:g} um, d_out " \
                  f"{trial['spiral_outer_um']:g} um for {bandwidth:.2f} GHz at {TYPICAL}, the most that it reaches"


def design(evaluator, turns):
    """The hand design of a turn count, from the typical member's table in the evaluator's folder."""
    if TYPICAL not in evaluator.names:
        raise HandError(f"the corner set has no member {TYPICAL}")
    member = evaluator.members[evaluator.names.index(TYPICAL)]
    try:
        table = gmid.load(gmid.table_path(evaluator.tables, DEVICE, member.mos_corner, member.temp_c), DEVICE)
    except gmid.GmidError as error:
        raise HandError(str(error)) from None
    sizes, steps = core(evaluator, table)
    sizes, words = spiral(evaluator, sizes, turns)
    return Hand(sizes, steps + [words])
