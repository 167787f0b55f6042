"""Time of one spiral model evaluation and of one subcircuit emission; a benchmark, not a test."""

import dataclasses
import statistics
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

from cicala.kit import load_kit
from cicala.layout import spiral as drawing
from cicala.spiral import current_sheet_h, loss_of, model_of, read_back, subcircuit, with_readings

EVALUATIONS = 2000
EMISSIONS = 50
DESIGN = Path(__file__).parents[1] / "designs/tia150.sized.toml"


def timed(step, count):
    times = []
    for _ in range(count):
        start = time.perf_counter()
        step()
        times.append(time.perf_counter() - start)
    return statistics.median(times), max(times)


def main():
    kit = load_kit()
    kit.substrate()
    layout = db.Layout()
    layout.dbu = 0.001
    geometry = drawing.read_design(DESIGN)
    drawing.draw(layout, geometry, kit)
    spiral = read_back(layout.cell("spiral"), kit)
    loss = loss_of(spiral, kit)

    # The subcircuit needs the Greenhouse and Magic readings of the drawn cell, which the views take once
    # per spiral, so they are read here once and not timed.
    with tempfile.TemporaryDirectory(prefix="cicala-magic-") as folder:
        read = with_readings(model_of(spiral, kit), layout.cell("spiral"), kit, folder)

    # what the optimiser asks of one candidate: L, and R at the bandwidth target
    def evaluation():
        current_sheet_h(spiral.turns, spiral.outer_um, spiral.inner_um, spiral.shape)
        loss.ohms(5e9)

    # the ladder fit, the capacitances, the resonance and the text
    def emission():
        model = dataclasses.replace(model_of(spiral, kit), greenhouse_h=read.greenhouse_h, magic_f=read.magic_f)
        subcircuit(model, "spiral.gds")
        return model.resonance_hz

    evaluation_median, evaluation_worst = timed(evaluation, EVALUATIONS)
    emission_median, emission_worst = timed(emission, EMISSIONS)
    print(f"spiral of {DESIGN.name}: {geometry.turns} turns, w = {geometry.width_um:g} um, "
          f"d_out = {geometry.outer_um:g} um")
    print(f"model evaluation: median {evaluation_median * 1e3:.3f} ms, worst {evaluation_worst * 1e3:.3f} ms "
          f"over {EVALUATIONS} (target under 1 ms)")
    print(f"subcircuit emission: median {emission_median * 1e3:.1f} ms, worst {emission_worst * 1e3:.1f} ms "
          f"over {EMISSIONS} (target under 50 ms)")
    return 0 if evaluation_median < 1e-3 and emission_median < 50e-3 else 1


if __name__ == "__main__":
    sys.exit(main())
