"""Post scripts of the deck benches on written records with known answers."""

import numpy as np
import pytest

import core
import filter_bench
import stability
import startup
import tuning
from test_measure import bandpass, tian_runs


def figures(capsys):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines() if "=" in line)}


def write_complex(path, freq, vector):
    np.savetxt(path, np.column_stack([freq, vector.real, vector.imag]))


# core bench rails
def write_rails(folder, errors):
    for point, (tune_error, aux_error) in errors.items():
        (folder / f"core_rails_{point}.txt").write_text(
            f" 3.3e+00  {tune_error:.10e}  3.3e+00 {aux_error:.10e} \n")


def test_core_rails_within_a_millivolt_pass(tmp_path, capsys):
    write_rails(tmp_path, {"1.2": (0.002, -0.6), "1.8": (-0.9, 0.004)})
    core.check_rails(tmp_path)
    found = figures(capsys)
    assert found["rail_aux_error_1v2_mv"] == pytest.approx(-0.6)
    assert found["rail_tune_error_1v8_mv"] == pytest.approx(-0.9)


@pytest.mark.parametrize("errors", [{"1.2": (1.5, 0.0), "1.8": (0.0, 0.0)},
                                    {"1.2": (0.0, 0.0), "1.8": (0.0, -1.2)}])
def test_core_rail_off_by_more_than_a_millivolt_fails(tmp_path, errors):
    write_rails(tmp_path, errors)
    with pytest.raises(ValueError, match="mV from its target"):
        core.check_rails(tmp_path)


def test_core_rails_refuse_a_garbled_record(tmp_path):
    write_rails(tmp_path, {"1.2": (0.0, 0.0)})
    (tmp_path / "core_rails_1.8.txt").write_text("3.3 0.1\n")
    with pytest.raises(ValueError):
        core.check_rails(tmp_path)


# tuning
def test_tuning_reads_both_ends(tmp_path, monkeypatch, capsys):
    freq = np.logspace(7, np.log10(6e8), 711)
    write_complex(tmp_path / "tuning_1.2.txt", freq, bandpass(freq, f0=170e6))
    write_complex(tmp_path / "tuning_1.8.txt", freq, bandpass(freq, f0=240e6, k=2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tuning.main()
    found = figures(capsys)
    assert found["f0_low_mhz"] == pytest.approx(170, abs=0.05)
    assert found["f0_high_mhz"] == pytest.approx(240, abs=0.05)
    assert found["gain_high_db"] == pytest.approx(6.02, abs=0.02)


def test_tuning_fails_on_a_missing_record(tmp_path, monkeypatch):
    freq = np.linspace(60e6, 400e6, 681)
    write_complex(tmp_path / "tuning_1.2.txt", freq, bandpass(freq, f0=170e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        tuning.main()


# stability
def stability_records(folder, poles):
    freq = np.logspace(3, 9, 121)
    for index, (vtune, code) in enumerate([(v, c) for v in ("1.2", "1.8") for c in ("0", "15", "-1")]):
        rail_tune = float(vtune) - 0.001
        np.savetxt(folder / f"stability_{vtune}_{code}_op.txt",
                   [[0, rail_tune, 0, 0.98 * rail_tune, 0, 2.3 + index * 0.01, 0, 2.2]])
        for loop in ("tune", "aux"):
            v_amp, v_drive, i_return, _ = tian_runs(freq, a0=1000.0, pole=1e4, r_out=1e3,
                                                   r_load=1e3, c_load=1 / (2 * np.pi * 1e3 * poles[loop][index]))
            stem = folder / f"stability_{vtune}_{code}_{loop}"
            columns = np.column_stack([freq, v_amp.real, v_amp.imag, freq, v_drive.real, v_drive.imag])
            np.savetxt(f"{stem}_v.txt", columns)
            np.savetxt(f"{stem}_i.txt", np.column_stack([freq, i_return.real, i_return.imag]))
            np.savetxt(f"{stem}_z.txt", np.column_stack([freq, np.full(freq.size, 10.0 + index), np.zeros(freq.size)]))


@pytest.mark.parametrize("order", [1, -1])
def test_stability_takes_the_worst_condition_in_either_order(tmp_path, monkeypatch, capsys, order):
    tune = [2e7, 4e7, 8e7, 1.6e8, 3.2e8, 6.4e8][::order]
    aux = [6.4e8, 3.2e8, 1.6e8, 8e7, 4e7, 2e7][::order]
    stability_records(tmp_path, {"tune": tune, "aux": aux})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability.main()
    found = figures(capsys)

    # the slowest second pole sets the worst margin of each loop
    freq = np.logspace(3, 9, 121)
    *_, expected = tian_runs(freq, a0=1000.0, pole=1e4, r_out=1e3, r_load=1e3, c_load=1 / (2 * np.pi * 1e3 * 2e7))
    worst, _ = filter_bench.phase_margin(freq, expected)
    assert found["pm_tune_deg"] == pytest.approx(worst, abs=0.5)
    assert found["pm_aux_deg"] == pytest.approx(worst, abs=0.5)
    assert found["pm_tune_deg"] < found["pm_tune_1p8_off_deg" if order == 1 else "pm_tune_1p2_c0_deg"]
    assert found["z_tune_2mhz_ohm"] == pytest.approx(14.0)
    assert found["gate_tune_v"] == pytest.approx(2.35)


def test_stability_gives_no_margin_where_the_rail_has_not_settled(tmp_path, monkeypatch, capsys):
    stability_records(tmp_path, {"tune": [2e7] * 6, "aux": [2e7] * 6})
    # rail_tune 20 mV short of vtune at code off, as a transient operating point inside an
    # oscillation leaves it; that condition's AC records are not read
    np.savetxt(tmp_path / "stability_1.2_-1_op.txt", [[0, 1.18, 0, 1.15, 0, 2.3, 0, 2.2]])
    for loop in ("tune", "aux"):
        (tmp_path / f"stability_1.2_-1_{loop}_v.txt").write_text("not a record\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability.main()
    found = figures(capsys)
    assert found["pm_tune_deg"] == 0.0
    assert found["pm_aux_deg"] == 0.0
    assert found["pm_tune_1p2_off_deg"] == 0.0
    assert found["pm_tune_1p2_c0_deg"] > 0.0


def test_stability_fails_on_a_missing_run(tmp_path, monkeypatch):
    stability_records(tmp_path, {"tune": [2e7] * 6, "aux": [2e7] * 6})
    (tmp_path / "stability_1.8_15_aux_i.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        stability.main()


# start-up
DROOP_START, DROOP_END = 40e-6, 52e-6


def droop_record(folder, case, dip, tau):
    """Rails that fall by dip (a share) during the droop and recover with tau after it."""
    time = np.linspace(0, 100e-6, 20001)
    vdd = np.where((time >= DROOP_START) & (time < DROOP_END), 2.85, 3.3)
    recovering = np.exp(-np.maximum(time - DROOP_END, 0) / tau)
    shape = np.where(time < DROOP_START, 0.0, np.where(time < DROOP_END, 1.0, recovering)) * dip
    np.savetxt(folder / f"startup_{case}.txt",
               np.column_stack([time, 1.8 * (1 - shape), time, 1.76 * (1 - shape), time, vdd]))


def startup_records(folder, taus, droops=None):
    for case, tau in taus.items():
        ramp = startup.CASES[case]
        time = np.linspace(0, ramp + 40e-6, 40001)
        start = 0.9 * ramp
        tune = 1.8 * (1 - np.exp(-np.maximum(time - start, 0) / tau))
        aux = 1.76 * (1 - np.exp(-np.maximum(time - start, 0) / (tau / 2)))
        aux = aux + 0.05 * np.exp(-((time - start - 2e-6) / 0.3e-6) ** 2)
        vdd = np.minimum(time / ramp, 1) * 3.3
        np.savetxt(folder / f"startup_{case}.txt", np.column_stack([time, tune, time, aux, time, vdd]))
    for case, (dip, tau) in (droops or {"285": (0.002, 1e-7), "250": (0.005, 1e-7)}).items():
        droop_record(folder, case, dip, tau)


@pytest.mark.parametrize("slow", ["1", "100"])
def test_startup_takes_the_slowest_case(tmp_path, monkeypatch, capsys, slow):
    taus = {case: 1e-6 for case in startup.CASES}
    taus[slow] = 3e-6
    startup_records(tmp_path, taus)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main()
    found = figures(capsys)
    assert found["settle_us"] == pytest.approx(3 * np.log(100), rel=2e-3)
    assert found["rail_peak_v"] > 1.76


def test_startup_fails_on_a_garbled_record(tmp_path, monkeypatch):
    startup_records(tmp_path, {case: 1e-6 for case in startup.CASES})
    (tmp_path / "startup_10.txt").write_text("0 1.0 0\n1e-6 garbled 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        startup.main()


def test_startup_droops_give_shift_and_recovery(tmp_path, monkeypatch, capsys):
    startup_records(tmp_path, {case: 1e-6 for case in startup.CASES},
                    droops={"285": (0.006, 1e-7), "250": (0.5, 4e-6)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main()
    found = figures(capsys)
    assert found["droop_shift_pct"] == pytest.approx(0.6, rel=1e-3)
    assert found["droop_recovery_us"] == pytest.approx(4 * np.log(50), rel=0.01)
    assert found["settle_us"] == pytest.approx(np.log(100), rel=2e-3)


def test_startup_fails_without_a_droop(tmp_path, monkeypatch):
    startup_records(tmp_path, {case: 1e-6 for case in startup.CASES})
    time = np.linspace(0, 100e-6, 2001)
    flat = np.column_stack([time, np.full(time.size, 1.8), time, np.full(time.size, 1.76), time, np.full(time.size, 3.3)])
    np.savetxt(tmp_path / "startup_250.txt", flat)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no supply droop"):
        startup.main()


def test_startup_fails_when_a_droop_leaves_the_rail_elsewhere(tmp_path, monkeypatch):
    startup_records(tmp_path, {case: 1e-6 for case in startup.CASES},
                    droops={"285": (0.002, 1e-7), "250": (0.5, 1.0)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        startup.main()
