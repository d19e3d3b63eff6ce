import numpy as np
import pytest
import skrf

from rapidtune import rf
from rapidtune.spice import SimulationError, parse_figures, read_wrdata, run_ngspice

FREQUENCIES = np.array([1e8, 4.33e8, 8.66e8, 2e9, 5e9])

# RC T network: 20 ohm, 2 pF shunt, 30 ohm, 0.5 pF series feedback
RC_NETWORK = """
r1 p1 m 20
c1 m 0 2p
r2 m p2 30
c2 p1 p2 0.5p
"""


def simulate_two_port(tmp_path, network):
    lines = ["rc two-port", network,
             "vs1 d1 0 dc 0 ac 1", "rs1 d1 p1 50", "rl2 p2 d2 50", "vs2 d2 0 dc 0 ac 0",
             ".control", "op"]
    for direction, (forward, reverse) in (("f", (1, 0)), ("r", (0, 1))):
        lines += [f"alter vs1 acmag = {forward}", f"alter vs2 acmag = {reverse}"]
        for index, frequency in enumerate(FREQUENCIES):
            lines += [f"ac lin 1 {frequency} {frequency}",
                      f"wrdata {direction}{index}.txt real(v(p1)) imag(v(p1)) real(v(p2)) imag(v(p2))"]
    deck = tmp_path / "two_port.sp"
    deck.write_text("\n".join(lines + [".endc", ".end", ""]))
    run_ngspice(deck, tmp_path)
    voltages = {}
    for direction in "fr":
        rows = np.array([read_wrdata(tmp_path / f"{direction}{index}.txt", 4)[0]
                         for index in range(len(FREQUENCIES))])
        voltages[direction] = (rows[:, 1] + 1j * rows[:, 3], rows[:, 5] + 1j * rows[:, 7])
    return rf.s_from_ac(*voltages["f"], *voltages["r"])


def reference_network():
    frequency = skrf.Frequency.from_f(FREQUENCIES, unit="hz")
    omega = 2 * np.pi * FREQUENCIES
    # Y matrix of the T network with the bridging capacitor
    z1, z2, z3 = 20.0, 30.0, 1 / (1j * omega * 2e-12)
    det = z1 * z2 + z2 * z3 + z3 * z1
    y_t = np.empty((len(FREQUENCIES), 2, 2), dtype=complex)
    y_t[:, 0, 0] = (z2 + z3) / det
    y_t[:, 1, 1] = (z1 + z3) / det
    y_t[:, 0, 1] = y_t[:, 1, 0] = -z3 / det
    y_bridge = 1j * omega * 0.5e-12
    y_t[:, 0, 0] += y_bridge
    y_t[:, 1, 1] += y_bridge
    y_t[:, 0, 1] -= y_bridge
    y_t[:, 1, 0] -= y_bridge
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(y_t, z0=50))


def test_s_parameters_of_rc_network_match_scikit_rf(tmp_path):
    s = simulate_two_port(tmp_path, RC_NETWORK)
    expected = reference_network().s
    assert np.allclose(s, expected, atol=1e-6)


def test_rollett_k_of_rc_network_matches_scikit_rf(tmp_path):
    s = simulate_two_port(tmp_path, RC_NETWORK)
    expected = reference_network().stability
    assert np.allclose(rf.rollett_k(s), expected, rtol=1e-6)
    assert np.all(expected > 1)


def test_rollett_k_of_unilateral_amplifier_is_undefined():
    s = np.array([[[0.1, 0.0], [3.0, 0.2]]])
    with pytest.raises(rf.MeasurementError):
        rf.rollett_k(s)


def test_rollett_k_catches_swapped_reflections():
    s = np.array([[[0.9, 0.05], [4.0, 0.3]]])
    delta = 0.9 * 0.3 - 0.05 * 4.0
    expected = (1 - 0.81 - 0.09 + delta ** 2) / (2 * 0.2)
    assert rf.rollett_k(s)[0] == pytest.approx(expected)
    assert rf.rollett_k(s)[0] < 1


PAD = """
vs d 0 dc 0 ac 1
rs d a 50 noisy=0
* 6 dB matched pi pad: shunt 150.48, series 37.35, shunt 150.48 ohm
r1 a 0 150.476
r2 a b 37.352
r3 b 0 150.476
rl b 0 50 noisy=0
.control
noise v(b) vs lin 1 866e6 866e6
wrdata noise.txt inoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("celsius", [27, 85])
def test_noise_figure_of_matched_pad(tmp_path, celsius):
    deck = tmp_path / "pad.sp"
    deck.write_text(f"matched pad\n.temp {celsius}\n" + PAD)
    run_ngspice(deck, tmp_path)
    density = read_wrdata(tmp_path / "noise.txt", 1)[0, 1]
    loss = 10 ** (6.0 / 10)
    kelvin = celsius + 273.15
    expected = 10 * np.log10(1 + (loss - 1) * kelvin / 290.0)
    assert rf.noise_figure_db(density) == pytest.approx(expected, abs=0.02)


def test_noise_figure_rejects_negative_density():
    with pytest.raises(rf.MeasurementError):
        rf.noise_figure_db(-1e-9)


def test_iip3_of_known_cubic():
    a1, a3 = 4.0, -0.8
    amplitude_iip3 = np.sqrt(4 / 3 * abs(a1 / a3))
    expected = 10 * np.log10(amplitude_iip3 ** 2 / (2 * 50) / 1e-3)
    f1, f2, span, samples = 860e6, 870e6, 200e-9, 4000
    time = np.arange(samples) * span / samples
    x = 0.01 * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
    y = a1 * x + a3 * x ** 3
    input_dbm = rf.tone_power_dbm(time, x, [f1])[0]
    fundamental, intermod = rf.tone_power_dbm(time, y, [f1, 2 * f1 - f2])
    assert rf.iip3_dbm(input_dbm, fundamental, intermod) == pytest.approx(expected, abs=0.05)
    upper = rf.tone_power_dbm(time, y, [2 * f2 - f1])[0]
    assert upper == pytest.approx(intermod, abs=0.01)


def test_tone_power_refuses_tones_off_the_bins():
    time = np.arange(1000) * 1e-10
    with pytest.raises(rf.MeasurementError):
        rf.tone_power_dbm(time, np.sin(2 * np.pi * 866e6 * time), [866e6])


def test_search_time_from_known_edges():
    time = np.linspace(0, 6e-6, 6001)
    vdd = 1.8
    reset_n = np.where(time >= 2e-6, vdd, 0.0)
    done = np.where(time >= 4.35e-6, vdd, 0.0)
    assert rf.search_time_us(time, reset_n, done, vdd) == pytest.approx(2.35, abs=2e-3)


def test_search_time_needs_both_edges_in_order():
    time = np.linspace(0, 6e-6, 6001)
    reset_n = np.where(time >= 3e-6, 1.8, 0.0)
    done = np.where((time >= 1e-6) & (time < 2e-6), 1.8, 0.0)
    with pytest.raises(rf.MeasurementError):
        rf.search_time_us(time, reset_n, done, 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_near_best_in_both_orders(order):
    gains = [10.0, 11.2, 11.0, 10.6, 9.0][::order]
    nf = [2.0, 2.5, 3.1, 4.0, 5.0][::order]
    assert rf.worst_near_best(gains, nf) == 3.1
    assert rf.worst_near_best(gains, nf, worst=min) == 2.5


def test_worst_near_best_rejects_unequal_lists():
    with pytest.raises(rf.MeasurementError):
        rf.worst_near_best([1.0, 2.0], [1.0])


def test_garbled_figure_fails():
    with pytest.raises(SimulationError):
        parse_figures("nf_db = 2.5\ns11_db = -1.#IND\n")


def test_figures_of_clean_output():
    assert parse_figures("x\nnf_db = 2.5\nnf_db = 2.7e0\n") == {"nf_db": [2.5, 2.7]}


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", 1)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text(" 8.66e8 1.0e-9\n 8.66e8\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, 1)
    path.write_text(" 8.66e8 nan\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, 1)


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a 0 nosuchmodel_xyz\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run_ngspice(deck, tmp_path)


def test_touchstone_reads_back_in_scikit_rf(tmp_path):
    from rapidtune.sparam import write_touchstone
    band = np.array([1e8, 1e9, 5e9])
    s_band = np.array([[[0.1 + 0.2j, 0.01j], [3.0 - 1.0j, -0.4]]] * 3)
    spot = np.array([[0.05, 0.02], [2.5j, 0.3 - 0.1j]])
    path = tmp_path / "lna.s2p"
    write_touchstone(path, {"code": 7, "band": band, "s_band": s_band, "s": spot})
    network = skrf.Network(str(path))
    assert list(network.f) == [1e8, 866e6, 1e9, 5e9]
    assert np.allclose(network.s[1], spot)
    assert np.allclose(network.s[0], s_band[0])


@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_the_code_of_each_figure(order):
    from rapidtune.sparam import summary, summary_codes
    gains = [9.0, 10.8, 11.2, 11.0, 10.1]
    nf = [3.0, 2.9, 2.1, 2.6, 1.0]
    k = [4.0, 2.0, 3.0, 1.5, 5.0]
    mu = [1.2, 1.05, 1.3, 1.4, 1.1]
    rows = [{"code": code, "s21_db": g, "nf_db": n, "s11_db": -n, "s22_db": -n, "k_min": kk, "mu_min": m}
            for code, (g, n, kk, m) in enumerate(zip(gains[::order], nf[::order], k[::order],
                                                     mu[::order]))]
    codes = summary_codes(rows)
    figures = summary(rows)
    assert rows[codes["nf_db"]]["nf_db"] == figures["nf_db"] == 2.9
    assert rows[codes["s11_db"]]["s11_db"] == figures["s11_db"] == -2.1
    assert rows[codes["k_min"]]["k_min"] == figures["k_min"] == 1.5
    assert rows[codes["mu_min"]]["mu_min"] == figures["mu_min"] == 1.05
    assert codes["best_code"] == figures["best_code"]


# EDWARDS-SINSKY MU

def test_mu_of_matched_pad():
    pad = 10 ** (-3 / 20)
    s = np.array([[[0.0, pad], [pad, 0.0]]])
    from rapidtune.sparam import edwards_sinsky_mu
    assert edwards_sinsky_mu(s)[0] == pytest.approx(1 / pad ** 2)


def test_mu_of_series_resistor_is_one():
    from rapidtune.sparam import edwards_sinsky_mu
    r = 30.0
    s = np.array([[[r / (r + 100), 100 / (r + 100)], [100 / (r + 100), r / (r + 100)]]])
    assert edwards_sinsky_mu(s)[0] == pytest.approx(1.0)


def test_mu_of_unilateral_amplifier_catches_swapped_ports():
    from rapidtune.sparam import edwards_sinsky_mu
    s = np.array([[[0.5, 0.0], [3.0, 0.25]], [[0.25, 0.0], [3.0, 0.5]]])
    assert edwards_sinsky_mu(s) == pytest.approx([4.0, 2.0])


def test_mu_of_potentially_unstable_two_port():
    from rapidtune.sparam import edwards_sinsky_mu
    s = np.array([[[0.9, 0.2], [4.0, 0.5]]])
    assert edwards_sinsky_mu(s)[0] == pytest.approx(0.19 / (0.815 + 0.8))
    assert rf.rollett_k(s)[0] < 1


def test_mu_of_rc_network_agrees_with_k(tmp_path):
    from rapidtune.sparam import edwards_sinsky_mu
    s = simulate_two_port(tmp_path, RC_NETWORK)
    assert np.all(edwards_sinsky_mu(s) > 1)
    assert np.all(rf.rollett_k(s) > 1)


def test_mu_of_an_open_two_port_is_undefined():
    from rapidtune.sparam import edwards_sinsky_mu
    with pytest.raises(rf.MeasurementError):
        edwards_sinsky_mu(np.array([[[0.3, 0.0], [0.0, 0.0]]]))
