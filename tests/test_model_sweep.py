import math

import numpy as np
import pytest

from invel import model_sweep

DECK = {"ccii_cov": [[0.018 ** 2, 0.6 * 0.018 * 0.012], [0.6 * 0.018 * 0.012, 0.012 ** 2]], "single_sigma": 0.02}


def test_copy_spread_keeps_the_deck_without_a_sigma():
    cov, single = model_sweep.copy_spread(DECK)
    assert np.allclose(cov, DECK["ccii_cov"])
    assert single == 0.02


def test_copy_spread_sets_every_copy_and_keeps_the_correlation():
    cov, single = model_sweep.copy_spread(DECK, 0.009)
    assert np.sqrt(np.diag(cov)) == pytest.approx([0.009, 0.009])
    assert cov[0][1] / 0.009 ** 2 == pytest.approx(0.6)
    assert single == 0.009


@pytest.mark.parametrize("garbled", [-0.01, math.nan, math.inf])
def test_copy_spread_refuses_a_garbled_sigma(garbled):
    with pytest.raises(ValueError):
        model_sweep.copy_spread(DECK, garbled)


def fake_carlo(floor=0.0):
    """Dips that grow with the copy sigma over fixed draws, as the Monte Carlo's do."""
    draws = np.abs(np.random.default_rng(3).standard_normal(model_sweep.SAMPLES))

    def carlo(filt, replica, sigmas, comparator_v, vcm, rng, copy_sigma=None):
        dips = floor + 40 * copy_sigma * draws
        return np.full(draws.size, model_sweep.TARGET_HZ), np.zeros(draws.size), 0, dips

    return carlo, draws.max()


def test_largest_copy_sigma_is_where_the_deepest_sample_reaches_the_limit(monkeypatch):
    carlo, deepest = fake_carlo()
    monkeypatch.setattr(model_sweep, "monte_carlo", carlo)
    found, trials = model_sweep.largest_copy_sigma(None, None, DECK, 0.0, 0.6, 1)
    expected = model_sweep.DIP_DB / (40 * deepest)
    assert expected - model_sweep.COPY_SEARCH[2] <= found <= expected
    assert all(count == 0 for sigma, count, _, _ in trials if sigma <= found)


def test_largest_copy_sigma_with_no_room_or_no_limit(monkeypatch):
    carlo, _ = fake_carlo(floor=0.6)
    monkeypatch.setattr(model_sweep, "monte_carlo", carlo)
    assert model_sweep.largest_copy_sigma(None, None, DECK, 0.0, 0.6, 1)[0] is None
    carlo, _ = fake_carlo()
    monkeypatch.setattr(model_sweep, "monte_carlo", carlo)
    assert model_sweep.largest_copy_sigma(None, None, DECK, 0.0, 0.6, 1, span=(0.0, 1e-4, 1e-5))[0] == 1e-4


def test_allowed_samples_are_those_that_dip_with_exact_copies(monkeypatch):
    carlo, _ = fake_carlo()
    draws = carlo(None, None, DECK, 0.0, 0.6, None, 0.0)[3]

    def with_three_dipping(*arguments):
        edges, codes, failures, dips = carlo(*arguments)
        dips[:3] = 0.6
        return edges, codes, failures, dips

    monkeypatch.setattr(model_sweep, "monte_carlo", with_three_dipping)
    assert model_sweep.largest_copy_sigma(None, None, DECK, 0.0, 0.6, 1)[0] is None
    found = model_sweep.largest_copy_sigma(None, None, DECK, 0.0, 0.6, 1, allowed=3)[0]
    deepest = np.abs(np.random.default_rng(3).standard_normal(model_sweep.SAMPLES))[3:].max()
    assert draws.max() == 0.0
    assert model_sweep.DIP_DB / (40 * deepest) - model_sweep.COPY_SEARCH[2] <= found <= model_sweep.DIP_DB / (40 * deepest)


def test_refitted_scales_each_knob_with_the_resistors_that_follow_it():
    from test_model import ideal_filter
    filt = ideal_filter()
    knobs = np.log([1.05, 0.98, 1.0, 1.1])
    fitted = model_sweep.refitted(filt, knobs)
    expected = {"a": {"r1": 1.05, "r2": 0.98, "r16": 0.98, "rt": 1.0, "r12": 1.05 * 0.98},
                "b": {"r1": 1.0, "r2": 1.1, "r16": 1.1, "rt": 1.0, "r12": 1.1}}
    for key in ("a", "b"):
        for name, factor in expected[key].items():
            before = getattr(getattr(filt, key), name).ohms
            after = getattr(getattr(fitted, key), name).ohms
            assert np.allclose(after, before * factor)


def test_model_refit_takes_back_a_detuned_section_a():
    from test_model import ideal_filter
    filt = ideal_filter()
    detuned = model_sweep.refitted(filt, np.log([1.03, 1.0, 1.0, 1.0]))
    knobs = model_sweep.model_refit([detuned], [0])
    figures = model_sweep.nominal_figures(model_sweep.refitted(detuned, knobs), 0)
    assert abs(figures["edge_mhz"] / 20.6 - 1) < 0.005
    assert figures["ripple_db"] < 0.3


def test_ripple_cap_costs_only_ripple_above_it():
    from test_model import ideal_filter
    filt = model_sweep.refitted(ideal_filter(), np.log([1.03, 1.0, 1.0, 1.0]))
    p = np.zeros(len(model_sweep.REFIT_KNOBS))
    ripple = model_sweep.nominal_figures(filt, 0)["ripple_db"]
    loose = model_sweep.refit_cost([filt], [0], p, ripple_cap=ripple + 0.1)
    tight = model_sweep.refit_cost([filt], [0], p, ripple_cap=ripple - 0.1)
    assert tight - loose == pytest.approx(10.0, rel=1e-6)
