import numpy as np
import pytest

from model import noise

FREQ = np.geomspace(1e3, 1e10, 141)


def test_flat_density_integrates_to_its_band():
    psd = np.full_like(FREQ, 4e-18)
    assert noise.psd_rms(FREQ, psd, 1e4, 1e8) == pytest.approx(np.sqrt(4e-18 * (1e8 - 1e4)),
                                                               rel=1e-3)


def test_flicker_density_gives_the_log_of_the_band():
    psd = 1e-12 / FREQ
    assert noise.psd_rms(FREQ, psd, 1e4, 1e8) == pytest.approx(np.sqrt(1e-12 * np.log(1e4)),
                                                               rel=1e-3)


def test_highpass_removes_what_the_loop_tracks():
    psd = np.full_like(FREQ, 1e-18)
    corner, low, high = 2e6, 1e4, 1e8
    expected = 1e-18 * ((high - low) - corner * (np.arctan(high / corner)
                                                 - np.arctan(low / corner)))
    found = noise.psd_rms(FREQ, psd, low, high, highpass=corner)
    assert found == pytest.approx(np.sqrt(expected), rel=1e-3)
    assert found < noise.psd_rms(FREQ, psd, low, high)


def test_psd_rms_rejects_bad_records():
    psd = np.full_like(FREQ, 1e-18)
    with pytest.raises(noise.NoiseError, match="not inside the record"):
        noise.psd_rms(FREQ, psd, 1e2, 1e8)
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.psd_rms(FREQ, -psd, 1e4, 1e8)
    with pytest.raises(noise.NoiseError, match="frequency must rise"):
        noise.psd_rms(FREQ[::-1], psd, 1e4, 1e8)
    with pytest.raises(noise.NoiseError, match="one length"):
        noise.psd_rms(FREQ, psd[:-1], 1e4, 1e8)
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.psd_rms(FREQ, np.where(FREQ > 1e6, np.nan, psd), 1e4, 1e8)


def test_white_level_is_the_band_mean():
    psd = np.where(FREQ < 1e8, 1e-20 * 1e8 / FREQ, 1e-20)
    assert noise.white_level(FREQ, psd, 2e8, 2e9) == pytest.approx(1e-20, rel=1e-6)
    with pytest.raises(noise.NoiseError, match="no noise point"):
        noise.white_level(FREQ, psd, 2e10, 3e10)


def test_kick_sensitivity_keeps_sign_and_scale():
    found = noise.kick_sensitivity([101e-12, 99e-12], 100e-12, 1e-15)
    assert found == pytest.approx([1e3, -1e3])
    drifting = noise.kick_sensitivity([101e-12, 101e-12], [100e-12, 102e-12], 2e-15)
    assert drifting == pytest.approx([500, -500])
    with pytest.raises(noise.NoiseError, match="non-zero"):
        noise.kick_sensitivity([1e-10], 1e-10, 0.0)
    with pytest.raises(noise.NoiseError, match="must be positive"):
        noise.kick_sensitivity([1e-10], -1e-10, 1e-15)


def test_paired_kicks_split_at_the_node_between():
    first, second = noise.paired_sensitivity([3e-12, -1e-12], [2e-12, 0.5e-12], 1e-15)
    assert first == pytest.approx([2e3, 0.5e3])
    assert second == pytest.approx([1e3, -1.5e3])
    with pytest.raises(noise.NoiseError, match="one length"):
        noise.paired_sensitivity([1e-12, 2e-12], [1e-12], 1e-15)
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.paired_sensitivity([float("nan")], [1e-12], 1e-15)
    with pytest.raises(noise.NoiseError, match="charge"):
        noise.paired_sensitivity([1e-12], [1e-12], 0.0)


def test_edge_jitter_of_a_flat_sensitivity():
    times = np.linspace(0, 100e-12, 11)
    h = np.full_like(times, 2.0)
    density = np.full_like(times, 1e-23)
    expected = np.sqrt(4.0 * 1e-23 / 2 * 100e-12)
    assert noise.edge_jitter(times, h, density) == pytest.approx(expected, rel=1e-9)
    doubled = noise.edge_jitter(times, h, 2 * density)
    assert doubled == pytest.approx(np.sqrt(2) * expected, rel=1e-9)


def test_edge_jitter_rejects_bad_input():
    times = np.linspace(0, 100e-12, 5)
    with pytest.raises(noise.NoiseError, match="three or more"):
        noise.edge_jitter(times[:2], [1, 1], [1e-23, 1e-23])
    with pytest.raises(noise.NoiseError, match="kick times must rise"):
        noise.edge_jitter(times[::-1], np.ones(5), np.ones(5) * 1e-23)
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.edge_jitter(times, np.ones(5), -np.ones(5))
    with pytest.raises(noise.NoiseError, match="one length"):
        noise.edge_jitter(times, np.ones(4), np.ones(5))


def test_slow_sensitivity_is_the_area():
    times = np.linspace(0, 100e-12, 11)
    assert noise.slow_sensitivity(times, np.full_like(times, 3.0)) == pytest.approx(300e-12, rel=1e-6)
    assert noise.slow_sensitivity(times, -np.full_like(times, 3.0)) == pytest.approx(-300e-12, rel=1e-6)


def test_combine_adds_in_quadrature():
    assert noise.combine([3.0, 4.0]) == pytest.approx(5.0)
    assert noise.combine([4.0, 3.0]) == pytest.approx(5.0)
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.combine([3.0, -4.0])
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.combine([])


def test_loop_corner_of_the_tracking_loop():
    assert noise.loop_corner(500e6) == pytest.approx(500e6 / 8 * 0.25 / (2 * np.pi))
    assert noise.loop_corner(250e6) == pytest.approx(noise.loop_corner(500e6) / 2)
    with pytest.raises(noise.NoiseError, match="positive"):
        noise.loop_corner(0)
