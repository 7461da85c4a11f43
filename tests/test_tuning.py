import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("tuning", Path(__file__).parent.parent / "doc" / "tuning.py")
tuning = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tuning)


def bench_text(current, delay):
    lines = [f"i_c{code}_ua = {current(code)}" for code in range(64)]
    lines += [f"d_b{band}_c{code}_ps = {delay(band, code)}" for band in range(8) for code in tuning.CODES]
    return "\n".join(lines)


def flat_table(first, last):
    """Span rows rising linearly from first to last over codes 0 to 63, one row per band."""
    return {band: [first[band] + (last[band] - first[band]) * code / 63 for code in range(64)] for band in range(8)}


# parse

def test_parse_reads_every_figure():
    text = bench_text(lambda code: 100 - code, lambda band, code: 200 + band + code)
    current, delay = tuning.parse(text, "tt")

    assert current[0] == 100 and current[63] == 37
    assert delay[(7, 55)] == 262


def test_parse_missing_figure_fails():
    text = bench_text(lambda code: 100 - code, lambda band, code: 200.0)
    text = text.replace("d_b3_c40_ps", "d_b3_c40_garbled")

    with pytest.raises(tuning.RunError, match=r"printed no figure for \[\(3, 40\)\]"):
        tuning.parse(text, "ss")


def test_parse_empty_log_fails():
    with pytest.raises(tuning.RunError, match="printed no figure"):
        tuning.parse("ngspice: error, no output", "ff")


# spans

def test_spans_follow_delay_inverse_to_current():
    current = [160.0 - code for code in range(64)]
    delay = {(band, code): 1e4 * (1 + band) / current[code] for band in range(8) for code in tuning.CODES}
    table = tuning.spans(current, delay)

    for code in (0, 5, 33, 61, 63):
        assert table[2][code] == pytest.approx(8 * 3e4 / current[code], rel=1e-9)


def test_spans_show_a_dac_step():
    current = [160.0 - code for code in range(64)]
    current[32] -= 3
    delay = {(band, code): 1e4 / current[code] for band in range(8) for code in tuning.CODES}
    table = tuning.spans(current, delay)

    steps = [table[0][code + 1] - table[0][code] for code in range(63)]
    assert steps.index(max(steps)) == 31


# lock points

def test_lock_point_in_lowest_band():
    table = flat_table([1000 + 500 * band for band in range(8)], [1600 + 500 * band for band in range(8)])
    points = tuning.lock_points(table, 400, 400)

    mhz, band, code, step, period = points[0]
    assert (mhz, band, code) == (400, 2, 52)
    assert table[2][code] <= 2500 < table[2][code + 1]
    assert step == pytest.approx(600 / 63)


def test_lock_code_above_55_moves_to_next_band():
    table = flat_table([1000 + 200 * band for band in range(8)], [2600 + 200 * band for band in range(8)])
    points = tuning.lock_points(table, 400, 400)

    assert points[0][1] == 1
    assert points[0][2] <= 55


def test_no_band_reaches_the_period():
    table = flat_table([1000] * 8, [1500] * 8)
    points = tuning.lock_points(table, 250, 250)

    assert points[0][1] is None


# step check

def test_check_passes_small_steps(capsys):
    table = flat_table([1800 + 250 * band for band in range(8)], [2400 + 330 * band for band in range(8)])
    assert tuning.check("tt", tuning.lock_points(table)) == 0
    assert "0 lock points fail" in capsys.readouterr().out


def test_check_fails_large_step():
    table = flat_table([1800 + 250 * band for band in range(8)], [2400 + 330 * band for band in range(8)])
    table[2][40] -= 30
    assert tuning.check("ss", tuning.lock_points(table)) > 0


@pytest.mark.parametrize("band, code", [(0, 40), (3, 45)])
def test_check_reports_worst_step_wherever_it_lies(band, code, capsys):
    table = flat_table([1800 + 250 * b for b in range(8)], [2400 + 330 * b for b in range(8)])
    table[band][code + 1] += 6
    tuning.check("ff", tuning.lock_points(table))
    assert f"band {band}, code {code}," in capsys.readouterr().out


def test_check_counts_unlocked_frequencies():
    table = flat_table([2100] * 8, [2500] * 8)
    assert tuning.check("tt", tuning.lock_points(table, 250, 260)) == 11


# spans printed by the model bench

def model_text(skip_band=None, codes=(0, 8, 55, 63)):
    lines = ["model bench: chain.sp took 95 s"]
    for band in range(8):
        if band != skip_band:
            lines += [f"span_b{band}_c{code}_ps = {1900 + 200 * band + 10 * code:.1f}" for code in codes]
    lines += ["span_scale_offset_ps = 178.2", "code_step_share_t = 0.00655"]
    return "\n".join(lines) + "\n"


def test_model_spans_read_every_band_and_code():
    table = tuning.read_model_spans(model_text(), "tt")

    assert sorted(table) == list(range(8))
    assert table[0] == {0: 1900.0, 8: 1980.0, 55: 2450.0, 63: 2530.0}
    assert table[7][55] == 3850.0
    assert tuning.curve(table[3]) == ([0, 8, 55, 63], [2500.0, 2580.0, 3050.0, 3130.0])


def test_model_spans_missing_band_fails():
    with pytest.raises(tuning.RunError, match=r"no span for bands \[5\]"):
        tuning.read_model_spans(model_text(skip_band=5), "ss")
    with pytest.raises(tuning.RunError, match="no span for bands"):
        tuning.read_model_spans("model bench: no band locks at 500 MHz\n", "ss")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("span_b2_c8_ps = 2380.0", "span_b2_c8_ps = 23x0.0"),
    lambda text: text.replace("span_b2_c8_ps = 2380.0", "span_b2_c8_ps = nan"),
    lambda text: text.replace("span_b2_c8_ps = 2380.0", "span_b2_c8_ps = -2380.0"),
    lambda text: text.replace("span_b2_c8_ps = 2380.0", "span_b2_c8_ps 2380.0"),
    lambda text: text.replace("span_b2_c8_ps = 2380.0", "span_b2_c8_ns = 2.38"),
])
def test_model_spans_garbled_line_fails(damage):
    with pytest.raises(tuning.RunError, match="garbled span line 'span_b2_c8"):
        tuning.read_model_spans(damage(model_text()), "ff")


def test_model_spans_repeated_or_uneven_codes_fail():
    text = model_text()
    with pytest.raises(tuning.RunError, match="band 1, code 8 printed twice"):
        tuning.read_model_spans(text + "span_b1_c8_ps = 2200.0\n", "tt")
    with pytest.raises(tuning.RunError, match="other codes in other bands"):
        tuning.read_model_spans(text.replace("span_b6_c55_ps", "span_b6_c54_ps"), "tt")
    with pytest.raises(tuning.RunError, match="no band 8"):
        tuning.read_model_spans(text + "span_b8_c8_ps = 2200.0\n", "tt")


def test_model_run_folder_names_its_corner_and_view(tmp_path):
    with pytest.raises(tuning.RunError, match="0 model bench folders"):
        tuning.model_run(tmp_path)
    work = tmp_path / "spec" / "model" / "ff"
    work.mkdir(parents=True)
    (work / "command.log").write_text(model_text())
    (work / "params.json").write_text('{"run": "model bench, ff, extracted matrix"}')
    corner, view, table = tuning.model_run(tmp_path)

    assert (corner, view, table[4][63]) == ("ff", "extracted", 3330.0)
    (work / "params.json").write_text('{"run": "model bench, tt, extracted matrix"}')
    with pytest.raises(tuning.RunError, match="is not the model bench at ff"):
        tuning.model_run(tmp_path)


def test_model_runs_draw_a_small_figure(tmp_path):
    folders = []
    for corner in ("tt", "ss"):
        work = tmp_path / corner / "spec" / "model" / corner
        work.mkdir(parents=True)
        (work / "command.log").write_text(model_text())
        (work / "params.json").write_text(f'{{"run": "model bench, {corner}, extracted matrix"}}')
        folders.append(tmp_path / corner)
    path = tmp_path / "curves.png"
    tuning.draw_model_runs(folders, path)

    assert 10e3 < path.stat().st_size < 150e3
    with pytest.raises(tuning.RunError, match="same corner"):
        tuning.draw_model_runs([folders[0], folders[0]], path)
