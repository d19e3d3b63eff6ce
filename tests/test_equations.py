import math

import pytest

from rapidtune import size

OMEGA = 2 * math.pi * 866e6
GM = 0.03
CGS = 300e-15
RS = 50.0
LONG_CHANNEL_R01 = 1e8


def matched_stage():
    """Ce = 0, tuned at 866 MHz and matched to RS by gm Ls / Cgs."""
    ls = RS * CGS / GM
    lg = 1 / (OMEGA ** 2 * CGS) - ls
    return ls, lg


def test_equation_1_reduces_to_gm_ls_over_ct():
    ls, ct, gm2 = 3.0e-9, 400e-15, 0.04
    assert size.zin_equation_1(GM, ct, ls, gm2, 0.0) == pytest.approx(GM * ls / ct, rel=1e-12)
    assert size.zin_equation_1(GM, ct, ls, gm2, 1 / LONG_CHANNEL_R01) == pytest.approx(GM * ls / ct, rel=1e-6)
    assert size.zin_equation_1(GM, ct, ls, gm2, gm2) == pytest.approx(GM * ls / ct / 2, rel=1e-12)


def test_equation_3_reduces_to_the_classical_noise_factor():
    ls, lg = matched_stage()
    gamma, delta, alpha = size.GAMMA, size.DELTA, size.ALPHA
    correlation = abs(size.CORRELATION)
    quality = 1 / (OMEGA * CGS * RS)
    omega_t = GM / CGS
    ratio = delta * alpha ** 2 / (5 * gamma)
    classical = 1 + (gamma / alpha) * GM * RS * (OMEGA / omega_t) ** 2 * (
        1 - 2 * correlation * math.sqrt(ratio) + ratio * (1 + quality ** 2))
    factor, terms = size.noise_factor_equation_3(OMEGA, CGS, CGS, GM, LONG_CHANNEL_R01, ls, lg, RS)
    assert factor == pytest.approx(classical, rel=1e-5)
    assert terms["correlation"] < 0


def test_equation_3_terms_match_the_short_circuit_transfers():
    """The paper's closed gate and drain terms against the same analysis done numerically."""
    ct, r01, ls, lg = 420e-15, 450.0, 3.3e-9, 44e-9
    _, terms = size.noise_factor_equation_3(OMEGA, CGS, ct, GM, r01, ls, lg, RS)
    source, drain, gate = size.noise_transfers(OMEGA, ct, GM, r01, ls, lg, RS)
    drain_term = abs(drain) ** 2 * size.GAMMA * GM / size.ALPHA / (abs(source) ** 2 * RS)
    gate_term = abs(gate) ** 2 * size.DELTA * size.ALPHA * OMEGA ** 2 * CGS ** 2 / (5 * GM) / (
        abs(source) ** 2 * RS)
    assert terms["drain"] == pytest.approx(drain_term, rel=1e-9)
    assert terms["gate"] == pytest.approx(gate_term, rel=1e-9)


def test_correlation_term_follows_the_sign_of_c(monkeypatch):
    ls, lg = matched_stage()
    _, terms = size.noise_factor_equation_3(OMEGA, CGS, CGS, GM, LONG_CHANNEL_R01, ls, lg, RS)
    monkeypatch.setattr(size, "CORRELATION", -size.CORRELATION)
    _, flipped = size.noise_factor_equation_3(OMEGA, CGS, CGS, GM, LONG_CHANNEL_R01, ls, lg, RS)
    assert flipped["correlation"] == pytest.approx(-terms["correlation"], rel=1e-9)
    assert flipped["gate"] == pytest.approx(terms["gate"], rel=1e-12)
