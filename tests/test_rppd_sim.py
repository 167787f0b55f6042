import pytest

from cicala.bench import simulate
from cicala.design import load_design

RECORD = "designs/tia150.sized.toml"


def resistances(folder, resistors):
    """Resistance of each rppd at res_typ, from an ngspice operating point."""
    lines = ["rppd lengths of the record", ".lib cornerRES.lib res_typ"]
    for name, device in resistors.items():
        lines += [f"V{name} p{name} 0 0.1", f"X{name} p{name} 0 0 rppd w={device.width_um}u l={device.length_um}u b=0"]
    lines += [".control", "op"]
    for name in resistors:
        lines += [f"let ohms_{name} = -0.1 / i(V{name})", f"print ohms_{name}"]
    lines += [".endc", ".end"]
    found = simulate("\n".join(lines) + "\n", folder, "rppd.sp")
    return {name: found[f"ohms_{name}".lower()] for name in resistors}


def test_record_lengths_give_their_resistance(tmp_path):
    # the lengths come from the sheet and end resistance of the kit's files; ngspice runs the kit's model
    design = load_design(RECORD)
    found = resistances(tmp_path, design.resistors)
    for name, device in design.resistors.items():
        print(f"{name}: {device.ohms:g} Ohm wanted, {found[name]:.2f} Ohm simulated at l = {device.length_um} um")
        assert found[name] == pytest.approx(device.ohms, rel=0.01), name
