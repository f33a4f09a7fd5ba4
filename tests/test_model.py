import dataclasses

import numpy as np
import pytest

from dawnreadout import blocks, figures, model, model_bench, population, trim

UNIT = 1 / model.TRIM_UNITS


def injection(**changes):
    values = dict(source_active=0.8, resistance_active=2.5e5, source_blind=0.8,
                  resistance_blind=2.5e5, active_fraction=61 / 64, blind_main=289 / 320,
                  slice_weights=tuple(UNIT * (1 << bit) for bit in range(5)))
    values.update(changes)
    return model.Injection(**values)


def readout(cint=2e-12):
    return model.Readout(cint={3: cint}, open_loop_gain=1e5, vc_zero=1.0, follower=(1.0, 0.62),
                         mid_scale=1.62)


def channel(temp=25.0, **changes):
    # equal elements: the blind one is given the pixel's duty and no scene
    blind = dataclasses.replace(model.PIXEL, kscene=0.0)
    return model.Channel(3.3, temp, injection(**changes), readout(), blind=blind)


# KNOWN ANSWERS

def test_no_mismatch_gives_no_pedestal():
    assert abs(channel().pedestal(16, 3)) < 1e-6


def test_mismatch_moves_pedestal_with_its_sign():
    # a pixel 3 % low draws more current from x, so vc rises
    low = dataclasses.replace(model.PIXEL, rfactor=0.97)
    pedestal = channel().pedestal(16, 3, pixel=low)
    # 3 % of about 95 nA over 130 us on 2 pF is about 0.19 V
    assert 0.12 < pedestal < 0.26


def test_doubling_cint_halves_gain():
    single, double = readout(2e-12), readout(4e-12)
    assert double.gain(3) == pytest.approx(single.gain(3) / 2, rel=1e-9)
    charge = 0.2e-12
    assert (double.out(charge, 3) - 1.62) == pytest.approx((single.out(charge, 3) - 1.62) / 2,
                                                           rel=1e-9)


def test_gain_is_one_over_cint():
    assert readout(2e-12).gain(3) == pytest.approx(-0.5e12, rel=1e-4)


def test_higher_code_lowers_pedestal_by_one_step():
    plant = channel()
    step = plant.pedestal(16, 3) - plant.pedestal(17, 3)
    # one unit of 1/320 of about 95 nA for 130 us on 2 pF is about 19 mV
    assert 0.012 < step < 0.026


def test_warmer_scene_raises_output():
    plant = channel()
    assert plant.out(16, 3, scene=35.0) > plant.out(16, 3, scene=30.0) > plant.out(16, 3)


def test_line_start_charge_scales_with_the_blind_current():
    found = injection(line_start_charge=50e-15, line_start_current=100e-9)
    assert found.line_start(200e-9) == pytest.approx(100e-15)
    assert found.line_start(50e-9) == pytest.approx(25e-15)


def test_line_start_charge_reaches_a_continuous_line_only():
    base = channel()
    kicked = channel(line_start_charge=50e-15, line_start_current=100e-9)
    _, blind = base.injection.currents(base.pixel.resistance(25 + model.KELVIN + base.pixel.idle_rise(25, 25, 0.0)),
                                       base.blind.resistance(25 + model.KELVIN + base.blind.idle_rise(25, 25, 0.0)))
    added = kicked.charge(16) - base.charge(16)
    assert added == pytest.approx(50e-15 * blind / 100e-9, rel=1e-9)
    assert kicked.charge(16, continuous=False) == pytest.approx(base.charge(16), rel=1e-12)


def test_line_start_charge_without_its_current_fails():
    with pytest.raises(model.ModelError, match="blind current"):
        channel(line_start_charge=50e-15).charge(16)


def test_swapped_trim_sign_is_refused():
    swapped = injection(slice_weights=tuple(-UNIT * (1 << bit) for bit in range(5)))
    with pytest.raises(model.ModelError, match="sign"):
        swapped.check_trim()
    plant = model.Channel(3.3, 25.0, swapped, readout())
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 1e3 * float(plant.pedestal(code, 3)))


def test_half_weight_top_slice_steps_back():
    # slice 16 at 8 units: code 16 drives 7 units less than code 15
    half = injection(slice_weights=(UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT, 8 * UNIT))
    steps = half.steps()
    assert steps[15] == pytest.approx(-7.0)
    assert steps.min() == pytest.approx(-7.0)
    assert np.delete(steps, 15) == pytest.approx(np.ones(30))


def test_binary_weights_step_one_unit():
    injection().check_trim()
    assert injection().steps() == pytest.approx(np.ones(31))


def test_non_monotonic_pairs_counted():
    pairs = injection(slice_weights=(np.full(3, UNIT), np.full(3, 2 * UNIT), np.full(3, 4 * UNIT),
                                     np.full(3, 8 * UNIT), np.array([16, 8, 14.5]) * UNIT))
    assert population.non_monotonic(pairs) == 2


@pytest.mark.parametrize("code", [-1, 32])
def test_code_out_of_range_fails(code):
    with pytest.raises(model.ModelError):
        injection().blind_fraction(code)


def test_missing_gain_code_fails():
    with pytest.raises(model.ModelError):
        readout().vc(0.0, 5)


def test_idle_element_cools_toward_its_scene():
    start = model.PIXEL.start_rise(25.0, 25.0)
    assert model.PIXEL.idle_rise(25.0, 25.0, 0.0) == pytest.approx(start)
    assert model.PIXEL.idle_rise(25.0, 25.0, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert 0 < model.PIXEL.idle_rise(25.0, 25.0, 1e-3) < start


# BLOCK PARAMETERS

def test_injection_recovered_from_a_linear_plant():
    truth = injection(source_active=0.83, resistance_active=2.6e5, source_blind=0.81,
                      resistance_blind=2.4e5, active_fraction=0.95, blind_main=0.9,
                      slice_weights=(0.003, 0.0065, 0.0125, 0.025, 0.05))
    temp, r0 = 25.0, 8e6
    pixel = model.Bolometer(r0=r0, duty=model.PIXEL.duty, kscene=model.PIXEL.kscene)
    blind = model.Bolometer(r0=r0, duty=model.BLIND.duty)

    def point(code=16, rfactor_active=1.0, rfactor_blind=1.0):
        ra = rfactor_active * pixel.resistance(temp + model.KELVIN + pixel.start_rise(temp, temp))
        rb = rfactor_blind * blind.resistance(temp + model.KELVIN + blind.start_rise(temp, temp))
        active, blind_current = truth.currents(ra, rb)
        return active, blind_current, float(truth.into_x(ra, rb, code))

    found = blocks.injection_from_points(3.3, temp, r0, point)
    for name in ("source_active", "resistance_active", "source_blind", "resistance_blind",
                 "active_fraction", "blind_main"):
        assert getattr(found, name) == pytest.approx(getattr(truth, name), rel=1e-6)
    assert found.slice_weights == pytest.approx(truth.slice_weights, rel=1e-6)


def readout_runs(cint=2e-12, gain=-1e5, zero=1.0, unit=4e-9):
    runs = {}
    for code, multiple in ((3, -1), (3, 0), (3, 1), (0, 1)):
        capacitance = cint if code == 3 else 0.9 * cint
        charge = multiple * unit * blocks.CHARGE_TIME
        vc = zero - charge / (capacitance * (1 + 1 / gain))
        x = -(vc - zero) / gain
        runs[(code, multiple)] = {"vc": vc, "x": x, "out": vc + 0.6, "mid": 1.6}
    return runs


def test_readout_recovered_from_runs():
    found = blocks.readout_from_runs(readout_runs(), 4e-9)
    assert found.cint[3] == pytest.approx(2e-12, rel=1e-6)
    assert found.cint[0] == pytest.approx(1.8e-12, rel=1e-6)
    assert found.open_loop_gain == pytest.approx(-1e5, rel=1e-3)
    assert found.gain(3) == pytest.approx(-0.5e12, rel=1e-3)


def test_readout_moving_with_the_charge_is_refused():
    runs = readout_runs()
    runs[(3, 1)]["vc"] = 1.2
    with pytest.raises(blocks.TesterError):
        blocks.readout_from_runs(runs, 4e-9)


def test_mismatch_header():
    header = (".lib /k/cornerMOShv.lib mos_ss\n.lib /k/cornerRES.lib res_wcs\n"
              ".option seed=1 reltol=1e-4\n")
    text = blocks.mismatch_header(header, 7)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "seed=7" in text
    with pytest.raises(blocks.TesterError):
        blocks.mismatch_header(".option seed=1\n", 2)


# CHANNEL COMPARISON

LOG = """start_vdd = 3.3
start_vlogic = 1.2
start_bias_v = 0.054
start_hold_v = 1.05
start_pixel_k = 0
start_blind_k = 0
code_window2_v = 1.2
code_window3_v = 1.2
out0_v = 1.667
out1_v = 1.650
out2_v = 1.80
out3_v = 1.90
"""


def test_channel_log_read():
    assert model_bench.read_channel(LOG, 3.3, 1.2) == {0: 1.667, 1: 1.65, 2: 1.8, 3: 1.9}


def test_channel_log_missing_line_fails():
    with pytest.raises(blocks.TesterError, match="out2_v"):
        model_bench.read_channel(LOG.replace("out2_v = 1.80\n", ""), 3.3, 1.2)


def test_channel_log_garbled_value_fails():
    with pytest.raises(blocks.TesterError):
        model_bench.read_channel(LOG.replace("out1_v = 1.650", "out1_v = 1.6.5"), 3.3, 1.2)


def test_channel_bad_start_is_refused():
    with pytest.raises(blocks.TesterError, match="start refused"):
        model_bench.read_channel(LOG.replace("start_hold_v = 1.05", "start_hold_v = 0.2"), 3.3, 1.2)


def test_channel_code_outside_its_window_is_refused():
    with pytest.raises(blocks.TesterError, match="code_next"):
        model_bench.read_channel(LOG.replace("code_window3_v = 1.2", "code_window3_v = 0.01"), 3.3, 1.2)


@pytest.mark.parametrize("first,second", [(0.010, 0.004), (0.004, 0.010)])
def test_error_picks_the_worst_line_both_orders(first, second):
    channel_outputs = {1: 1.6, 2: 1.7, 3: 1.8}
    model_outputs = {1: 1.6, 2: 1.7 + first, 3: 1.8 - second}
    assert model_bench.error_pct_fs(model_outputs, channel_outputs) == pytest.approx(1.0)


def test_trim_sources_present_each_code_in_the_read_before():
    sources = model_bench.trim_sources()
    assert len(sources) == model.TRIM_BITS
    # line 2 takes code 10 (bits 1 and 3) from cycle 100 of line 1
    change = model_bench.line_start(2) - model_bench.CODE_LEAD
    assert change == pytest.approx(463e-6)
    assert f"{change:.9g} {{vlogic}}" in sources[1] and f"{change:.9g} 0" in sources[4]


# POPULATION

def test_lockstep_trim_matches_one_pair_at_a_time():
    zeros = np.array([3.2, 11.8, 16.4, 25.6, 30.9])
    codes, centre, frames = population.production_trim(lambda c: 2.5 * (zeros - c), len(zeros))
    for index, zero in enumerate(zeros):
        assert codes[index] == trim.search(lambda c: 2.5 * (zero - c))[0]
    assert centre == pytest.approx(2.5 * (zeros - 16))
    assert 5 <= frames <= 7


def test_spreads_need_three_samples():
    with pytest.raises(model.ModelError):
        population.spreads([injection(), injection()])


def test_population_without_mismatch_trims_to_a_step():
    conditions = {condition: channel(temp=condition[1]) for condition in population.CONDITIONS}
    samples = [injection(source_active=0.8 * (1 + d)) for d in (-1e-4, 0.0, 1e-4)]
    result = population.run(conditions, population.spreads(samples), pairs=50)
    trimmed = result["after_mv"][(population.TRIM_VDD, population.TRIM_TEMP)]
    assert np.abs(trimmed).max() < 15          # within about half a step of 19 mV
    assert np.abs(result["before_mv"]).max() > 100


# NOISE

def test_responsivity_of_a_35c_scene():
    # 4.54 nW/K over G = 0.1 uW/K is 45 mK a kelvin, -5.5 %/K of about 95 nA
    # over 130 us: about 30 fC/K
    assert 25e-15 < channel().responsivity() < 38e-15


def test_netd_led_by_current_noise():
    value, terms = channel().netd(1e-15, 1e-6, 3, 2e-12)
    assert terms["current"] > 5 * max(terms["reset_ktc"], terms["hold_ktc"], terms["amplifier"])
    assert 0.025 < value < 0.040
    doubled, _ = channel().netd(2e-15, 1e-6, 3, 2e-12)
    assert doubled == pytest.approx(2 * value, rel=0.05)


def test_negative_noise_term_fails():
    with pytest.raises(model.ModelError):
        channel().netd(-1e-15, 1e-6, 3, 2e-12)


def test_channel_deck_reaches_the_sequencer_through_a_lowercase_link(tmp_path):
    # ngspice lowercases sim_args, so no path of the project may reach it
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck = model_bench.channel_deck({"header": str(header), "netlist": str(netlist)}, 0)
    models = [line for line in deck.splitlines() if "sim_args" in line]
    assert models == ['.model sequencer_model d_cosim simulation="ivlng" sim_args=["./sequencer.vvp"]']


# SLICE STEPS UNDER MISMATCH

def test_smallest_step_finds_a_backward_step():
    # slice 16 at 14.5 units: code 16 drives half a unit less than code 15
    steps = injection(slice_weights=tuple(UNIT * w for w in (1, 2, 4, 8, 14.5))).steps()
    assert model_bench.smallest_step({3: injection().steps(), 5: steps}) == (
        pytest.approx(-0.5), 16, 5)


@pytest.mark.parametrize("first,second,seed", [(0.7, 0.4, 2), (0.4, 0.7, 1)])
def test_smallest_step_picks_the_worst_seed_both_orders(first, second, seed):
    one, two = np.ones(31), np.ones(31)
    one[7], two[15] = first, second
    units, code, found = model_bench.smallest_step({1: one, 2: two})
    assert (units, code, found) == (pytest.approx(min(first, second)), 8 if seed == 1 else 16, seed)


@pytest.mark.parametrize("steps", [{}, {1: np.ones(30)}, {1: np.r_[np.ones(30), np.nan]},
                                   {1: np.ones(31), 2: None}])
def test_smallest_step_of_missing_or_garbled_steps_fails(steps):
    with pytest.raises(blocks.TesterError):
        model_bench.smallest_step(steps)


def test_slice_mismatch_report(capsys):
    backward = injection(slice_weights=tuple(UNIT * w for w in (1, 2, 4, 8, 14.5)))
    model_bench.report_slice_mismatch({1: injection(), 2: backward})
    values = figures.read(capsys.readouterr().out, ["seed1_step_min_units", "seed2_step16_units",
                                                    "step_min_mismatch_units",
                                                    "step_min_mismatch_code",
                                                    "step_min_mismatch_seed"])
    assert values == {"seed1_step_min_units": 1.0, "seed2_step16_units": -0.5,
                      "step_min_mismatch_units": -0.5, "step_min_mismatch_code": 16,
                      "step_min_mismatch_seed": 2}


# TRIM ERROR

def test_search_across_a_backward_step_misses_the_best_code_by_a_tenth():
    # fractions 15, 14.5, 15.5 units at codes 15, 16, 17 and the balance at
    # 14.8: the search ends on 16 (+0.3 units) and code 15 gives -0.2
    fractions = injection(slice_weights=tuple(UNIT * w for w in (1, 2, 4, 8, 14.5))).blind_fraction(
        np.arange(32)) * model.TRIM_UNITS - 289
    balance = np.array([14.8, 3.4])
    table = 2.0 * (balance[None, :] - fractions[:, None])
    codes, _, _ = population.production_trim(lambda trial: table[trial, [0, 1]], 2)
    errors, best = population.trim_errors(table, codes, 2.0)
    assert list(codes) == [16, 3] and list(best) == [15, 3]
    assert errors == pytest.approx([0.1, 0.0])


@pytest.mark.parametrize("first,second", [(3.0, -1.0), (-1.0, 3.0)])
def test_trim_error_takes_the_smaller_magnitude_both_orders(first, second):
    table = np.full((32, 1), 50.0)
    table[4, 0], table[9, 0] = first, second
    errors, best = population.trim_errors(table, np.array([4]), 4.0)
    assert best[0] == (9 if first == 3.0 else 4)
    assert errors[0] == pytest.approx(0.5 if first == 3.0 else 0.0)


@pytest.mark.parametrize("table,codes,step", [
    (np.zeros((31, 2)), np.array([1, 2]), 1.0),
    (np.r_[np.zeros((31, 2)), [[0.0, np.nan]]], np.array([1, 2]), 1.0),
    (np.zeros((32, 2)), np.array([1]), 1.0),
    (np.zeros((32, 2)), np.array([1, 32]), 1.0),
    (np.zeros((32, 2)), np.array([1.0, 2.0]), 1.0),
    (np.zeros((32, 2)), np.array([1, 2]), 0.0),
    (np.zeros((32, 2)), np.array([1, 2]), float("nan")),
])
def test_trim_error_of_garbled_input_fails(table, codes, step):
    with pytest.raises(model.ModelError):
        population.trim_errors(table, codes, step)


def population_result(pairs=40):
    conditions = {condition: channel(temp=condition[1]) for condition in population.CONDITIONS}
    samples = [injection(source_active=0.8 * (1 + d)) for d in (-1e-4, 0.0, 1e-4)]
    return population.run(conditions, population.spreads(samples), pairs=pairs)


def test_population_code_step_is_one_unit():
    result = population_result()
    # one unit of 1/320 of about 95 nA for 130 us on 2 pF is about 19 mV
    assert 12 < result["code_step_mv"] < 26
    assert result["trim_errors"] == pytest.approx(np.zeros(40))
    assert np.array_equal(result["best_codes"], result["codes"])


def test_code_step_is_one_unit_whatever_the_top_slice():
    half = channel(slice_weights=(UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT, 8 * UNIT))
    plant = channel()
    pedestals = population.pedestals(plant, plant.injection, np.array([16, 17]), np.ones(2))
    unit = 1e3 * float(pedestals[0] - pedestals[1])
    assert population.code_step_mv(plant) == pytest.approx(unit, rel=1e-3)
    assert population.code_step_mv(half) == pytest.approx(unit, rel=1e-3)


@pytest.mark.parametrize("errors,pair", [((0.2, 0.7), 1), ((0.7, 0.2), 0)])
def test_population_reports_the_worst_trim_error_both_orders(errors, pair, capsys):
    result = population_result(pairs=2)
    result["trim_errors"] = np.array(errors)
    population.report(result)
    values = figures.read(capsys.readouterr().out, ["population_trim_error_codes",
                                                    "population_trim_error_pair",
                                                    "population_off_best_pairs"])
    assert values == {"population_trim_error_codes": 0.7, "population_trim_error_pair": pair,
                      "population_off_best_pairs": 2}
