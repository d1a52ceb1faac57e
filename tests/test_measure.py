import numpy as np
import pytest

from midstep.measure import (
    MeasureError,
    bridge_events,
    code_centre,
    code_leads,
    codes_on_edges,
    cosim_ahead,
    cosim_ahead_unexplained,
    endpoint_errors,
    energy_per_period,
    eoc_margins,
    ideal_code,
    read_wrdata,
    worst_magnitude,
)


def square(time, period, high, start=0.0, level=1.2):
    phase = np.mod(time - start, period)
    return np.where((time >= start) & (phase < high), level, 0.0)


def test_code_centre_round_trip():
    for code in (0, 1, 511, 512, 700, 1023):
        assert ideal_code(code_centre(code, 1.0), 1.0) == code
    assert code_centre(512, 1.0) == pytest.approx(0.5 / 512)
    assert code_centre(0, 2.0) == pytest.approx(-2.0 + 1.0 / 512)


def test_ideal_code_sign_and_clip():
    assert ideal_code(0.25, 1.0) == 640
    assert ideal_code(-0.25, 1.0) == 384
    assert ideal_code(5.0, 1.0) == 1023
    assert ideal_code(-5.0, 1.0) == 0


def test_endpoint_errors_known_bow():
    levels = np.linspace(-0.875, 0.875, 8)
    codes = 512 + levels * 512
    codes[3] += 1.5
    errors = endpoint_errors(levels, codes)
    assert errors[3] == pytest.approx(1.5)
    assert np.delete(errors, 3) == pytest.approx(np.zeros(7), abs=1e-12)


def test_endpoint_errors_ignore_gain_and_offset():
    levels = np.linspace(-0.875, 0.875, 8)
    errors = endpoint_errors(levels, 500 + 2 * 512 * levels)
    assert np.max(np.abs(errors)) == pytest.approx(0, abs=1e-12)


def test_endpoint_errors_any_order():
    levels = np.array([0.5, -0.5, 0.0])
    codes = np.array([768.0, 256.0, 515.0])
    assert endpoint_errors(levels, codes)[1] == pytest.approx(3.0)


def test_worst_magnitude_both_orders():
    assert worst_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert worst_magnitude([-3.0, 1.0, 4.0]) == 4.0
    assert worst_magnitude([4.0, 1.0, -3.0]) == 4.0


def test_energy_of_constant_draw():
    time = np.linspace(0, 24e-6, 2401)
    voltage = np.full_like(time, 1.0)
    current = np.full_like(time, -2e-6)
    energy = energy_per_period(time, voltage, current, 8e-6, 8e-6, 2)
    assert energy == pytest.approx(2e-6 * 1.0 * 8e-6)


def test_energy_counts_whole_periods_only():
    time = np.linspace(0, 16e-6, 16001)
    voltage = np.full_like(time, 1.2)
    current = -square(time, 8e-6, 1e-6, level=1e-3)
    energy = energy_per_period(time, voltage, current, 0.0, 8e-6, 2)
    assert energy == pytest.approx(1.2 * 1e-3 * 1e-6, rel=2e-3)


def test_energy_sign_of_returned_charge():
    time = np.linspace(0, 8e-6, 801)
    energy = energy_per_period(time, np.ones_like(time), np.full_like(time, 1e-6), 0, 8e-6, 1)
    assert energy == pytest.approx(-8e-12)


def test_energy_rejects_short_record():
    time = np.linspace(0, 8e-6, 81)
    with pytest.raises(MeasureError, match="past the simulated time"):
        energy_per_period(time, np.ones_like(time), np.ones_like(time), 0, 8e-6, 2)


def test_eoc_margin_picks_smallest_in_both_orders():
    time = np.linspace(0, 24e-6, 24001)
    sample = square(time, 8e-6, 1.5e-6)
    for first, second in ((4e-6, 5e-6), (5e-6, 4e-6)):
        eoc = np.zeros_like(time)
        eoc[(time > first) & (time < 8e-6)] = 1.2
        eoc[(time > 8e-6 + second) & (time < 16e-6)] = 1.2
        margins = eoc_margins(time, eoc, sample, 0.6)
        assert margins.min() == pytest.approx(8e-6 - max(first, second), abs=2e-9)
        assert margins.size == 2


def test_eoc_margin_needs_an_edge():
    time = np.linspace(0, 8e-6, 801)
    with pytest.raises(MeasureError):
        eoc_margins(time, np.zeros_like(time), square(time, 8e-6, 1.5e-6), 0.6)


def test_codes_read_on_eoc_edge_not_later():
    time = np.linspace(0, 4e-6, 4001)
    eoc = np.where(time > 2e-6, 1.2, 0.0)
    bits = []
    for position in range(10):
        before = (511 >> (9 - position)) & 1
        after = (512 >> (9 - position)) & 1
        bits.append(np.where(time > 2.5e-6, after, before) * 1.2)
    instants, codes = codes_on_edges(time, bits, eoc, 0.6)
    assert codes.tolist() == [511]
    assert instants[0] == pytest.approx(2e-6, abs=2e-9)


def code_bits(time, changes, first=0):
    """Ten bit waveforms that start at code first and take each (instant, code) in turn."""
    codes = np.full(time.shape, first)
    for instant, code in changes:
        codes = np.where(time > instant, code, codes)
    return [((codes >> (9 - position)) & 1) * 1.2 for position in range(10)]


def test_code_lead_from_last_bit_change_both_orders():
    time = np.linspace(0, 16e-6, 16001)
    sample = square(time, 8e-6, 1.5e-6)
    for first, second in ((100e-9, 30e-9), (30e-9, 100e-9)):
        eoc = np.where(((time > 4e-6) & (time < 8e-6)) | (time > 12e-6), 1.2, 0.0)
        # 511 to 512 moves every bit; a lone LSB moves 50 ns earlier and must not count
        bits = code_bits(time, [(4e-6 - first - 50e-9, 510), (4e-6 - first, 511),
                                (12e-6 - second, 512)], first=0)
        leads = code_leads(time, bits, eoc, sample, 0.6)
        assert leads.tolist() == pytest.approx([first, second], abs=2e-9)
        assert leads.min() == pytest.approx(30e-9, abs=2e-9)


def test_code_lead_is_negative_when_code_moves_after_eoc():
    time = np.linspace(0, 8e-6, 8001)
    sample = square(time, 8e-6, 1.5e-6)
    eoc = np.where((time > 4e-6) & (time < 8e-6), 1.2, 0.0)
    bits = code_bits(time, [(3.9e-6, 300), (4.02e-6, 700)])
    leads = code_leads(time, bits, eoc, sample, 0.6)
    assert leads.tolist() == pytest.approx([-20e-9], abs=2e-9)


def test_code_lead_needs_a_moving_code():
    time = np.linspace(0, 8e-6, 8001)
    sample = square(time, 8e-6, 1.5e-6)
    eoc = np.where((time > 4e-6) & (time < 8e-6), 1.2, 0.0)
    with pytest.raises(MeasureError, match="no code bit moved"):
        code_leads(time, code_bits(time, [], first=300), eoc, sample, 0.6)
    with pytest.raises(MeasureError, match="10 code bits"):
        code_leads(time, code_bits(time, [])[:9], eoc, sample, 0.6)


def test_codes_need_ten_bits():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="10 code bits"):
        codes_on_edges(time, [time] * 9, time, 0.6)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        endpoint_errors([0.1, 0.2], [1, 2])
    with pytest.raises(MeasureError):
        endpoint_errors([0.1, "x", 0.3], [1, 2, 3])
    with pytest.raises(MeasureError):
        worst_magnitude([])
    garbled = tmp_path / "run.dat"
    garbled.write_text("0 1 0\n1e-9 nonsense 1e-9\n")
    with pytest.raises(MeasureError, match="can't read"):
        read_wrdata(garbled, ["a"])
    with pytest.raises(MeasureError, match="can't read"):
        read_wrdata(tmp_path / "missing.dat", ["a"])


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    columns = read_wrdata(path, ["a", "b"])
    assert columns["a"].tolist() == [1, 3]
    assert columns["b"].tolist() == [2, 4]
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, ["a"])


AHEAD_LOG = """Instance: a.xadc.adut   Message: XSPICE time is behind vtime:
XSPICE 2.507536862846252e-06
Cosim  2.507791695922079e-06

Instance: a.xadc.adut   Message: XSPICE time is behind vtime:
XSPICE 4.200000000000000e-06
Cosim  4.200300000000000e-06
"""


def test_cosim_ahead_reads_every_report():
    reports = cosim_ahead("noise\n" + AHEAD_LOG + "ngspice-45 done\n")
    assert reports == [(pytest.approx(2.507536862846252e-06), pytest.approx(2.507791695922079e-06)),
                       (pytest.approx(4.2e-06), pytest.approx(4.2003e-06))]
    assert cosim_ahead("No. of Data Rows : 100\n") == []


def test_cosim_ahead_garbled_fails():
    with pytest.raises(MeasureError):
        cosim_ahead(AHEAD_LOG.replace("Cosim  2.5077", "Cosim  x2.5077"))
    with pytest.raises(MeasureError):
        cosim_ahead("Message: XSPICE time is behind vtime:\nXSPICE 1e-6\n")
    with pytest.raises(MeasureError):
        cosim_ahead(AHEAD_LOG.replace("Cosim ", "Event "))


def test_bridge_events_take_the_first_point_past_the_threshold():
    # accepted points, not uniform: the bridge uses the first point on the new side, no interpolation
    time = np.array([0.0, 1e-9, 2e-9, 2.5e-9, 4e-9, 6e-9, 7e-9])
    ready = np.array([0.0, 0.2, 0.5, 0.7, 1.2, 0.1, 0.0])
    hold = np.array([1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    events = bridge_events(time, {"ready": ready, "hold": hold}, 0.6, 0.3e-9, 0.2e-9)
    assert events.tolist() == pytest.approx([2.8e-9, 6.2e-9], abs=1e-18)
    # rising and falling delays are not swapped
    assert bridge_events(time, {"ready": ready}, 0.6, 0.2e-9, 0.3e-9).tolist() == pytest.approx([2.7e-9, 6.3e-9], abs=1e-18)


def test_bridge_events_bad_input():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError):
        bridge_events(time, {"ready": np.zeros(2)}, 0.6, 0.3e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        bridge_events(time[::-1], {"ready": np.zeros(3)}, 0.6, 0.3e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        bridge_events(time, {"ready": np.array([0.0, np.nan, 1.2])}, 0.6, 0.3e-9, 0.3e-9)


def test_cosim_ahead_unexplained_matches_input_events():
    events = np.array([2.5067814e-6, 35.9255534e-6])
    reports = [(2.5065168e-6, 2.5067814e-6),          # the hold edge, exactly at the event
               (35.9254969e-6, 35.9255534e-6 + 5e-13),  # the quarter edge, within the tolerance
               (5.0e-6, 5.0002e-6),                    # no input edge at the logic's time
               (35.9254969e-6, 35.9255634e-6),         # 10 ps from the event is not that event
               (2.5067814e-6, 2.5067814e-6 + 5e-13)]   # an event at the accepted time was no pending step's
    assert cosim_ahead_unexplained(reports, events) == reports[2:]
    assert cosim_ahead_unexplained(reports, events, tolerance=2e-12) == reports[2:]
    assert cosim_ahead_unexplained(reports, []) == reports
    assert cosim_ahead_unexplained([], events) == []


def test_cosim_ahead_unexplained_bad_input():
    with pytest.raises(MeasureError):
        cosim_ahead_unexplained([(3e-6, 2.9e-6)], [2.9e-6])
