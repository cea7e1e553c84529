"""Noise contributions read from ngspice's printout."""

import pytest

import noise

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
