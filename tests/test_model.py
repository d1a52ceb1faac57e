import math

import numpy as np
import pytest

from midstep import model
from midstep.charge import Network, conventional_energy, monotonic_energy
from midstep.measure import MeasureError, ideal_code
from midstep.spectrum import histogram_linearity, linearity, power_spectrum, sndr_db, spectrum_dbfs
from midstep.spice_text import (cap_area_density, deck_parameters, evaluate, mismatch_header, read_figures,
                                read_subckt)

KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def quantized_sine(count=4096, cycles=2039, dbfs=-0.5, noise=0.0, seed=5):
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * cycles * np.arange(count) / count
    level = 512 * 10 ** (dbfs / 20) * np.sin(phase) + 512 + noise * rng.standard_normal(count)
    return np.clip(np.floor(level), 0, 1023)


# charge bookkeeping

def test_source_charging_a_capacitor_delivers_cv2():
    network = Network()
    network.capacitor("a", "gnd", 2e-12)
    network.source("gnd", 0.0)
    network.source("vref", 1.5)
    network.settle([("a", "vref")])
    assert network.energy["vref"] == pytest.approx(2e-12 * 1.5 ** 2)
    assert network.v("a") == pytest.approx(1.5)


def test_charge_sharing_keeps_charge():
    network = Network()
    network.capacitor("a", "gnd", 1e-12)
    network.capacitor("b", "gnd", 3e-12)
    network.source("gnd", 0.0)
    network.source("vref", 1.0)
    network.settle([("a", "vref")])
    network.settle([("a", "b")])
    assert network.v("b") == pytest.approx(0.25)
    assert network.energy["vref"] == pytest.approx(1e-12)


def test_links_between_sources_raise():
    network = Network()
    network.source("gnd", 0.0)
    network.source("vref", 1.0)
    with pytest.raises(MeasureError):
        network.settle([("gnd", "vref")])


def test_conventional_three_bit_energy():
    assert conventional_energy(3) == pytest.approx(8.75)


def test_monotonic_ten_bit_energy():
    assert monotonic_energy(10) == pytest.approx(255.5)


# mismatch

def test_unit_of_the_array():
    assert model.unit_capacitance(8.2) == pytest.approx(100.86e-15 + 1.312e-15)
    assert model.unit_sigma(8.2 ** 2) == pytest.approx(0.01 / 8.2)
    with pytest.raises(MeasureError):
        model.unit_sigma(0)


def test_conventional_array_dnl():
    # one array of 1024 units, its MSB against the rest: sqrt(2^N) sigma_u
    sigma = 0.002
    rng = np.random.default_rng(7)
    widths = []
    for _ in range(4000):
        weights = np.array([512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1], dtype=float)
        caps = weights + np.sqrt(weights) * sigma * rng.standard_normal(weights.size)
        widths.append(caps[0] - caps[1:].sum())
    assert np.std(widths) == pytest.approx(math.sqrt(2 ** 10) * sigma, rel=0.06)


def drawn_dnl(draws, sigma):
    """DNL of every code for each of draws pairs of arrays, seeds 0 to draws - 1."""
    rows = []
    for draw in range(draws):
        rng = np.random.default_rng(draw)
        sides = {side: model.draw_side(rng, sigma) for side in "pn"}
        rows.append(linearity(model.transition_levels(sides, 1.0))[0])
    return np.array(rows)


def test_dnl_estimate_against_the_draws():
    sigma = 0.002
    # codes 511 and 512, then 255 and 767
    spread = np.std(drawn_dnl(800, sigma)[:, [510, 511, 254, 766]], axis=0)
    estimate = model.dnl_sigma_estimate(10, sigma)
    assert estimate == pytest.approx(16 * sigma)
    assert spread[:2] == pytest.approx([estimate] * 2, rel=0.06)
    assert spread[2:] == pytest.approx([math.sqrt(3 * 512 / 8) * sigma] * 2, rel=0.06)
    for figure in spread[:2]:
        assert abs(figure / (math.sqrt(2 ** 10) * sigma) - 1) > 0.3


def test_dnl_of_the_worst_code_from_the_model():
    sigma = 0.002
    spread = np.std(drawn_dnl(300, sigma), axis=0)
    assert spread.max() == pytest.approx(model.dnl_sigma_estimate(10, sigma), rel=0.12)
    assert np.argmax(spread) in (510, 511)


def test_transition_levels_ideal_and_signs():
    sides = {side: model.draw_side(np.random.default_rng(1), 0.0) for side in "pn"}
    levels = model.transition_levels(sides, 1.0)
    assert levels == pytest.approx((np.arange(1, 1024) - 512) / 512, abs=1e-12)
    sides["p"][0] += 1.0
    shifted = model.transition_levels(sides, 1.0)
    # a larger b256 on side p moves the transition into code 256 down, and the one into 768 not at all
    assert shifted[255] < levels[255]
    assert shifted[767] == pytest.approx(levels[767])


# conversion

def ideal_params(**changes):
    timing = model.Timing(200e-9, 25e-9, 50e-9, 10e-9)
    settling = model.settling_matrix(timing, [[1e-9] * 4] * 5 + [[1e-9]] * 4, 1.0)
    values = dict(vref=1.0, sigma_unit=0.0, top_parasitic=0.0, noise=0.0,
                  offset_levels=[0.5, 0.03125], offsets=[0.0, 0.0], lag_levels=[0.1, 0.9],
                  lags=[0.0, 0.0], settling=settling, temperature_c=-273.15 + 1e-9)
    values.update(changes)
    return model.ErrorModel(**values)


def test_convert_matches_the_ideal_code_both_signs():
    params = ideal_params()
    sides = {side: model.draw_side(np.random.default_rng(1), 0.0) for side in "pn"}
    vdiff = np.array([-0.9, -0.3, -0.004, 0.004, 0.3, 0.9]) + 0.5 / 512
    codes = model.convert(0.5 + vdiff / 2, 0.5 - vdiff / 2, sides, params, np.random.default_rng(2))
    assert list(codes) == [ideal_code(value, 1.0) for value in vdiff]


def test_convert_offset_shifts_codes_down():
    # a trip point above zero (inp must exceed inn by it) reads the top plates' difference as lower
    params = ideal_params(offsets=[4 / 512, 4 / 512])
    sides = {side: model.draw_side(np.random.default_rng(1), 0.0) for side in "pn"}
    vdiff = np.array([0.2 + 0.5 / 512])
    codes = model.convert(0.5 + vdiff / 2, 0.5 - vdiff / 2, sides, params, np.random.default_rng(2))
    assert codes[0] == ideal_code(vdiff[0], 1.0) + 4


def test_settling_residue():
    timing = model.Timing(200e-9, 25e-9, 50e-9, 10e-9)
    matrix = model.settling_matrix(timing, [[10e-9] * 4] * 5 + [[10e-9]] * 4, 1.0)
    # the last step of b256 starts at 125 ns and the next decision is read at 155 ns
    expected = 0.25 * sum(math.exp(-(155e-9 - start) / 10e-9) for start in (0, 25e-9, 100e-9, 125e-9))
    assert matrix[0, 1] == pytest.approx(expected)
    assert matrix[0, 2] < matrix[0, 1]
    assert matrix[5, 6] == pytest.approx(math.exp(-15.5))
    # a slow way early and a fast way last: what the slow way leaves decays with the fast one
    mixed = model.settling_matrix(timing, [[10e-9, 10e-9, 40e-9, 2e-9]] * 5 + [[10e-9]] * 4, 1.0)
    at_third_step = 0.25 * (math.exp(-100e-9 / 10e-9) + math.exp(-75e-9 / 10e-9))
    at_last_step = (0.25 + at_third_step) * math.exp(-25e-9 / 40e-9)
    assert mixed[0, 1] == pytest.approx((0.25 + at_last_step) * math.exp(-30e-9 / 2e-9))
    with pytest.raises(MeasureError):
        model.settling_matrix(timing, [[1e-9]] * 9, 1.0)
    with pytest.raises(MeasureError):
        model.Timing(100e-9, 25e-9, 60e-9, 10e-9)


def test_sndr_record_picks_the_lowest_draw_in_either_order():
    params = ideal_params(sigma_unit=0.02, noise=1e-4)
    figures, worst = model.sndr_record(params, [1, 2, 3, 4])
    assert figures.size == 4
    assert figures.min() < figures.max() - 0.5
    assert sndr_db(worst, 2039) == pytest.approx(figures.min())
    backwards, worst_backwards = model.sndr_record(params, [4, 3, 2, 1])
    assert backwards == pytest.approx(figures[::-1])
    assert np.array_equal(worst_backwards, worst)
    with pytest.raises(MeasureError):
        model.sndr_record(params, [])


def test_interpolations_take_either_order():
    assert model.offset_at(0.3, [0.5, 0.1], [2.0, 1.0]) == pytest.approx(1.5)
    assert model.offset_at(0.3, [0.1, 0.5], [1.0, 2.0]) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        model.offset_at(0.3, [0.1], [1.0])
    assert model.lag_at(0.5, [0.1, 0.9], [10e-9, 20e-9]) == pytest.approx(15e-9)


def test_sampling_lag_bends_the_record():
    # a lag that rises evenly with level cancels between the sides, and a bowed one does not
    levels = [0.1, 0.5, 0.9]
    flat = model.sndr_record(ideal_params(lag_levels=levels, lags=[50e-9] * 3), [1])[0][0]
    even = model.sndr_record(ideal_params(lag_levels=levels, lags=[20e-9, 70e-9, 120e-9]), [1])[0][0]
    bowed = model.sndr_record(ideal_params(lag_levels=levels, lags=[120e-9, 20e-9, 120e-9]), [1])[0][0]
    assert even == pytest.approx(flat, abs=0.3)
    assert bowed < flat - 3


def test_ktc_noise():
    assert model.ktc_noise(1e-12, 27) == pytest.approx(64.36e-6, rel=1e-3)


def test_integrated_white_noise():
    density = 20e-9
    frequency = np.logspace(0, 12, 4000)
    sigma = model.integrated_noise(frequency, np.full(frequency.size, density), 10e-9)
    assert sigma == pytest.approx(density / math.sqrt(2 * 10e-9), rel=0.02)
    longer = model.integrated_noise(frequency, np.full(frequency.size, density), 40e-9)
    assert longer == pytest.approx(sigma / 2, rel=0.02)
    with pytest.raises(MeasureError):
        model.integrated_noise(frequency[::-1], np.full(frequency.size, density), 10e-9)
    with pytest.raises(MeasureError):
        model.integrated_noise(frequency, np.full(frequency.size, np.nan), 10e-9)


def test_ramp_noise_density():
    # equal points give the density of one point
    same = model.ramp_noise_density([[2e-12, 4e-12]] * 4, [[20e-9, 40e-9]] * 4)
    assert same == pytest.approx([20e-9, 40e-9])
    # gains of 1 and 3 uS with equal current noise: sqrt(2 * 2) / 4 of the current density
    mixed = model.ramp_noise_density([[1e-12], [1e-12]], [[1e-6], [1e-12 / 3e-6]])
    assert mixed == pytest.approx([1e-12 * 2 / 4e-6])
    assert model.ramp_noise_density([[1e-12], [1e-12]], [[1e-12 / 3e-6], [1e-6]]) == pytest.approx(mixed)
    with pytest.raises(MeasureError):
        model.ramp_noise_density([[1e-12], [1e-12]], [[1e-6]])
    with pytest.raises(MeasureError):
        model.ramp_noise_density([[1e-12]], [[0.0]])
    with pytest.raises(MeasureError):
        model.ramp_noise_density([[np.nan]], [[1e-6]])


def test_read_noise(tmp_path):
    frequency = np.logspace(1, 10, 40)
    path = tmp_path / "noise.dat"
    np.savetxt(path, np.column_stack([frequency, np.full(40, 30e-9)]))
    read_frequency, density = model.read_noise(path)
    assert read_frequency == pytest.approx(frequency)
    assert density == pytest.approx(np.full(40, 30e-9))
    with pytest.raises(MeasureError):
        model.read_noise(tmp_path / "missing.dat")
    path.write_text("1 2\n3 garbled\n")
    with pytest.raises(MeasureError):
        model.read_noise(path)
    np.savetxt(path, np.column_stack([frequency, frequency, frequency]))
    with pytest.raises(MeasureError):
        model.read_noise(path)


def test_device_capacitances():
    junctions = {"1": (20.0, 2.0), "2": (2.0, 2.0), "3": (2.0, 40.0)}
    area, edge, junction, perimeter = 10e-15, 0.4e-15, 0.8e-15, 0.02e-15

    def gate(length):
        return 10 * (length * area + edge) * 1.2

    def drain(label):
        return (junctions[label][0] * junction + junctions[label][1] * perimeter + 1e-15) * 1.2

    charges = {"gate_short": gate(0.13), "gate_long": gate(2.0)}
    charges.update({f"junction_{label}": drain(label) for label in junctions})
    entry = model.device_capacitances(charges, 1.2, 0.13, 2.0, junctions)
    assert entry["gate_area"] == pytest.approx(area, rel=1e-9, abs=0)
    assert entry["gate_edge"] == pytest.approx(edge, rel=1e-9, abs=0)
    assert entry["junction_area"] == pytest.approx(junction, rel=1e-9, abs=0)
    assert entry["junction_perimeter"] == pytest.approx(perimeter, rel=1e-9, abs=0)
    charges["gate_long"] = charges["gate_short"] / 2
    with pytest.raises(MeasureError):
        model.device_capacitances(charges, 1.2, 0.13, 2.0, junctions)


def synthetic_channels(pmos, vdd=1.2, vref=1.0, overlap=1.0e-15, oxide=12e-15):
    """Gate charges of a type whose channel holds oxide * (on swing - level - 0.4 V) per um2."""
    levels = [0.25, 0.5, 0.75, 1.0]
    rail = vdd if pmos else 0.0

    def area(level):
        drive = level if pmos else vdd - level
        return oxide * max(drive - 0.4, 0.0)

    charges = {}
    for index, level in enumerate([rail] + [fraction * vref for fraction in levels]):
        for name, length in (("short", 0.13), ("long", 2.0)):
            charges[f"{name}_{index}"] = 10 * (length * area(level) + overlap * vdd)
    charges["half"] = 10 * 2.0 * oxide * max(vdd / 2 - 0.4, 0.0) + 10 * overlap * vdd / 2
    return charges, levels


def test_channel_charges_known_answer():
    for pmos in (False, True):
        charges, levels = synthetic_channels(pmos)
        entry = model.channel_charges(charges, 1.2, 1.0, 10.0, (0.13, 2.0), levels, pmos)
        assert entry["overlap"] == pytest.approx(1.0e-15, rel=1e-9, abs=0)
        assert entry["oxide"] == pytest.approx(12e-15, rel=1e-9, abs=0)
        assert entry["on"] == (0.0 if pmos else 1.2)
        rows = dict((level, area) for level, area, _ in entry["channel"])
        sign = -1 if pmos else 1
        assert rows[0.5] == pytest.approx(sign * 12e-15 * (0.7 - 0.4 if not pmos else 0.5 - 0.4), rel=1e-9, abs=0)
    charges, levels = synthetic_channels(False)
    charges["short_2"] = float("nan")
    with pytest.raises(MeasureError):
        model.channel_charges(charges, 1.2, 1.0, 10.0, (0.13, 2.0), levels, False)


def synthetic_devices():
    table = {}
    for kind in model.Devices.TYPES:
        pmos = "pmos" in kind
        charges, levels = synthetic_channels(pmos)
        entry = {"gate_area": 10e-15, "gate_edge": 0.4e-15, "junction_area": 0.0, "junction_perimeter": 0.0}
        entry.update(model.channel_charges(charges, 1.2, 1.0, 10.0, (0.13, 2.0), levels, pmos))
        table[kind] = entry
    return model.Devices(table)


def test_channel_offset_gives_the_measured_charge():
    devices = synthetic_devices()
    for kind, level, sign in (("sg13_lv_nmos", 0.25, 1), ("sg13_lv_pmos", 0.75, -1)):
        farad = devices.channel(kind, 4e-6, 0.13e-6)
        offset = devices.offset(kind, 4e-6, 0.13e-6, level)
        on = devices.table[kind]["on"]
        expected = sign * 4 * 0.13 * 12e-15 * (0.55 if sign > 0 else 0.35)
        assert farad * (on - level - offset) == pytest.approx(expected, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        model.Devices({"sg13_lv_nmos": {}})


def channel_network(offset):
    network = model.ChannelNetwork()
    for name, volts in (("vss", 0.0), ("vddd", 1.2), ("tap", 0.5)):
        network.source(name, volts)
    network.capacitor("plate", "vss", 1e-12)
    network.capacitor("gate", "vss", 1e-18)
    return network


def test_channel_network_books_the_gate_charge_to_its_driver():
    network = channel_network(0.3)
    farad = 10e-15
    channel = [("gate", "plate", farad, 0.3)]
    network.settle([("gate", "vss"), ("plate", "tap")])
    network.reset_books()
    network.settle([("gate", "vddd"), ("plate", "tap")], channel)
    # 10 fF (1.2 - 0.5 - 0.3) from vddd, the channel's electrons from the tap
    assert network.energy["vddd"] == pytest.approx(1.2 * (farad * 0.4 + 1e-18 * 1.2), rel=1e-9, abs=0)
    assert network.charge["tap"] == pytest.approx(-farad * 0.4, rel=1e-9, abs=0)
    network.settle([("gate", "vss"), ("plate", "tap")])
    assert network.energy["vddd"] == pytest.approx(1.2 * (farad * 0.4 + 1e-18 * 1.2), rel=1e-9, abs=0)
    assert network.charge["tap"] == pytest.approx(0.0, abs=1e-21)


def test_channel_charge_is_injected_into_a_floating_plate():
    network = channel_network(0.3)
    farad = 10e-15
    channel = [("gate", "plate", farad, 0.3)]
    network.settle([("gate", "vddd"), ("plate", "tap")], channel)
    # the plate floats as the gate falls, and keeps the channel's electrons
    network.settle([("gate", "vss")])
    assert network.v("plate") == pytest.approx(0.5 - farad * 0.4 / (1e-12 + 1e-18), rel=1e-6)
    assert network.v("plate") < 0.5


def test_idle_energy():
    taps = {"v3q": 0.0, "vhalf": 100e-9, "v1q": 0.0}
    energy = model.idle_energy(10e-9, 50e-9, taps, 1.0, 1.2, 8e-6)
    # half of the tap's 100 nA comes from vref, beside its own 10 nA
    assert energy["vref"] == pytest.approx(8e-6 * (10e-9 + 50e-9))
    assert energy["vddd"] == pytest.approx(8e-6 * 1.2 * 50e-9)
    quarter = model.idle_energy(0.0, 0.0, {"v3q": 0.0, "vhalf": 0.0, "v1q": 100e-9}, 1.0, 1.2, 8e-6)
    assert quarter["vref"] == pytest.approx(8e-6 * 25e-9)
    with pytest.raises(MeasureError):
        model.idle_energy(10e-9, 50e-9, {"vhalf": 100e-9}, 1.0, 1.2, 8e-6)
    with pytest.raises(MeasureError):
        model.idle_energy(10e-9, 50e-9, taps, 1.0, 1.2, 0.0)


def test_conversion_events_follow_the_code():
    events = model.conversion_events(0b1010000000, True)
    final = events[-1][0]
    assert final["n"]["xsw8"] == "low" and final["p"]["xsw8"] == "ref"
    assert final["p"]["xsw7"] == "low" and final["n"]["xsw7"] == "ref"
    assert sum(1 for ways, _, _ in events if "3q" in ways["p"].values() or "3q" in ways["n"].values()) == 5
    assert events[0][2] and not events[1][2]
    # restore high from hold through cycle 1, in cycles 3 and 4 and in cycle 6, changing at falling quarters
    phases = [phase for _, phase, _ in events]
    assert phases[:2] == ["b", "a"]
    cycles = [phases[2 + 4 * j:6 + 4 * j] for j in range(5)]
    assert cycles[0] == ["a", "a", "a", "b"]
    assert cycles[1] == ["b", "b", "b", "a"]
    assert cycles[2] == ["a", "a", "a", "a"]
    assert cycles[3] == ["a", "a", "a", "b"]
    assert cycles[4] == ["b", "b", "b", "a"]
    assert phases[22:24] == ["a", "b"] and set(phases[24:]) == {"b"}
    one = model.conversion_events(0b1010000000, False)
    assert all(phase == "b" for _, phase, _ in one)
    assert not any("3q" in ways["p"].values() for ways, _, _ in one)


# spectrum and linearity

def test_sndr_of_a_quantized_sine():
    assert sndr_db(quantized_sine(), 2039) == pytest.approx(61.46, abs=0.3)


def test_sndr_with_known_noise():
    amplitude = 512 * 10 ** (-0.5 / 20)
    for noise in (2.0, 4.0):
        phase = 2 * np.pi * 2039 * np.arange(4096) / 4096
        codes = amplitude * np.sin(phase) + noise * np.random.default_rng(3).standard_normal(4096)
        expected = 10 * np.log10(amplitude ** 2 / 2 / noise ** 2)
        assert sndr_db(codes, 2039) == pytest.approx(expected, abs=0.3)


def test_sndr_rejects_bad_records():
    with pytest.raises(MeasureError):
        sndr_db(quantized_sine(), 3000)
    with pytest.raises(MeasureError):
        sndr_db(quantized_sine()[:-1], 2039)
    with pytest.raises(MeasureError):
        sndr_db([1.0, np.nan] * 8, 3)
    with pytest.raises(MeasureError):
        sndr_db(np.sin(2 * np.pi * 5 * np.arange(64) / 64), 5)
    with pytest.raises(MeasureError):
        power_spectrum("garbled")


def test_full_scale_sine_is_zero_dbfs():
    codes = 512 * np.sin(2 * np.pi * 101 * np.arange(1024) / 1024)
    assert spectrum_dbfs(codes, 1024)[101] == pytest.approx(0.0, abs=1e-9)


def test_linearity_of_a_wide_code():
    levels = np.arange(1, 16, dtype=float)
    levels[8:] += 0.5
    dnl, inl = linearity(levels)
    lsb = (levels[-1] - levels[0]) / 14
    assert dnl[7] == pytest.approx(1.5 / lsb - 1)
    assert dnl[0] == pytest.approx(1 / lsb - 1)
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)
    assert inl[8] > 0
    with pytest.raises(MeasureError):
        linearity(levels[::-1])


def test_histogram_linearity_of_a_wide_code():
    ramp = np.linspace(0, 16, 16 * 400, endpoint=False)
    edges = np.arange(1, 16, dtype=float)
    edges[5] -= 0.5
    codes = np.searchsorted(edges, ramp, side="right")
    dnl, inl = histogram_linearity(codes, 4)
    # the transition into code 6 comes half an LSB early, so code 5 is narrow and code 6 wide
    assert dnl[4] == pytest.approx(-0.5, abs=0.02)
    assert dnl[5] == pytest.approx(0.5, abs=0.02)
    assert inl[4] < 0
    with pytest.raises(MeasureError):
        histogram_linearity(np.where(codes == 7, 8, codes), 4)
    with pytest.raises(MeasureError):
        histogram_linearity(codes + 0.5, 4)


# reading SPICE text

def test_read_figures():
    text = "lag_0p1_ns          =  4.5e+01 from= 0 to= 1\ndecide_ns = 13.7\nnoise\n"
    assert read_figures(text, ["lag_0p1_ns", "decide_ns"]) == {"lag_0p1_ns": 45.0, "decide_ns": 13.7}
    with pytest.raises(MeasureError):
        read_figures(text, ["lag_0p3_ns"])
    with pytest.raises(MeasureError):
        read_figures("decide_ns = failed\n", ["decide_ns"])


def test_read_subckt_and_parameters():
    text = "\n".join([
        ".subckt cell a b weight=4", ".param width={2e-6*weight}",
        "xm a g b b sg13_lv_nmos w={width} l=0.13u", "+ ad=1p", "c1 a b 2f", ".ends cell", ""])
    ports, elements, parameters = read_subckt(text, "cell")
    assert ports == ["a", "b"]
    assert evaluate(elements[0][3]["w"], parameters) == pytest.approx(8e-6)
    assert evaluate(elements[0][3]["w"], dict(parameters, weight=1.0)) == pytest.approx(2e-6)
    assert elements[0][3]["ad"] == pytest.approx(1e-12)
    assert elements[1][3]["value"] == pytest.approx(2e-15)
    with pytest.raises(MeasureError):
        read_subckt(text, "other")
    with pytest.raises(MeasureError):
        read_subckt(text.replace(".ends cell", ""), "cell")


def header(cap="cap_typ"):
    return "\n".join([
        f".lib {KIT}/cornerMOSlv.lib mos_tt", f".lib {KIT}/cornerMOShv.lib mos_tt",
        f".lib {KIT}/cornerRES.lib res_typ", f".lib {KIT}/cornerCAP.lib {cap}",
        ".option seed=1 method=gear reltol=1e-4", ".temp 27"])


def test_mismatch_header():
    text = mismatch_header(header(), 13)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert "seed=13 " in text and "seed=1 " not in text
    with pytest.raises(MeasureError):
        mismatch_header(".option seed=1\n", 13)


def test_cap_area_at_the_corners():
    assert cap_area_density(header()) == pytest.approx(1.5e-15)
    assert cap_area_density(header("cap_bcs")) == pytest.approx(0.9 * 1.5e-15)
    with pytest.raises(MeasureError):
        cap_area_density(header("cap_nokit"))
    with pytest.raises(MeasureError):
        cap_area_density(".temp 27\n")


# decks of the model bench

def load_bench(name):
    import importlib.util
    import pathlib
    path = pathlib.Path(__file__).resolve().parents[1] / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_generated_decks_match_their_generator():
    generator = load_bench("gen_model_decks")
    for name, writer in generator.DECKS.items():
        assert (generator.ROOT / "benches" / name).read_text() == writer(), name


def test_switch_deck_holds_every_way():
    generator = load_bench("gen_model_decks")
    bench = load_bench("model")
    text = (generator.ROOT / "benches" / "model_switches.sp").read_text()
    names = bench.switch_names()
    assert len(names) == 5 * 5 + 4 * 2
    for name in names:
        assert f"vb_{name[2:-4]} " in text


def test_plain_deck_sets_parameters(tmp_path):
    bench = load_bench("model")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param divider=2 other=3\n.tran 1n 10u\n.control\nrun\n.endc\n.end\n")
    text = bench.plain_deck(deck, "header.spice", "cells.spice", {"divider": 32}, step="5n")
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include header.spice", ".include cells.spice"]
    assert ".param divider=32 other=3" in lines
    assert ".tran 5n 10u" in lines
    with pytest.raises(MeasureError):
        bench.plain_deck(deck, "header.spice", "cells.spice", {"missing": 1})


def test_device_deck_geometry():
    bench = load_bench("model")
    geometry = deck_parameters(bench.DEVICE_DECK.read_text())
    assert geometry["llong"] == pytest.approx(2e-6)
    assert [geometry[f"level{index}"] for index in range(1, 5)] == [0.25, 0.5, 0.75, 1.0]
    assert geometry["layout"] == 1


def test_deck_parameters_skip_subcircuits():
    text = ".param a=1 b={a*2}\n.subckt x p\n.param a=5\n.ends x\n.PARAM c=2u\n"
    assert deck_parameters(text) == {"a": 1.0, "b": "{a*2}", "c": pytest.approx(2e-6)}
