#-------------------------------------------------------------------------------
# test_model.py  model fit on known cycles, and the model in Icarus
#-------------------------------------------------------------------------------
import shutil

import numpy
import pytest

from revramp import converter, model, ngspice, spectrum

VCM = converter.VCM
SHARE = 0.93


def stage(held, segment, gain, offset, bow, dac):
    """VO of a known stage, as the model writes it."""
    linear = VCM + gain * (held - VCM) - (gain - 1) * (dac[segment] - VCM) + offset
    return linear + bow * (linear - VCM) ** 2


TRACK = -0.0007


def cycle_values(output, level=VCM, moved=-0.05):
    """Printed values of a cycle whose VO moved after each sample was taken."""
    return {"fine_end": 2.3e-7, "residue": output + 0.001, "vcm_open": 0.8994, "vo_end": output + moved,
            "summing_end": 0.8994 + moved * SHARE, "q1_end": 1.8, "q2_end": 1.8,
            "vin_track": level, "vo_track": level + 0.01, "vcm_track": 0.8995,
            "summing_track": 0.8995 + (0.01 - TRACK) * SHARE}


def known_results(sets, shifts=(0.012, -0.013), thresholds=(1.027, 0.809)):
    results = []
    for name, active, segment, level, code in model.cycle_points():
        gain, offset, bow, dac = sets[active]
        shift = {4: shifts[0], 8: 0.0, 12: shifts[1]}[code]
        results.append(cycle_values(stage(level + TRACK, segment, gain, offset + shift, bow, dac), level))
    results.append({"threshold_high": thresholds[0] + 0.002, "threshold_low": thresholds[1] + 0.002})
    results.append({"summing_share": SHARE})
    return results


SETS = {"A": (1.9994, -0.0003, 0.0012, {-1: 0.3998, 0: VCM, 1: 1.4003}),
        "B": (2.0300, 0.0011, -0.0020, {-1: 0.4004, 0: VCM, 1: 1.3991})}


def test_fit_returns_each_set_own_parameters():
    params = model.fit(known_results(SETS))
    for active, (gain, offset, bow, dac) in SETS.items():
        tag = active.lower()
        assert params[f"gain_{tag}"] == pytest.approx(gain, abs=2e-5)
        assert params[f"offset_{tag}"] == pytest.approx(offset, abs=2e-6)
        assert params[f"bow_{tag}"] == pytest.approx(bow, abs=2e-4)
        assert params[f"dac_low_{tag}"] == pytest.approx(dac[-1], abs=2e-5)
        assert params[f"dac_high_{tag}"] == pytest.approx(dac[1], abs=2e-5)
    assert params["track_offset"] == pytest.approx(TRACK, abs=1e-9)
    assert params["shift_4"] == pytest.approx(0.012, abs=2e-5)
    assert params["shift_8"] == 0.0
    assert params["shift_12"] == pytest.approx(-0.013, abs=2e-5)
    assert params["shift_6"] == pytest.approx(0.012 * 0.375 + 0.013 * 0.125, abs=2e-5)
    assert params["threshold_high"] == pytest.approx(1.027)
    assert params["threshold_low"] == pytest.approx(0.809)


def test_measured_code_keeps_its_own_overshoot():
    measured = {4: 0.012, 8: 0.0, 12: -0.012, 6: 0.008}
    table = model.shift_table(measured)
    assert table["shift_6"] == pytest.approx(0.008)
    assert table["shift_4"] == pytest.approx(0.012) and table["shift_12"] == pytest.approx(-0.012)
    # the 2 mV that code 6 leaves off the line is spread to codes 5 and 7 by half
    assert table["shift_5"] == pytest.approx(0.009 + 0.001)
    assert table["shift_7"] == pytest.approx(0.003 + 0.001)
    assert table["shift_9"] == pytest.approx(-0.003)
    assert table["shift_0"] == pytest.approx(0.024) and table["shift_15"] == pytest.approx(-0.021)


def test_overshoot_needs_the_three_codes():
    with pytest.raises(ValueError, match="codes 4, 8 and 12"):
        model.shift_table({4: 0.012, 8: 0.0})


def test_held_sample_follows_the_charge_not_vo():
    values = cycle_values(0.9, moved=-0.05)
    assert model.held_sample(values, SHARE) == pytest.approx(0.9, abs=1e-9)
    assert model.tracked_sample(values, SHARE) == pytest.approx(VCM + TRACK, abs=1e-9)
    assert model.held_sample(values, SHARE) != pytest.approx(values["vo_end"], abs=1e-3)


def test_timed_out_cycle_fails():
    results = known_results(SETS)
    results[0]["q2_end"] = 0.0
    with pytest.raises(ngspice.SimulationError, match="timed out"):
        model.fit(results)


def test_share_outside_a_set_fails():
    results = known_results(SETS)
    results[-1]["summing_share"] = 0.4
    with pytest.raises(ngspice.SimulationError, match="not a set's share"):
        model.fit(results)


def test_missing_result_fails():
    with pytest.raises(ValueError, match="fit results"):
        model.fit(known_results(SETS)[:-1])




@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model tests")
    return model.compile_model(tmp_path_factory.mktemp("model"))


def test_ideal_model_is_the_ideal_stage(image, tmp_path):
    levels = numpy.linspace(0.38, 1.42, 97)
    codes = model.simulate(image, model.ideal_params(), [(level, 8) for level in levels], tmp_path, "ideal")
    assert [int(code) for code in codes] == [converter.ideal_transfer(level) for level in levels]


def test_offset_moves_every_code_and_trim_moves_it_back(image, tmp_path):
    levels = [0.5, 0.7, 0.9, 1.1, 1.3]
    params = dict(model.ideal_params(), offset_a=0.004, offset_b=0.004, **model.shift_table({4: 0.012, 8: 0.0, 12: -0.012}))
    ideal = model.simulate(image, model.ideal_params(), [(level, 8) for level in levels], tmp_path, "ideal")
    high = model.simulate(image, params, [(level, 8) for level in levels], tmp_path, "high")
    trimmed = model.simulate(image, params, [(level, 9) for level in levels], tmp_path, "trimmed")
    assert list(high - ideal) == [4] * len(levels)
    assert max(abs(trimmed - ideal)) <= 1


def test_gain_error_lowers_sndr(image, tmp_path):
    levels = spectrum.sine_levels(1024, 127, spectrum.TEST_LEVEL_DBFS)
    ideal = spectrum.measure(model.simulate(image, model.ideal_params(), [(level, 8) for level in levels], tmp_path, "ideal"), 127)
    params = dict(model.ideal_params(), gain_b=2.03)
    slipped = spectrum.measure(model.simulate(image, params, [(level, 8) for level in levels], tmp_path, "slipped"), 127)
    assert ideal.sndr_db == pytest.approx(spectrum.IDEAL_SNDR_DB, abs=0.3)
    assert slipped.sndr_db < ideal.sndr_db - 6


def test_missing_parameter_fails(image, tmp_path):
    params = model.ideal_params()
    del params["bow_a"]
    with pytest.raises(ngspice.SimulationError, match="failed"):
        model.simulate(image, params, [(0.9, 8)], tmp_path, "missing")
    assert "bow_a is missing" in (tmp_path / "missing.log").read_text()
