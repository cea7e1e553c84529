"""Noise contributions read from ngspice's printout."""

import re
from pathlib import Path

import pytest

import noise

TOP = Path(__file__).resolve().parent.parent / "spice" / "gmc_bpf.spice"

PRINTED = """ngspice 12 -> print all
onoise.m.xdut.xcore.xota_a1.xmn1.msky130_fd_pr__nfet_01v8_lvt = 3.0000000000e-09
onoise.m.xdut.xcore.xota_a1.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.0000000000e-09
onoise.m.xdut.xcore.xota_a1.xmn1.msky130_fd_pr__nfet_01v8_lvt.id = 2.8284271247e-09
onoise.m.xdut.xreg_tune.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5 = 4.0000000000e-09
onoise.m.xdut.xreg_tune.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5.id = 4.0000000000e-09
onoise_r.xdut.xladder.xr1.rbody = 1.0000000000e-09
onoise_r.xdut.xladder.xr1.rbody_thermal = 1.0000000000e-09
onoise_r.xdut.xladder.xr1.rbody_1overf = 0.0000000000e+00
onoise_rsource_p = 2.0000000000e-09
onoise_rsource_p_thermal = 2.0000000000e-09
onoise_spectrum = 5.4772255751e-09
"""


def test_device_powers_takes_totals_once():
    powers = noise.device_powers(PRINTED)
    assert set(powers) == {
        "xdut.xcore.xota_a1.xmn1.msky130_fd_pr__nfet_01v8_lvt",
        "xdut.xreg_tune.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5",
        "xdut.xladder.xr1.rbody",
        "rsource_p",
    }
    assert sum(powers.values()) == pytest.approx(5.4772255751e-09 ** 2, rel=1e-9)
    assert powers["xdut.xreg_tune.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5"] == pytest.approx(16e-18)


def test_regulator_share_of_known_contributions():
    powers = noise.device_powers(PRINTED)
    own = {name: power for name, power in powers.items() if not name.startswith(noise.BENCH_PARTS)}
    share = noise.filter_bench.noise_share(own, noise.RAIL_PARTS)
    assert share == pytest.approx(100 * 17 / 26)


@pytest.mark.parametrize("printed", ["", "onoise_spectrum = 1e-9\n", "garbage = 1\n"])
def test_device_powers_refuses_a_printout_without_devices(printed):
    with pytest.raises(ValueError):
        noise.device_powers(printed)


def test_device_powers_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        noise.device_powers("onoise_r.xdut.xr1.rbody = 1.0e-9x\n")


def top_instances():
    text = TOP.read_text()
    body = text[text.index(".subckt gmc_bpf"):text.index(".ends gmc_bpf")]
    names = re.findall(r"(?mi)^(x\w+)\s", body)
    assert len(names) >= 10, f"read only {names} from {TOP}"
    return [name.lower() for name in names]


def test_every_block_but_the_signal_path_is_a_rail_part():
    for name in top_instances():
        owners = [part for part in noise.RAIL_PARTS + noise.SIGNAL_PARTS if part == f"xdut.{name}."]
        assert len(owners) == 1, f"{name} is claimed by {owners}"


def test_regulator_share_over_every_block_of_the_top():
    names = top_instances()
    lines = ["ngspice 12 -> print all"]
    for index, name in enumerate(names, start=1):
        lines.append(f"onoise_r.xdut.{name}.xr1.rbody = {index * 1e-9:.10e}")
    lines.append("onoise_rsource_p = 5.0000000000e-09")
    powers = noise.device_powers("\n".join(lines) + "\n")
    own = {name: power for name, power in powers.items() if not name.startswith(noise.BENCH_PARTS)}

    signal = sum((index * 1e-9) ** 2 for index, name in enumerate(names, start=1)
                 if f"xdut.{name}." in noise.SIGNAL_PARTS)
    total = sum((index * 1e-9) ** 2 for index in range(1, len(names) + 1))
    share = noise.filter_bench.noise_share(own, noise.RAIL_PARTS)
    assert share == pytest.approx(100 * (total - signal) / total)
