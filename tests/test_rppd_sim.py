import os
import re
import shutil
import subprocess

import pytest

from cicala.design import load_design
from cicala.kit import load_kit

RECORD = "designs/tia150.sized.toml"


def simulate(folder, resistors):
    """Resistance of each rppd at res_typ, from an ngspice operating point."""
    kit = load_kit()
    shutil.copy(kit.root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    lines = ["rppd lengths of the record", ".lib cornerRES.lib res_typ"]
    for name, device in resistors.items():
        lines += [f"V{name} p{name} 0 0.1", f"X{name} p{name} 0 0 rppd w={device.width_um}u l={device.length_um}u b=0"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print -0.1/i(V{name})" for name in resistors]
    lines += [".endc", ".end"]
    (folder / "rppd.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "rppd.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {match.group(1).upper(): float(match.group(2))
             for match in re.finditer(r"-0\.1/i\(v(\w+)\)\s*=\s*([-+0-9.eE]+)", run.stdout)}
    assert set(found) == set(resistors), run.stdout
    return found


def test_record_lengths_give_their_resistance(tmp_path):
    # the lengths come from the sheet and end resistance of the kit's files; ngspice runs the kit's model
    design = load_design(RECORD)
    found = simulate(tmp_path, design.resistors)
    for name, device in design.resistors.items():
        print(f"{name}: {device.ohms:g} Ohm wanted, {found[name]:.2f} Ohm simulated at l = {device.length_um} um")
        assert found[name] == pytest.approx(device.ohms, rel=0.01), name
